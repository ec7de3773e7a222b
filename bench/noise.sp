* noise: input-referred noise of the C-to-V, an estimate for a clocked circuit from .noise in the 1A and 1B configurations

* ======================================================================
* noise.sp  .noise of the sense chain in its 1A and 1B configurations
* ======================================================================

* The figure is an estimate for a clocked circuit: ngspice has no
* periodic noise analysis, so each source is taken with .noise in the
* static configuration where it is sampled, and noise_post.py carries
* each sample to the C-to-V output by charge conservation and refers it
* to the input.
.param p1a = 1
.param p1b = {1 - p1a}

.include ../cir/sc_values.sp
.include ../cir/mux.sp
.include ../cir/ctov.sp
.include ../cir/intcomp.sp

* mass step of 1B at the summing nodes, for their 1B level
.param dv1 = {vref*1p/(5p + 1p + 0.3p + cf1)}

* MIM value with its edge, at the corner's density
.func cmim(c) {c*cap_carea/1.5e-15 + 4*sqrt(c/1.5e-3)*1e6*40e-18}

* sensor and offset DAC unit, for the charge of the floating summing net
.param c0   = 1p
.param cpad = {5p + 20f}
.param cu   = {odac_side*odac_side*cap_carea + 4*odac_side*40e-18}

* ---------------------------------------------------------------- supplies
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.5
vrsrc vrsrc 0 dc {vref} ac 1
rref  vrsrc vref 10
iib   vdd ibias 5u

* ---------------------------------------------------------------- static phases
* levels of 1A or 1B through the drive resistance of a line driver
vhi   hi    0 {vdd}
vlo   lo    0 0
vm1   m1d   0 {p1a*vdd}
vm1b  m1bd  0 {p1b*vdd}
vm0   m0d   0 {p1b*vdd}
vm0b  m0bd  0 {p1a*vdd}
vr1a  r1ad  0 {p1a*vdd}
vr1ab r1abd 0 {p1b*vdd}
vs1b  s1bd  0 {p1b*vdd}
vs1bb s1bbd 0 {p1a*vdd}
rm1   m1d   m1   200
rm1b  m1bd  m1b  200
rm0   m0d   m0   200
rm0b  m0bd  m0b  200
rr1a  r1ad  r1a  200
rr1ab r1abd r1ab 200
rs1b  s1bd  s1b  200
rs1bb s1bbd s1bb 200
ron   hi    on   200
roff  lo    off  200

* ---------------------------------------------------------------- sensor
* The sensor is its linear network at rest: pads, routing and rest
* capacitances. The Verilog-A element stopped the 1B operating point
* from converging, and its mechanics carry no noise.
cpm   mass  0 5p
cpp   senp  0 5p
cpn   senn  0 5p
rpm   mass  masse 5k
rpp   senp  senpe 5k
rpn   senn  senne 5k
c0p   senpe masse {c0}
c0n   senne masse {c0}

* ---------------------------------------------------------------- circuit
* offset DAC at code 0, the trim of a sensor without mismatch
xbias ibias vref vbp vbpc vbnc vcmfb_ref vcm vcmi vr16 vdd 0 bias
xmux mass senp senn sp sn vref vdd 0
+ m1 m1b m0 m0b on off off on off on off on off on off on mux
xctov sp sn cp cn vcm vcmi vr16 vcmfb_ref vbp vbpc vbnc r1a r1ab s1b s1bb
+ off off off off off off on on on on on on off off off off off off on on on on on on
+ vdd 0 ctov
xic cp cn kp kn vcm vcmfb_ref vbp vbpc vbnc r1a r1ab s1b s1bb vdd 0 intcomp

* ---------------------------------------------------------------- DC paths
* Nodes that only capacitors hold get their settled level through a
* noiseless 100 kOhm and a 1 MH choke, open above a few hertz. Each CMFB
* node gets the level that the switched CMFB settles to. A path that the
* configuration does not need is opened by 1e15 Ohm.
.param ropen  = 1e15
.param rchoke = 100k

ecm1  cm1d  0 vol='(v(cp) + v(cn))/2 + v(vcmfb_ref) - v(vcm)'
ecm2  cm2d  0 vol='(v(xic.vip) + v(xic.vin))/2 + v(vcmfb_ref) - v(vcm)'
ecm3  cm3d  0 vol='(v(kp) + v(kn))/2 + v(vcmfb_ref) - v(vcm)'
rcm1  cm1d  cm1l {rchoke} noisy=0
rcm2  cm2d  cm2l {rchoke} noisy=0
rcm3  cm3d  cm3l {rchoke} noisy=0
lcm1  cm1l  xctov.xota.cmfb 1e6
lcm2  cm2l  xic.xota2.cmfb  1e6
lcm3  cm3l  xic.xota3.cmfb  1e6

* 1A: floating plates of the integrating and difference capacitors
rf2p  vcm   f2pl {rchoke + p1b*ropen} noisy=0
rf2n  vcm   f2nl {rchoke + p1b*ropen} noisy=0
rkdp  vcm   kdpl {rchoke + p1b*ropen} noisy=0
rkdn  vcm   kdnl {rchoke + p1b*ropen} noisy=0
lf2p  f2pl  xic.f2p  1e6
lf2n  f2nl  xic.f2n  1e6
lkdp  kdpl  xic.kdpl 1e6
lkdn  kdnl  xic.kdnl 1e6

* 1B: summing nodes and CDS gates, the gates from the opposite output as
* in 1a, those of the C-to-V shifted by the mass step
es1   s1d   0 vol='v(vcmi) - dv1'
rs1p  s1d   s1pl {rchoke + p1a*ropen} noisy=0
rs1n  s1d   s1nl {rchoke + p1a*ropen} noisy=0
ls1p  s1pl  sp 1e6
ls1n  s1nl  sn 1e6

eg1p  g1pd  0 vol='v(cn) - dv1'
eg1n  g1nd  0 vol='v(cp) - dv1'
rg1p  g1pd  g1pl {rchoke + p1a*ropen} noisy=0
rg1n  g1nd  g1nl {rchoke + p1a*ropen} noisy=0
lg1p  g1pl  xctov.ginp 1e6
lg1n  g1nl  xctov.ginn 1e6

rs2p  vcm   s2pl {rchoke + p1a*ropen} noisy=0
rs2n  vcm   s2nl {rchoke + p1a*ropen} noisy=0
ls2p  s2pl  xic.s2p 1e6
ls2n  s2nl  xic.s2n 1e6

eg2p  g2pd  0 vol='v(xic.vin)'
eg2n  g2nd  0 vol='v(xic.vip)'
rg2p  g2pd  g2pl {rchoke + p1a*ropen} noisy=0
rg2n  g2nd  g2nl {rchoke + p1a*ropen} noisy=0
lg2p  g2pl  xic.g2p 1e6
lg2n  g2nl  xic.g2n 1e6

eg3p  g3pd  0 vol='v(kn)'
eg3n  g3nd  0 vol='v(kp)'
rg3p  g3pd  g3pl {rchoke + p1a*ropen} noisy=0
rg3n  g3nd  g3nl {rchoke + p1a*ropen} noisy=0
lg3p  g3pl  xic.s3n 1e6
lg3n  g3nl  xic.s3p 1e6

* ---------------------------------------------------------------- probes
* 1A, C-to-V: what each half carries into 1B besides the CDS gate, in
* output volts. The CF1 plate returns with gain 1. Charge held between
* the summing node and the pad and electrode (switch and routing noise)
* and on the DAC bottom plates returns through CF1. A common move of the
* whole summing net is the summing-node reset, which cancels.
ehp   hp 0 vol='v(xctov.fp) - (cpad*(v(senp) - v(sp)) + c0*(v(senpe) - v(sp))
+ - cu*(v(xctov.xodac.bp0) + 2*v(xctov.xodac.bp1) + 4*v(xctov.xodac.bp2) + 8*v(xctov.xodac.bp3)
+ + 16*v(xctov.xodac.bp4) + 32*v(xctov.xodac.bp5)) - c0*v(masse))/cmim(cf1)'
ehn   hn 0 vol='v(xctov.fn) - (cpad*(v(senn) - v(sn)) + c0*(v(senne) - v(sn))
+ - cu*(v(xctov.xodac.bn0) + 2*v(xctov.xodac.bn1) + 4*v(xctov.xodac.bn2) + 8*v(xctov.xodac.bn3)
+ + 16*v(xctov.xodac.bn4) + 32*v(xctov.xodac.bn5)) - c0*v(masse))/cmim(cf1)'
ehab  hab 0 vol='v(xctov.ginp) - v(xctov.ginn) + v(hp) - v(hn)'

* 1A, integrator: CDS gate plus the ci2 plate reset
eiab  iab 0 vol='v(xic.g2p) - v(xic.g2n) + v(xic.ipl) - v(xic.inl)'

* 1B: charge on the integrating capacitors over ci2, so in C-to-V
* output volts, which is what the integrator keeps of the sense phase
est   state 0 vol='cmim(cf2)/cmim(ci2)*(v(xic.s2p) - v(xic.f2p) - v(xic.s2n) + v(xic.f2n))'

* ---------------------------------------------------------------- AC test currents
* 1B, 10 kHz: into the summing node for the charge gain, into the C-to-V
* outputs and into the integrator outputs for the capacitive division
* at each CDS gate
iqs   0 sp         dc 0 ac 0
iop   0 cp         dc 0 ac 0
ion   0 cn         dc 0 ac 0
iip   0 xic.vip    dc 0 ac 0
iin   0 xic.vin    dc 0 ac 0

.csparam vref_v  = {vref}
.csparam c0_f    = {c0}
.csparam cf1_f   = {cmim(cf1)}
.csparam ch1_f   = {cmim(ch1)}
.csparam ci2_f   = {cmim(ci2)}
.csparam cf2_f   = {cmim(cf2)}
.csparam ch2_f   = {cmim(ch2)}

.control
set num_threads=1
set filetype=binary

* Operating point of each configuration. The tail node carries only the
* input pair, so a tail source with its saturation voltage across it puts
* its whole current through the pair. noise_post.py judges these lines.
foreach phase 1a 1b
  if $phase = 1b
    alterparam p1a = 0
    reset
  end
  op
  let vdd_v = v(vdd)
  let vcm_v = v(vcm)
  let tail1 = vdd_v - v(xctov.xota.tail)
  let tail2 = vdd_v - v(xic.xota2.tail)
  let tail3 = vdd_v - v(xic.xota3.tail)
  let vsg1 = v(xctov.xota.tail) - (v(xctov.ginp) + v(xctov.ginn))/2
  let vsg2 = v(xic.xota2.tail) - (v(xic.g2p) + v(xic.g2n))/2
  let vsg3 = v(xic.xota3.tail) - (v(xic.s3p) + v(xic.s3n))/2
  let cm1 = ((v(cp) + v(cn))/2 - vcm_v)*1e3
  let cm2 = ((v(xic.vip) + v(xic.vin))/2 - vcm_v)*1e3
  let cm3 = ((v(kp) + v(kn))/2 - vcm_v)*1e3
  let dm1 = (v(cp) - v(cn))*1e3
  let dm2 = (v(xic.vip) - v(xic.vin))*1e3
  let dm3 = (v(kp) - v(kn))*1e3
  echo "op_{$phase}_ctov_tail_vsd_v = $&tail1"
  echo "op_{$phase}_ctov_pair_vsg_v = $&vsg1"
  echo "op_{$phase}_ctov_cm_mv = $&cm1"
  echo "op_{$phase}_ctov_dm_mv = $&dm1"
  echo "op_{$phase}_integrator_tail_vsd_v = $&tail2"
  echo "op_{$phase}_integrator_pair_vsg_v = $&vsg2"
  echo "op_{$phase}_integrator_cm_mv = $&cm2"
  echo "op_{$phase}_integrator_dm_mv = $&dm2"
  echo "op_{$phase}_compensator_tail_vsd_v = $&tail3"
  echo "op_{$phase}_compensator_pair_vsg_v = $&vsg3"
  echo "op_{$phase}_compensator_cm_mv = $&cm3"
  echo "op_{$phase}_compensator_dm_mv = $&dm3"

  if $phase = 1a
    * held samples, each part alone and in sum for their correlation
    noise v(xctov.ginp,xctov.ginn) vrsrc dec 20 1k 10g 1
    setplot previous
    write held_gate.raw
    noise v(hp,hn) vrsrc dec 20 1k 10g 1
    setplot previous
    write held_plate.raw
    noise v(hab) vrsrc dec 20 1k 10g 1
    setplot previous
    write held_sum.raw
    noise v(xic.g2p,xic.g2n) vrsrc dec 20 1k 10g 1
    setplot previous
    write int_gate.raw
    noise v(xic.ipl,xic.inl) vrsrc dec 20 1k 10g 1
    setplot previous
    write int_plate.raw
    noise v(iab) vrsrc dec 20 1k 10g 1
    setplot previous
    write int_sum.raw
  else
    noise v(state) vrsrc dec 20 1k 10g 1
    setplot previous
    write sense.raw

    alter @iqs[acmag] = 1
    ac lin 1 10k 10k
    let w = 2*pi*10e3
    let q_out = mag(v(cp) - v(cn))*w
    let c_cm = 0.5/(mag(v(sp) + v(sn))/2*w)
    echo "charge_gain_v_per_c = $&q_out"
    echo "sum_cm_f = $&c_cm"
    alter @iqs[acmag] = 0

    alter @iop[acmag] = 0.5
    alter @ion[acmag] = 0.5
    alter @ion[acphase] = 180
    ac lin 1 10k 10k
    let r_out = real((v(cp) - v(cn))/(v(xctov.ginn) - v(xctov.ginp)))
    let r_sum = real((v(sp) - v(sn))/(v(xctov.ginn) - v(xctov.ginp)))
    echo "ctov_out_per_gate = $&r_out"
    echo "ctov_sum_per_gate = $&r_sum"
    alter @iop[acmag] = 0
    alter @ion[acmag] = 0

    alter @iip[acmag] = 0.5
    alter @iin[acmag] = 0.5
    alter @iin[acphase] = 180
    ac lin 1 10k 10k
    let g2 = v(xic.g2n) - v(xic.g2p)
    let r_sum2 = real((v(xic.s2p) - v(xic.s2n))/g2)
    let r_in2 = real((v(xic.ipl) - v(xic.inl))/g2)
    let r_fb2 = real((v(xic.f2p) - v(xic.f2n))/g2)
    echo "int_sum_per_gate = $&r_sum2"
    echo "int_in_per_gate = $&r_in2"
    echo "int_fb_per_gate = $&r_fb2"
  end
end

echo "vref_v = $&vref_v"
echo "c0_f = $&c0_f"
echo "cf1_f = $&cf1_f"
echo "ch1_f = $&ch1_f"
echo "ci2_f = $&ci2_f"
echo "cf2_f = $&cf2_f"
echo "ch2_f = $&ch2_f"
.endc
.end
