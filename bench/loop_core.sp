* ======================================================================
* loop_core.sp  whole-readout testbench body for the loop benches
* ======================================================================

* The including deck sets accel_fs, cmis and code. Full scale is 8 g. The
* run is 1 us of reset, the warm-up, the counted cycles and one spare cycle.
.param accel    = {8*accel_fs}
.param warmup   = 24
.param counted  = 128
.param trst     = 1.03u
.param tmoden   = {trst + 8*4u}

.include readout_tb.sp

* ---------------------------------------------------------------- clock
* clock running from 125 ns
vclken a_clken 0 pwl(0 0 123.5n 0 124.5n {vdd})
aclken [a_clken] [d_clken] adcb

* ---------------------------------------------------------------- run
.option method=gear reltol=2e-3
.csparam accel_fs = {accel_fs}
.csparam warmup   = {warmup}
.csparam counted  = {counted}
.tran 50n 614u
.save v(bs) v(stb) v(dmod) v(l_ph9) v(xcore.vcmi) v(n.xsens.nelem#xpos) v(lost)
.control
set num_threads=1
* XSPICE would cut trtol to 1 and double the time points; the analog
* blocks keep the default of the analog solver
set xtrtol=15
run
echo "accel_fs = $&accel_fs"
echo "warmup = $&warmup"
echo "counted = $&counted"
wrdata loop.dat v(bs) v(stb) v(dmod) v(l_ph9) v(xcore.vcmi) v(n.xsens.nelem#xpos) v(lost)
rusage totcputime
.endc
