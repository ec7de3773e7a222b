* ======================================================================
* ota_sc.sp  integrator and compensator amplifier, SC CMFB
* ======================================================================

* Same boosted folded cascode and finger sizes as ota_ctov at a quarter of
* its current.

.subckt ota_sc inp inn outp outn vcm vcmfb_ref vbp vbpc vbnc ph_ref ph_refb ph_sh ph_shb vdd vss

* ---------------------------------------------------------------- input stage
* tail of three 5 uA units
xtail   tail  vbp   vdd   vdd  sg13_lv_pmos w=2u   l=1u   m=3  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* pair at 7.5 uA a side, the ota_ctov finger density
xinp    foldn inp   tail  tail sg13_lv_pmos w=6u   l=0.5u m=2  as=2.04p ad=2.04p ps=12.68u pd=12.68u
xinn    foldp inn   tail  tail sg13_lv_pmos w=6u   l=0.5u m=2  as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ---------------------------------------------------------------- folding branches
* sinks of 12.5 uA on the CMFB node
xsinkp  foldp cmfb  vss   vss  sg13_lv_nmos w=4u   l=1u   m=5  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xsinkn  foldn cmfb  vss   vss  sg13_lv_nmos w=4u   l=1u   m=5  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* NMOS cascodes of 5 uA
xncp    outp  bstp  foldp vss  sg13_lv_nmos w=5u   l=0.5u m=2  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xncn    outn  bstn  foldn vss  sg13_lv_nmos w=5u   l=0.5u m=2  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

* PMOS sources of one unit under cascodes
xpsp    srcp  vbp   vdd   vdd  sg13_lv_pmos w=2u   l=1u        as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xpsn    srcn  vbp   vdd   vdd  sg13_lv_pmos w=2u   l=1u        as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xpcp    outp  vbpc  srcp  vdd  sg13_lv_pmos w=2.5u l=0.5u m=2  as=0.85p ad=0.85p ps=5.68u  pd=5.68u
xpcn    outn  vbpc  srcn  vdd  sg13_lv_pmos w=2.5u l=0.5u m=2  as=0.85p ad=0.85p ps=5.68u  pd=5.68u

xwtail  tail  vss cparasitic c=2f
xwfp    foldp vss cparasitic c=2f
xwfn    foldn vss cparasitic c=2f
xwsp    srcp  vss cparasitic c=1f
xwsn    srcn  vss cparasitic c=1f

* ---------------------------------------------------------------- cascode boosters
* replica of the bias folding branch at one finger each
xrfp    rfd   vbp   vdd   vdd  sg13_lv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xrfc    rfd   vbnc  vfr   vss  sg13_lv_nmos w=5u   l=0.5u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xrfs    vfr   rfd   vss   vss  sg13_lv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* boosters of 1.3 uA
xbtp    btp   vbp   vdd   vdd  sg13_lv_pmos w=2u   l=4u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xb1p    bstp  foldp btp   vdd  sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xb2p    bmp   vfr   btp   vdd  sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xbdp    bmp   bmp   vss   vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xbop    bstp  bmp   vss   vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u

xbtn    btn   vbp   vdd   vdd  sg13_lv_pmos w=2u   l=4u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xb1n    bstn  foldn btn   vdd  sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xb2n    bmn   vfr   btn   vdd  sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xbdn    bmn   bmn   vss   vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xbon    bstn  bmn   vss   vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u

xwfr    vfr   vss cparasitic c=1f
xwbp    bstp  vss cparasitic c=1f
xwbn    bstn  vss cparasitic c=1f

* ---------------------------------------------------------------- SC CMFB
* sense capacitors of 97 fF, refresh capacitors of twice that
xcsp    cmfb  outp  cap_cmim w=8u    l=8u
xcsn    cmfb  outn  cap_cmim w=8u    l=8u
xcrp    rbp   rap   cap_cmim w=11.35u l=11.35u
xcrn    rbn   ran   cap_cmim w=11.35u l=11.35u

* refresh to vcm and vcmfb_ref
xsap    rap   vcm       ph_ref ph_refb vdd vss tg_cmfb
xsbp    rbp   vcmfb_ref ph_ref ph_refb vdd vss tg_cmfb
xsan    ran   vcm       ph_ref ph_refb vdd vss tg_cmfb
xsbn    rbn   vcmfb_ref ph_ref ph_refb vdd vss tg_cmfb

* share with the sense capacitors
xtap    rap   outp      ph_sh  ph_shb  vdd vss tg_cmfb
xtbp    rbp   cmfb      ph_sh  ph_shb  vdd vss tg_cmfb
xtan    ran   outn      ph_sh  ph_shb  vdd vss tg_cmfb
xtbn    rbn   cmfb      ph_sh  ph_shb  vdd vss tg_cmfb

* 0.49 pF on the sink gates slows the CMFB loop, since the compensator
* output carries little more than a comparator input
xccm    cmfb  vss   cap_cmim w=18u l=18u

xwcm    cmfb  vss cparasitic c=2f

xwrap   rap   vss cparasitic c=1f
xwrbp   rbp   vss cparasitic c=1f
xwran   ran   vss cparasitic c=1f
xwrbn   rbn   vss cparasitic c=1f

.ends ota_sc
