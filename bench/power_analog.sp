* ======================================================================
* power_analog.sp  whole readout for the supply and reference power
* ======================================================================

* Twelve cycles at 2 g with a cancelled mismatch; the power is averaged
* over the last four whole cycles, from one rising strobe edge to another.
.param accel  = 2
.param cmis   = 7.5f
.param t_input = 0
.param t_ramp  = 0
.param code   = 30
.param trst   = 1.03u
.param tmoden = 0

.include readout_tb.sp

vclken a_clken 0 pwl(0 0 123.5n 0 124.5n {vdd})
aclken [a_clken] [d_clken] adcb

.option method=gear reltol=2e-3
.csparam vdd_v  = {vdd}
.csparam vref_v = {vref}
.tran 10n 50u
.save v(stb) i(vsup) i(vrsrc)
.control
set num_threads=1
set xtrtol=15
run
meas tran t0 when v(stb)=0.6 rise=8
meas tran t1 when v(stb)=0.6 rise=12
meas tran isup avg i(vsup) from=t0 to=t1
meas tran iref avg i(vrsrc) from=t0 to=t1
let analog_uw = -(isup*vdd_v + iref*vref_v)*1e6
print analog_uw
.endc
