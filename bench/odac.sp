* odac: offset DAC step, C-to-V offset and DMOD shift at the sensor

* ======================================================================
* odac.sp  offset DAC, C-to-V offset and DMOD shift, mass centred
* ======================================================================

.param t1b   = 1u
.param dmod  = 0
.param cstep = 8f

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
xsens mass senp senn sensor accel=0 cmis=0

xcore mass senp senn vref ibias
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10
+ selz selz selz selz selz selp5 selo selo selo selo selo selpb5
+ selz selz selz selz selz seln5 selo selo selo selo selo selnb5
+ comp lost vdd 0 argkmod_core
.nodeset v(comp)=0 v(xcore.compb)={vdd}

* ---------------------------------------------------------------- mismatch step
* A capacitor of cstep joins the mass pad to SENP from the middle of 3K in
* cycle 6, while every sensor node is held at 0, so the switch moves no
* charge. Until then its free plate follows the mass pad.
.param tstep = {t0 + 6*tper + 3.5u}
cmstep mass tap {cstep}
sstep tap senp ctlstep 0 swstep
vstep ctlstep 0 pwl(0 0 {tstep} 0 {tstep + 1n} 1)
.model swstep sw vt=0.5 vh=0 ron=1 roff=1e12

* ---------------------------------------------------------------- offset DAC code
* Bits 0 to 4 stay at code 0 and share one drive for each level. Bit 5
* takes code +32 in cycle 5 and -32 in cycle 6, changing in tick 0 as the
* logic does.
.param tplus  = {t0 + 5*tper}
.param tminus = {t0 + 6*tper}
.param tzero  = {t0 + 7*tper}

vsel0 sel0 0 0
vsel1 sel1 0 {vdd}
rsel0 sel0 selz 1k
rsel1 sel1 selo 1k

vn5  sn5  0 pwl(0 0      {tplus} 0      {tplus + 1n} {vdd} {tminus} {vdd} {tminus + 1n} 0)
vnb5 snb5 0 pwl(0 {vdd}  {tplus} {vdd}  {tplus + 1n} 0     {tminus} 0     {tminus + 1n} {vdd})
vp5  sp5  0 pwl(0 0      {tminus} 0     {tminus + 1n} {vdd} {tzero} {vdd}  {tzero + 1n} 0)
vpb5 spb5 0 pwl(0 {vdd}  {tminus} {vdd} {tminus + 1n} 0     {tzero} 0      {tzero + 1n} {vdd})
rn5  sn5  seln5  1k
rnb5 snb5 selnb5 1k
rp5  sp5  selp5  1k
rpb5 spb5 selpb5 1k

* ---------------------------------------------------------------- operating point
.include core_safe_state.sp

* ---------------------------------------------------------------- runs
* The first run holds code 0 for four cycles while the common mode of the
* C-to-V settles from its operating point, and is read in cycles 4 to 7.
* The known step gives the C-to-V gain, so every figure is referred to the
* sensor without a model of that gain. The second run has DMOD high and is
* read against the first in cycle 1, which ends at 7 us. The relative
* tolerance is 3e-4: at 1e-3 the typical run stopped at a phase edge, and
* at 1e-4 the fast one did (design note 47).
.option method=gear reltol=3e-4
.csparam cstep = {cstep}
.csparam vref_v = {vref}
.csparam cf1_f  = {cf1}
.tran 50n 31u
.save v(xcore.cp) v(xcore.cn) v(ph9)
.control
set num_threads=1
run
wrdata odac_codes.dat v(xcore.cp) v(xcore.cn) v(ph9)

alterparam dmod = 1
reset
tran 50n 7u
wrdata odac_dmod.dat v(xcore.cp) v(xcore.cn) v(ph9)

let cstep_ff = cstep*1e15
echo "cstep_ff = $&cstep_ff"
echo "code = 32"
let cf1_pf = cf1_f*1e12
echo "vref_v = $&vref_v"
echo "cf1_pf = $&cf1_pf"

* ngspice on this machine gives wall time for totalcputime and nothing for
* totcputime, so the CPU time comes from ps
rusage totalcputime
echo
shell ps -o times -p $$
.endc
.end
