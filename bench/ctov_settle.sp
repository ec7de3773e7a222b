* ctov_settle: C-to-V settling after the sense step

* ======================================================================
* ctov_settle.sp  C-to-V settling with the sensor, mux, ODAC and load
* ======================================================================

* A bondwire mismatch of 20 fF is the signal, so that the proof mass stays
* centred. The sense phase is stretched to 1.75 us, which the clock-loss
* guard still allows, so that the settled trajectory can be fitted after
* the 1 us point.
.param t1b  = 1.75u
.param dmod = 0
.param cmis = 20f

.include ../cir/sc_values.sp
.include ../cir/mux.sp
.include ../cir/ctov.sp
.include ../cir/intcomp.sp
.include ../cir/core.sp
.include sensor.sp
.include phases_src.sp

* ---------------------------------------------------------------- supplies
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.5
vrsrc vrsrc 0 {vref}
rref  vrsrc vref 10
iib   vdd ibias 5u

* ---------------------------------------------------------------- sensor and readout
xsens mass senp senn sensor accel=0 cmis={cmis}

xcore mass senp senn vref ibias
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10
+ selz selz selz selz selz selz selo selo selo selo selo selo
+ selz selz selz selz selz selz selo selo selo selo selo selo
+ comp lost vdd 0 argkmod_core
.nodeset v(comp)=0 v(xcore.compb)={vdd}

* offset DAC at code 0
vsel0 sel0 0 0
vsel1 sel1 0 {vdd}
rsel0 sel0 selz 1k
rsel1 sel1 selo 1k

* ---------------------------------------------------------------- operating point
.include core_safe_state.sp

* ---------------------------------------------------------------- run
* The differential output is some 30 mV on nodes near 0.35 V, so the
* default reltol of 1e-3 leaves errors of 0.02 % in the settling figure
* and 4 % in the gain; 1e-4 resolves both. The second sense phase starts
* at 6.75 us and its fit ends at 8.3 us. The run ends before the strobe
* of 8.375 us, which the figure does not use and where a slow mismatch
* run stopped on a Newton step to NaN (design note 62).
.option method=gear reltol=1e-4
.csparam vref_v = {vref}
.csparam cf1_f  = {cf1}
.tran 50n 8.35u
.save v(xcore.cp) v(xcore.cn) v(ph9)
.control
set num_threads=1
run
wrdata settle.dat v(xcore.cp) v(xcore.cn) v(ph9)
echo "cmis_ff = 20"
let cf1_pf = cf1_f*1e12
echo "vref_v = $&vref_v"
echo "cf1_pf = $&cf1_pf"
.endc
.end
