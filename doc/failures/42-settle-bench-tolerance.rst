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

Fix: 1 MH chokes tie these nodes to their settled levels (vcmfb_ref and
vcm) at DC. Over the run each carries a constant current of picoamperes,
so the transient is unchanged. With the chokes the operating point
converges without stepping, the bench runs at a relative tolerance of
1e-4, and all 40 slow mismatch runs finish and settle (worst 7.4e-5 %, in
``signoff sim signoff/argkmod.toml ctov_settle --corner slow`` of
2026-12-20 at 12:47 UTC). To keep the CPU time within the budget the
figure is taken in the second sense phase instead of the third. The
second phase already settles to 6e-6 % in the run that stopped, and its
gain reads 0.7 % above that of the third phase, so a gain taken from this
bench carries that much CMFB start-up.
