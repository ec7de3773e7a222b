Whole-readout runs stopped by a Newton step to 1e7 V
=====================================================

Runs of the whole readout stopped with "timestep too small", with no node
named or with every node reported as NaN. The stop came at a different
time for every change of tolerance, solver, corner or circuit: in the
first cycle at 1.3 to 2.5 us, and later mostly 1.5 to 4.5 ns after the
comparator strobe of tick 15. It stayed with the logic as d_cosim or as
XSPICE gates, with fixed capacitors in place of the sensor, with ideal
resistors in place of the kit's, with KLU and with Sparse, with
trapezoidal and with Gear integration, and with 4 to 100 Newton
iterations a time point. A bench of the comparator and its strobe driver
alone, 1500 strobes with random inputs, stopped the same way, also with
a largest step of 0.2 ns.

Cause: a preloaded library that wraps the evaluation of the kit's OSDI
models and prints the terminal voltages of any instance whose outputs are
not finite showed the first Newton iteration of a step putting nodes of
the comparator's SR latch, of the strobe driver or of the phase drivers at
1e3 to 1e108 V. The kit's MOS model has no limiting of its own and returns
NaN at such voltages. ngspice evaluates OSDI models, unlike its built-in
ones, at the last Newton iterate when it retries a rejected step, so every
retry starts from NaN and the step shrinks to its minimum. The comparator
bench stopped at the same instant with 4, 6 or 10 iterations a time point,
so the first iteration of the step already lands there.

What was changed:

- The latch nodes of the comparator carry 5 fF each and the strobe lines
  30 fF, estimates of their wiring. The comparator bench then stopped
  after 68 and 126 us with two input sequences, where it had stopped
  after 34 and 8.6 us.
- The clock-loss guard squares its ok line with two inverters, so the 22
  line gates no longer follow the slow timer edge.

None of this removes the cause, and a stop can still end a run. With the
circuit as it stands, loop_typical, loop at the fast corner and
clock_loss finish, and loop at the typical and slow corners stops in the
first cycle; the README and the pending list give the figures.

Tried and not kept:

- Starting the benches with the CMFB gates at the replica level and the
  guard timers discharged (``.ic``). The first-cycle stops went away at
  the typical and slow corners, but loop_typical then stopped at 427 us
  and loop at typical at 27 us, each a few ns after a comparator strobe.
- A CMFB switch that held the amplifiers' common mode while the guard is
  tripped. The operating point then failed at the slow corner.
- Backward Euler integration, which was more than twice as slow, and one
  run ended in a crash of ngspice.
- A 1 GOhm shunt on every node, a device gmin of 1e-9, 20 fF latch
  loads, a tolerance of 1e-3, and strobe edges without the non-overlap
  delay.
- A truncation tolerance of 3 in place of 15 let the comparator bench run
  all 1500 strobes with both input sequences. It was not taken into the
  loop benches because a smaller tolerance adds time points: 7 in place
  of 15 took 1.7 times the CPU time of a four-cycle run (design note 12),
  and the loop runs already take about 15 minutes.
