* ======================================================================
* drv_high.sp  phase line driver, high while the clock is lost
* ======================================================================

* The line arrives inverted from the logic, so that inputs held low give
* the safe state. The NAND of the inverted input with ok is the line
* itself.
.subckt drv_high i ok o ob vdd vss lpull=3u

* weak pull-ups, 0.3u by lpull, delay the rising edge, also when a lost
* clock forces the line high; the strong pull-downs pass a falling edge
* at once
xpa   n  i   vdd vdd sg13_lv_pmos w=0.3u l={lpull} as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb   n  ok  vdd vdd sg13_lv_pmos w=0.3u l={lpull} as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna   n  i   s   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xnb   s  ok  vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* output inverters, about 1 ns edges into 40 tg_s or 8 tg_l gates at slow
xop   ob n   vdd vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
xon   ob n   vss vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xbp   o  ob  vdd vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
xbn   o  ob  vss vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

.ends drv_high
