Low gain of the plain folded cascode
====================================

The kit's NMOS have an Early voltage near 1 V that barely grows with channel
length. With the output common mode at VREF/3 the folding nodes sit near
0.13 V, and the plain folded cascode reached only 41 to 48 dB.

Fix: each NMOS cascode gate is driven by a small PMOS-input booster that
holds its folding node at the level of a replica of the bias branch. The
amplifiers now give 62 to 70 dB over the corners.
