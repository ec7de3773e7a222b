Clock-loss bench stopped at guard trips and restarted strobes
=============================================================

Run at the crossed corners of the ranges, ``clock_loss`` failed in three
of four. At ss with 1.32 V and -20 C the operating point itself failed.
At ss with bcs passives it stopped with "timestep too small" 2.5 us after
the second clock stop, and at ff with wcs passives 3.8 us after the first
one. Both instants are trips of the guard timer.

Causes: the CMFB gates, the held integrator plates and the difference
plates of the compensator see only capacitors in the safe state, so the
operating point rests on leakage and gmin. With the clock stopped, the
steps grow towards the 2 us limit, and a step that lands on the
regenerative trip of the guard timer sends Newton to NaN, as in design
note 22. After each restart the strobes no longer lie on a fixed 4 us
grid, so time points placed on that grid would miss the latch decisions.

Fix: 1 MH chokes hold the capacitor-only nodes at DC, as in the C-to-V
settling bench, and the truncation tolerance is 7. Two windows made from
the logic force time points, one every 0.2 ns from 4.4 to 8.4 ns after
each rise of q1 and one every 20 ns from 0.2 to 7.2 us after the clock
enable falls. They follow the clock wherever a restart puts it and add
nothing while it stays stopped. Time points every 500 ns through the
trips were not enough, and time points on a fixed grid added some 20,000
points during the stops. The run now ends 16 us after the second
restart instead of at 4.1 ms.

With these the bench ran to its end at fast (0.0055 d0) and at the two
crossings with the fast process (0.0134 and 0.0126 d0), in
``signoff sim corners/crossed.toml clock_loss`` of 2026-12-20 at 14:35
UTC, but at the two crossings with the slow process it still stopped,
7.5 ns after the first strobe at 1.32 V and -20 C and in the first trip
window with bcs passives. Other tolerances did not carry these runs
through (relative tolerance 1e-3 and 1e-4, truncation tolerance 3,
largest steps of 100 to 500 ns).

Second cause: the operating point has the phases static with e1 low, so
the guard's e1-low timer starts full and the guard trips at once; the
first e1 edge then releases every line together (design note 27). With
``.ic v(xcore.xdrv.ta)=0`` the run starts as if the clock had been
running. The bench then reached its end at every corner of the sign-off
run of 2026-12-20 started at 16:15 UTC (0.0049 d0 at fast) and at all
four crossings of ``make corners`` started at 16:56 UTC (0.011 to 0.013
d0, design note 46).
