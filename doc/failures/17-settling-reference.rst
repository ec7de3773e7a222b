Settling reference that tripped the clock-loss guard
====================================================

The C-to-V settling bench first found the settled value by stretching the
sense phase to 8 us. Line e1 then stayed high for 9 us and the clock-loss
guard forced the safe state, so the settled value read 0. At the fast
corner the leakage of the open switches also makes the output drift by
about 0.12 mV/us, which an 8 us reference counts as settling error.

Fix: the sense phase is stretched to 1.75 us only, which the guard allows,
and the settled value at 1 us is taken from the straight line through the
last half microsecond, so a slow drift stays out of the settling figure.
