* stability: loop gains of the three amplifiers in the sense phase 1B and in unity feedback in 1A

* ======================================================================
* stability.sp  differential and common-mode loop gains in 1B and 1A
* ======================================================================

* The stages are written out twice, in their 1B and their 1A connection
* as in ctov.sp and intcomp.sp, with the switches that conduct in that
* phase, so that each amplifier output can be opened for Tian's method.
* A change to those levels must be carried over here.
*
* The CMFB loop closes inside the amplifier cell, so it is taken at the
* CMFB node instead. The same current goes in once with free outputs and
* once with the outputs shorted, and L = v(shorted) / v(free) - 1. The
* sense capacitors feed through little against the sink transconductance,
* so this reads a few degrees below a break at the sink gates. The same
* method at the CDS gates reads far too low, because the hold and
* feedback capacitors feed through there, so the differential loops are
* opened at the outputs.

.include ../cir/sc_values.sp

* mass step of 1B at the summing nodes: C0 against CP, C0, ODAC and CF1
.param dv1 = {vref*1p/(5p + 1p + 0.3p + cf1)}

* MIM area density in F/m2
.param mim = 1.5e-3

* ---------------------------------------------------------------- supplies
vsup  vsup  0 {vdd}
rsup  vsup  vdd 0.5
vrsrc vrsrc 0 {vref}
rref  vrsrc vref 10
iib   vdd   ibias 5u

xbias ibias vref vbp vbpc vbnc vcmfb_ref vcm vcmi vr16 vdd 0 bias

* ---------------------------------------------------------------- phase levels of 1B
* s1b and the switches of 1B on, r1a off, through driver resistance
vhi   hi  0 {vdd}
vlo   lo  0 0
rs1b  hi  s1b  200
rs1bb lo  s1bb 200
rr1a  lo  r1a  200
rr1ab hi  r1ab 200

* ---------------------------------------------------------------- sensor
* pads, routing and rest capacitances, the mass pad held at 0 by m0
cpm   mass  0 5p
cpp   senp  0 5p
cpn   senn  0 5p
rpm   mass  masse 5k
rpp   senp  senpe 5k
rpn   senn  senne 5k
c0p   senpe masse 1p
c0n   senne masse 1p
xm0   mass  0 s1b s1bb vdd 0 tg_l

* electrodes to the summing nodes
xe1p  senp  sp s1b s1bb vdd 0 tg_m
xe1n  senn  sn s1b s1bb vdd 0 tg_m
xwm   mass  0 cparasitic c=20f
xwp   senp  0 cparasitic c=20f
xwn   senn  0 cparasitic c=20f
xwsp  sp    0 cparasitic c=30f
xwsn  sn    0 cparasitic c=30f

* ---------------------------------------------------------------- C-to-V
* offset DAC at code 0, its step line on vss as in 1B
xodac sp sn step
+ lo lo lo lo lo lo hi hi hi hi hi hi
+ lo lo lo lo lo lo hi hi hi hi hi hi 0 odac
xstd  step  0 s1b s1bb vdd 0 tg_s
xwst  step  0 cparasitic c={4*cwire}
xh1p  sp    g1n  cap_cmim w={sqrt(ch1/mim)} l={sqrt(ch1/mim)}
xh1n  sn    g1p  cap_cmim w={sqrt(ch1/mim)} l={sqrt(ch1/mim)}
xf1p  sp    f1p  cap_cmim w={sqrt(cf1/mim)} l={sqrt(cf1/mim)}
xf1n  sn    f1n  cap_cmim w={sqrt(cf1/mim)} l={sqrt(cf1/mim)}
xs1p  f1p   o1pb s1b s1bb vdd 0 tg_s
xs1n  f1n   o1nb s1b s1bb vdd 0 tg_s
xo1   g1p g1n o1p o1n vcm vcmfb_ref vbp vbpc vbnc s1b s1bb r1a r1ab vdd 0 ota_ctov
xwg1p g1p   0 cparasitic c={cwire}
xwg1n g1n   0 cparasitic c={cwire}
xwf1p f1p   0 cparasitic c={cwire}
xwf1n f1n   0 cparasitic c={cwire}
xwo1p o1pb  0 cparasitic c={4*cwire}
xwo1n o1nb  0 cparasitic c={4*cwire}

* ---------------------------------------------------------------- integrator
* inputs cross between the halves as in intcomp.sp
xi2p  o1nb  i2p  s1b s1bb vdd 0 tg_s
xi2n  o1pb  i2n  s1b s1bb vdd 0 tg_s
xc2p  i2p   s2p  cap_cmim w={sqrt(ci2/mim)} l={sqrt(ci2/mim)}
xc2n  i2n   s2n  cap_cmim w={sqrt(ci2/mim)} l={sqrt(ci2/mim)}
xh2p  s2p   g2n  cap_cmim w={sqrt(ch2/mim)} l={sqrt(ch2/mim)}
xh2n  s2n   g2p  cap_cmim w={sqrt(ch2/mim)} l={sqrt(ch2/mim)}
xf2p  s2p   f2p  cap_cmim w={sqrt(cf2/mim)} l={sqrt(cf2/mim)}
xf2n  s2n   f2n  cap_cmim w={sqrt(cf2/mim)} l={sqrt(cf2/mim)}
xs2p  f2p   o2pb s1b s1bb vdd 0 tg_s
xs2n  f2n   o2nb s1b s1bb vdd 0 tg_s
xo2   g2p g2n o2p o2n vcm vcmfb_ref vbp vbpc vbnc s1b s1bb r1a r1ab vdd 0 ota_sc
xws2p s2p   0 cparasitic c={cwire}
xws2n s2n   0 cparasitic c={cwire}
xwg2p g2p   0 cparasitic c={cwire}
xwg2n g2n   0 cparasitic c={cwire}
xwo2p o2pb  0 cparasitic c={2*cwire}
xwo2n o2nb  0 cparasitic c={2*cwire}

* ---------------------------------------------------------------- compensator
xk1p  o2nb  k1p  s1b s1bb vdd 0 tg_s
xk1n  o2pb  k1n  s1b s1bb vdd 0 tg_s
xk2p  o1nb  k2p  s1b s1bb vdd 0 tg_s
xk2n  o1pb  k2n  s1b s1bb vdd 0 tg_s
xk3p  o1nb  k3p  s1b s1bb vdd 0 tg_s
xk3n  o1pb  k3n  s1b s1bb vdd 0 tg_s
xc3ip k1p   s3p  cap_cmim w={sqrt(ci32/mim)}  l={sqrt(ci32/mim)}
xc3in k1n   s3n  cap_cmim w={sqrt(ci32/mim)}  l={sqrt(ci32/mim)}
xc3pp k2p   s3p  cap_cmim w={sqrt(cff22/mim)} l={sqrt(cff22/mim)}
xc3pn k2n   s3n  cap_cmim w={sqrt(cff22/mim)} l={sqrt(cff22/mim)}
xc3dp k3p   s3p  cap_cmim w={sqrt(cff21/mim)} l={sqrt(cff21/mim)}
xc3dn k3n   s3n  cap_cmim w={sqrt(cff21/mim)} l={sqrt(cff21/mim)}
xf3p  s3p   o3pb cap_cmim w={sqrt(cf3/mim)}   l={sqrt(cf3/mim)}
xf3n  s3n   o3nb cap_cmim w={sqrt(cf3/mim)}   l={sqrt(cf3/mim)}
xo3   s3n s3p o3p o3n vcm vcmfb_ref vbp vbpc vbnc s1b s1bb r1a r1ab vdd 0 ota_sc
xws3p s3p   0 cparasitic c={2*cwire}
xws3n s3n   0 cparasitic c={2*cwire}
xwo3p o3pb  0 cparasitic c={2*cwire}
xwo3n o3nb  0 cparasitic c={2*cwire}

* quantizer input as the load, strobe low
xcmp  o3pb o3nb comp compb lo hi vbp vdd 0 comparator

* ================================================================ 1A
* The same stages in 1A, each amplifier in unity feedback storing its
* offset, r1a on and s1b off. Supply, reference and bias are their own,
* so that a loop of 1B and one of 1A can be measured in the same run.

vsupa  vsupa  0 {vdd}
rsupa  vsupa  vdda 0.5
vrsrca vrsrca 0 {vref}
rrefa  vrsrca vrefa 10
iiba   vdda   ibiasa 5u

xbiasa ibiasa vrefa vbpa vbpca vbnca vcmfba vcma vcmia vr16a vdda 0 bias

vhia   hia  0 {vdd}
ra1a   hia  a1a   200
ra1ab  lo   a1ab  200
ras1b  lo   as1b  200
ras1bb hia  as1bb 200

* ---------------------------------------------------------------- sensor in 1A
* mass at VREF through m1, electrodes on the summing nodes
cpm4  am    0 5p
cpp4  ap    0 5p
cpn4  an    0 5p
rpm4  am    ame 5k
rpp4  ap    ape 5k
rpn4  an    ane 5k
c0p4  ape   ame 1p
c0n4  ane   ame 1p
xm14  am    vrefa a1a a1ab vdda 0 tg_l
xe4p  ap    s4p  a1a a1ab vdda 0 tg_m
xe4n  an    s4n  a1a a1ab vdda 0 tg_m
xwm4  am    0 cparasitic c=20f
xwp4  ap    0 cparasitic c=20f
xwn4  an    0 cparasitic c=20f
xws4p s4p   0 cparasitic c=30f
xws4n s4n   0 cparasitic c=30f

* ---------------------------------------------------------------- C-to-V in 1A
* summing nodes on vcmia, CF1 plates on vcma, step line on vr16a
xodac4 s4p s4n step4
+ lo lo lo lo lo lo hia hia hia hia hia hia
+ lo lo lo lo lo lo hia hia hia hia hia hia 0 odac
xstu4 step4 vr16a a1a a1ab vdda 0 tg_s
xstd4 step4 0    as1b as1bb vdda 0 tg_s
xwst4 step4 0 cparasitic c={4*cwire}
xr4p  s4p   vcmia a1a a1ab vdda 0 tg_m
xr4n  s4n   vcmia a1a a1ab vdda 0 tg_m
xh4p  s4p   g4n  cap_cmim w={sqrt(ch1/mim)} l={sqrt(ch1/mim)}
xh4n  s4n   g4p  cap_cmim w={sqrt(ch1/mim)} l={sqrt(ch1/mim)}
xq1   g4p g4n q1p q1n vcma vcmfba vbpa vbpca vbnca as1b as1bb a1a a1ab vdda 0 ota_ctov
xu4p  q1pb  g4n  a1a a1ab vdda 0 tg_s
xu4n  q1nb  g4p  a1a a1ab vdda 0 tg_s
xf4p  s4p   f4p  cap_cmim w={sqrt(cf1/mim)} l={sqrt(cf1/mim)}
xf4n  s4n   f4n  cap_cmim w={sqrt(cf1/mim)} l={sqrt(cf1/mim)}
xq4p  f4p   vcma  a1a a1ab vdda 0 tg_s
xq4n  f4n   vcma  a1a a1ab vdda 0 tg_s
xs4p  f4p   q1pb as1b as1bb vdda 0 tg_s
xs4n  f4n   q1nb as1b as1bb vdda 0 tg_s
xwg4p g4p   0 cparasitic c={cwire}
xwg4n g4n   0 cparasitic c={cwire}
xwf4p f4p   0 cparasitic c={cwire}
xwf4n f4n   0 cparasitic c={cwire}
xwo4p q1pb  0 cparasitic c={4*cwire}
xwo4n q1nb  0 cparasitic c={4*cwire}

* open switches to the integrator input and the two compensator terms,
* whose far plates are reset or held
xl41p q1nb  vcma  as1b as1bb vdda 0 tg_s
xl42p q1nb  vcma  as1b as1bb vdda 0 tg_s
xl43p q1nb  vcma  as1b as1bb vdda 0 tg_s
xl41n q1pb  vcma  as1b as1bb vdda 0 tg_s
xl42n q1pb  vcma  as1b as1bb vdda 0 tg_s
xl43n q1pb  vcma  as1b as1bb vdda 0 tg_s

* ---------------------------------------------------------------- integrator in 1A
* summing nodes and input plates on vcma, integrating plates floating
xi5p  i5p   vcma  a1a a1ab vdda 0 tg_s
xi5n  i5n   vcma  a1a a1ab vdda 0 tg_s
xj5p  i5p   vcma  as1b as1bb vdda 0 tg_s
xj5n  i5n   vcma  as1b as1bb vdda 0 tg_s
xc5p  i5p   s5p  cap_cmim w={sqrt(ci2/mim)} l={sqrt(ci2/mim)}
xc5n  i5n   s5n  cap_cmim w={sqrt(ci2/mim)} l={sqrt(ci2/mim)}
xr5p  s5p   vcma  a1a a1ab vdda 0 tg_s
xr5n  s5n   vcma  a1a a1ab vdda 0 tg_s
xh5p  s5p   g5n  cap_cmim w={sqrt(ch2/mim)} l={sqrt(ch2/mim)}
xh5n  s5n   g5p  cap_cmim w={sqrt(ch2/mim)} l={sqrt(ch2/mim)}
xq2   g5p g5n q2p q2n vcma vcmfba vbpa vbpca vbnca as1b as1bb a1a a1ab vdda 0 ota_sc
xu5p  q2pb  g5n  a1a a1ab vdda 0 tg_s
xu5n  q2nb  g5p  a1a a1ab vdda 0 tg_s
xf5p  s5p   f5p  cap_cmim w={sqrt(cf2/mim)} l={sqrt(cf2/mim)}
xf5n  s5n   f5n  cap_cmim w={sqrt(cf2/mim)} l={sqrt(cf2/mim)}
xs5p  f5p   q2pb as1b as1bb vdda 0 tg_s
xs5n  f5n   q2nb as1b as1bb vdda 0 tg_s
xws5p s5p   0 cparasitic c={cwire}
xws5n s5n   0 cparasitic c={cwire}
xwg5p g5p   0 cparasitic c={cwire}
xwg5n g5n   0 cparasitic c={cwire}
xwo5p q2pb  0 cparasitic c={2*cwire}
xwo5n q2nb  0 cparasitic c={2*cwire}

* open switch to the compensator's integrator term
xl5p  q2nb  vcma  as1b as1bb vdda 0 tg_s
xl5n  q2pb  vcma  as1b as1bb vdda 0 tg_s

* ---------------------------------------------------------------- compensator in 1A
* CF3 shorted, integrator and proportional plates on vcma, difference
* plates floating, a comparator input as the load
xq3   s6n s6p q3p q3n vcma vcmfba vbpa vbpca vbnca as1b as1bb a1a a1ab vdda 0 ota_sc
xz6p  s6p   q3pb a1a a1ab vdda 0 tg_s
xz6n  s6n   q3nb a1a a1ab vdda 0 tg_s
xf6p  s6p   q3pb cap_cmim w={sqrt(cf3/mim)}   l={sqrt(cf3/mim)}
xf6n  s6n   q3nb cap_cmim w={sqrt(cf3/mim)}   l={sqrt(cf3/mim)}
xc61p k61p  s6p  cap_cmim w={sqrt(ci32/mim)}  l={sqrt(ci32/mim)}
xc61n k61n  s6n  cap_cmim w={sqrt(ci32/mim)}  l={sqrt(ci32/mim)}
xc62p k62p  s6p  cap_cmim w={sqrt(cff22/mim)} l={sqrt(cff22/mim)}
xc62n k62n  s6n  cap_cmim w={sqrt(cff22/mim)} l={sqrt(cff22/mim)}
xc63p k63p  s6p  cap_cmim w={sqrt(cff21/mim)} l={sqrt(cff21/mim)}
xc63n k63n  s6n  cap_cmim w={sqrt(cff21/mim)} l={sqrt(cff21/mim)}
xk61p k61p  vcma  a1a a1ab vdda 0 tg_s
xk61n k61n  vcma  a1a a1ab vdda 0 tg_s
xk62p k62p  vcma  a1a a1ab vdda 0 tg_s
xk62n k62n  vcma  a1a a1ab vdda 0 tg_s
xk63p k63p  vcma  as1b as1bb vdda 0 tg_s
xk63n k63n  vcma  as1b as1bb vdda 0 tg_s
xws6p s6p   0 cparasitic c={2*cwire}
xws6n s6n   0 cparasitic c={2*cwire}
xwo6p q3pb  0 cparasitic c={2*cwire}
xwo6n q3nb  0 cparasitic c={2*cwire}
xcmp6 q3pb q3nb comp6 compb6 lo hia vbpa vdda 0 comparator

* ---------------------------------------------------------------- loop openings
* amplifier pin (o) to its network (ob): series source and injected current
vt1p  o1pb o1p dc 0 ac 0
vt1n  o1nb o1n dc 0 ac 0
vt2p  o2pb o2p dc 0 ac 0
vt2n  o2nb o2n dc 0 ac 0
vt3p  o3pb o3p dc 0 ac 0
vt3n  o3nb o3n dc 0 ac 0
vu1p  q1pb q1p dc 0 ac 0
vu1n  q1nb q1n dc 0 ac 0
vu2p  q2pb q2p dc 0 ac 0
vu2n  q2nb q2n dc 0 ac 0
vu3p  q3pb q3p dc 0 ac 0
vu3n  q3nb q3n dc 0 ac 0
it1p  0 o1p dc 0 ac 0
it1n  0 o1n dc 0 ac 0
it2p  0 o2p dc 0 ac 0
it2n  0 o2n dc 0 ac 0
it3p  0 o3p dc 0 ac 0
it3n  0 o3n dc 0 ac 0
iu1p  0 q1p dc 0 ac 0
iu1n  0 q1n dc 0 ac 0
iu2p  0 q2p dc 0 ac 0
iu2n  0 q2n dc 0 ac 0
iu3p  0 q3p dc 0 ac 0
iu3n  0 q3n dc 0 ac 0

* CMFB node injection and output shorts, 1 aF until a run sets 1 F
ic1   0 xo1.cmfb dc 0 ac 0
ic2   0 xo2.cmfb dc 0 ac 0
ic3   0 xo3.cmfb dc 0 ac 0
icu1  0 xq1.cmfb dc 0 ac 0
icu2  0 xq2.cmfb dc 0 ac 0
icu3  0 xq3.cmfb dc 0 ac 0
cs1p  o1p 0 1e-18
cs1n  o1n 0 1e-18
cs2p  o2p 0 1e-18
cs2n  o2n 0 1e-18
cs3p  o3p 0 1e-18
cs3n  o3n 0 1e-18
csu1p q1p 0 1e-18
csu1n q1n 0 1e-18
csu2p q2p 0 1e-18
csu2n q2n 0 1e-18
csu3p q3p 0 1e-18
csu3n q3n 0 1e-18

* ---------------------------------------------------------------- operating point of 1B
* Nodes that only capacitors hold in 1B get their 1B level through 1 MH
* chokes: the CDS gates from the opposite output as in 1a, shifted by the
* mass step for the C-to-V, the summing nodes from vcmi or vcm, and each
* CMFB node from the charge that the refresh settles to. Resistors fail
* both ways here: nanoampere leakage at the fast corner moves the levels
* through 100 MOhm, and 1 MOhm loads the 0.1 pF feedback of the
* compensator at its crossover. The 100 kOhm in series lets the
* operating point converge.
eg1p  g1pd  0 vol='v(o1n) - dv1'
eg1n  g1nd  0 vol='v(o1p) - dv1'
rg1p  g1pd  g1pl 100k
rg1n  g1nd  g1nl 100k
lg1p  g1pl  g1p 1e6
lg1n  g1nl  g1n 1e6

es1   s1d   0 vol='v(vcmi) - dv1'
rs1p  s1d   s1pl 100k
rs1n  s1d   s1nl 100k
ls1p  s1pl  sp 1e6
ls1n  s1nl  sn 1e6

eg2p  g2pd  0 vol='v(o2n)'
eg2n  g2nd  0 vol='v(o2p)'
rg2p  g2pd  g2pl 100k
rg2n  g2nd  g2nl 100k
lg2p  g2pl  g2p 1e6
lg2n  g2nl  g2n 1e6

rs2p  vcm   s2pl 100k
rs2n  vcm   s2nl 100k
ls2p  s2pl  s2p 1e6
ls2n  s2nl  s2n 1e6

eg3p  g3pd  0 vol='v(o3n)'
eg3n  g3nd  0 vol='v(o3p)'
rg3p  g3pd  g3pl 100k
rg3n  g3nd  g3nl 100k
lg3p  g3pl  s3n 1e6
lg3n  g3nl  s3p 1e6

ec1   c1d   0 vol='(v(o1p) + v(o1n))/2 + v(vcmfb_ref) - v(vcm)'
ec2   c2d   0 vol='(v(o2p) + v(o2n))/2 + v(vcmfb_ref) - v(vcm)'
ec3   c3d   0 vol='(v(o3p) + v(o3n))/2 + v(vcmfb_ref) - v(vcm)'
rc1   c1d   c1l 100k
rc2   c2d   c2l 100k
rc3   c3d   c3l 100k
lc1   c1l   xo1.cmfb 1e6
lc2   c2l   xo2.cmfb 1e6
lc3   c3l   xo3.cmfb 1e6

* 1A: the CMFB nodes, and the floating integrating and difference plates
ecu1  cu1d  0 vol='(v(q1p) + v(q1n))/2 + v(vcmfba) - v(vcma)'
ecu2  cu2d  0 vol='(v(q2p) + v(q2n))/2 + v(vcmfba) - v(vcma)'
ecu3  cu3d  0 vol='(v(q3p) + v(q3n))/2 + v(vcmfba) - v(vcma)'
rcu1  cu1d  cu1l 100k
rcu2  cu2d  cu2l 100k
rcu3  cu3d  cu3l 100k
lcu1  cu1l  xq1.cmfb 1e6
lcu2  cu2l  xq2.cmfb 1e6
lcu3  cu3l  xq3.cmfb 1e6
rf5p  vcma  f5pl 100k
rf5n  vcma  f5nl 100k
lf5p  f5pl  f5p  1e6
lf5n  f5nl  f5n  1e6
rk63p vcma  k63pl 100k
rk63n vcma  k63nl 100k
lk63p k63pl k63p 1e6
lk63n k63nl k63n 1e6

* starting point of the operating point: without it ngspice needs many
* more gmin steps for the two comparators and twelve chokes
.nodeset v(comp)=0 v(compb)={vdd} v(comp6)=0 v(compb6)={vdd}
+ v(o1p)={vref/3} v(o1n)={vref/3} v(o2p)={vref/3} v(o2n)={vref/3} v(o3p)={vref/3} v(o3n)={vref/3}
+ v(q1p)={vref/3} v(q1n)={vref/3} v(q2p)={vref/3} v(q2n)={vref/3} v(q3p)={vref/3} v(q3n)={vref/3}
+ v(g4p)={vref/3} v(g4n)={vref/3} v(g5p)={vref/3} v(g5n)={vref/3} v(s6p)={vref/3} v(s6n)={vref/3}
+ v(xo1.cmfb)=0.28 v(xo2.cmfb)=0.28 v(xo3.cmfb)=0.28 v(xq1.cmfb)=0.28 v(xq2.cmfb)=0.28 v(xq3.cmfb)=0.28

.control
set num_threads=1

* Each loop holds only if every output common mode is at vcm, which
* shows that the chokes found the level of the switched CMFB.
op
set cm_bad = 0
foreach loop 1 2 3
  let cmb = ((v(o{$loop}p) + v(o{$loop}n))/2 - v(vcm))*1e3
  let cma = ((v(q{$loop}p) + v(q{$loop}n))/2 - v(vcma))*1e3
  echo "op_1b_loop{$loop}_cm_mv = $&cmb"
  echo "op_1a_loop{$loop}_cm_mv = $&cma"
  if abs(cmb) > 20
    set cm_bad = 1
  end
  if abs(cma) > 20
    set cm_bad = 1
  end
end
if $cm_bad = 1
  echo "stability: an output common mode is more than 20 mV from vcm, no margin is printed"
end

* Loop k of 1B and loop k of 1A share each run, since their circuits
* share no node. Loops 1, 2 and 3 are the C-to-V, the integrator and the
* compensator. The phase margin is read at the first fall through 0 dB,
* with the phase referred to its value at 10 kHz. Negative feedback lags
* there by 0 to about 110 deg from a multiple of 360 deg, by the dominant
* pole and its doublets, while positive feedback shows +90 or 180 deg, so
* only a phase from -160 to +45 deg is taken. A loop without such a
* crossing prints no figure. The common-mode margins of 1A are printed
* apart from cm_pm_deg.
set pm_cm = 1e9
set cm_missing = 0
foreach loop 1 2 3
  set base = ctov
  if $loop = 2
    set base = integrator
  end
  if $loop = 3
    set base = compensator
  end
  foreach cm 0 1
    if $cm = 0
      alter @vt{$loop}p[acmag] = 0.5
      alter @vt{$loop}n[acmag] = 0.5
      alter @vt{$loop}n[acphase] = 180
      alter @vu{$loop}p[acmag] = 0.5
      alter @vu{$loop}n[acmag] = 0.5
      alter @vu{$loop}n[acphase] = 180
      ac dec 40 10k 10g
      let vab = v(o{$loop}p) - v(o{$loop}n)
      let vbb = v(o{$loop}pb) - v(o{$loop}nb)
      let vaa = v(q{$loop}p) - v(q{$loop}n)
      let vba = v(q{$loop}pb) - v(q{$loop}nb)
      set vrun = $curplot
      alter @vt{$loop}p[acmag] = 0
      alter @vt{$loop}n[acmag] = 0
      alter @vu{$loop}p[acmag] = 0
      alter @vu{$loop}n[acmag] = 0
      alter @it{$loop}p[acmag] = 0.5
      alter @it{$loop}n[acmag] = 0.5
      alter @it{$loop}n[acphase] = 180
      alter @iu{$loop}p[acmag] = 0.5
      alter @iu{$loop}n[acmag] = 0.5
      alter @iu{$loop}n[acphase] = 180
      ac dec 40 10k 10g
      alter @it{$loop}p[acmag] = 0
      alter @it{$loop}n[acmag] = 0
      alter @iu{$loop}p[acmag] = 0
      alter @iu{$loop}n[acmag] = 0
      let tv = -{$vrun}.vab / {$vrun}.vbb
      let ib = -(i(vt{$loop}p) - i(vt{$loop}n))/2
      let ti = (0.5 - ib)/ib
      let lgb = (tv*ti - 1)/(tv + ti + 2)
      let tv = -{$vrun}.vaa / {$vrun}.vba
      let ib = -(i(vu{$loop}p) - i(vu{$loop}n))/2
      let ti = (0.5 - ib)/ib
      let lga = (tv*ti - 1)/(tv + ti + 2)
    else
      alter @ic{$loop}[acmag] = 1
      alter @icu{$loop}[acmag] = 1
      ac dec 40 10k 10g
      let freeb = v(xo{$loop}.cmfb)
      let freea = v(xq{$loop}.cmfb)
      set free = $curplot
      alter cs{$loop}p = 1
      alter cs{$loop}n = 1
      alter csu{$loop}p = 1
      alter csu{$loop}n = 1
      ac dec 40 10k 10g
      alter cs{$loop}p = 1e-18
      alter cs{$loop}n = 1e-18
      alter csu{$loop}p = 1e-18
      alter csu{$loop}n = 1e-18
      alter @ic{$loop}[acmag] = 0
      alter @icu{$loop}[acmag] = 0
      let lgb = v(xo{$loop}.cmfb) / {$free}.freeb - 1
      let lga = v(xq{$loop}.cmfb) / {$free}.freea - 1
    end
    foreach phase 1 2
      if $phase = 1
        set name = $base
        let lg = lgb
      else
        set name = {$base}_1a
        let lg = lga
      end
      let lgdb = db(lg)
      let lgph = 180/pi*cph(lg)
      let ph0 = lgph[0]
      let turns = floor(ph0/360 + 0.5)
      let fc = -1
      let phc = 1e9
      meas ac fc when lgdb=0 fall=1
      meas ac phc find lgph when lgdb=0 fall=1
      let pm = 180 + phc - 360*turns
      let fcm = fc/1e6
      let valid = 1
      if $cm_bad = 1
        let valid = 0
      end
      if fc < 0
        echo "stability: a loop of $name never falls through 0 dB"
        let valid = 0
      end
      if (ph0 - 360*turns < -160) | (ph0 - 360*turns > 45)
        echo "stability: a loop of $name has no negative feedback at 10 kHz"
        let valid = 0
      end
      if $cm = 0
        if valid = 1
          echo "{$name}_crossover_mhz = $&fcm"
          echo "{$name}_pm_deg = $&pm"
        end
      else
        if valid = 1
          echo "{$name}_cmfb_crossover_mhz = $&fcm"
          echo "{$name}_cmfb_margin_deg = $&pm"
          if $phase = 1
            if pm < $pm_cm
              set pm_cm = "$&pm"
            end
          end
        else
          if $phase = 1
            set cm_missing = 1
          end
        end
      end
    end
  end
end
if $cm_missing = 0
  echo "cm_pm_deg = $pm_cm"
end
.endc

.end
