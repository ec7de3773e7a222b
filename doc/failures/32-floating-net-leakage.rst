Leakage noise counted over a millisecond
========================================

The sense term first integrated the 1B densities down to the 1 kHz start
of the sweep and flat below it. The summing net floats in 1B, so the
noise of the leakage of the open electrode-drive switches into it rises
as 1/f^2 in the static analysis, and the estimate counted it as if it
built up for a millisecond where it has one microsecond.

Fix: below the frequency where the CDS weight 4 sin^2(pi f T) reaches 1,
with T = 1 us from the end of 1A to the end of 1B, a sense-phase density
is weighted as CDS weights it. Flicker noise carries the full weight, and
the held samples leave it out.
