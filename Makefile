# ======================================================================
# Makefile  build, test and sign-off of argkmod
# ======================================================================

PYTHON    ?= python3
BUILD     := build
LOGIC     := $(BUILD)/logic
OSDI      := $(BUILD)/osdi/accel_sensor.osdi
XSPICE    := $(LOGIC)/argkmod_digital_xspice.sp
GENERIC   := $(LOGIC)/argkmod_digital_generic.json
BENCHVVP  := $(LOGIC)/argkmod_phases_tb.vvp
SYNTH_V   := $(LOGIC)/argkmod_digital_synth.v
SYNTH_SP  := $(LOGIC)/argkmod_digital.spice
RTL       := rtl/argkmod_phases.sv rtl/argkmod_offset.sv rtl/argkmod_digital.sv
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
GDS       := $(BUILD)/layout/ota_ctov.gds
PEX       := $(BUILD)/layout/ota_ctov_pex.spice
PICTURE   := doc/ota_ctov_layout.png
KLAYOUT   := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all osdi xspice synth gds pex png model bitstreams plots plots-check unit logic-bench logic-bench-gates \
        check signoff test demo corners clean

all: osdi xspice synth gds pex

# ---------------------------------------------------------------- sensor model
osdi: $(OSDI)

$(OSDI): bench/accel_sensor.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ---------------------------------------------------------------- logic in the analog benches
# argkmod_digital as generic gates, written as XSPICE digital primitives
xspice: $(XSPICE)

$(GENERIC): $(RTL) flow/generic.tcl
	@mkdir -p $(@D)
	yosys -q -l $(LOGIC)/generic.log -c flow/generic.tcl

$(XSPICE): $(GENERIC) flow/xspice.py
	$(PYTHON) flow/xspice.py $< $@

# ---------------------------------------------------------------- logic bench and synthesis
$(BENCHVVP): $(RTL) tb/argkmod_phases_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s argkmod_phases_tb -o $@ $^

logic-bench: $(BENCHVVP)
	vvp -n $<

synth: $(SYNTH_SP)

$(SYNTH_V) $(SYNTH_SP) &: $(RTL) flow/synth.tcl
	@mkdir -p $(LOGIC)
	yosys -q -l $(LOGIC)/synth.log -c flow/synth.tcl

logic-bench-gates: $(SYNTH_V)
	iverilog -g2012 -gno-specify -s argkmod_phases_tb -o $(LOGIC)/argkmod_phases_tb_gates.vvp \
	    $(STDCELL_V)/sg13g2_udp.v $(STDCELL_V)/sg13g2_stdcell.v $< tb/argkmod_phases_tb.sv \
	    2> $(LOGIC)/gates_build.log
	vvp -n $(LOGIC)/argkmod_phases_tb_gates.vvp

# ---------------------------------------------------------------- layout of the C-to-V amplifier
gds: $(GDS)

$(GDS): layout/ota_ctov.py cir/ota_ctov.sp cir/tg_cmfb.sp
	@mkdir -p $(@D)
	$(KLAYOUT) -r layout/ota_ctov.py -rd out=$@

# Magic's extraction keeps every finger as its own instance, three times
# the devices of the schematic, which tripled the time of every bench on
# the amplifier. With capacitance only, the fingers of a device see the
# same nets, so they are merged into one instance with m.
pex: $(PEX)

$(PEX): $(GDS) layout/merge_fingers.py
	signoff extract signoff/ota_ctov.toml ota_ctov --to $(BUILD)/layout/magic
	$(PYTHON) layout/merge_fingers.py $(BUILD)/layout/magic/ota_ctov.spice $@

png: $(GDS)
	$(KLAYOUT) -r layout/picture.py -rd gds=$(GDS) -rd out=$(PICTURE)

# ---------------------------------------------------------------- model
model:
	$(PYTHON) model/coefficients.py

# closed-loop model bitstreams of the logic bench, committed with their generator
bitstreams:
	$(PYTHON) tb/model_bitstreams.py

# ---------------------------------------------------------------- datasheet curves
# from the last sign-off run of signoff/argkmod.toml; plots-check draws
# them into build/ so that CI runs the script on every landing
SPEC_RUN := $(BUILD)/signoff/argkmod/spec

plots:
	$(PYTHON) doc/plots.py $(SPEC_RUN) doc

plots-check:
	$(PYTHON) doc/plots.py $(SPEC_RUN) $(BUILD)/plots

# ---------------------------------------------------------------- tests
unit: osdi xspice
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

check: unit logic-bench

# every configuration in signoff/, each timed: the user and system time
# include every simulation that signoff waits for, so it is the CPU of
# the whole sign-off run
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    /usr/bin/time -f "$$config: %U s user, %S s system, %e s elapsed" signoff run $$config || status=1; \
	    $(PYTHON) flow/run_times.py $(BUILD)/signoff/$$(basename $$config .toml)/spec || status=1; \
	done; exit $$status

test: all check signoff
	$(MAKE) plots-check

# ---------------------------------------------------------------- crossed corners
# The shortest bench of each block at the crossings of the supply,
# temperature, process and passive ranges. Outside CI; the results are
# recorded in the design notes, failures too.
CROSSED_BENCHES := ctov_settle stability startup comparator odac clock_loss
CROSSED_CORNERS := slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow

corners: all
	@mkdir -p $(BUILD)/corners
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 \
	    2>&1 | tee $(BUILD)/corners/crossed.log

# ---------------------------------------------------------------- main job
demo: all
	signoff sim signoff/argkmod.toml loop_typical --corner typical

clean:
	rm -rf $(BUILD)
