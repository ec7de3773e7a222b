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
XOR DMOD into a weighted sum S, and BS into the ones count O. The weight
w of a cycle at place p (0 to 511) of its half period is
min(32, p + 1, 512 - p), so it rises over the first 32 cycles of each
half period and falls over the last 32, and S gains w when BS XOR DMOD
is 1 and loses w when it is 0. S is therefore twice the excess of the
count over its half, in 1/32 of a count. The cycle in which the last
bit of a window arrives applies these rules in order.

1. A window with 20 O < W or 20 O > 19 W is an overload and is discarded.
2. Otherwise the excess E = S / 64 counts is clamped to -4 to +4.
3. The accumulator A takes A + 32 E (that is, S / 2) and saturates at
   +-63 x 256.

The taper keeps the loop state at the DMOD edges out of the count. With
plain weights the state error of the one-bit loop at each edge entered
the count twice, and a window read the residual to about 6 LSB, which
left the code some 0.9 LSB rms from its target in the model (design
note 60).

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

The registers are listed below, with their widths in the readout (N = 2).

===============  ==========  ====================================================
Register         Bits (N=2)  Content
===============  ==========  ====================================================
weighted         N + 16, 18  S of the window so far, two's complement
position         9           place of the next bit in its half period
ones_count       N + 10, 12  O of the window so far; an all-ones window reads 0,
                             which is an overload as well
periods          N, 2        whole periods of the window so far
counting         1           a window is in progress
window_done      1           the window ended with this cycle's bit
enable_last      1           enable of the cycle before
accumulator      15          A, two's complement
dither           8           err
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
accumulator_start A    A before the first row, forced once
columns ...            ends the header
=====================  =========================================================

A stored case in that form goes in ``tests/cases/logic/`` with the
extension ``.stim``; the bench checks its code column against
``model/offset.py`` before it runs it, and fails on any difference or
garbled line.

The cases of the closed loop come from the loop model. ``tb/model_bitstreams.py``
runs the model at the typical corner with the offset loop closed from
code 0 against a mismatch of a known number of LSB, and writes the
bitstream, packed 256 bits a line, to ``tests/cases/logic/NAME.bits``
with the window and the target code in its header. The bench rebuilds
every row from the bits as the readout would see them (MOD_EN high from
reset), takes the code of each cycle from ``model/offset.py``, and checks
the logic against it in every cycle and its mean code over the last 16
windows against the target. The two cases are listed below. Together they
show convergence to a fractional target (design review DR2), the sign
convention (a positive mismatch at SENP gives a positive code, a negative
one a negative code) and the logic equal to the model on the model's own
bitstreams.

=========================  ==========================================================
Case                       Content and property
=========================  ==========================================================
model_converge_positive    N = 2, a mismatch of +21/8 LSB at SENP, 384 periods; the
                           mean code of the last 16 windows within 0.5 LSB of +2.625
model_converge_negative    N = 0, a mismatch of -11/8 LSB (at SENN), 272 periods; the
                           mean code of the last 16 windows within 0.5 LSB of -1.375
=========================  ==========================================================
