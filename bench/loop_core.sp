* ======================================================================
* loop_core.sp  whole-readout testbench body for the loop benches
* ======================================================================

* The including deck sets accel_fs and cmis. Full scale is 8 g. The run is
* 1.31 us of reset, the warm-up, the counted cycles and one spare cycle.
.param accel    = {8*accel_fs}
.param warmup   = 24
.param counted  = 128
.param trst     = 1.03u
.param tmoden   = {trst + 8*4u}

* ---------------------------------------------------------------- offset DAC preset
* The code is the one a trim would set: the nearest code to the mismatch
* at this corner's LSB. The LSB follows the kit's MIM density through the
* 1.45 um unit and its edge. The unit takes a VREF/16 step, which its
* switches enlarge by 1%, against the step of VREF less the 0.146 V
* common-mode fall of the summing nodes that the sensor sees.
.param cunit = {cap_carea*1.45*1.45 + 4*1.45*40e-18}
.param lsb   = {1.01*cunit*(vref/16)/(vref - 0.146)}
.param code  = {floor(cmis/lsb + 0.5)}

.include readout_tb.sp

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

* ---------------------------------------------------------------- start
* The operating point has the clock stopped, so the guard of phase_drv
* would start tripped and release all lines at once at the first e1 edge,
* where a run stopped on a Newton step to NaN (design note 27). The run
* starts as if the clock had been running, with the e1-low timer empty.
.ic v(xcore.xdrv.ta)=0

* ---------------------------------------------------------------- run
.option method=gear reltol=2e-3
.csparam accel_fs = {accel_fs}
.csparam cmis_ff  = {cmis*1e15}
.csparam code     = {code}
.csparam carea    = {cap_carea}
.csparam warmup   = {warmup}
.csparam counted  = {counted}
.tran 50n 614u 0 100n
.save v(bs) v(stb) v(dmod) v(l_ph9) v(xcore.vcmi) v(n.xsens.nelem#xpos) v(lost)
+ v(xcore.q1) v(xcore.cp) v(xcore.cn) v(xcore.xic.vip) v(xcore.xic.vin) v(xcore.kp) v(xcore.kn)
.control
set num_threads=1

* XSPICE sets trtol for every device; 7 ran the runs that stopped with 15
* on a Newton step to NaN (design note 22)
set xtrtol=7
run
echo "accel_fs = $&accel_fs"
echo "cmis_ff = $&cmis_ff"
echo "code = $&code"
echo "cap_carea = $&carea"
echo "warmup = $&warmup"
echo "counted = $&counted"
wrdata loop.dat v(bs) v(stb) v(dmod) v(l_ph9) v(xcore.vcmi) v(n.xsens.nelem#xpos) v(lost) v(xcore.q1) v(xcore.cp) v(xcore.cn) v(xcore.xic.vip) v(xcore.xic.vin) v(xcore.kp) v(xcore.kn)

* ngspice on this machine gives wall time for totalcputime and nothing for
* totcputime, so the CPU time comes from ps
rusage accept traniter totalcputime
echo
shell ps -o times -p $$
.endc
