Logic flow over its time with the offset loop
=============================================

The first ``flow`` bench run with the offset loop (``signoff sim
signoff/argkmod.toml flow`` of 2026-12-20, 21:18 UTC) had two faults. The
detailed router took 529 s of CPU, with 184 violations left after its
first iterations, against the 8 core-minutes that the bench has in all.
The logic now has 731 cells and 111 flip-flops, about 60% of the 140 um
core at a placement density of 0.55. The bench then stopped because
synthesis had used a delay cell (``sg13g2_dlygate4sd2_1``) as a buffer,
which the flow's repair steps replaced, and the check that every
synthesised cell is placed knew only buffers and tie cells as
replaceable.

Fix: a 200 um core on a 240 um die at a placement density of 0.40, about
30% full. The same logic then routed with no violation in 374 s of CPU
for the whole bench (68 s global and 194 s detailed routing), setup
slack 8.57 ns and hold slack 0.085 ns. Delay cells count as replaceable
buffers in ``flow/route.py``, with a test.
