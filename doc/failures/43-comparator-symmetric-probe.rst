Comparator bench probing its exact metastable point
===================================================

The comparator bench printed no figure for the nominal comparator
("no valid decision at vdiff = 0 V"). The bisection started from a range
of -50 to +50 mV, so its first midpoint was exactly 0 V, where a
comparator without mismatch is exactly balanced, and both SR latch
outputs stayed at 0.585 V. The mismatch runs of the stretch row never
met this case, because their offsets break the balance.

The bench does resolve the latch otherwise. With its relative tolerance
of 1e-4 and a 5 ns largest step, inputs of +-10 uV and +-50 uV decided
with the right sign, as they did with a 50 ps largest step.

Fix: the search range runs from -50 to +49.5 mV, so that no probe lands
on 0 V. With 11 steps it resolves 49 uV, and the strobes repeat every
1 us instead of every 4 us, which halves the time of a run. The first
two mismatch runs read 2.981 and -2.218 mV, against 2.951 and -2.243 mV
with the earlier bench and its 6 uV resolution.
