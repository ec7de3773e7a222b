ODAC bench stopped at phase edges
=================================

In the sign-off run of 2026-12-20 started at 16:15 UTC the ``odac`` bench
stopped at typical with "timestep too small" at 9.000 us, the start of
the m1 edge of the third cycle, so the row odac_lsb had no figure. The
bench then ran at the default relative tolerance of 1e-3. Its offset
figure is about 0.13 mV on nodes near 0.35 V, which that tolerance does
not resolve either.

Tried on the stopped run: a relative tolerance of 1e-4, 3e-4 or a
truncation tolerance of 3 each ran it to the end with the same LSB
(0.2510 to 0.2511 fF) and offset (-0.0786 fF). At 1e-4 the fast run then
stopped 0.7 ns into the first phase edges, as it did with 1e-4 and a
truncation tolerance of 3, with 20 Newton iterations a step, or with a
largest step of 20 ns.

Cause: the Newton step to NaN of design note 22. Which run it strikes
depends on the exact step sequence, so each change of options moves it.

Fix: a relative tolerance of 3e-4. Every run of the sign-off set then
ends, in two runs of ``signoff sim signoff/argkmod.toml odac`` on
2026-12-20: the slow corner with its four mismatch samples, and then
typical and fast, started at 16:54 UTC. Each run took 96 to 117 s of CPU. The offset figure at this
tolerance is good to about 0.1 mV, some 0.06 fF at the sensor.
