Slow start of the switched-capacitor CMFB
=========================================

A 0.49 pF capacitor on the sink gates, meant to slow the compensator's CMFB
loop, left a larger common-mode error after the supply ramp, and start-up
took 30 us at the slow corner against the 40 us limit.

Fix: the refresh capacitors are twice the sense capacitors and the extra
capacitor is gone. Start-up now takes 14 to 18 us.
