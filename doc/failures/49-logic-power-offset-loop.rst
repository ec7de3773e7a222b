Logic power run stopped once the offset loop was added
======================================================

With ``argkmod_offset`` in the logic, the synthesised netlist grew from 43
to 87 flip-flops and from 1946 to 5156 transistors. The ``power`` bench at
typical then stopped with "timestep too small" at node clk, 1.813 us into
the logic run, on the rising clock edge of tick 11, after 1006 s of CPU.
The deck held every step at 0.5 ns or less.

Cause: the stop of design note 10, at the same node on a clock edge where
many flip-flops switch. It was not traced further. Like the stops of
design note 22 it depends on the exact step sequence, and the same deck
ran on the smaller netlist.

Fix: a source on its own node forces a time point every 0.25 ns from
0.25 ns before to 4.5 ns after each rising clock edge and up to 3 ns after
each falling one, and the steps between edges may grow to 5 ns. The logic
run then reached its end with 50 fF and with 100 fF on the clock net
(18.70 and 18.52 uW of logic power, 1432 and 1484 s of CPU); the deck
keeps 50 fF. On the netlist without the offset loop the same steps read
9.92 uW against 9.98 with the 0.5 ns step, in 507 s instead of 760 s.

Tried on the netlist without the offset loop, each over the first 1.5 us
or to a stop: a relative tolerance of 5e-3 and a truncation tolerance of
30 stopped at the edge of tick 0, and so did forced points every 0.5 ns
and three points an edge. No forced points at all ran, with 725 time
points against 2277, but with 6.6 Newton iterations a point the CPU fell
by a quarter only, and the power read 4% higher.

Cost: the device evaluations set the CPU, 74 to 80 ms a Newton iteration
of the new netlist against 24 ms before, and the logic run needs some
19,500 iterations. In ``signoff sim`` started at 21:30 UTC on 2026-12-20
the ``power`` bench took 1475 s of CPU (24.6 core-minutes) against the
15 of its share, for 0.2764 mW in all and 0.0187 mW of logic. The bench
has ``minutes = 45``, since its runs come close to the default limit of
30 minutes.

With the tapered count of the offset loop (design note 60) the logic has
102 flip-flops and 673 cells. In the CI run of 2026-12-20 started at
23:00 UTC the ``power`` bench took 3253 s (54 minutes) with the machine
loaded, for 0.279 mW in all and 0.022 mW of logic, and the bench has
``minutes = 100``. The whole sign-off then exceeds its 180 core-minutes,
which ``signoff/pending`` holds as ``cpu_budget``.

The deck now runs with ``.option klu``. In ``signoff sim
signoff/argkmod.toml power --corner typical`` started at 17:47 UTC on
2026-12-21, the logic run took 1711 s from its start to its end, with
other runs sharing the cores, for 21.66 uW of logic power, the figure
of the default solver. It is still over the 15 core-minutes of the
bench's share, and near the 30 CPU minutes allowed for one simulation.
