Slow start of the switched-capacitor CMFB
=========================================

A 0.49 pF capacitor on the sink gates, meant to slow the compensator's CMFB
loop, left a larger common-mode error after the supply ramp, and start-up
took 30 us at the slow corner against the 40 us limit.

Fix: the refresh capacitors are twice the sense capacitors, so each
cycle removes two thirds of a common-mode error. The 0.49 pF capacitor
stayed on the sink gates of ``ota_sc`` (``xccm``). With both, start-up
takes 14 to 18 us in the ``startup`` bench.
