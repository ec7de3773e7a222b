* stability: loop gains of the three amplifiers in the sense phase 1B

* ======================================================================
* stability.sp  differential and common-mode loop gains in 1B
* ======================================================================

* The stages are written out in their 1B connection as in ctov.sp and
* intcomp.sp, with the switches that conduct in 1B, so that each
* amplifier output can be opened for Tian's method. A change to those
* levels must be carried over here.
*
* The CMFB loop closes inside the amplifier cell, so it is taken at the
* CMFB node instead. The same current goes in once with free outputs and
* once with the outputs shorted, and L = v(shorted) / v(free) - 1. The
* sense capacitors feed through little against the sink transconductance,
* so this margin reads 4 to 5 deg below a break at the sink gates, which
* was checked on a copy of the cells with that break. The same method at
* the CDS gates of the integrator reads about 20 deg low, because CH2 and
* CF2 feed through there, so the differential loops are opened at the
* outputs.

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

* ---------------------------------------------------------------- loop openings
* amplifier pin (o) to its network (ob): series source and injected current
vt1p  o1pb o1p dc 0 ac 0
vt1n  o1nb o1n dc 0 ac 0
vt2p  o2pb o2p dc 0 ac 0
vt2n  o2nb o2n dc 0 ac 0
vt3p  o3pb o3p dc 0 ac 0
vt3n  o3nb o3n dc 0 ac 0
it1p  0 o1p dc 0 ac 0
it1n  0 o1n dc 0 ac 0
it2p  0 o2p dc 0 ac 0
it2n  0 o2n dc 0 ac 0
it3p  0 o3p dc 0 ac 0
it3n  0 o3n dc 0 ac 0

* CMFB node injection and output shorts, 1 aF until a run sets 1 F
ic1   0 xo1.cmfb dc 0 ac 0
ic2   0 xo2.cmfb dc 0 ac 0
ic3   0 xo3.cmfb dc 0 ac 0
cs1p  o1p 0 1e-18
cs1n  o1n 0 1e-18
cs2p  o2p 0 1e-18
cs2n  o2n 0 1e-18
cs3p  o3p 0 1e-18
cs3n  o3n 0 1e-18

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

.control
set num_threads=1
op

* Loops 1, 2 and 3 are the C-to-V, the integrator and the compensator.
* The phase margin is read at the first fall through 0 dB, with the phase
* referred to its value at 10 kHz, which lies within 100 deg of a
* multiple of 360 deg for negative feedback. A loop without such a
* crossing prints no figure.
set pm_cm = 1e9
set cm_missing = 0
foreach loop 1 2 3
  set name = ctov
  if $loop = 2
    set name = integrator
  end
  if $loop = 3
    set name = compensator
  end
  foreach cm 0 1
    if $cm = 0
      alter @vt{$loop}p[acmag] = 0.5
      alter @vt{$loop}n[acmag] = 0.5
      alter @vt{$loop}n[acphase] = 180
      ac dec 40 10k 10g
      let va = v(o{$loop}p) - v(o{$loop}n)
      let vb = v(o{$loop}pb) - v(o{$loop}nb)
      set vrun = $curplot
      alter @vt{$loop}p[acmag] = 0
      alter @vt{$loop}n[acmag] = 0
      alter @it{$loop}p[acmag] = 0.5
      alter @it{$loop}n[acmag] = 0.5
      alter @it{$loop}n[acphase] = 180
      ac dec 40 10k 10g
      alter @it{$loop}p[acmag] = 0
      alter @it{$loop}n[acmag] = 0
      let tv = -{$vrun}.va / {$vrun}.vb
      let ib = -(i(vt{$loop}p) - i(vt{$loop}n))/2
      let ti = (0.5 - ib)/ib
      let lg = (tv*ti - 1)/(tv + ti + 2)
    else
      alter @ic{$loop}[acmag] = 1
      ac dec 40 10k 10g
      let vfree = v(xo{$loop}.cmfb)
      set free = $curplot
      alter cs{$loop}p = 1
      alter cs{$loop}n = 1
      ac dec 40 10k 10g
      alter cs{$loop}p = 1e-18
      alter cs{$loop}n = 1e-18
      alter @ic{$loop}[acmag] = 0
      let lg = v(xo{$loop}.cmfb) / {$free}.vfree - 1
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
    if fc < 0
      echo "stability: a loop of $name never falls through 0 dB"
      let valid = 0
    end
    if abs(ph0 - 360*turns) > 100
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
        if pm < $pm_cm
          set pm_cm = "$&pm"
        end
      else
        set cm_missing = 1
      end
    end
  end
end
if $cm_missing = 0
  echo "cm_pm_deg = $pm_cm"
end
.endc

.end
