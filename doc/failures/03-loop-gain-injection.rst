Loop gain read at the wrong node
================================

The integrator's loop gain was first taken by injecting at its CDS gate.
CH2 and CF2 feed through there about as strongly as the transconductance at
crossover, so the phase margin read about 20 deg low, and a 0.3 pF load
added on that basis slowed the compensator to 84 ns.

Fix: the differential loops are opened at the amplifier outputs with Tian's
method, and the extra load was removed. A step response agrees with the new
margins.
