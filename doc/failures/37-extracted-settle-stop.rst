C-to-V settling run stopped on the extracted amplifier
======================================================

With the drawn amplifier in place of its schematic, ctov_settle stopped
at typical with "timestep too small" (6e-20 s) at 10.5 us, the mass edge
of the third cycle, a cycle before the one it measures. The schematic ran
to its end with the same options. Setting xtrtol changed nothing, because
the bench has no XSPICE part and trtol is already 7; reltol 1e-4 failed
the transient operating point, and trapezoidal integration stopped at
2.1 us.

A first fix limited the transient to steps of at most 10 ns. The run
then ended at every corner and in four slow mismatch samples, and at
typical the extracted amplifier gave a settling error of 1.1e-4 % and a
gain of 1.693 mV/fF, the schematic 7.9e-5 % and 1.701 mV/fF.

The bench now holds its capacitor-only nodes at DC with chokes and runs
at a relative tolerance of 1e-4 without the step limit (design note 42).
On the extracted amplifier it then ran to its end at the three corners
and in all 40 slow mismatch runs.
