Clock-loss guard timing out after 0.3 us
========================================

The first guard timer charged 0.26 pF from a 0.15u/10u PMOS with its gate at
ground. That device carries about 570 nA, not the 40 nA that was assumed, and
the guard tripped after 0.3 us, well inside a normal phase.

Fix: a 0.15u/40u device charges 1 pF with about 140 nA. The timeout is now
3.4 to 6 us over the corners, above the 2 us between edges of line e1.
