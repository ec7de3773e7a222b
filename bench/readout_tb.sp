* ======================================================================
* readout_tb.sp  whole readout with sensor, logic and its bridges
* ======================================================================

* The including deck sets accel, cmis, t_input, t_ramp, code, trst and
* tmoden, and drives d_clken, which gates the 8 MHz clock. With d_clken
* rising at 124 ns the clock rises every 125 ns from 187.5 ns.
.include ../cir/sc_values.sp
.include ../cir/mux.sp
.include ../cir/ctov.sp
.include ../cir/intcomp.sp
.include ../cir/core.sp
.include sensor.sp

* ---------------------------------------------------------------- supplies
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.5
vrsrc vrsrc 0 {vref}
rref  vrsrc vref 10
iib   vdd ibias 5u

* ---------------------------------------------------------------- sensor
xsens mass senp senn sensor accel={accel} cmis={cmis} t_input={t_input} t_ramp={t_ramp}

* ---------------------------------------------------------------- readout
* The SR latch of the comparator is bistable, and an operating point left
* in its metastable middle sends the logic a bit that flips with every
* Newton step. The nodeset starts it in the state of a zero bit.
xcore mass senp senn vref ibias
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10
+ selp0 selp1 selp2 selp3 selp4 selp5 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5
+ seln0 seln1 seln2 seln3 seln4 seln5 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5
+ comp lost vdd 0 argkmod_core
.nodeset v(comp)=0 v(xcore.compb)={vdd}

* ---------------------------------------------------------------- logic
* pins: reset, modulation enable (low for the first 8 cycles), preset code
vrst   a_rstn   0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
vmoden a_moden  0 pwl(0 0 {tmoden} 0 {tmoden+1n} {vdd})
vpre   a_preset 0 {vdd}
vc6 a_code6 0 {code < 0 ? vdd : 0}
vc5 a_code5 0 {vdd*(floor(abs(code)/32) - 2*floor(abs(code)/64))}
vc4 a_code4 0 {vdd*(floor(abs(code)/16) - 2*floor(abs(code)/32))}
vc3 a_code3 0 {vdd*(floor(abs(code)/8)  - 2*floor(abs(code)/16))}
vc2 a_code2 0 {vdd*(floor(abs(code)/4)  - 2*floor(abs(code)/8))}
vc1 a_code1 0 {vdd*(floor(abs(code)/2)  - 2*floor(abs(code)/4))}
vc0 a_code0 0 {vdd*(floor(abs(code))    - 2*floor(abs(code)/2))}

ain [a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_preset a_moden comp a_rstn]
+   [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_preset d_moden d_comp d_rstn] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2}

* The logic runs as its synthesised gates, XSPICE primitives inside the
* event-driven kernel of ngspice (design note "Logic in the loop as native
* XSPICE gates"); the netlist is built by 'make xspice'.
.include $ROOT/build/logic/argkmod_digital_xspice.sp
xlogic d_clk d_rstn d_comp d_moden d_preset d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_ph10 d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0
+ d_bs d_stb d_dmod
+ d_selp5 d_selp4 d_selp3 d_selp2 d_selp1 d_selp0
+ d_selpb5 d_selpb4 d_selpb3 d_selpb2 d_selpb1 d_selpb0
+ d_seln5 d_seln4 d_seln3 d_seln2 d_seln1 d_seln0
+ d_selnb5 d_selnb4 d_selnb3 d_selnb2 d_selnb1 d_selnb0 argkmod_digital_xspice

* 8 MHz clock: a gate that inverts its own output every 62.5 ns while
* d_clken is high, and holds it low while d_clken is low. d_clken must be
* low at the operating point, where the ring would have no delay.
aclk [d_clken ~d_clk] d_clk clkosc
.model clkosc d_and rise_delay=62.5n fall_delay=62.5n

* logic outputs through the 1 kOhm drive of a standard cell
aout [d_selnb5 d_selnb4 d_selnb3 d_selnb2 d_selnb1 d_selnb0 d_seln5 d_seln4 d_seln3 d_seln2 d_seln1 d_seln0
+     d_selpb5 d_selpb4 d_selpb3 d_selpb2 d_selpb1 d_selpb0 d_selp5 d_selp4 d_selp3 d_selp2 d_selp1 d_selp0
+     d_dmod d_stb d_bs d_ph10 d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0]
+    [l_selnb5 l_selnb4 l_selnb3 l_selnb2 l_selnb1 l_selnb0 l_seln5 l_seln4 l_seln3 l_seln2 l_seln1 l_seln0
+     l_selpb5 l_selpb4 l_selpb3 l_selpb2 l_selpb1 l_selpb0 l_selp5 l_selp4 l_selp3 l_selp2 l_selp1 l_selp0
+     dmod stb bs l_ph10 l_ph9 l_ph8 l_ph7 l_ph6 l_ph5 l_ph4 l_ph3 l_ph2 l_ph1 l_ph0] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* phase lines
rph0  l_ph0  ph0  1k
rph1  l_ph1  ph1  1k
rph2  l_ph2  ph2  1k
rph3  l_ph3  ph3  1k
rph4  l_ph4  ph4  1k
rph5  l_ph5  ph5  1k
rph6  l_ph6  ph6  1k
rph7  l_ph7  ph7  1k
rph8  l_ph8  ph8  1k
rph9  l_ph9  ph9  1k
rph10 l_ph10 ph10 1k

* offset DAC selects, six lines a bus, each line with its own drive
.subckt drive6 i0 i1 i2 i3 i4 i5 o0 o1 o2 o3 o4 o5
r0 i0 o0 1k
r1 i1 o1 1k
r2 i2 o2 1k
r3 i3 o3 1k
r4 i4 o4 1k
r5 i5 o5 1k
.ends drive6

xdsp l_selp0  l_selp1  l_selp2  l_selp3  l_selp4  l_selp5  selp0  selp1  selp2  selp3  selp4  selp5  drive6
xdsq l_selpb0 l_selpb1 l_selpb2 l_selpb3 l_selpb4 l_selpb5 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 drive6
xdsn l_seln0  l_seln1  l_seln2  l_seln3  l_seln4  l_seln5  seln0  seln1  seln2  seln3  seln4  seln5  drive6
xdso l_selnb0 l_selnb1 l_selnb2 l_selnb3 l_selnb4 l_selnb5 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 drive6

* logic outputs read by the benches
cbs  bs   0 10f
cstb stb  0 10f
cdm  dmod 0 10f
