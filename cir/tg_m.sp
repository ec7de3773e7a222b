* ======================================================================
* tg_m.sp  electrode to summing node transmission gate
* ======================================================================

.subckt tg_m a b en enb vdd vss

* NMOS sized for the summing-node reset up to 0.4 V at the slow corner
xn a en  b vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS adds little below 0.45 V, kept small for its gate load
xp a enb b vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends tg_m
