Forced time points through the comparator decision
===================================================

The loop benches force a time point every 200 ps through the latch
decision of every cycle, so that ngspice resolves the regenerative latch
that long steps hold or reverse (design note 23). A PWL source on its own
node, loaded by 1 kOhm, has a corner every 200 ps from 4.4 to 8.4 ns after
the clock edge of tick 15 and repeats every 4 us. With a truncation
tolerance of 7 for every device (design note 22) the benches decide every
bit on an input of 2 mV or more with the sign of the compensator output.

Timing of the decision
----------------------

The strobe runs from the clock edge of tick 15 through the logic, the
1 ns edge of the bridge and the rising-edge delay of the q1 driver in
phase_drv to the latch tail. The table below gives the time at which q1
crosses VDD/2 at the comparator in the loop bench, and the time from that
crossing until one latch output reaches 90% of VDD. The latch times come
from a bench of the comparator and its q1 driver with 2 ps steps and
inputs from a 20 kOhm source.

======== ============= ============ ============ ============= ==============
Corner   q1 after edge 0.5 mV input 2 mV input   20 mV input   500 mV input
======== ============= ============ ============ ============= ==============
typical  4.75 ns       1.14 ns      1.03 ns      0.83 ns       0.71 ns
slow     5.34 ns       2.34 ns      2.07 ns      1.55 ns       1.06 ns
fast     4.72 ns       0.77 ns      0.70 ns      0.58 ns       0.52 ns
======== ============= ============ ============ ============= ==============

Each halving of the input adds about 0.2 ns at the slow corner, so the
latch there decides a 0.1 mV input about 8.0 ns after the clock edge. The
window from 4.4 to 8.4 ns starts before q1 begins to rise at any corner
and ends after that decision.

Evidence
--------

The first 40 cycles of loop at each corner were run once with this
window and once with points every 200 ps from 3 to 11 ns. The table below
compares them. A wrong decision is a bit against the sign of the
compensator output 0.5 ns before q1 crosses VDD/2, counted where that
output is at least 2 mV.

======== ========== =============== ========================= ==================
Corner   Equal bits Wrong decisions Iterations (4 ns, 8 ns)   CPU (4 ns, 8 ns)
======== ========== =============== ========================= ==================
typical  40 of 40   0 and 0         66,418 and 73,359         337 s and 348 s
slow     36 of 40   0 and 0         68,181 and 75,537         334 s and 372 s
fast     40 of 40   0 and 0         67,011 and 74,200         317 s and 357 s
======== ========== =============== ========================= ==================

Where the bits are equal the two windows agree on the compensator output
at every strobe within 0.007 mV. At the slow corner the compensator
output of cycle 34 was -0.016 mV with one window and +0.002 mV with the
other, each window decided with the sign of its own input, and the loops
went apart from there. Counted at any size of input, no decision in
cycles 1 to 39 went against its input in either window at any corner.
The window saves 17% of the time points but only 10% of the iterations,
because the forced points converge in two or three iterations each.

In the whole runs of the loop benches no decision went against an input
of 2 mV or more. Of the decisions on smaller inputs (16 to 20 a run) one
went against its input, +0.05 mV in cycle 103 of loop at the fast corner.
