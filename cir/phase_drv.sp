* ======================================================================
* phase_drv.sp  switch drivers, rising-edge delay, clock-loss guard
* ======================================================================

.subckt phase_drv i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10
+                 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 ob8 ob9 ob10 lost vdd vss

* Lines that are high in the safe state (m0, egp, egn, r1a) arrive
* inverted from the logic and take drv_high, the others drv_low.

* The electrode ground lines egp and egn rise 11 ns late (10 to 14 ns
* over the corners) behind 0.3u/9u pull-ups. An electrode that leaves
* VREF at the end of the feedback phase then floats there before it is
* grounded, which returns the impulse that the 2 x 5 kOhm routing of the
* sensor takes from the start of the phase (design note 62).

* ====================================================================
* Line drivers
* ====================================================================

xl0    i0    ok  o0   ob0   vdd vss drv_low
xl1    i1    ok  o1   ob1   vdd vss drv_high
xl2    i2    ok  o2   ob2   vdd vss drv_low
xl3    i3    ok  o3   ob3   vdd vss drv_low
xl4    i4    ok  o4   ob4   vdd vss drv_low
xl5    i5    ok  o5   ob5   vdd vss drv_high lpull=9u
xl6    i6    ok  o6   ob6   vdd vss drv_high lpull=9u
xl7    i7    ok  o7   ob7   vdd vss drv_low
xl8    i8    ok  o8   ob8   vdd vss drv_high
xl9    i9    ok  o9   ob9   vdd vss drv_low
xl10   i10   ok  o10  ob10  vdd vss drv_low

* ====================================================================
* Clock-loss guard
* ====================================================================

* The guard watches the e1 input, not o2, because o2 is itself forced
* low while lost is high and the guard would never release.
xep    e1b   i2    vdd   vdd  sg13_lv_pmos w=0.6u   l=0.13u  as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen    e1b   i2    vss   vss  sg13_lv_nmos w=0.3u   l=0.13u  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* timer a runs while e1 is low, timer b while e1 is high
* 1 pF and 0.15u/40u charge (about 140 nA) time out after 3.4 to 6 us
* reset switch outweighs both the charge device and the keeper
* keeper snaps a tripped timer to vdd once ok starts to fall
xca    ta    vss   cap_cmim w=26u l=26u
xqa    ta    vss   vdd   vdd  sg13_lv_pmos w=0.15u  l=40u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
xra    ta    i2    vss   vss  sg13_lv_nmos w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfa    ta    ok    vdd   vdd  sg13_lv_pmos w=0.15u  l=1u     as=0.051p ad=0.051p ps=0.98u pd=0.98u

xcb    tb    vss   cap_cmim w=26u l=26u
xqb    tb    vss   vdd   vdd  sg13_lv_pmos w=0.15u  l=40u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrb    tb    e1b   vss   vss  sg13_lv_nmos w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfb    tb    ok    vdd   vdd  sg13_lv_pmos w=0.15u  l=1u     as=0.051p ad=0.051p ps=0.98u pd=0.98u

* okr = not (ta or tb). It moves as slowly as the timer, so two inverters
* square it up before it reaches the 22 gates of the lines and the keepers:
* a slow ok would hold every line NAND half on at once as the guard
* releases.
xdpa   u     ta    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdpb   okr   tb    u     vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdna   okr   ta    vss   vss  sg13_lv_nmos w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdnb   okr   tb    vss   vss  sg13_lv_nmos w=0.5u   l=0.13u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
* lost drives ok and the core output, about 20 fF
xlp    lost  okr   vdd   vdd  sg13_lv_pmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xln    lost  okr   vss   vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ok drives 22 line gates and two keepers, about 60 fF with its wire
xokp   ok    lost  vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xokn   ok    lost  vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ok and lost run along all eleven lines
xwokr  okr   vss   cparasitic c=1f
xwok   ok    vss   cparasitic c=5f
xwlost lost  vss   cparasitic c=5f

.ends phase_drv
