Noise bench without an operating point
======================================

The first noise bench held each phase with static switch levels and left
the CMFB nodes of the three amplifiers without a DC path. In 1A the
operating point put the C-to-V outputs at 1.06 V and its tail at
1.1999 V, so the input pair was off. In 1B no operating point converged,
ngspice fell back to a transient one, and the integrator's pair was off
too. The printed noise came from amplifiers that did not amplify.

With chokes on the CMFB nodes the 1A point converged, but 1B still failed
every stepping method while the Verilog-A sensor was in place.

Fix: each CMFB node takes the level that the switched CMFB settles to,
output common mode plus vcmfb_ref less vcm, through a noiseless 100 kOhm
and a 1 MH choke. The nodes that only capacitors hold in 1B get their
level the same way, and the sensor is its linear network at rest. The
bench prints, for each amplifier and phase, the voltage across the tail
source, the source-gate voltage of the pair and the output common and
differential mode, and noise_post.py gives no figure unless every tail
has at least 0.15 V and every output lies within 20 mV of vcm. All six
points now hold within 1.4 mV of vcm with 0.44 to 0.58 V across each tail.
