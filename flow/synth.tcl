# ======================================================================
# synth.tcl  argkmod_digital to sg13g2 cells, Verilog and SPICE
# ======================================================================
# Run from the project root: yosys -c flow/synth.tcl

set top     argkmod_digital
set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice   $kit/spice/sg13g2_stdcell.spice
set out     build/logic

file mkdir $out

# ----------------------------------------------------------------------
# Read and synthesise
# ----------------------------------------------------------------------
yosys read_liberty -lib $liberty
yosys read_slang rtl/argkmod_phases.sv rtl/argkmod_offset.sv rtl/argkmod_digital.sv --top $top
yosys hierarchy -check -top $top
yosys synth -top $top -flatten

yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys rename -enumerate
yosys check -assert

yosys tee -o $out/${top}_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out/${top}_synth.v

# ----------------------------------------------------------------------
# SPICE netlist
# ----------------------------------------------------------------------
# The Liberty cells have no supply pins and another pin order. They are
# replaced by blackboxes made from the kit's .subckt lines, so that
# write_spice lists the pins in the kit's order, and VDD and VSS of every
# instance are tied to new supply ports of the top.
set handle [open $spice r]
set text [string map {"\n+" " "} [read $handle]]
close $handle

set boxes [open $out/sg13g2_stdcell_pins.v w]
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} [string trim $line] -> cell pins]} {
        set pins [regexp -all -inline {\S+} $pins]
        puts $boxes "(* blackbox *) module $cell ([join $pins {, }]);"
        foreach pin $pins { puts $boxes "    inout $pin;" }
        puts $boxes "endmodule"
    }
}
close $boxes

yosys splitnets -ports -format _
yosys opt_clean -purge
yosys rename -hide w:* i:* %d o:* %d
yosys rename -enumerate -pattern net%
yosys read_verilog -lib -overwrite $out/sg13g2_stdcell_pins.v
yosys cd $top
yosys add -inout VDD 1
yosys add -inout VSS 1

yosys tee -q -o $out/${top}_cells.txt select -list t:sg13g2_*
set handle [open $out/${top}_cells.txt r]
foreach name [split [string trim [read $handle]] "\n"] {
    set cell [lindex [split $name /] end]
    yosys connect -port $cell VDD VDD
    yosys connect -port $cell VSS VSS
}
close $handle
file delete $out/${top}_cells.txt

# write_spice puts a module marked as top outside any .subckt
yosys cd
yosys setattr -mod -unset top $top
yosys write_spice -neg VSS -pos VDD $out/${top}.spice
