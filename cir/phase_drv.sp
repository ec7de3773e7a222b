* ======================================================================
* phase_drv.sp  switch drivers, rising-edge delay, clock-loss guard
* ======================================================================

.subckt phase_drv i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10
+                 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 ob8 ob9 ob10 lost vdd vss

* The rising-edge delay is set by the weak long-channel devices of the
* first stage on its own small node, so it does not depend on the switch
* load. Lines that are high in the safe state (m0, egp, egn, r1a) arrive
* inverted from the logic, so that inputs held low give the safe state. The output inverters drive 40 tg_s or 8 tg_l gates with about
* 1 ns edges at the slow corner.

* ====================================================================
* Line drivers
* ====================================================================

* line 0, m1, low when lost
* NAND with ok: strong pull-up passes falling edges at once,
* 0.3u/8u pull-down gives 2.8 to 3.8 ns on the rising edge
xpa0   n0    i0    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb0   n0    ok    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna0   n0    i0    s0    vss  sg13_lv_nmos w=0.3u   l=8u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb0   s0    ok    vss   vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output inverters sized for about 200 fF of gates and wire
xop0   o0    n0    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon0   o0    n0    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp0   ob0   o0    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn0   ob0   o0    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line 1, m0, arrives inverted, high when lost
* NAND of the inverted input with ok is the line itself. Its weak
* 0.3u/3u pull-ups delay the rising edge, also when lost forces the line
* high; the strong pull-downs pass the falling edge at once.
xpa1   n1    i1    vdd   vdd  sg13_lv_pmos w=0.3u   l=3u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb1   n1    ok    vdd   vdd  sg13_lv_pmos w=0.3u   l=3u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna1   n1    i1    s1    vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb1   s1    ok    vss   vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop1   ob1   n1    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon1   ob1   n1    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp1   o1    ob1   vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn1   o1    ob1   vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line 2, e1, low when lost
xpa2   n2    i2    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb2   n2    ok    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna2   n2    i2    s2    vss  sg13_lv_nmos w=0.3u   l=8u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb2   s2    ok    vss   vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop2   o2    n2    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon2   o2    n2    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp2   ob2   o2    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn2   ob2   o2    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line 3, e2p, low when lost
xpa3   n3    i3    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb3   n3    ok    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna3   n3    i3    s3    vss  sg13_lv_nmos w=0.3u   l=8u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb3   s3    ok    vss   vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop3   o3    n3    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon3   o3    n3    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp3   ob3   o3    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn3   ob3   o3    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line 4, e2n, low when lost
xpa4   n4    i4    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb4   n4    ok    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna4   n4    i4    s4    vss  sg13_lv_nmos w=0.3u   l=8u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb4   s4    ok    vss   vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop4   o4    n4    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon4   o4    n4    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp4   ob4   o4    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn4   ob4   o4    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line 5, egp, arrives inverted, high when lost
xpa5   n5    i5    vdd   vdd  sg13_lv_pmos w=0.3u   l=3u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb5   n5    ok    vdd   vdd  sg13_lv_pmos w=0.3u   l=3u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna5   n5    i5    s5    vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb5   s5    ok    vss   vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop5   ob5   n5    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon5   ob5   n5    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp5   o5    ob5   vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn5   o5    ob5   vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line 6, egn, arrives inverted, high when lost
xpa6   n6    i6    vdd   vdd  sg13_lv_pmos w=0.3u   l=3u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb6   n6    ok    vdd   vdd  sg13_lv_pmos w=0.3u   l=3u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna6   n6    i6    s6    vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb6   s6    ok    vss   vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop6   ob6   n6    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon6   ob6   n6    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp6   o6    ob6   vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn6   o6    ob6   vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line 7, ekv, low when lost
xpa7   n7    i7    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb7   n7    ok    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna7   n7    i7    s7    vss  sg13_lv_nmos w=0.3u   l=8u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb7   s7    ok    vss   vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop7   o7    n7    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon7   o7    n7    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp7   ob7   o7    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn7   ob7   o7    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line 8, r1a, arrives inverted, high when lost
xpa8   n8    i8    vdd   vdd  sg13_lv_pmos w=0.3u   l=3u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb8   n8    ok    vdd   vdd  sg13_lv_pmos w=0.3u   l=3u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna8   n8    i8    s8    vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb8   s8    ok    vss   vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop8   ob8   n8    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon8   ob8   n8    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp8   o8    ob8   vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn8   o8    ob8   vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line 9, s1b, low when lost
xpa9   n9    i9    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb9   n9    ok    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna9   n9    i9    s9    vss  sg13_lv_nmos w=0.3u   l=8u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb9   s9    ok    vss   vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop9   o9    n9    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon9   o9    n9    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp9   ob9   o9    vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn9   ob9   o9    vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line 10, q1, low when lost
xpa10  n10   i10   vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb10  n10   ok    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna10  n10   i10   s10   vss  sg13_lv_nmos w=0.3u   l=8u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb10  s10   ok    vss   vss  sg13_lv_nmos w=1u     l=0.13u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop10  o10   n10   vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon10  o10   n10   vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp10  ob10  o10   vdd   vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn10  ob10  o10   vss   vss  sg13_lv_nmos w=2u     l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
