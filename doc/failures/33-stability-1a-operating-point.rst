Transient operating point in the stability bench
================================================

The 1A copies of the three stages were first added to the stability
bench on the same bias as the 1B stages. Every stepping method of the
operating point failed, ngspice took a transient operating point without
an error, and the outputs sat at 0.36 to 1.0 V. The 1B margins moved by
up to 15 deg (integrator 79 to 94 deg) although no 1B device had
changed. The 1B bench before had never checked its operating point
either.

Fix: the 1A stages have their own supply, reference and bias, as the
1B stages do in the circuit, and a starting point on the outputs, CMFB
nodes, CDS gates and both comparators lets gmin stepping converge in
about 6 s. The bench prints the output common mode of all six amplifiers
and prints no margin when one lies more than 20 mV from its vcm. As the
two copies share no node, loop k of 1B and loop k of 1A are measured in
the same runs.
