* startup: supply ramp with the three amplifiers in reset

* ======================================================================
* startup.sp  supply ramp, amplifier output common mode settling
* ======================================================================

* Every switch except those of the CMFB stays in its 1a state, so the
* amplifiers start in unity feedback while their CMFB refreshes at 250 kHz.

.include ../cir/sc_values.sp

.param tramp = 5u
.param tick  = 125n
.param tedge = 1n

* ---------------------------------------------------------------- supplies
vsup  vsup  0 pwl(0 0 {tramp} {vdd})
rsup  vsup  vdd 0.5
vrsrc vrsrc 0 pwl(0 0 {tramp} {vref})
rref  vrsrc vref 10
iib   vdd   ibias pwl(0 0 {tramp} 5u)

xbias ibias vref vbp vbpc vbnc vcmfb_ref vcm vcmi vr16 vdd 0 bias

* ---------------------------------------------------------------- CMFB phases
* 0 to 1 timing pulses scaled by VDD, so no line rises above the supply
vtref tref 0 pulse(0 1 {8*tick + 3n}  {tedge} {tedge} {8*tick - 3n - tedge}  {32*tick})
vtsh  tsh  0 pulse(0 1 {16*tick + 3n} {tedge} {tedge} {24*tick - 3n - tedge} {32*tick})
bref  pref  0 v = v(vdd)*v(tref)
brefb prefb 0 v = v(vdd)*(1 - v(tref))
bsh   psh   0 v = v(vdd)*v(tsh)
bshb  pshb  0 v = v(vdd)*(1 - v(tsh))
rref1 pref  ph_ref  200
rref2 prefb ph_refb 200
rsh1  psh   ph_sh   200
rsh2  pshb  ph_shb  200

* static switch controls follow the supply
ron   vdd on  200
roff  0   off 200

* ---------------------------------------------------------------- C-to-V in 1a
* summing nodes with their pads on vcmi, CH1 to the gates, unity feedback,
* CF1 on vcm
xo1   g1p g1n o1p o1n vcm vcmfb_ref vbp vbpc vbnc ph_ref ph_refb ph_sh ph_shb vdd 0 ota_ctov
xr1p  s1p vcmi on off vdd 0 tg_m
xr1n  s1n vcmi on off vdd 0 tg_m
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

* ---------------------------------------------------------------- integrator in 1a
xo2   g2p g2n o2p o2n vcm vcmfb_ref vbp vbpc vbnc ph_ref ph_refb ph_sh ph_shb vdd 0 ota_sc
xr2p  s2p vcm on off vdd 0 tg_s
xr2n  s2n vcm on off vdd 0 tg_s
xh2p  s2p g2n cap_cmim w={sqrt(ch2/1.5e-3)} l={sqrt(ch2/1.5e-3)}
xh2n  s2n g2p cap_cmim w={sqrt(ch2/1.5e-3)} l={sqrt(ch2/1.5e-3)}
xu2p  o2p g2n on off vdd 0 tg_s
xu2n  o2n g2p on off vdd 0 tg_s
xi2p  s2p vcm cap_cmim w={sqrt(ci2/1.5e-3)} l={sqrt(ci2/1.5e-3)}
xi2n  s2n vcm cap_cmim w={sqrt(ci2/1.5e-3)} l={sqrt(ci2/1.5e-3)}

* ---------------------------------------------------------------- compensator in 1a
* CF3 shorted, input capacitors on vcm, a comparator input as load
xo3   s3n s3p o3p o3n vcm vcmfb_ref vbp vbpc vbnc ph_ref ph_refb ph_sh ph_shb vdd 0 ota_sc
xz3p  s3p o3p on off vdd 0 tg_s
xz3n  s3n o3n on off vdd 0 tg_s
xf3p  s3p o3p cap_cmim w={sqrt(cf3/1.5e-3)} l={sqrt(cf3/1.5e-3)}
xf3n  s3n o3n cap_cmim w={sqrt(cf3/1.5e-3)} l={sqrt(cf3/1.5e-3)}
xi3p  s3p vcm cap_cmim w={sqrt((ci32 + cff21 + cff22)/1.5e-3)} l={sqrt((ci32 + cff21 + cff22)/1.5e-3)}
xi3n  s3n vcm cap_cmim w={sqrt((ci32 + cff21 + cff22)/1.5e-3)} l={sqrt((ci32 + cff21 + cff22)/1.5e-3)}
xcmp  o3p o3n comp compb off on vbp vdd 0 comparator

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 2n 104u 0 20n

* output common mode of each amplifier against its mean over the last cycle
let worst = 0
foreach amp 1 2 3
  let cm = (v(o{$amp}p) + v(o{$amp}n))/2
  set name = ctov
  if $amp = 2
    set name = integrator
  end
  if $amp = 3
    set name = compensator
  end
  meas tran cmfin avg cm from=100u to=104u
  let dev = abs(cm - cmfin)
  let tset = -1
  meas tran tset when dev=0.01 cross=last
  if tset < 0
    echo "startup: $name output common mode never comes within 10 mV"
    let worst = 1e9
  else
    let tset_us = tset*1e6
    echo "{$name}_cm_final_v = $&cmfin"
    echo "{$name}_cm_settle_us = $&tset_us"
    if tset > worst
      let worst = tset
    end
  end
end
if worst < 1e8
  let settle = worst*1e6
  echo "settle_us = $&settle"
end
.endc

.end
