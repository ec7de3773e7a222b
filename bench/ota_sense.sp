* ota_sense: open-loop gain, input capacitance and closed-loop settling of the C-to-V amplifier in the sense phase

* ======================================================================
* ota_sense.sp  C-to-V amplifier in 1B with the readout as its load
* ======================================================================

.include ../cir/sc_values.sp
.include ../cir/mux.sp
.include ../cir/ctov.sp
.include ../cir/intcomp.sp

* mass step of 1B at the summing nodes, for their 1B level
.param dv1 = {vref*1p/(5p + 1p + 0.3p + cf1)}

* MIM value with its edge, at the corner's density
.func cmim(c) {c*cap_carea/1.5e-15 + 4*sqrt(c/1.5e-3)*1e6*40e-18}

* ---------------------------------------------------------------- supplies
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.5
vrsrc vrsrc 0 {vref}
rref  vrsrc vref 10
iib   vdd ibias 5u

* ---------------------------------------------------------------- phase levels of 1B
* mass on vss, electrodes on the summing nodes, s1b on and r1a off,
* through the drive resistance of a line driver
vhi   hi    0 {vdd}
vlo   lo    0 0
rm1   lo    m1   200
rm1b  hi    m1b  200
rm0   hi    m0   200
rm0b  lo    m0b  200
rr1a  lo    r1a  200
rr1ab hi    r1ab 200
rs1b  hi    s1b  200
rs1bb lo    s1bb 200
ron   hi    on   200
roff  lo    off  200

* ---------------------------------------------------------------- sensor
* pads, routing and rest capacitances of the sensor at rest
cpm   mass  0 5p
cpp   senp  0 5p
cpn   senn  0 5p
rpm   mass  masse 5k
rpp   senp  senpe 5k
rpn   senn  senne 5k
c0p   senpe masse 1p
c0n   senne masse 1p

* ---------------------------------------------------------------- circuit
* offset DAC at code 0, integrator and compensator as the load
xbias ibias vref vbp vbpc vbnc vcmfb_ref vcm vcmi vr16 vdd 0 bias
xmux mass senp senn sp sn vref vdd 0
+ m1 m1b m0 m0b on off off on off on off on off on off on mux
xctov sp sn cp cn vcm vcmi vr16 vcmfb_ref vbp vbpc vbnc r1a r1ab s1b s1bb
+ off off off off off off on on on on on on off off off off off off on on on on on on
+ vdd 0 ctov
xic cp cn kp kn vcm vcmfb_ref vbp vbpc vbnc r1a r1ab s1b s1bb vdd 0 intcomp

* ---------------------------------------------------------------- DC paths
* Nodes that only capacitors hold in 1B get their settled level through
* 100 kOhm and a 1 MH choke, open above a few hertz: each CMFB node the
* level of its switched CMFB, the summing nodes their level after the
* mass step, and each CDS gate the opposite output as in 1a. The test
* sources vgp and vgn in the gate paths drive the open-loop gain run at
* 1 Hz, where the chokes close every DC loop.
ecm1  cm1d  0 vol='(v(cp) + v(cn))/2 + v(vcmfb_ref) - v(vcm)'
ecm2  cm2d  0 vol='(v(xic.vip) + v(xic.vin))/2 + v(vcmfb_ref) - v(vcm)'
ecm3  cm3d  0 vol='(v(kp) + v(kn))/2 + v(vcmfb_ref) - v(vcm)'
rcm1  cm1d  cm1l 100k
rcm2  cm2d  cm2l 100k
rcm3  cm3d  cm3l 100k
lcm1  cm1l  xctov.xota.cmfb 1e6
lcm2  cm2l  xic.xota2.cmfb  1e6
lcm3  cm3l  xic.xota3.cmfb  1e6

es1   s1d   0 vol='v(vcmi) - dv1'
rs1p  s1d   s1pl 100k
rs1n  s1d   s1nl 100k
ls1p  s1pl  sp 1e6
ls1n  s1nl  sn 1e6

eg1p  g1pd  0 vol='v(cn) - dv1'
eg1n  g1nd  0 vol='v(cp) - dv1'
vgp   g1pd  g1pt dc 0 ac 0
vgn   g1nd  g1nt dc 0 ac 0
rg1p  g1pt  g1pl 100k
rg1n  g1nt  g1nl 100k
lg1p  g1pl  xctov.ginp 1e6
lg1n  g1nl  xctov.ginn 1e6

rs2p  vcm   s2pl 100k
rs2n  vcm   s2nl 100k
ls2p  s2pl  xic.s2p 1e6
ls2n  s2nl  xic.s2n 1e6

eg2p  g2pd  0 vol='v(xic.vin)'
eg2n  g2nd  0 vol='v(xic.vip)'
rg2p  g2pd  g2pl 100k
rg2n  g2nd  g2nl 100k
lg2p  g2pl  xic.g2p 1e6
lg2n  g2nl  xic.g2n 1e6

eg3p  g3pd  0 vol='v(kn)'
eg3n  g3nd  0 vol='v(kp)'
rg3p  g3pd  g3pl 100k
rg3n  g3nd  g3nl 100k
lg3p  g3pl  xic.s3n 1e6
lg3n  g3nl  xic.s3p 1e6

* ---------------------------------------------------------------- test currents
* charge into the summing nodes, in antiphase
iqp   0 sp dc 0 ac 0
iqn   0 sn dc 0 ac 0

* outputs at vcm and CMFB gates near their level, to shorten the gmin steps
.nodeset v(cp)={vref/3} v(cn)={vref/3} v(kp)={vref/3} v(kn)={vref/3} v(xic.vip)={vref/3} v(xic.vin)={vref/3}
+ v(xctov.xota.cmfb)=0.28 v(xic.xota2.cmfb)=0.28 v(xic.xota3.cmfb)=0.28

.csparam ch1_f = {cmim(ch1)}
.csparam cf1_f = {cmim(cf1)}

.control
set num_threads=1

* Operating point: the tail node carries only the input pair, so a tail
* source with its saturation voltage across it puts its whole current
* through the pair. blocks.py judges these lines before any figure.
op
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let tail1 = vdd_v - v(xctov.xota.tail)
let tail2 = vdd_v - v(xic.xota2.tail)
let tail3 = vdd_v - v(xic.xota3.tail)
let cm1 = ((v(cp) + v(cn))/2 - vcm_v)*1e3
let cm2 = ((v(xic.vip) + v(xic.vin))/2 - vcm_v)*1e3
let cm3 = ((v(kp) + v(kn))/2 - vcm_v)*1e3
let dm1 = (v(cp) - v(cn))*1e3
let dm2 = (v(xic.vip) - v(xic.vin))*1e3
let dm3 = (v(kp) - v(kn))*1e3
echo "op_ctov_tail_vsd_v = $&tail1"
echo "op_ctov_cm_mv = $&cm1"
echo "op_ctov_dm_mv = $&dm1"
echo "op_integrator_tail_vsd_v = $&tail2"
echo "op_integrator_cm_mv = $&cm2"
echo "op_integrator_dm_mv = $&dm2"
echo "op_compensator_tail_vsd_v = $&tail3"
echo "op_compensator_cm_mv = $&cm3"
echo "op_compensator_dm_mv = $&dm3"

* open-loop gain, output difference over gate difference, at 1 and 10 Hz
alter @vgp[acmag] = 0.5
alter @vgn[acmag] = 0.5
alter @vgn[acphase] = 180
ac dec 1 1 10
let gain = (v(cp) - v(cn))/(v(xctov.ginp) - v(xctov.ginn))
let gain1_re = real(gain[0])
let gain1_im = imag(gain[0])
let gain10_re = real(gain[1])
let gain10_im = imag(gain[1])
echo "gain_1hz_re = $&gain1_re"
echo "gain_1hz_im = $&gain1_im"
echo "gain_10hz_re = $&gain10_re"
echo "gain_10hz_im = $&gain10_im"
alter @vgp[acmag] = 0
alter @vgn[acmag] = 0

* Closed loop: charge into the summing nodes against the output, and the
* division between each summing node and its CDS gate across CH1. The
* division is read at 1 MHz: at 10 kHz the output swings some 2000 times
* the gate, and the gate choke and the open unity-feedback switch carry
* enough of it to turn the gate capacitance negative.
alter @iqp[acmag] = 0.5
alter @iqn[acmag] = 0.5
alter @iqn[acphase] = 180
ac dec 40 10k 1g
let charge_gain = mag(v(cp) - v(cn))*2*pi*frequency
let division = (v(sp) - v(sn))/(v(xctov.ginn) - v(xctov.ginp))
wrdata ota_sense_ac.dat charge_gain division

echo "ch1_f = $&ch1_f"
echo "cf1_f = $&cf1_f"
.endc
.end
