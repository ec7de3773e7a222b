Icarus shim behind the analog solver
====================================

With the Icarus shim, the whole-readout run printed "time reversal in
Icarus Shim VPI" each time ngspice rejected a step after the logic had run
ahead to the end of it, and the run then stopped. Icarus keeps its own
simulation time, which cannot go back.

Fix: the logic runs in ngspice's Verilator shim. For logic without delays
it evaluates the model at the times ngspice gives it and keeps no time of
its own, and d_cosim replays only inputs of accepted steps. The phase logic
bench and the reset test still run in Icarus.

Later the logic left d_cosim altogether (note 21).
