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
* In the safe state the CMFB gates, the held integrator plates and the
* difference plates of the compensator see only capacitors, so the
* operating point rested on leakage and gmin and failed in some mismatch
* runs. 1 MH chokes tie them to their settled levels at DC; over the run
* each carries a constant current of picoamperes.
lcm1  xcore.xctov.xota.cmfb  xcore.vcmfb_ref 1e6
lcm2  xcore.xic.xota2.cmfb   xcore.vcmfb_ref 1e6
lcm3  xcore.xic.xota3.cmfb   xcore.vcmfb_ref 1e6
lf2p  xcore.xic.f2p          xcore.vcm       1e6
lf2n  xcore.xic.f2n          xcore.vcm       1e6
lkdp  xcore.xic.kdpl         xcore.vcm       1e6
lkdn  xcore.xic.kdnl         xcore.vcm       1e6

* The operating point has the phases static with e1 low, so the guard of
* phase_drv would start tripped and release every line at once at the
* first e1 edge, where runs stopped on a Newton step to NaN (design note
* 27). The run starts as if the clock had been running, with the e1-low
* timer empty.
.ic v(xcore.xdrv.ta)=0

* ---------------------------------------------------------------- run
* The differential output is some 30 mV on nodes near 0.35 V, so the
* default reltol of 1e-3 leaves errors of 0.02 % in the settling figure
* and 4 % in the gain; 1e-4 resolves both. The second sense phase starts
* at 6.75 us and its fit ends at 8.3 us.
.option method=gear reltol=1e-4
.tran 50n 8.45u
.save v(xcore.cp) v(xcore.cn) v(ph9)
.control
set num_threads=1
run
wrdata settle.dat v(xcore.cp) v(xcore.cn) v(ph9)
echo "cmis_ff = 20"
.endc
.end
