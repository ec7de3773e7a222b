Noise terms refused at the slow corner
======================================

The ``model`` bench runs the noise deck at every corner, where the
``noise`` bench runs it at typical alone. At the slow corner on
2026-12-20 at 20:15 UTC the estimate stopped with "the joint density is
negative: the three runs do not belong together", so the model bench
printed no noise terms.

Cause: the held sample of the integrator is taken jointly from three
``.noise`` runs (gate, plate and both), combined source by source. One
entry, the thermal noise of a bias device (``xbias.xpc4``) at 178 MHz,
came out at -1.1e-40 V^2/Hz, just beyond the floor of 1e-40 that the
check allowed. Such a source reaches the differential probe only through
the imbalance of the two halves, so its three runs hold densities near
1e-39 V^2/Hz that differ by tens of percent. At typical no entry passed
the floor.

Fix: ``joint_power`` judges a negative entry against the sum of every
source's density at the same frequency, with the same factor of 1e-6.
The most negative entry then stands below 4e-24 of that sum at slow and
2e-35 at typical. Where the old check passed the figures are
unchanged, since negative entries were and are set to zero. A test with
the slow corner's entry beside a real source passes, and two runs that
disagree on a source of comparable size still fail.
