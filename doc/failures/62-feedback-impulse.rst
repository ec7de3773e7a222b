Full scale short by 1% at large inputs
======================================

With the ``loop`` bench at -0.9 FS and every 128-cycle window after the
start-up judged, the readout missed the limit of 0.02 FS at every
corner: windows with five minority bits in 128 read -0.922 FS, 0.022 FS
from the input, in 2 to 7 of the 12 windows (``signoff sim
signoff/argkmod.toml loop`` at each corner, started at 18:47 UTC on
2026-12-21, on the circuit before the fix). The benches before kept
their inputs within 0.5 FS, where 1% of scale is at most 0.005 FS.

Cause: the feedback phase delivered 0.9905 to 0.9909 of the impulse of
VREF across the gap for 1 us (the same runs), so full scale was 7.92 to
7.93 g instead of 8 g. The electrode reaches VREF through the
break-before-make gap, the switch and the 2 x 5 kOhm routing of the
sensor at the electrode and at the mass, with 1 pF of element between
them. A ten-cycle run of the whole readout at rest (``signoff sim`` at
typical, 17:47 UTC, of the deck that became ``bench/impulse.sp``) lost
20 ns of VREF^2 in phase 2 and got 11 ns back from the discharge in 3R,
2.9 ns of it from the gap before the ground switch closes. The loop
model has the same lag (2 RP C0 = 10 ns) and gives 0.9919, with windows
of 0.022 FS at -0.9 FS as well.

Fix: the electrode ground lines egp and egn rise late. Their drivers
take 0.3u/9u pull-ups instead of 0.3u/3u, so an electrode that leaves
VREF at tick 24 floats at VREF for 11 ns (14 at slow, 10 at fast, in
ten-cycle runs at rest of the same deck at 18:09 UTC) before it is
grounded, and that hold returns the lost impulse. The same hold floats
the unpulled electrode at its 1B level at tick 16 and both electrodes at
VDD after 3K, which changes the impulse by a few hundredths of a percent
and the modulation by about 2%. The ``loop`` bench started at 18:47 UTC
on the fixed circuit gave 0.00625 FS in every window at every corner,
with impulses of 0.9989, 1.0014 and 0.9982 at typical, slow and fast.

Tried first: a hold from the kit's rppd and MIM (27 kOhm and 0.5 pF in
the pull-up of the driver) gave 0.9981, 0.9989 and 0.9960 in ten-cycle
runs of that deck between 17:50 and 18:06 UTC, and 34 kOhm gave 1.0006,
1.0025 and 0.9972. It spread no less over the corners than the long
pull-up, which needs no new part. Pull-ups of 12u and 10u gave 1.0027 /
1.0048 / 0.9999 and 1.0003 / 1.0032 / 0.9994.

Two more faults showed on the way. Runs at slow stopped on a Newton step
to NaN (design note 22) 11 ns after the clock edges of ticks 24 and 31,
where the ground lines now switch after the steps have grown to 4 ns;
the whole-readout decks force a time point every 1 ns from 7 to 19 ns
after both edges. With the input on from the first cycle, two random
first bits at slow pushed the mass 14 nm out and held one bit for 44
cycles, into the judged windows. The input now rises from cycle 4 to
cycle 12 with the mass centred at the start. The integrator then winds
up until cycle 31 to 33, and the windows that count start after the
first reversal once the input is whole.

The changed step sequence also stopped one of the 40 slow mismatch runs
of ``ctov_settle`` (sample 38) at the comparator strobe of 8.375 us, in
the CI run of 2026-12-21 started at 19:25 UTC. That bench now ends at
8.35 us, after its fit window and before the strobe, and its 43 runs
then finished in ``signoff sim signoff/argkmod.toml ctov_settle``
started at 20:06 UTC (40 of 40 settled).

Cost: each ``loop`` run has 173 cycles instead of 153, and took 1883 to
1949 s of CPU with seven whole-readout runs sharing the eight cores.
