Comparator threshold that remembered the last decision
======================================================

The SR latch loaded the regenerative nodes with a gate load that depended on
its state, which moved the threshold by 0.15 mV toward the opposite of the
last decision. The decision was then not monotonic in the input and the
offset bisection read a known offset 0.155 mV off.

Fix: an inverter on each regenerative node drives the SR latch. A known
offset now reads back within 3 uV.
