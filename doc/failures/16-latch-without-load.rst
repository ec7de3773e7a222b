Comparator latch flipped by a Newton step
=========================================

The nodes of the comparator's SR latch carried only gate charge, and q had
no load at all in the testbench. At a strobe edge a Newton step could land
in the opposite state of the latch, and the run stopped with "timestep too
small". In the operating point the latch also settled in its metastable
middle, so the bit sent to the logic flipped with each Newton step.

Fix: wire loads of 2 to 5 fF on the latch nodes, as the routing to the
logic gives, and a nodeset that starts the latch in the state of a zero bit.
