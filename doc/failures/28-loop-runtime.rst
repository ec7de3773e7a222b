Whole-readout runs over their CPU budget
========================================

Each whole-readout run may take 20 minutes of CPU. With the forced time
points through the latch decision and a truncation tolerance of 7, a run
of 153 cycles accepts about 64,000 time points in about 261,000 Newton
iterations. The table below gives runs that ran to their end, four at a
time beside other simulations on the 8 cores. The CPU time per iteration
was 4.6 ms in the first and 4.9 to 5.7 ms in the others, so the budget
holds only on a machine that is otherwise idle.

=========================== =========== ========== ========
Run                         Time points Iterations CPU
=========================== =========== ========== ========
loop_typical, 50 ns steps   67,957      270,858    1243 s
loop_typical, 100 ns steps  63,765      261,299    1283 s
loop_typical, final         63,764      261,207    1436 s
loop typical, final         63,620      259,948    1407 s
loop slow, final            63,989      264,489    1431 s
loop fast, final            64,056      263,064    1493 s
=========================== =========== ========== ========

The first row had the 1.46 um ODAC unit and no vr16 decoupling, and the
second lacked the start of design note 27; the rest is the present bench.

CPU time is read with ps from the deck, because rusage totcputime prints
nothing in the ngspice of this machine and rusage totalcputime prints the
wall time.

Most of the iterations go to the phase transitions at ticks 0, 8, 16, 24,
26 and 31, where the step starts at 50 ps behind each bridge edge and
grows by less than a third a step, and to the 15% of steps that the
truncation test rejects. The forced points cost less than their share,
because they converge in two or three iterations: halving the window from
8 ns to 4 ns saved 16% of the points but only 7 to 13% of the CPU.

Tried and not kept, on runs of 12 cycles at typical:

- A largest step of 100 ns in place of 50 ns saved 4% of the iterations
  and is kept.
- A charge tolerance of 0.1 pC in place of 10 fC saved 29% of the
  iterations, with the same bits and the states at every strobe within
  0.09 mV of the C-to-V output. Whole runs at the slow corner then stopped
  on a Newton step to NaN in the first cycle, and again at 26.5 us when the
  looser tolerance was set only after a start-up of 20 us.
- A relative tolerance of 3e-3 saved 16% of the iterations; it was not
  run whole.
- Six Newton iterations a step in place of ten changed nothing, because
  the rejected steps fail the truncation test, not the Newton loop.
