* ======================================================================
* logic_power.sp  synthesised logic power over one 4 us cycle
* ======================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd = 1.2

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/argkmod_digital.spice

.option method=gear

* KLU, because the default sparse solver dominates a deck of some 5000
* transistors: it halves the CPU of this run for the same logic power
* (design note 49)
.option klu

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
* vdd feeds the logic alone, the pins are driven from vpin. The synthesised
* netlist has no clock tree yet, so the power that vclk puts into the 87
* clock pins is printed beside logic_uw (clock_pin_uw).
vdd  vdd 0 {vdd}
vpin pin 0 {vdd}

* ----------------------------------------------------------------------
* Time steps
* ----------------------------------------------------------------------
* With the offset loop in the logic, a largest step of 0.5 ns stopped with
* "timestep too small" at node clk on the edge of tick 11 (design notes 10
* and 49). vbrk, on its own node, forces a time point every 0.25 ns from
* 0.25 ns before to 4.5 ns after each rising edge of CLK and up to 3 ns
* after each falling edge, and the steps between edges may grow to 5 ns.
vbrk   brk    0 pwl(0n 0 0.25n 1m 0.5n 0 0.75n 1m 1n 0 1.25n 1m 1.5n 0
+ 1.75n 1m 2n 0 2.25n 1m 2.5n 0 2.75n 1m 3n 0 62.25n 1m 62.5n 0 62.75n 1m
+ 63n 0 63.25n 1m 63.5n 0 63.75n 1m 64n 0 64.25n 1m 64.5n 0 64.75n 1m 65n 0
+ 65.25n 1m 65.5n 0 65.75n 1m 66n 0 66.25n 1m 66.5n 0 66.75n 1m 67n 0
+ 124.75n 1m 125n 0) r=0
rbrk   brk    0 1k

* ----------------------------------------------------------------------
* Pins, each through a source resistance
* ----------------------------------------------------------------------
* CLK rises at 62.5 ns + k 125 ns and carries the wire of a clock net
* across the block. Without that load the fast corner stopped with
* "timestep too small" at node clk on the edge of tick 0, where most flops
* switch at once. Reset is released at 100 ns, so the synchroniser lets
* tick 0 start at the third edge (437.5 ns).
vclk   clk_s  0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
rclk   clk_s  clk   500
xwclk  clk    0     cparasitic c=50f
vrst   rst_s  0 pwl(0 0 100n 0 101n {vdd})
rrst   rst_s  rst_n 1k

* COMP rises in tick 8 of cycle 0 and falls in tick 8 of cycle 1, so BS
* toggles once a cycle
vcomp  comp_s 0 pulse(0 {vdd} 1.5u 1n 1n 4u 8u)
rcomp  comp_s comp  1k

* MOD_EN and ODAC_PRESET high, ODAC_CODE = +30 (sign 0, magnitude 011110)
rmod   pin mod_en 1k
rpre   pin preset 1k
rc0    0   code0  1k
rc1    pin code1  1k
rc2    pin code2  1k
rc3    pin code3  1k
rc4    pin code4  1k
rc5    0   code5  1k
rc6    0   code6  1k

* ----------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------
xlogic clk rst_n comp mod_en preset code0 code1 code2 code3 code4 code5 code6
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 bs bs_stb dmod
+      selp0 selp1 selp2 selp3 selp4 selp5 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5
+      seln0 seln1 seln2 seln3 seln4 seln5 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5
+      vdd 0 argkmod_digital

* ----------------------------------------------------------------------
* Output loads, phase_drv inputs and ODAC switch gates with wiring
* ----------------------------------------------------------------------
xl0  ph0    0 cparasitic c=10f
xl1  ph1    0 cparasitic c=10f
xl2  ph2    0 cparasitic c=10f
xl3  ph3    0 cparasitic c=10f
xl4  ph4    0 cparasitic c=10f
xl5  ph5    0 cparasitic c=10f
xl6  ph6    0 cparasitic c=10f
xl7  ph7    0 cparasitic c=10f
xl8  ph8    0 cparasitic c=10f
xl9  ph9    0 cparasitic c=10f
xl10 ph10   0 cparasitic c=10f
xl11 bs     0 cparasitic c=10f
xl12 bs_stb 0 cparasitic c=10f
xl13 dmod   0 cparasitic c=10f
xl14 selp0  0 cparasitic c=10f
xl15 selp1  0 cparasitic c=10f
xl16 selp2  0 cparasitic c=10f
xl17 selp3  0 cparasitic c=10f
xl18 selp4  0 cparasitic c=10f
xl19 selp5  0 cparasitic c=10f
xl20 selpb0 0 cparasitic c=10f
xl21 selpb1 0 cparasitic c=10f
xl22 selpb2 0 cparasitic c=10f
xl23 selpb3 0 cparasitic c=10f
xl24 selpb4 0 cparasitic c=10f
xl25 selpb5 0 cparasitic c=10f
xl26 seln0  0 cparasitic c=10f
xl27 seln1  0 cparasitic c=10f
xl28 seln2  0 cparasitic c=10f
xl29 seln3  0 cparasitic c=10f
xl30 seln4  0 cparasitic c=10f
xl31 seln5  0 cparasitic c=10f
xl32 selnb0 0 cparasitic c=10f
xl33 selnb1 0 cparasitic c=10f
xl34 selnb2 0 cparasitic c=10f
xl35 selnb3 0 cparasitic c=10f
xl36 selnb4 0 cparasitic c=10f
xl37 selnb5 0 cparasitic c=10f

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------
* The window runs from the middle of tick 0 of cycle 0 to the middle of
* tick 0 of cycle 1 (0.5 to 4.5 us): every edge of a cycle once, after
* the preset code was taken at the edge of tick 0.
.control
set num_threads=1
save vdd vdd#branch clk_s vclk#branch ph2 ph3 ph4 ph10 seln1 seln4 seln5 selpb1
tran 0.1n 4.5u 0 5n

* A failed meas keeps the value set here, which the checks below reject
let supply   = v(vdd)[0]
let half     = supply / 2
let power    = -vdd#branch * v(vdd)
let pclock   = -vclk#branch * v(clk_s)
let p_logic  = -1
let p_clock  = -1
let t_e1     = -1
let t_q1     = -1
let t_e2n    = -1
let v_seln1  = 0
let v_seln4  = 0
let v_seln5  = supply
let v_selpb1 = 0
let v_e2p    = supply
meas tran p_logic  avg power   from=0.5u to=4.5u
meas tran p_clock  avg pclock  from=0.5u to=4.5u
meas tran t_e1     when v(ph2)=half  rise=1
meas tran t_q1     when v(ph10)=half rise=1
meas tran t_e2n    when v(ph4)=half  rise=1
meas tran v_seln1  find v(seln1)  at=4u
meas tran v_seln4  find v(seln4)  at=4u
meas tran v_seln5  find v(seln5)  at=4u
meas tran v_selpb1 find v(selpb1) at=4u
meas tran v_e2p    find v(ph3)    at=3u

* Take the figure only from a run that reached the end of the window, in
* a cycle that ran as the table says: tick 0 at 437.5 ns, 1Q at tick 15,
* BS = 1 from tick 16 and the code +30 taken.
let ok = 1
if time[length(time) - 1] < 4.5e-6 - 1e-12
  let ok = 0
end
if abs(t_e1 - 437.5e-9) > 5e-9
  let ok = 0
end
if abs(t_q1 - t_e1 - 1.875e-6) > 2e-9
  let ok = 0
end
if abs(t_e2n - t_e1 - 2e-6) > 2e-9
  let ok = 0
end
if v_seln1 < half or v_seln4 < half or v_seln5 > half or v_selpb1 < half or v_e2p > half
  let ok = 0
end
if p_logic <= 0 or p_clock <= 0
  let ok = 0
end

if ok > 0
  let logic_uw = p_logic * 1e6
  let clock_pin_uw = p_clock * 1e6
  echo "logic_uw = $&logic_uw"
  echo "clock_pin_uw = $&clock_pin_uw"
else
  echo "logic_power: the logic did not run its cycle, no figure"
end
rusage totaltime
.endc

.end
