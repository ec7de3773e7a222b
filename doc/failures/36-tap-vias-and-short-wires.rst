Riser vias beside the taps and short metal pieces
=================================================

The first GDS of the drawn C-to-V amplifier failed the kit's DRC deck on
two rules. V1.c1 flagged the Via1 that joins each supply riser to its tap
row, because the taps were cut to the width of their transistor rows
(6 to 14 um a side) while the vdd and vss risers stand 9.6 um from the
axis, so those vias sat beside the tap's Metal1. M2.d flagged the Metal2
pads under the same vias and the tracks that carry a single via, each
0.3 um square, below the 0.144 um2 minimum area.

Fix: every tap row reaches at least one pitch past the risers of its net,
and every Metal2 to Metal4 pad or track is at least 0.6 um long.
