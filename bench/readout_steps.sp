* ======================================================================
* readout_steps.sp  clock and forced time points of the whole readout
* ======================================================================

* ---------------------------------------------------------------- clock
* clock running from 125 ns; the reset synchroniser releases the logic at
* the clock edge of 1.1875 us, so tick 0 of cycle 0 starts at 1.3125 us
vclken a_clken 0 pwl(0 0 123.5n 0 124.5n {vdd})
aclken [a_clken] [d_clken] adcb

* ---------------------------------------------------------------- latch steps
* Long steps after the strobe hold the comparator latch at its midpoint or
* reverse it (design note 23). This source, on its own node, forces a time
* point every 200 ps from 4.4 to 8.4 ns after the clock edge of tick 15 in
* every cycle: the strobe reaches the latch 4.7 to 5.3 ns after that edge,
* and the latch decides a 0.1 mV input 1.3 ns (typical) to 2.7 ns (slow)
* after the strobe (design note 24).
.param tbrk = {1.3125u + 15*125n + 4.4n}
vbrk brk 0 pwl(0 0 {tbrk} 0 {tbrk + 0.2n} 1m {tbrk + 0.4n} 0 {tbrk + 0.6n} 1m
+ {tbrk + 0.8n} 0 {tbrk + 1.0n} 1m {tbrk + 1.2n} 0 {tbrk + 1.4n} 1m
+ {tbrk + 1.6n} 0 {tbrk + 1.8n} 1m {tbrk + 2.0n} 0 {tbrk + 2.2n} 1m
+ {tbrk + 2.4n} 0 {tbrk + 2.6n} 1m {tbrk + 2.8n} 0 {tbrk + 3.0n} 1m
+ {tbrk + 3.2n} 0 {tbrk + 3.4n} 1m {tbrk + 3.6n} 0 {tbrk + 3.8n} 1m
+ {tbrk + 4.0n} 0 4u 0) r=0
rbrk brk 0 1k

* ---------------------------------------------------------------- ground steps
* The electrode ground lines rise 10 to 14 ns after the clock edges of
* ticks 24 and 31, when the steps have grown to some 4 ns since the edge,
* and runs at slow stopped there on a Newton step to NaN (design note
* 62). This source forces a time point every 1 ns from 7 to 19 ns after
* both edges, placed in the first 4 us and repeated with it.
.param thold = {1.3125u + 24*125n - 4u}
vhold hold 0 pwl(0 0 {thold + 7n} 0 {thold + 8n} 1m {thold + 9n} 0
+ {thold + 10n} 1m {thold + 11n} 0 {thold + 12n} 1m {thold + 13n} 0
+ {thold + 14n} 1m {thold + 15n} 0 {thold + 16n} 1m {thold + 17n} 0
+ {thold + 18n} 1m {thold + 19n} 0 {thold + 875n + 7n} 1m
+ {thold + 875n + 8n} 0 {thold + 875n + 9n} 1m {thold + 875n + 10n} 0
+ {thold + 875n + 11n} 1m {thold + 875n + 12n} 0 {thold + 875n + 13n} 1m
+ {thold + 875n + 14n} 0 {thold + 875n + 15n} 1m {thold + 875n + 16n} 0
+ {thold + 875n + 17n} 1m {thold + 875n + 18n} 0 {thold + 875n + 19n} 1m 4u 0) r=0
rhold hold 0 1k

* ---------------------------------------------------------------- start
* The operating point has the clock stopped, so the guard of phase_drv
* would start tripped and release all lines at once at the first e1 edge,
* where a run stopped on a Newton step to NaN (design note 27). The run
* starts as if the clock had been running, with the e1-low timer empty.
.ic v(xcore.xdrv.ta)=0
