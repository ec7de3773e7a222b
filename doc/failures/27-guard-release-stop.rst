Whole-readout run stopped at the release of the clock-loss guard
================================================================

With the 1.45 um ODAC unit and the decoupled vr16, loop at the slow corner
stopped with "timestep too small" at 1.320 us, 7.7 ns after the first clock
edge of tick 0, also with a largest step of 50 ns in place of 100 ns. The
same deck run to 3 us only, or with a truncation tolerance of 5, 6 or 10,
or with code -28 in place of -27, passed that instant, so the stop
depends on the exact step sequence, as in design note 22.

Cause: the operating point is found with the clock stopped, so the guard
timer of phase_drv starts charged and lost starts high. At the first e1
edge the timer discharges through its reset switch, and as it crosses the
threshold of the NOR, ok rises and all eleven line drivers change at once,
each through its series NMOS pair. The last accepted points before the
stop show the timer node and the NOR's series node moving, and the
internal nodes of the line drivers between their inputs and ok.

Fix: the loop benches start with the guard timer of e1 low (.ic), as if
the clock had been running before the run. lost is then low from the
operating point and the lines leave the safe state with the logic alone.
The release of the guard from its tripped state is still run by
clock_loss, which starts from the operating point as before.

The odac bench met the same kind of stop. With a relative tolerance of
2e-3, two of the four mismatch samples at the slow corner stopped 128 ns
into the first sense phase, and with a largest step of 100 ns two stopped
at the start of cycle 2. It now runs with the default tolerance of 1e-3
and 50 ns steps, with which every run at every corner ran to its end.
