# ======================================================================
# generic.tcl  argkmod_digital to generic gates, for the XSPICE netlist
# ======================================================================
# Run from the project root: yosys -c flow/generic.tcl
# The gate set is the one that flow/xspice.py turns into XSPICE digital
# primitives: two-input gates, inverters and flip-flops with an
# asynchronous reset or set.

set top argkmod_digital
set out build/logic

file mkdir $out

yosys read_slang rtl/argkmod_phases.sv rtl/argkmod_offset.sv rtl/argkmod_digital.sv --top $top
yosys hierarchy -check -top $top
yosys synth -top $top -flatten
yosys dfflegalize -cell {$_DFF_P_} 01 -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
yosys abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT
yosys opt_clean -purge
yosys check -assert
yosys tee -o $out/${top}_generic_stat.txt stat
yosys write_json $out/${top}_generic.json
