* ======================================================================
* ota_ctov.sp  C-to-V amplifier, boosted folded cascode, SC CMFB
* ======================================================================

* Finger sizes follow the bias replicas: sinks 4u/1u and NMOS cascodes
* 5u/0.5u at 2.5 uA a finger, PMOS sources 2u/1u and cascodes 2.5u/0.5u.

.subckt ota_ctov inp inn outp outn vcm vcmfb_ref vbp vbpc vbnc ph_ref ph_refb ph_sh ph_shb vdd vss

* ---------------------------------------------------------------- input stage
* tail of twelve 5 uA units
xtail   tail  vbp   vdd   vdd  sg13_lv_pmos w=2u   l=1u   m=12 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* pair at 30 uA a side for the settling gm at the slow corner, wells on the tail
xinp    foldn inp   tail  tail sg13_lv_pmos w=6u   l=0.5u m=8  as=2.04p ad=2.04p ps=12.68u pd=12.68u
xinn    foldp inn   tail  tail sg13_lv_pmos w=6u   l=0.5u m=8  as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ---------------------------------------------------------------- folding branches
* sinks of 45 uA on the CMFB node
xsinkp  foldp cmfb  vss   vss  sg13_lv_nmos w=4u   l=1u   m=18 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xsinkn  foldn cmfb  vss   vss  sg13_lv_nmos w=4u   l=1u   m=18 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* NMOS cascodes of 15 uA in weak inversion, 0.1 V is enough across them
xncp    outp  bstp  foldp vss  sg13_lv_nmos w=5u   l=0.5u m=6  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xncn    outn  bstn  foldn vss  sg13_lv_nmos w=5u   l=0.5u m=6  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

* PMOS sources of three units under cascodes
xpsp    srcp  vbp   vdd   vdd  sg13_lv_pmos w=2u   l=1u   m=3  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xpsn    srcn  vbp   vdd   vdd  sg13_lv_pmos w=2u   l=1u   m=3  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xpcp    outp  vbpc  srcp  vdd  sg13_lv_pmos w=2.5u l=0.5u m=6  as=0.85p ad=0.85p ps=5.68u  pd=5.68u
xpcn    outn  vbpc  srcn  vdd  sg13_lv_pmos w=2.5u l=0.5u m=6  as=0.85p ad=0.85p ps=5.68u  pd=5.68u

* ---------------------------------------------------------------- cascode boosters
* The kit's NMOS have an Early voltage near 1 V even at long L, so a plain
* cascode gives too little output resistance. Each NMOS cascode gate is
* driven by a PMOS-input amplifier that holds its folding node at a
* replica level.

* replica of the bias folding branch at one finger each
xrfp    rfd   vbp   vdd   vdd  sg13_lv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xrfc    rfd   vbnc  vfr   vss  sg13_lv_nmos w=5u   l=0.5u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xrfs    vfr   rfd   vss   vss  sg13_lv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* boosters, 2.5 uA each
xbtp    btp   vbp   vdd   vdd  sg13_lv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xb1p    bstp  foldp btp   vdd  sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xb2p    bmp   vfr   btp   vdd  sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xbdp    bmp   bmp   vss   vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xbop    bstp  bmp   vss   vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u

xbtn    btn   vbp   vdd   vdd  sg13_lv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xb1n    bstn  foldn btn   vdd  sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xb2n    bmn   vfr   btn   vdd  sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xbdn    bmn   bmn   vss   vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xbon    bstn  bmn   vss   vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ---------------------------------------------------------------- SC CMFB
* The stability testbench injects into net cmfb, so a layout must keep
* that label.

* sense capacitors of 236 fF, top plates on the sink gates
xcsp    cmfb  outp  cap_cmim w=12.5u l=12.5u
xcsn    cmfb  outn  cap_cmim w=12.5u l=12.5u

* refresh capacitors of 473 fF, twice the sense capacitors, so that each
* cycle removes two thirds of a common-mode error
xcrp    rbp   rap   cap_cmim w=17.7u l=17.7u
xcrn    rbn   ran   cap_cmim w=17.7u l=17.7u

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

.ends ota_ctov
