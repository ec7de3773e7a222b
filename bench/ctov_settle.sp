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

* ---------------------------------------------------------------- run
* the third sense phase starts at 11.5 us and its fit ends at 13.05 us;
* steps of at most 10 ns, without which the run on the drawn amplifier
* stops at the mass edge of 10.5 us with a step of 6e-20 s
.option method=gear
.tran 50n 13.2u 0 10n
.save v(xcore.cp) v(xcore.cn) v(ph9)
.control
set num_threads=1
run
wrdata settle.dat v(xcore.cp) v(xcore.cn) v(ph9)
echo "cmis_ff = 20"
rusage totcputime
.endc
.end
