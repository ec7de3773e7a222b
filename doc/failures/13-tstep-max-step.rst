Output step capping the time step
=================================

The first whole-readout deck asked for ``.tran 10n``. ngspice takes the
smaller of that output step and a fiftieth of the run as its largest time
step, so every 125 ns tick had 12 time points even where nothing moved.

Fix: the loop benches ask for a 50 ns output step. The phase edges still set
the small steps where they are needed.
