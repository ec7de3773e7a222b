Offset loop missed 32 dB with a plain count
===========================================

The first ``model`` bench run at the slow corner (``signoff sim
signoff/argkmod.toml model --corner slow`` of 2026-12-20, 20:29 UTC) ran
the offset loop as first planned, with the excess of a plain count of
BS XOR DMOD over four modulation periods, and gave 29.9 dB of
suppression of the 7.5 fF mismatch against the specification's 32 dB.
Longer records at 1.08 V with other noise seeds gave 27 to 41 dB for
single 64-period stretches and 31 to 33 dB on average.

Cause: held at a fixed residual, the window excess has a standard
deviation of 2.4 counts, not the one count that the plan assumed. The
one-bit loop carries a state error of about 0.4 count at any instant,
and it enters the count at each of the eight DMOD edges of a window,
twice at every inner edge because the weight changes from +1 to -1
there. The signal is 0.40 counts per LSB per window at 1.08 V, so one
window reads the residual to about 6 LSB, and an update gain of 1/8 LSB
a count leaves about 0.9 LSB rms. Lower gains were run at 1.08 V: 1/16
gave 31.8 to 35.7 dB on average, and 1/32 gave 35 to 42 dB on average
but single stretches down to 29.6 dB and 6 to 8 s to converge. Windows
of eight periods gave 31.5 to 32.5 dB, as expected from a noise and a
signal that both grow with the window.

Fix: each cycle's BS XOR DMOD is weighted by a trapezoid over its half
period, rising over the first 32 cycles and falling over the last 32,
so that the loop state at a DMOD edge meets a weight near zero. Open
loop at 1.08 V, the window excess then has 0.39 counts of noise against
0.35 counts per LSB, and ramps of 64 to 256 cycles gave the same ratio.
The update rule is otherwise unchanged. In the model at the slow
corner's block parameters with three noise seeds, every 64-period
stretch after convergence gave 41.7 to 57.3 dB, and the code came
within 0.5 LSB of its target after 384 to 392 periods (1.6 s).
