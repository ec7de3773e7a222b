* impulse: whole readout at rest, feedback impulse of each cycle

* ======================================================================
* impulse.sp  feedback impulse of the whole readout, mass centred
* ======================================================================

* No input and no mismatch, so the mass stays centred and the bit
* alternates between the electrodes. MOD_EN stays low for the whole run.
.param accel    = 0
.param cmis     = 0
.param t_input  = 0
.param t_ramp   = 0
.param code     = 0
.param trst     = 1.03u
.param tmoden   = {trst + 8*4u}

.include readout_tb.sp
.include readout_steps.sp

* ---------------------------------------------------------------- run
.option method=gear reltol=2e-3
.csparam vref_v = {vref}
.tran 50n {1.3125u + 6*4u} 0 100n
.save v(bs) v(l_ph9) v(xsens.senp_e) v(xsens.senn_e) v(xsens.mass_e)
.control
set num_threads=1

* XSPICE sets trtol for every device; 7 ran the runs that stopped with 15
* on a Newton step to NaN (design note 22)
set xtrtol=7
run
echo "vref_v = $&vref_v"
wrdata impulse.dat v(bs) v(l_ph9) v(xsens.senp_e) v(xsens.senn_e) v(xsens.mass_e)

* ngspice on this machine gives wall time for totalcputime and nothing for
* totcputime, so the CPU time comes from ps
rusage accept traniter totalcputime
echo
shell ps -o times -p $$
.endc
.end
