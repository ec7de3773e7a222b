.. ======================================================================
.. offset_logic.rst  offset loop logic of argkmod
.. ======================================================================

argkmod offset loop logic
=========================

1 Design
--------

``argkmod_offset`` closes the offset loop in logic. It correlates the
bitstream BS with DMOD over a window of whole modulation periods, turns
the excess of each window into a step of an accumulator with 8 fraction
bits, and dithers the fraction onto the ODAC code at the sampling rate.
A window is 2^N periods (parameter WINDOW_LOG2, N = 0 to 6, 2 in the
readout), so W = 1024 x 2^N cycles, and it always starts at a period
start, where the cycle counter of ``argkmod_phases`` wraps to 0.

The loop is enabled in a cycle when MOD_EN is high and ODAC_PRESET is
low. In every enabled cycle of a window the bit is counted twice: BS
XOR DMOD into the count X, and BS into the ones count O. The cycle in
which the last bit of a window arrives applies these rules in order.

1. A window with 20 O < W or 20 O > 19 W is an overload and is discarded.
2. Otherwise the excess E = X - W/2 is clamped to -4 to +4.
3. The accumulator A takes A + 32 E and saturates at +-63 x 256.

Every cycle then runs one step of a first-order sigma-delta on the
fraction, s = err + (A mod 256), and the code of the next cycle is
floor(A / 256) plus the carry of s, with err taking the low 8 bits of s.
The code therefore lies within -63 to +63, and its mean over 256 cycles
is A / 256 exactly. The dither runs while the loop is disabled too, but
not in preset mode, where the code follows ODAC_CODE and A and err hold.

A change of the enable, in either direction, abandons the window in
progress. Counting restarts at the next period start with the loop
enabled, so a partial window never updates A. Reset clears A, err, the
counts and the window state.

A positive excess raises the code, and a positive code cancels a positive
mismatch at SENP through the array of ``seln``. A positive mismatch holds
the mass towards SENN, the spring then needs more ones, and more so with
DMOD low (the stiffer spring), so X exceeds W/2.

``model/offset.py`` holds the same rules on Python integers and gives the
same code in every cycle.

2 Ports
-------

``argkmod_digital`` keeps its ports. It instantiates ``argkmod_offset``
with the ports below.

==============  =====  ========================================================
Port            Bits   Function
==============  =====  ========================================================
CLK, RST_N      1      8 MHz clock, synchronised reset (low active)
sample          1      the bit of this cycle is held (BS_STB, tick 16)
cycle_end       1      last tick of the cycle (tick 31)
bs, dmod        1      BS and DMOD of this cycle
period_start    1      first cycle of a modulation period (cycle counter 0)
period_end      1      last cycle of a modulation period (cycle counter 1023)
enable          1      MOD_EN and not ODAC_PRESET, taken at the start of the cycle
preset          1      ODAC_PRESET, taken at the end of the cycle
preset_code     7      ODAC_CODE, sign and magnitude
selp, seln      6      ODAC selects, a positive code on seln
==============  =====  ========================================================

3 Registers
-----------

A moves only in steps of 32 between rails that are multiples of 32, so
its five lowest bits and those of err are always zero and are not stored.
The registers are listed below, with their widths in the readout (N = 2).

===============  ==========  ====================================================
Register         Bits (N=2)  Content
===============  ==========  ====================================================
xor_count        N + 11, 13  X of the window so far
ones_count       N + 10, 12  O of the window so far; an all-ones window reads 0,
                             which is an overload as well
periods          N, 2        whole periods of the window so far
counting         1           a window is in progress
window_done      1           the window ended with this cycle's bit
enable_last      1           enable of the cycle before
accumulator      10          A / 32, two's complement
dither           3           err / 32
selp, seln       12          ODAC code of the next cycle
enable           1           in ``argkmod_digital``, the enable of this cycle
===============  ==========  ====================================================

4 Timing
--------

The bit of cycle n is registered by ``argkmod_phases`` at the edge that
starts tick 16. The loop counts it at the edge that starts tick 17, and
updates A, err and the selects at the edge that starts tick 0 of cycle
n + 1, so the ODAC uses the new code from the start of that cycle, while
the summing nodes are in reset. MOD_EN and ODAC_PRESET are sampled for the
enable at that same edge, as DMOD is, and ODAC_PRESET and ODAC_CODE set the
selects directly at it in preset mode.

5 Verification
--------------

The ``logic`` bench (``tb/logic.py``) writes one stimulus file for each
case with the code that ``model/offset.py`` gives for every cycle, runs
it in Icarus and checks the code of the logic against it in every cycle.
``tb/argkmod_offset_tb.sv`` runs ``argkmod_offset`` with one cycle in two
clock periods, and ``tb/argkmod_digital_tb.sv`` runs ``argkmod_digital``
whole at 32 ticks a cycle. The bench prints ``failures`` (code or property
misses, all cases) and ``unknown_outputs`` (output bits or cycles found
x or z). The cases are listed below. Stimulus of the cases drives MOD_EN,
ODAC_PRESET and ODAC_CODE as the pins would, so the enable of a cycle
follows the pins of the cycle before.

======================  =====================================================
Case                    Content and property
======================  =====================================================
dr4_overload_ones       two windows that step A to 1 LSB, then three windows
                        of all ones with MOD_EN high; code and A never move
dr4_overload_zeros      the same with all zeros
dr4_mod_en_low          MOD_EN low for three windows under a bitstream that
                        would step every window; code and A never move
dr4_preset              two windows in preset mode with eight preset codes;
                        the code equals ODAC_CODE and A never moves
dr4_restart_mod_en      MOD_EN low for three cycles in the middle of a window;
                        A moves first at the end of the next whole window
dr4_restart_preset      the same with ODAC_PRESET high for one cycle
rv10_step               the ones fraction steps by 1/16 in the last DMOD-low
                        half of a window (a 1 g step, 32 counts); A moves by
                        under one LSB
overload_bounds         windows of 204, 205, 3891, 3892 and 3600 ones, either
                        side of 5% and 95%
random_n2               14 windows of random densities, MOD_EN and preset
                        changes, fixed seed
reset_mid_run           ``argkmod_digital`` whole: a window that steps the
                        code, reset in tick 20 of the next one, then a run
                        from code 0 whose first window (excess +2) shows
                        any count left from before; every output known
rail_high_n0            windows of +4 counts into the upper rail, N = 0, A
                        starting 1.5 LSB short of the rail
rail_low_n0             the same into the lower rail
window_n6               one window and one period of N = 6
======================  =====================================================

A stimulus file of ``argkmod_offset_tb`` has a header of ``key value``
lines and one row a cycle. Each row gives bs, dmod, period_start, enable,
preset, preset_code and the model's code for the next cycle. The bench
derives period_end from the spacing of the period starts, which must be
1024 cycles while a window is open. The header keys are listed below.

=====================  =========================================================
Key                    Meaning
=====================  =========================================================
case NAME              name printed with the results
window_log2 N          must equal the N the bench was built for
rows COUNT             number of rows
target NUM DEN         the mean code over the last 16 windows must lie within
                       0.5 LSB of NUM / DEN
hold_code FROM TO      the code may not change from row FROM to row TO
hold_accumulator F T   A may not change from row F to row T
accumulator_span F T M A may span at most M (in 1/256 LSB) from row F to row T
accumulator_start A    A before the first row, a multiple of 32, forced once
columns ...            ends the header
=====================  =========================================================

A case from the closed-loop model is added as a file of that form in
``tests/cases/logic/`` with the extension ``.stim``. The bench checks its
code column against ``model/offset.py`` before it runs it, and fails on
any difference or garbled line. The convergence case of design review DR2
(a known fractional target), the sign convention (a positive mismatch at
SENP gives a positive code) and one bitstream on which the logic and the
model are shown equal come from that model and are not yet in the bench.
