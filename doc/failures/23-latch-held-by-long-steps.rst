Comparator decisions held or reversed by long time steps
========================================================

A bench of the comparator with its strobe driver and the options of the
loop benches (Gear, reltol 2e-3, trtol 15, 50 ns largest step) strobed
twelve inputs from 0 to 97 mV. At typical, eight of them, up to 19 mV,
left both latch outputs at 0.51 V for the whole 125 ns strobe. Inputs of
97 mV and 34 mV of the same sign gave opposite decisions, and 9 mV and
-6.6 mV gave the same one. The latch also stayed at its midpoint for
inputs up to 6.6 mV at the fast corner and up to 0.26 mV at the slow
corner. With a 0.05 ns largest step the same circuit at typical decided
every input with the right sign within 0.45 to 1.3 ns.

Cause: once the strobe edge has passed, ngspice lets the step grow far
beyond the latch time constant of some 50 ps. Gear and backward Euler
then damp the growing mode of the latch, or reverse its sign from step to
step, so the latch is held at its midpoint or decides the wrong way. The
circuit is not at fault; the bench does not resolve it.

Not fixed yet: the loop benches keep their options, so the bits of
loop and loop_typical near a zero comparator input are not trustworthy,
and the figure of function_typical rests on them. A bench that takes
short steps through each strobe is needed; it stands in the pending list.
