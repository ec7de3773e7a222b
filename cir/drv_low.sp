* ======================================================================
* drv_low.sp  phase line driver, low while the clock is lost
* ======================================================================

.subckt drv_low i ok o ob vdd vss

* NAND with ok. The strong pull-up passes a falling edge at once and the
* 0.3u/8u pull-down delays a rising edge by 2.8 to 3.8 ns, set on its
* own small node, so the delay does not depend on the switch load.
xpa   n  i   vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xpb   n  ok  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xna   n  i   s   vss sg13_lv_nmos w=0.3u l=8u    as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb   s  ok  vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* output inverters, about 1 ns edges into 40 tg_s or 8 tg_l gates at slow
xop   o  n   vdd vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
xon   o  n   vss vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xbp   ob o   vdd vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
xbn   ob o   vss vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

.ends drv_low
