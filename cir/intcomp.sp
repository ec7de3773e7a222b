* ======================================================================
* intcomp.sp  integrator with CDS and lead compensator
* ======================================================================

* Inputs cross between the halves so that both stages keep the sign of
* the C-to-V output: the integrator adds ci2/cf2 of it every cycle, and
* the compensator sums the integrator, the C-to-V output and its
* difference from the previous cycle.
.subckt intcomp cp cn outp outn vcm vcmfb_ref vbp vbpc vbnc
+ r1a r1ab s1b s1bb vdd vss

* ---------------------------------------------------------------- integrator
* input capacitors, reset in 1a
xcip ipl  s2p  cap_cmim w={sqrt(ci2/1.5e-3)} l={sqrt(ci2/1.5e-3)}
xcin inl  s2n  cap_cmim w={sqrt(ci2/1.5e-3)} l={sqrt(ci2/1.5e-3)}
xisp ipl  cn   s1b s1bb vdd vss tg_s
xisn inl  cp   s1b s1bb vdd vss tg_s
xirp ipl  vcm  r1a r1ab vdd vss tg_s
xirn inl  vcm  r1a r1ab vdd vss tg_s

* summing-node reset
xr2p s2p  vcm  r1a r1ab vdd vss tg_s
xr2n s2n  vcm  r1a r1ab vdd vss tg_s

* CDS hold
xchp s2p  g2n  cap_cmim w={sqrt(ch2/1.5e-3)} l={sqrt(ch2/1.5e-3)}
xchn s2n  g2p  cap_cmim w={sqrt(ch2/1.5e-3)} l={sqrt(ch2/1.5e-3)}

* amplifier
xota2 g2p g2n vip vin vcm vcmfb_ref vbp vbpc vbnc s1b s1bb r1a r1ab vdd vss ota_sc

* unity feedback in 1a
xu2p vip  g2n  r1a r1ab vdd vss tg_s
xu2n vin  g2p  r1a r1ab vdd vss tg_s

* integrating capacitors, left floating in 1a to hold the state
xcfp s2p  f2p  cap_cmim w={sqrt(cf2/1.5e-3)} l={sqrt(cf2/1.5e-3)}
xcfn s2n  f2n  cap_cmim w={sqrt(cf2/1.5e-3)} l={sqrt(cf2/1.5e-3)}
xf2p f2p  vip  s1b s1bb vdd vss tg_s
xf2n f2n  vin  s1b s1bb vdd vss tg_s

* ---------------------------------------------------------------- compensator
* integrator term, reset in 1a
xkip kipl s3p  cap_cmim w={sqrt(ci32/1.5e-3)} l={sqrt(ci32/1.5e-3)}
xkin kinl s3n  cap_cmim w={sqrt(ci32/1.5e-3)} l={sqrt(ci32/1.5e-3)}
xkisp kipl vin s1b s1bb vdd vss tg_s
xkisn kinl vip s1b s1bb vdd vss tg_s
xkirp kipl vcm r1a r1ab vdd vss tg_s
xkirn kinl vcm r1a r1ab vdd vss tg_s

* proportional term, reset in 1a
xkpp kppl s3p  cap_cmim w={sqrt(cff22/1.5e-3)} l={sqrt(cff22/1.5e-3)}
xkpn kpnl s3n  cap_cmim w={sqrt(cff22/1.5e-3)} l={sqrt(cff22/1.5e-3)}
xkpsp kppl cn  s1b s1bb vdd vss tg_s
xkpsn kpnl cp  s1b s1bb vdd vss tg_s
xkprp kppl vcm r1a r1ab vdd vss tg_s
xkprn kpnl vcm r1a r1ab vdd vss tg_s

* difference term: the plate floats in 1a and keeps the last sample
xkdp kdpl s3p  cap_cmim w={sqrt(cff21/1.5e-3)} l={sqrt(cff21/1.5e-3)}
xkdn kdnl s3n  cap_cmim w={sqrt(cff21/1.5e-3)} l={sqrt(cff21/1.5e-3)}
xkdsp kdpl cn  s1b s1bb vdd vss tg_s
xkdsn kdnl cp  s1b s1bb vdd vss tg_s

* feedback capacitors, shorted in 1a
xcf3p s3p outp cap_cmim w={sqrt(cf3/1.5e-3)} l={sqrt(cf3/1.5e-3)}
xcf3n s3n outn cap_cmim w={sqrt(cf3/1.5e-3)} l={sqrt(cf3/1.5e-3)}
xr3p s3p  outp r1a r1ab vdd vss tg_s
xr3n s3n  outn r1a r1ab vdd vss tg_s

* amplifier
xota3 s3n s3p outp outn vcm vcmfb_ref vbp vbpc vbnc s1b s1bb r1a r1ab vdd vss ota_sc

* wire load
xw1 s2p  vss cparasitic c={cwire}
xw2 s2n  vss cparasitic c={cwire}
xw3 g2p  vss cparasitic c={cwire}
xw4 g2n  vss cparasitic c={cwire}
xw5 vip  vss cparasitic c={2*cwire}
xw6 vin  vss cparasitic c={2*cwire}
xw7 s3p  vss cparasitic c={2*cwire}
xw8 s3n  vss cparasitic c={2*cwire}
xw9 outp vss cparasitic c={2*cwire}
xw10 outn vss cparasitic c={2*cwire}
.ends intcomp
