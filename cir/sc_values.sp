* ======================================================================
* sc_values.sp  capacitor values of the switched-capacitor stages
* ======================================================================

* Ratios of the integrator and compensator come from the loop model
* (make model): Ki : Kp : Kd = 0.2 : 2 : 16 against the C-to-V output, with
* the integrator gain ci2/cf2 = 0.25.

* C-to-V
.param cf1   = 0.5p
.param ch1   = 8.0p

* integrator
.param ci2   = 0.25p
.param cf2   = 1.0p
.param ch2   = 1.0p

* compensator
.param cf3   = 0.05p
.param ci32  = 0.04p
.param cff21 = 0.8p
.param cff22 = 0.1p

* offset DAC unit, side of its square in um
.param odac_side = 1.45

* estimated wire load on each switched node
.param cwire = 5f
