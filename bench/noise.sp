* noise: input-referred noise of the C-to-V, an estimate from .noise in each sampling configuration

* ======================================================================
* noise.sp  .noise of the sense chain in its 1A and 1B configurations
* ======================================================================

* The switches hold the configuration of one phase through static
* gates. Nodes that float in 1B get 1 TOhm resistors without noise, which
* set the operating point and add nothing above a few hertz.
.param p1a = 1
.param p1b = {1 - p1a}

.include ../cir/sc_values.sp
.include ../cir/mux.sp
.include ../cir/ctov.sp
.include ../cir/intcomp.sp
.include sensor.sp

* ---------------------------------------------------------------- supplies
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.5
vrsrc vrsrc 0 dc {vref} ac 1
rref  vrsrc vref 10
iib   vdd ibias 5u

* ---------------------------------------------------------------- static phases
vm1   m1   0 {p1a*vdd}
vm1b  m1b  0 {p1b*vdd}
vm0   m0   0 {p1b*vdd}
vm0b  m0b  0 {p1a*vdd}
ve1   e1   0 {vdd}
ve1b  e1b  0 0
voff  off  0 0
von   on   0 {vdd}
vr1a  r1a  0 {p1a*vdd}
vr1ab r1ab 0 {p1b*vdd}
vs1b  s1b  0 {p1b*vdd}
vs1bb s1bb 0 {p1a*vdd}

* ---------------------------------------------------------------- circuit
xsens mass senp senn sensor accel=0 cmis=0
xbias ibias vref vbp vbpc vbnc vcmfb_ref vcm vcmi vr16 vdd 0 bias
xmux mass senp senn sp sn vref vdd 0
+ m1 m1b m0 m0b e1 e1b off on off on off on off on off on mux
xctov sp sn cp cn vcm vcmi vr16 vcmfb_ref vbp vbpc vbnc r1a r1ab s1b s1bb
+ off off off off off off on on on on on on off off off off off off on on on on on on
+ vdd 0 ctov
xic cp cn kp kn vcm vcmfb_ref vbp vbpc vbnc r1a r1ab s1b s1bb vdd 0 intcomp

* operating point of floating nodes
rdc1  sp            vcmi 1e12 noisy=0
rdc2  sn            vcmi 1e12 noisy=0
rdc3  xctov.ginp    vcm  1e12 noisy=0
rdc4  xctov.ginn    vcm  1e12 noisy=0
rdc5  xic.s2p       vcm  1e12 noisy=0
rdc6  xic.s2n       vcm  1e12 noisy=0
rdc7  xic.g2p       vcm  1e12 noisy=0
rdc8  xic.g2n       vcm  1e12 noisy=0
rdc9  xic.f2p       vcm  1e12 noisy=0
rdc10 xic.f2n       vcm  1e12 noisy=0
rdc11 xic.s3p       vcm  1e12 noisy=0
rdc12 xic.s3n       vcm  1e12 noisy=0
rdc13 xic.kdpl      vcm  1e12 noisy=0
rdc14 xic.kdnl      vcm  1e12 noisy=0

* ---------------------------------------------------------------- gains
* summing-node capacitance: pad, sensor, ODAC array and wiring, CF1
.param cs      = {5p + 1p + 0.25p + 0.06p}
.param cf1_eff = {cf1*cap_carea/1.5e-15}
.param csum    = {cs + cf1_eff}
.param dvcm    = {vref*1p/(csum + 0.2p)}
.csparam sum_gain  = {csum/cf1_eff}
.csparam ctov_gain = {(vref - dvcm)/cf1_eff}
.csparam int_gain  = {ci2/cf2}

.control
set num_threads=1

* end of 1A: summing node and OTA input, sampled when r1a opens
noise v(sp,sn) vrsrc dec 20 1k 10g
setplot noise2
let var_reset = onoise_total^2
noise v(xctov.ginp,xctov.ginn) vrsrc dec 20 1k 10g
setplot noise4
let var_held = onoise_total^2

* end of 1B: C-to-V and integrator outputs
alterparam p1a = 0
reset
noise v(cp,cn) vrsrc dec 20 1k 10g
setplot noise6
let var_sense = onoise_total^2
noise v(xic.vip,xic.vin) vrsrc dec 20 1k 10g
setplot noise8
let var_int = onoise_total^2

echo "var_reset = $&noise2.var_reset"
echo "var_held = $&noise4.var_held"
echo "var_sense = $&noise6.var_sense"
echo "var_int = $&noise8.var_int"
echo "sum_gain = $&sum_gain"
echo "ctov_gain = $&ctov_gain"
echo "int_gain = $&int_gain"
.endc
.end
