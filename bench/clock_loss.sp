* clock_loss: CLK stops for 2 ms in phase 2 and in phase 3K with DMOD high

* ======================================================================
* clock_loss.sp  proof mass while the clock stops, guard active
* ======================================================================

* Clock edges rise every 125 ns from t = 187.5 ns. Reset ends at 1.03 us and
* the logic starts tick 0 on the third edge after that, at 1.3125 us. The
* clock enable changes 90 ns into a tick, while the clock is low. The first
* stop is in tick 20 of cycle 4, the second in tick 28 of cycle 8.
.param accel  = 0
.param cmis   = 0
.param code   = 0
.param trst   = 1.03u
.param tmoden = 0
.param te0    = 1.3125u
.param tstop1 = {te0 + (4*32 + 20)*125n + 90n}
.param tgo1   = {tstop1 + 2m}
.param tstop2 = {tgo1 + (4*32 + 8)*125n}
.param tgo2   = {tstop2 + 2m}
.param tend   = {tgo2 + 4*4u}

.include readout_tb.sp

* ---------------------------------------------------------------- clock enable
ven   a_clken 0 pwl(0 0 123.5n 0 124.5n {vdd} {tstop1} {vdd} {tstop1 + 1n} 0 {tgo1} 0 {tgo1 + 1n} {vdd}
+                   {tstop2} {vdd} {tstop2 + 1n} 0 {tgo2} 0 {tgo2 + 1n} {vdd})
aen   [a_clken] [d_clken] adcb

* ---------------------------------------------------------------- run
.option method=gear reltol=2e-3
.csparam tstop1 = {tstop1}
.csparam tgo1   = {tgo1}
.csparam tstop2 = {tstop2}
.csparam tgo2   = {tgo2}
.tran 10n 4.1m 0 2u
.save v(n.xsens.nelem#xpos) v(l_ph3) v(l_ph4) v(l_ph7) v(lost) v(senp) v(senn)
.control
set num_threads=1
set xtrtol=15
run
echo "tstop1 = $&tstop1"
echo "tgo1 = $&tgo1"
echo "tstop2 = $&tstop2"
echo "tgo2 = $&tgo2"
wrdata clock_loss.dat v(n.xsens.nelem#xpos) v(l_ph3) v(l_ph4) v(l_ph7) v(lost) v(senp) v(senn)
rusage totcputime
.endc
.end
