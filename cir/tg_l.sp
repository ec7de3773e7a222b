* ======================================================================
* tg_l.sp  sensor drive transmission gate
* ======================================================================

.subckt tg_l a b en enb vdd vss

* At the slow corner neither device conducts well between 0.45 and 0.65 V.
* Every use drives the node from 0, VREF or VDD, where one side is strong.

* NMOS passes 0 V
xn a en  b vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS passes VREF and VDD
xp a enb b vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends tg_l
