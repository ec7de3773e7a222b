Operating point with every switch open
======================================

d_cosim holds all its outputs low until the first time step. With every
phase line low, every switch of the readout was open in the operating point,
so dozens of nodes floated; gmin and source stepping failed and a transient
operating point took four minutes.

Fix: the four lines that are high in the safe state (m0, egp, egn, r1a)
leave the logic inverted and phase_drv takes them that way. Logic outputs
held low now mean the safe state, for a silent logic block on the chip as
well as for the simulator, and the operating point converges in seconds.
