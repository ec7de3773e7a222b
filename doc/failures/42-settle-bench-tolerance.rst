C-to-V settling bench without a defined operating point
=======================================================

In the slow mismatch set of ``ctov_settle`` one run stopped with
"timestep too small" at node ph0 at the first phase edge (1.007 us), and
the default relative tolerance of 1e-3 left the bench unable to resolve
its own figure. The differential output is about 30 mV on nodes near
0.35 V, so the same run read a settling error of 0.0205 % and a C-to-V
gain of 1.573 mV/fF at that tolerance, against 2e-7 % and 1.508 mV/fF at
1e-4 and 1.5076 mV/fF at 1e-5. At 1e-4, however, 8 of the 40 runs failed
in the operating point itself, through gmin and source stepping.

Cause: in the safe state the CMFB gates of the three amplifiers, the
held plates of the integrator and the difference plates of the
compensator see only capacitors. Their operating point rested on
leakage and gmin, so Newton started the transient from amplifiers with
their sinks off, and at the tighter tolerance it often found no point at
all.

Fix, in three parts, each found when the one before was not enough:

- 1 MH chokes tie these nodes to their settled levels (vcmfb_ref and vcm)
  at DC. The bench then runs at a relative tolerance of 1e-4. In the
  longest bench that uses them, ``clock_loss`` at fast (4.05 ms), the
  chokes carried at most 106 pA (the CMFB chokes 28 to 91 pA, those of
  the compensator plates between -83 and +106 pA), with the two sides of
  each differential pair within 4.5 pA of each other, in a
  ``signoff sim`` of 2026-12-20 at 18:43 UTC on a copy of the bench that
  also saved their currents. Against the tens of megaohms with which the
  switched capacitors drive these nodes they are small, and the mass
  excursion of that run equals the sign-off figure.
- With the drawn amplifier the slow run stopped again 10 ns after the
  first phase edge. The operating point has e1 low, so the guard timer of
  phase_drv starts tripped and releases every line at once at the first
  edge, the stop of design note 27. The run now starts with that timer
  empty, as the loop benches do.
- Three of 40 fast mismatch runs then stopped at the end of a 1 ns
  source edge on a phase line. Each line now carries 20 fF for its wire
  from the logic, as the real lines do, and those runs finish.

With all three the 40 slow mismatch runs finish and settle (worst
2.9e-4 %), in ``signoff sim signoff/argkmod.toml ctov_settle --corner
slow`` of 2026-12-20 at 16:08 UTC. The ``odac`` and ``clock_loss``
benches, which start from the same safe state, take the chokes and the
empty timer from the same file, ``bench/core_safe_state.sp``. To keep the CPU time
within the budget the figure is taken in the second sense phase instead
of the third. In the run that first stopped, the second phase already
settled to 6e-6 %, and its gain read 0.7 % above that of the third
phase, so a gain taken from this bench carries that much CMFB start-up.
