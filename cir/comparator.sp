* ======================================================================
* comparator.sp  preamplifier, regenerative latch and SR latch
* ======================================================================

.subckt comparator inp inn q qb strobe strobeb vbp vdd vss

* Only strobeb is used: the latch tail and its reset switches all need the
* low-active phase. The strobe port is kept for the common pin list.

* ---------------------------------------------------------------- preamplifier
* tail at twice the 2u/1u reference, 10 uA
xtail  tail vbp  vdd  vdd sg13_lv_pmos w=4u  l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair in weak inversion for headroom at 0.45 V input and 1.08 V
xinp   ap   inp  tail vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xinn   an   inn  tail vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* diode loads with a cross-coupled pair at 0.6 of their strength, gain near 5
xdiop  ap   ap   vss  vss sg13_lv_nmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xdion  an   an   vss  vss sg13_lv_nmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xcrop  ap   an   vss  vss sg13_lv_nmos w=1.2u l=2u  as=0.41p ad=0.41p ps=3.08u  pd=3.08u
xcron  an   ap   vss  vss sg13_lv_nmos w=1.2u l=2u  as=0.41p ad=0.41p ps=3.08u  pd=3.08u

xwap   ap   vss cparasitic c=1f
xwan   an   vss cparasitic c=1f

* ---------------------------------------------------------------- regenerative latch
* PMOS inputs suit the low preamplifier output level; all nodes reset to vss
xlt    lt   strobeb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlip   dp   ap   lt   vdd sg13_lv_pmos w=4u  l=0.3u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xlin   dn   an   lt   vdd sg13_lv_pmos w=4u  l=0.3u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

xlpp   outp outn dp   vdd sg13_lv_pmos w=1u  l=0.2u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xlpn   outn outp dn   vdd sg13_lv_pmos w=1u  l=0.2u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xlnp   outp outn vss  vss sg13_lv_nmos w=1u  l=0.2u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xlnn   outn outp vss  vss sg13_lv_nmos w=1u  l=0.2u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

xrop   outp strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xron   outn strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdp   dp   strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdn   dn   strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire and junction load of the latch, 5 fF a node; with gate and junction
* charge alone ngspice stopped more often (design note 22)
xwop   outp vss cparasitic c=5f
xwon   outn vss cparasitic c=5f
xwdp   dp   vss cparasitic c=5f
xwdn   dn   vss cparasitic c=5f
xwlt   lt   vss cparasitic c=5f

* ---------------------------------------------------------------- SR latch
* Inverters keep the state-dependent gate load of the SR latch off the
* regenerative nodes, which would otherwise move the threshold with the
* last decision (design note 6).
xbpp   outpb outp vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xbpn   outpb outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xbnp   outnb outn vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xbnn   outnb outn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* NAND pair, holds while both inverter outputs are high
xsp1   q    outpb vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xsp2   q    qb    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xsn1   q    outpb s1  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xsn2   s1   qb    vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

xrp1   qb   outnb vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xrp2   qb   q     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xrn1   qb   outnb r1  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xrn2   r1   q     vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* wire load; q runs to the logic. Without it the latch nodes carry only
* gate charge, and Newton steps could land in the opposite latch state.
xwpb   outpb vss cparasitic c=2f
xwnb   outnb vss cparasitic c=2f
xwq    q     vss cparasitic c=5f
xwqb   qb    vss cparasitic c=5f
xws1   s1    vss cparasitic c=5f
xwr1   r1    vss cparasitic c=5f

.ends comparator
