* ======================================================================
* ctov.sp  C-to-V stage with CDS and offset DAC
* ======================================================================

* Each summing node reaches the inverting input of its half through CH1,
* so outp - outn rises with CSENP - CSENN.
.subckt ctov sp sn outp outn vcm vcmi vr16 vcmfb_ref vbp vbpc vbnc
+ r1a r1ab s1b s1bb
+ selp0 selp1 selp2 selp3 selp4 selp5 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5
+ seln0 seln1 seln2 seln3 seln4 seln5 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5
+ vdd vss

* summing-node reset
xrsp sp   vcmi r1a r1ab vdd vss tg_m
xrsn sn   vcmi r1a r1ab vdd vss tg_m

* CDS hold
xchp sp   ginn cap_cmim w={sqrt(ch1/1.5e-3)} l={sqrt(ch1/1.5e-3)}
xchn sn   ginp cap_cmim w={sqrt(ch1/1.5e-3)} l={sqrt(ch1/1.5e-3)}

* amplifier, CMFB refreshed in 1B and shared in 1a
xota ginp ginn outp outn vcm vcmfb_ref vbp vbpc vbnc s1b s1bb r1a r1ab vdd vss ota_ctov

* unity feedback in 1a stores the offset on CH1
xufp outp ginn r1a r1ab vdd vss tg_s
xufn outn ginp r1a r1ab vdd vss tg_s

* feedback capacitors, reset to vcm in 1a
xcfp sp   fp   cap_cmim w={sqrt(cf1/1.5e-3)} l={sqrt(cf1/1.5e-3)}
xcfn sn   fn   cap_cmim w={sqrt(cf1/1.5e-3)} l={sqrt(cf1/1.5e-3)}
xfrp fp   vcm  r1a r1ab vdd vss tg_s
xfrn fn   vcm  r1a r1ab vdd vss tg_s
xfop fp   outp s1b s1bb vdd vss tg_s
xfon fn   outn s1b s1bb vdd vss tg_s

* offset DAC and its step line
xodac sp sn step
+ selp0 selp1 selp2 selp3 selp4 selp5 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5
+ seln0 seln1 seln2 seln3 seln4 seln5 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 vss odac
xstu step vr16 r1a r1ab vdd vss tg_s
xstd step vss  s1b s1bb vdd vss tg_s

* wire load
xwgp ginp vss cparasitic c={cwire}
xwgn ginn vss cparasitic c={cwire}
xwfp fp   vss cparasitic c={cwire}
xwfn fn   vss cparasitic c={cwire}
xwop outp vss cparasitic c={4*cwire}
xwon outn vss cparasitic c={4*cwire}
xwst step vss cparasitic c={4*cwire}
.ends ctov
