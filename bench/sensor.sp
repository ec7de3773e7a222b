* ======================================================================
* sensor.sp  bench accelerometer with pads, routing and bondwire mismatch
* ======================================================================

* Pins are the pads of the readout. cmis is the bondwire coupling from the
* mass pad to the SENP pad, or to the SENN pad where it is negative.
.subckt sensor mass senp senn accel=0 cmis=0 t_input=0 t_ramp=0

* element behind its routing
nelem mass_e senp_e senn_e accel_sensor_model
.model accel_sensor_model accel_sensor accel={accel} t_input={t_input} t_ramp={t_ramp}
rpm  mass mass_e 5k
rpp  senp senp_e 5k
rpn  senn senn_e 5k

* pad parasitics
cpm  mass 0 5p
cpp  senp 0 5p
cpn  senn 0 5p

* bondwire mismatch
cmp  mass senp {max(cmis, 0)}
cmn  mass senn {max(-cmis, 0)}
.ends sensor
