* ======================================================================
* phases_src.sp  phase lines from sources, with a stretchable sense phase
* ======================================================================

* The lines hold the safe state until t0, as after a reset. Each cycle is
* then 1A, 1B of length t1b, the feedback phase with both electrodes
* grounded, 3R, 3K with or without DMOD, and 3Z, so its period is
* t1b + 3 us. Each line reaches phase_drv through the 1 kOhm drive of a
* logic cell.
.param t0   = 1u
.param tper = {t1b + 3u}
.param t2   = {t0 + 1u + t1b}
.param t3k  = {t2 + 1.25u}

* pins of m0, egp, egn and r1a carry the line inverted, as the logic does
vm1  sm1  0 pulse(0 {vdd} {t0}        1n 1n {1u - 1n}        {tper})
vm0  sm0  0 pulse(0 {vdd} {t0}        1n 1n {1u - 1n}        {tper})
ve1  se1  0 pulse(0 {vdd} {t0}        1n 1n {1u + t1b - 1n}  {tper})
ve2p se2p 0 0
ve2n se2n 0 0
vegp segp 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {t2} {vdd} {t2 + 1n} 0 {t3k} 0
+ {t3k + 1n} {dmod*vdd} {t3k + 0.625u} {dmod*vdd} {t3k + 0.625u + 1n} 0
+ {t0 + tper} 0) r={t0}
vegn segn 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {t2} {vdd} {t2 + 1n} 0 {t3k} 0
+ {t3k + 1n} {dmod*vdd} {t3k + 0.625u} {dmod*vdd} {t3k + 0.625u + 1n} 0
+ {t0 + tper} 0) r={t0}
vekv sekv 0 pulse(0 {dmod*vdd} {t3k}  1n 1n {0.625u - 1n}    {tper})
vr1a sr1a 0 pulse(0 {vdd} {t0 + 1u}   1n 1n {t1b - 1n}       {tper})
vs1b ss1b 0 pulse(0 {vdd} {t0 + 1u}   1n 1n {t1b - 1n}       {tper})
vq1  sq1  0 pulse(0 {vdd} {t2 - 125n} 1n 1n {124n}           {tper})

rm1  sm1  ph0  1k
rm0  sm0  ph1  1k
re1  se1  ph2  1k
re2p se2p ph3  1k
re2n se2n ph4  1k
regp segp ph5  1k
regn segn ph6  1k
rekv sekv ph7  1k
rr1a sr1a ph8  1k
rs1b ss1b ph9  1k
rq1  sq1  ph10 1k

* wire from the logic to phase_drv; without it a run could stop on a
* Newton step to NaN at the end of a source edge (design note 42)
xwph0  ph0  0 cparasitic c=20f
xwph1  ph1  0 cparasitic c=20f
xwph2  ph2  0 cparasitic c=20f
xwph3  ph3  0 cparasitic c=20f
xwph4  ph4  0 cparasitic c=20f
xwph5  ph5  0 cparasitic c=20f
xwph6  ph6  0 cparasitic c=20f
xwph7  ph7  0 cparasitic c=20f
xwph8  ph8  0 cparasitic c=20f
xwph9  ph9  0 cparasitic c=20f
xwph10 ph10 0 cparasitic c=20f
