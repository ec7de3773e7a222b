* ======================================================================
* tg_s.sp  small transmission gate for the SC stages
* ======================================================================

.subckt tg_s a b en enb vdd vss

* NMOS carries 0.2 to 0.5 V, sized for the slow corner at 0.45 V
xn a en  b vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* PMOS keeps the gate conducting above 0.5 V at the typical and fast corners
xp a enb b vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends tg_s
