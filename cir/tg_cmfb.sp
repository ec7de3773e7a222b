* ======================================================================
* tg_cmfb.sp  minimum transmission gate of the SC common-mode feedback
* ======================================================================

.subckt tg_cmfb a b en enb vdd vss

* minimum size: it moves charge between CMFB capacitors of 0.1 to 0.5 pF
* within a phase, and its injection is common to both halves
xn a en  b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp a enb b vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends tg_cmfb
