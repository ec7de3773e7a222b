* loop: whole readout at every corner, -7.2 g with a cancelled mismatch

* ======================================================================
* loop.sp  whole readout, large input, DMOD high
* ======================================================================

* At 0.9 FS a 128-cycle window holds 6.4 minority bits on average, so an
* exact loop gives windows of 6 or 7 (0.006 and 0.009 FS off). A feedback
* impulse short by more than 0.7% brings windows of 5, 0.022 FS off. The
* minority bit comes about every 20 cycles, and the 12 to 14 windows a
* cycle apart that follow the start-up see most of its places. The slow
* corner takes the mismatch at SENN, and so the negative code, so that
* both ODAC arrays and both signs are run.
.param accel_fs = -0.9
.param cmis     = {vdd < 1.1 ? -7.5f : 7.5f}
.param windows  = 21

.include loop_core.sp
.end
