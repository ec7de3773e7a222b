* ======================================================================
* core_safe_state.sp  defined operating point of argkmod_core as xcore
* ======================================================================

* In the safe state the CMFB gates, the held integrator plates and the
* difference plates of the compensator see only capacitors, so an
* operating point rests on leakage and gmin. 1 MH chokes tie them to
* their settled levels at DC; over a run each carries at most some
* 100 pA (design note 42).
lcm1  xcore.xctov.xota.cmfb  xcore.vcmfb_ref 1e6
lcm2  xcore.xic.xota2.cmfb   xcore.vcmfb_ref 1e6
lcm3  xcore.xic.xota3.cmfb   xcore.vcmfb_ref 1e6
lf2p  xcore.xic.f2p          xcore.vcm       1e6
lf2n  xcore.xic.f2n          xcore.vcm       1e6
lkdp  xcore.xic.kdpl         xcore.vcm       1e6
lkdn  xcore.xic.kdnl         xcore.vcm       1e6

* The operating point has the phases static with e1 low, so the guard of
* phase_drv would start tripped and release every line at once at the
* first e1 edge, where runs stopped on a Newton step to NaN (design note
* 27). The run starts as if the clock had been running, with the e1-low
* timer empty.
.ic v(xcore.xdrv.ta)=0
