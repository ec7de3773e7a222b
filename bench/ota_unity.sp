* ota_unity: C-to-V amplifier settling in unity feedback with CH1

* ======================================================================
* ota_unity.sp  C-to-V amplifier in its 1A connection, differential step
* ======================================================================

* The amplifier is wired as in phase 1A of ctov.sp: each output tied to
* the opposite input through tg_s, CH1 from each input to its summing
* node, the summing nodes and their pads reset through tg_m. The CMFB
* refreshes in 1B and shares in 1a for six cycles. At the start of the
* seventh 1A the reset sources of the summing nodes step by dv in
* opposite directions, which kicks the outputs through CH1 as the end of
* a sense phase does. dv is twice the 41 mV that the largest mass
* deflection of the loop gives at the C-to-V output. The error is taken
* 0.9 us later, the 1 us phase less its non-overlap and node drive, as a
* share of the largest output excursion that the step caused.

.include ../cir/sc_values.sp
.include ../cir/bias.sp
.include ../cir/tg_s.sp
.include ../cir/tg_m.sp

.param tick  = 125n
.param tedge = 1n
.param tstep = {6*32*tick}
.param vsum  = 0.33
.param dv    = 0.1

* ---------------------------------------------------------------- supplies
vsup  vsup  0 {vdd}
rsup  vsup  vdd 0.5
vrsrc vrsrc 0 {vref}
rref  vrsrc vref 10
iib   vdd   ibias 5u

xbias ibias vref vbp vbpc vbnc vcmfb_ref vcm vcmi vr16 vdd 0 bias

* ---------------------------------------------------------------- CMFB phases
* Refresh in 1B (ticks 8 to 15), share in 1a (ticks 16 to 7), 3 ns apart.
* Both are on for the first 2 ns, so that the CMFB capacitors have a DC
* path at the operating point.
vtref tref  0 pulse(0 1 {8*tick + 3n}  {tedge} {tedge} {8*tick - 3n - tedge}  {32*tick})
vtsh  tsh   0 pulse(0 1 {16*tick + 3n} {tedge} {tedge} {24*tick - 3n - tedge} {32*tick})
vtop  tinit 0 pwl(0 1 2n 1 {2n + tedge} 0)
bref  pref  0 v = v(vdd)*max(v(tref), v(tinit))
brefb prefb 0 v = v(vdd)*(1 - max(v(tref), v(tinit)))
bsh   psh   0 v = v(vdd)*max(v(tsh), v(tinit))
bshb  pshb  0 v = v(vdd)*(1 - max(v(tsh), v(tinit)))
rref1 pref  ph_ref  200
rref2 prefb ph_refb 200
rsh1  psh   ph_sh   200
rsh2  pshb  ph_shb  200

* switches of the 1A connection stay on
ron   vdd on  200
roff  0   off 200

* ---------------------------------------------------------------- summing-node drive
vsp   dsp 0 pwl(0 {vsum} {tstep} {vsum} {tstep + tedge} {vsum + dv/2})
vsn   dsn 0 pwl(0 {vsum} {tstep} {vsum} {tstep + tedge} {vsum - dv/2})
rsp   dsp sdp 50
rsn   dsn sdn 50

* ---------------------------------------------------------------- C-to-V in 1A
xo1   g1p g1n o1p o1n vcm vcmfb_ref vbp vbpc vbnc ph_ref ph_refb ph_sh ph_shb vdd 0 ota_ctov
xr1p  s1p sdp on off vdd 0 tg_m
xr1n  s1n sdn on off vdd 0 tg_m
xh1p  s1p g1n cap_cmim w={sqrt(ch1/1.5e-3)} l={sqrt(ch1/1.5e-3)}
xh1n  s1n g1p cap_cmim w={sqrt(ch1/1.5e-3)} l={sqrt(ch1/1.5e-3)}
xu1p  o1p g1n on off vdd 0 tg_s
xu1n  o1n g1p on off vdd 0 tg_s
xf1p  s1p f1p cap_cmim w={sqrt(cf1/1.5e-3)} l={sqrt(cf1/1.5e-3)}
xf1n  s1n f1n cap_cmim w={sqrt(cf1/1.5e-3)} l={sqrt(cf1/1.5e-3)}
xq1p  f1p vcm on off vdd 0 tg_s
xq1n  f1n vcm on off vdd 0 tg_s
cp1p  s1p 0 5p
cp1n  s1n 0 5p

* integrator input switches, open in 1A, as the output load
xi2p  o1n i2p off on vdd 0 tg_s
xi2n  o1p i2n off on vdd 0 tg_s

.csparam tstep = {tstep}
.csparam dv    = {dv}
.option method=gear reltol=1e-4

.control
set num_threads=1
let tend = tstep + 1u
let t0 = tstep - 5n
let t1 = tstep + 0.9u
let t2 = tstep + 200n
tran 1n $&tend 0 10n

let vd = v(o1p) - v(o1n)
let vc = (v(o1p) + v(o1n))/2
let before = -1e9
let after = -1e9
let peak = -1e9
let cm = -1e9
let ref = -1e9
meas tran before find vd at=$&t0
meas tran after  find vd at=$&t1
meas tran peak   max  vd from=$&tstep to=$&t2
meas tran cm     find vc at=$&t0
meas tran ref    find v(vcm) at=$&t0

* The outputs must sit at vcm and near zero before the step, and the step
* must reach them, or the error below means nothing.
let valid = 1
if before < -1 | after < -1 | peak < -1 | cm < -1 | ref < -1
  echo "ota_unity: a measure failed"
  let valid = 0
end
if valid = 1
  if abs(cm - ref) > 0.02 | abs(before) > 0.02
    echo "ota_unity: no valid operating point before the step"
    let valid = 0
  end
  if peak - before < 0.25*dv
    echo "ota_unity: the step did not reach the outputs"
    let valid = 0
  end
end
if valid = 1
  let cm_offset_mv = (cm - ref)*1e3
  let offset_mv = before*1e3
  let kick_mv = (peak - before)*1e3
  let error_pct = abs(after - before)/(peak - before)*100
  echo "out_cm_offset_mv = $&cm_offset_mv"
  echo "out_offset_mv = $&offset_mv"
  echo "kick_mv = $&kick_mv"
  echo "settle_error_pct = $&error_pct"
end
.endc

.end
