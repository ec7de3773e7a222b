* ======================================================================
* mux.sp  sensor multiplexer for sense, feedback and modulation
* ======================================================================

.subckt mux mass senp senn sp sn vref vdd vss
+ m1 m1b m0 m0b e1 e1b e2p e2pb e2n e2nb egp egpb egn egnb ekv ekvb

* proof mass
xm1  mass vref m1  m1b  vdd vss tg_l
xm0  mass vss  m0  m0b  vdd vss tg_l

* electrodes to the summing nodes
xe1p senp sp   e1  e1b  vdd vss tg_m
xe1n senn sn   e1  e1b  vdd vss tg_m

* force feedback
xe2p senp vref e2p e2pb vdd vss tg_l
xe2n senn vref e2n e2nb vdd vss tg_l

* electrodes to ground
xegp senp vss  egp egpb vdd vss tg_l
xegn senn vss  egn egnb vdd vss tg_l

* spring-constant modulation
xekp senp vdd  ekv ekvb vdd vss tg_l
xekn senn vdd  ekv ekvb vdd vss tg_l

* wire load, pad to switches
xwm  mass vss cparasitic c=20f
xwp  senp vss cparasitic c=20f
xwn  senn vss cparasitic c=20f
xwsp sp   vss cparasitic c=30f
xwsn sn   vss cparasitic c=30f
.ends mux
