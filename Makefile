# ======================================================================
# Makefile  build, test and sign-off of argkmod
# ======================================================================

PYTHON  ?= python3
BUILD   := build
OSDI    := $(BUILD)/osdi/accel_sensor.osdi
VVP     := $(BUILD)/logic/argkmod_cosim.vvp
TBVVP   := $(BUILD)/logic/argkmod_phases_tb.vvp
SYNTH   := $(BUILD)/logic/argkmod_digital.spice
RTL     := rtl/argkmod_phases.sv rtl/argkmod_digital.sv

.PHONY: all osdi logic synth model check unit logic-test signoff test demo clean

all: osdi logic synth

# ---------------------------------------------------------------- sensor model
osdi: $(OSDI)

$(OSDI): bench/accel_sensor.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# ---------------------------------------------------------------- logic
logic: $(VVP)

$(VVP): $(RTL) tb/argkmod_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s argkmod_cosim $^

$(TBVVP): $(RTL) tb/argkmod_phases_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s argkmod_phases_tb $^

logic-test: $(TBVVP)
	vvp -n $(TBVVP)

synth: $(SYNTH)

$(SYNTH): $(RTL) flow/synth.tcl
	@mkdir -p $(dir $@)
	yosys -q -c flow/synth.tcl

# ---------------------------------------------------------------- model
model:
	$(PYTHON) model/coefficients.py

# ---------------------------------------------------------------- tests
unit: osdi
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

check: unit logic-test

signoff: all
	signoff run signoff/argkmod.toml

test: all check signoff

# ---------------------------------------------------------------- demo
demo: all
	signoff sim signoff/argkmod.toml loop_typical --corner typical

clean:
	rm -rf $(BUILD)
