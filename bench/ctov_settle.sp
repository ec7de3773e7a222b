* ctov_settle: C-to-V settling after the sense step, and its shift with DMOD

* ======================================================================
* ctov_settle.sp  C-to-V settling with the sensor, mux, ODAC and load
* ======================================================================

* A bondwire mismatch of 20 fF is the signal, so that the proof mass stays
* centred. The first run stretches the sense phase to 1.75 us, which the
* clock-loss guard still allows, to find the settled trajectory; the next
* two compare DMOD low and high at the normal 1 us.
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
+ selp0 selp1 selp2 selp3 selp4 selp5 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5
+ seln0 seln1 seln2 seln3 seln4 seln5 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5
+ comp lost vdd 0 argkmod_core
.nodeset v(comp)=0 v(xcore.compb)={vdd}

* offset DAC at code 0
vsel0 vsel0 0 0
vsel1 vsel1 0 {vdd}
rsp0 vsel0 selp0 1k
rsp1 vsel0 selp1 1k
rsp2 vsel0 selp2 1k
rsp3 vsel0 selp3 1k
rsp4 vsel0 selp4 1k
rsp5 vsel0 selp5 1k
rsn0 vsel0 seln0 1k
rsn1 vsel0 seln1 1k
rsn2 vsel0 seln2 1k
rsn3 vsel0 seln3 1k
rsn4 vsel0 seln4 1k
rsn5 vsel0 seln5 1k
rpb0 vsel1 selpb0 1k
rpb1 vsel1 selpb1 1k
rpb2 vsel1 selpb2 1k
rpb3 vsel1 selpb3 1k
rpb4 vsel1 selpb4 1k
rpb5 vsel1 selpb5 1k
rnb0 vsel1 selnb0 1k
rnb1 vsel1 selnb1 1k
rnb2 vsel1 selnb2 1k
rnb3 vsel1 selnb3 1k
rnb4 vsel1 selnb4 1k
rnb5 vsel1 selnb5 1k

* ---------------------------------------------------------------- runs
.option method=gear
.tran 50n 16u
.save v(xcore.cp) v(xcore.cn) v(ph9)
.control
set num_threads=1
run
wrdata settle.dat v(xcore.cp) v(xcore.cn) v(ph9)
alterparam t1b = 1u
reset
tran 50n 14u
wrdata dmod_low.dat v(xcore.cp) v(xcore.cn) v(ph9)
alterparam dmod = 1
reset
tran 50n 14u
wrdata dmod_high.dat v(xcore.cp) v(xcore.cn) v(ph9)
echo "cmis_ff = 20"
rusage totcputime
.endc
.end
