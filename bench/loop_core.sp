* ======================================================================
* loop_core.sp  whole-readout testbench body for the loop benches
* ======================================================================

* The including deck sets accel_fs, cmis and windows. Full scale is 8 g.
* The run is 1.31 us of reset, the warm-up, the counted cycles and
* windows more cycles.
.param accel    = {8*accel_fs}
.param warmup   = 24
.param counted  = 128
.param trst     = 1.03u
.param tmoden   = {trst + 8*4u}
.param tstop    = {1.3125u + (warmup + counted + windows)*4u}

* The mass starts centred and at rest, and the input rises from cycle 4
* to cycle 12, after the first bits, which the start of the switched-
* capacitor CMFBs makes random. Near full scale the loop has little force
* to spare: with the input on from the start, two wrong first bits at
* slow pushed the mass 14 nm out for 46 cycles (design note 62). At
* 0.9 FS the integrator then winds up until about cycle 32, so the
* windows that count start after the first reversal once the input is
* whole, and not before the warm-up.
.param input_start = 4
.param input_full = 12
.param t_input  = {1.3125u + input_start*4u}
.param t_ramp   = {(input_full - input_start)*4u}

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
.include readout_steps.sp

* ---------------------------------------------------------------- run
.option method=gear reltol=2e-3
.csparam accel_fs = {accel_fs}
.csparam cmis_ff  = {cmis*1e15}
.csparam code     = {code}
.csparam carea    = {cap_carea}
.csparam warmup   = {warmup}
.csparam counted  = {counted}
.csparam start    = {input_start}
.csparam full     = {input_full}
.csparam vref_v   = {vref}
.tran 50n {tstop} 0 100n
.save v(bs) v(stb) v(dmod) v(l_ph9) v(xcore.vcmi) v(n.xsens.nelem#xpos) v(lost)
+ v(xcore.q1) v(xcore.cp) v(xcore.cn) v(xcore.xic.vip) v(xcore.xic.vin) v(xcore.kp) v(xcore.kn)
+ v(xsens.senp_e) v(xsens.senn_e) v(xsens.mass_e)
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
echo "input_start = $&start"
echo "input_full = $&full"
echo "vref_v = $&vref_v"
wrdata loop.dat v(bs) v(stb) v(dmod) v(l_ph9) v(xcore.vcmi) v(n.xsens.nelem#xpos) v(lost) v(xcore.q1) v(xcore.cp) v(xcore.cn) v(xcore.xic.vip) v(xcore.xic.vin) v(xcore.kp) v(xcore.kn) v(xsens.senp_e) v(xsens.senn_e) v(xsens.mass_e)

* ngspice on this machine gives wall time for totalcputime and nothing for
* totcputime, so the CPU time comes from ps
rusage accept traniter totalcputime
echo
shell ps -o times -p $$
.endc
