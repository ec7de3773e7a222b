* loop: whole readout at every corner, -1.5 g with a cancelled mismatch

* ======================================================================
* loop.sp  whole readout, one input, DMOD high
* ======================================================================

* The slow corner takes the mismatch at SENN, and so the negative code,
* so that both ODAC arrays and both signs are run.
.param accel_fs = -0.1875
.param cmis     = {vdd < 1.1 ? -7.5f : 7.5f}

.include loop_core.sp
.end
