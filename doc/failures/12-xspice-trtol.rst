Twice the time points with the logic in the deck
================================================

ngspice lowers the truncation tolerance trtol from 7 to 1 as soon as a deck
contains XSPICE devices, which more than doubled the time points of the
whole-readout run.

Fix: the whole-readout benches set ``xtrtol`` to 15 and reltol to 2e-3. In
one batch of four-cycle runs of the first circuit, xtrtol of 15 took 19 s of
CPU against 32 s with 7; an earlier run with trtol forced to 1 took 44 s.
