# ======================================================================
# constraint.sdc  timing constraints of argkmod_digital
# ======================================================================

current_design argkmod_digital

# ---------------------------------------------------------------- clock
set clk_period 125.0

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold  0.10 [get_clocks CLK]

# ---------------------------------------------------------------- drive and load
set host_inputs [get_ports {RST_N MOD_EN ODAC_PRESET ODAC_CODE[*]}]
set outputs     [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# ---------------------------------------------------------------- inputs
# COMP is the comparator's SR latch. It changes only after the strobe,
# which the edge ahead of the sampling edge raises, and is taken a full
# tick later. Half a tick covers the phase driver, the latch decision
# and the wire, and the strobe path alone keeps it 2 ns after an edge.
set_input_delay -max 62.5 -clock CLK [get_ports COMP]
set_input_delay -min  2.0 -clock CLK [get_ports COMP]

# RST_N, MOD_EN and the ODAC pins come from the host with no relation to
# CLK. The reset synchroniser and the once-a-cycle sampling absorb a late
# change, so half a tick is given to the pad and wire and no minimum.
set_input_delay -max 62.5 -clock CLK $host_inputs
set_input_delay -min  0.0 -clock CLK $host_inputs

# ---------------------------------------------------------------- outputs
# Phase and select lines must reach the phase drivers within 10 ns of
# the edge, 1% of a phase. The drivers latch nothing, so no hold budget.
set_output_delay -max [expr {$clk_period - 10.0}] -clock CLK $outputs
set_output_delay -min 0.0 -clock CLK $outputs
