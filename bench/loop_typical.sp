* loop_typical: whole readout at the typical corner, 2 g with a cancelled mismatch

* ======================================================================
* loop_typical.sp  whole readout, one input, DMOD high
* ======================================================================

* stimulus
.param accel_fs = 0.25
.param cmis     = 7.5f
.param windows  = 1

.include loop_core.sp
.end
