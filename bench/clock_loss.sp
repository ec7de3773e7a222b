* clock_loss: CLK stops for 2 ms in phase 2 and in phase 3K with DMOD high

* ======================================================================
* clock_loss.sp  proof mass while the clock stops, guard active
* ======================================================================

* Clock edges rise every 125 ns from t = 187.5 ns. Reset ends at 1.03 us and
* the logic starts tick 0 on the third edge after that, at 1.3125 us. The
* first stop is in tick 20 of cycle 4, the second in tick 28 of cycle 8.
* The clock enable changes 90 ns into a tick, while the clock is low.
.param accel  = 0
.param cmis   = 0
.param t_input = 0
.param t_ramp  = 0
.param code   = 0
.param trst   = 1.03u
.param tmoden = 0
.param te0    = 1.3125u
.param tlost  = 2m
.param tstop1 = {te0 + (4*32 + 20)*125n + 90n}
.param tgo1   = {tstop1 + tlost}
.param tstop2 = {tgo1 + (4*32 + 8)*125n}
.param tgo2   = {tstop2 + tlost}
.param tend   = {tgo2 + 4*4u}

.include readout_tb.sp

* ---------------------------------------------------------------- clock enable
ven   a_clken 0 pwl(0 0 123.5n 0 124.5n {vdd} {tstop1} {vdd} {tstop1 + 1n} 0 {tgo1} 0 {tgo1 + 1n} {vdd}
+                   {tstop2} {vdd} {tstop2 + 1n} 0 {tgo2} 0 {tgo2 + 1n} {vdd})
aen   [a_clken] [d_clken] adcb

* ---------------------------------------------------------------- forced time points
* Long steps hold or reverse the comparator latch, and with the clock
* stopped the steps grow towards 2 us, so that one lands on the
* regenerative trip of the guard timer and sends Newton to NaN (design
* notes 22 and 23). Windows made in the logic force time points through
* each latch decision and each guard trip. They follow the clock wherever
* a restart puts it and cost nothing while it stays stopped.

* a point every 0.2 ns from 4.4 to 8.4 ns after each rise of q1
alatcha d_ph10 latch_lead latch_lead_delay
alatchb d_ph10 latch_lag  latch_lag_delay
alatchw [latch_lead ~latch_lag] latch_window window_gate
alatcho [latch_window ~latch_ring] latch_ring latch_ring_delay
.model latch_lead_delay d_buffer    rise_delay=4.4n fall_delay=4.4n
.model latch_lag_delay  d_buffer    rise_delay=8.4n fall_delay=8.4n
.model latch_ring_delay d_and       rise_delay=0.2n fall_delay=0.2n

* a point every 20 ns from 0.2 to 7.2 us after the clock enable falls
atripa d_clken trip_lead trip_lead_delay
atripb d_clken trip_lag  trip_lag_delay
atripw [trip_lead ~trip_lag] trip_window window_gate
atripo [trip_window ~trip_ring] trip_ring trip_ring_delay
.model trip_lead_delay  d_inverter  rise_delay=0.2u fall_delay=0.2u
.model trip_lag_delay   d_inverter  rise_delay=7.2u fall_delay=7.2u
.model trip_ring_delay  d_and       rise_delay=20n  fall_delay=20n
.model window_gate      d_and       rise_delay=1p   fall_delay=1p

* each ring edge is a corner of a bridge output on its own load
apoints [latch_ring trip_ring] [latch_points trip_points] point_bridge
.model point_bridge dac_bridge out_low=0 out_high=1m t_rise=0.1n t_fall=0.1n
rlatch latch_points 0 1k
rtrip  trip_points  0 1k

* ---------------------------------------------------------------- operating point
* Each restart after a clock stop still releases the guard from its
* tripped state.
.include core_safe_state.sp

* ---------------------------------------------------------------- run
.option method=gear reltol=2e-3
.csparam tstop1 = {tstop1}
.csparam tgo1   = {tgo1}
.csparam tstop2 = {tstop2}
.csparam tgo2   = {tgo2}
.tran 10n {tend} 0 2u
.save v(n.xsens.nelem#xpos) v(l_ph3) v(l_ph4) v(l_ph7) v(lost) v(senp) v(senn)
.control
set num_threads=1
* a truncation tolerance of 7 carries the guard trip and release, where
* every line driver switches at once (design note 22)
set xtrtol=7
run
echo "tstop1 = $&tstop1"
echo "tgo1 = $&tgo1"
echo "tstop2 = $&tstop2"
echo "tgo2 = $&tgo2"
wrdata clock_loss.dat v(n.xsens.nelem#xpos) v(l_ph3) v(l_ph4) v(l_ph7) v(lost) v(senp) v(senn)
.endc
.end
