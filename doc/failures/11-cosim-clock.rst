Clock events stopping the whole-readout run
===========================================

The first whole-readout decks fed CLK to the co-simulated logic as an XSPICE
event source. Runs then stopped with "timestep too small" at phase edges,
at a different cycle for every change of tolerance or corner, and the
Icarus shim reported time reversal whenever ngspice backed up a step
after the logic had run ahead. Shunts on every node, other tolerances, a
different shim and slower logic edges only moved the failure. A clock from
an analog source with breakpoints ran, but with 2.5 times the time points.

Fix: the 8 MHz clock runs inside the co-simulation, in the wrapper, gated
by a clock-enable input. The logic keeps its own time, its edges never
reach the analog solver, and only the phase edges do. The runs complete
with about 300 time points a cycle.

Later the logic left d_cosim altogether (note 21).
