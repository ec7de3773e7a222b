Planted netlist fault hidden behind the drawn amplifier
=======================================================

The planted fault ctov_tail_units types the tail of ota_ctov with m=2 in
cir/ota_ctov.sp. Once the readout benches simulate the extracted
amplifier, the patched netlist no longer reaches a simulation: the
extraction compares the unchanged GDS with the patched schematic, finds
xtail 24 um wide in the layout and 4 um in the schematic, and refuses to
write a netlist, so the fault would end as an error and not as a missed
ctov_settling row. The layout script could not draw the patched tail
either, because it split the tail's drain strips over both halves and
required m to be a multiple of 4.

Fix: the fault remakes the GDS from the patched netlist (make gds), and
the layout script places an odd number of tail drain strips with one on
the axis, so any even m is drawn. With the fault the extracted run gives
0.23 % at typical and 0.33 % at slow against the 0.1 % of the row.
