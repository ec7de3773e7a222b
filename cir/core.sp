* ======================================================================
* core.sp  analog core of the readout
* ======================================================================

* Phase inputs come from the logic in the order of phase_drv:
* m1 m0 e1 e2p e2n egp egn ekv r1a s1b q1.
.subckt argkmod_core mass senp senn vref ibias
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10
+ selp0 selp1 selp2 selp3 selp4 selp5 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5
+ seln0 seln1 seln2 seln3 seln4 seln5 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5
+ comp lost vdd vss

* bias and references
xbias ibias vref vbp vbpc vbnc vcmfb_ref vcm vcmi vr16 vdd vss bias

* phase drivers and clock-loss guard
xdrv ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10
+ m1 m0 e1 e2p e2n egp egn ekv r1a s1b q1
+ m1b m0b e1b e2pb e2nb egpb egnb ekvb r1ab s1bb q1b lost vdd vss phase_drv

* sensor multiplexer
xmux mass senp senn sp sn vref vdd vss
+ m1 m1b m0 m0b e1 e1b e2p e2pb e2n e2nb egp egpb egn egnb ekv ekvb mux

* C-to-V
xctov sp sn cp cn vcm vcmi vr16 vcmfb_ref vbp vbpc vbnc r1a r1ab s1b s1bb
+ selp0 selp1 selp2 selp3 selp4 selp5 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5
+ seln0 seln1 seln2 seln3 seln4 seln5 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5
+ vdd vss ctov

* integrator and compensator
xic cp cn kp kn vcm vcmfb_ref vbp vbpc vbnc r1a r1ab s1b s1bb vdd vss intcomp

* quantizer; the strobe lines run from the driver bank to the comparator
xcmp kp kn comp compb q1 q1b vbp vdd vss comparator
xwq1  q1  vss cparasitic c=30f
xwq1b q1b vss cparasitic c=30f
.ends argkmod_core
