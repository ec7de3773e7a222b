.. ======================================================================
.. datasheet.rst  argkmod readout datasheet
.. ======================================================================

argkmod capacitive accelerometer readout
========================================

1 Description
-------------

argkmod reads a capacitive MEMS accelerometer in a one-bit force-feedback
sigma-delta loop at 250 kHz on IHP SG13G2 sg13_lv devices. In each cycle
the proof mass is stepped while the C-to-V stage senses the difference of
the two electrode capacitances by correlated double sampling, a
switched-capacitor integrator and lead compensator filter the result, and
a strobed comparator decides the bit BS. The bit selects the electrode
that pulls the mass back in the feedback phase, so the mean of BS in
units of full scale (8 g) is the input acceleration.

Bondwire coupling between the mass and one electrode adds a mismatch
that the loop reads as acceleration, and it drifts after a factory trim.
argkmod removes it while it runs. A square wave DMOD at 244 Hz drives
both electrodes to VDD in a short phase of each cycle, which softens the
mass spring. The output component at 244 Hz then depends on the mismatch
alone, and a correlator in logic steps a 6-bit offset capacitor DAC
(ODAC) on each summing node until that component vanishes. The loop can
also be held, with the ODAC code preset from pins.

2 Block diagram
---------------

The signal path of the sense phase runs from left to right.

.. code-block:: text

   MASS ---+                +-------+    +------------+    +-------------+    +------------+
   SENP ---+--- mux (tg) ---| ctov  |--->| integrator |--->| compensator |--->| comparator |--+--> BS
   SENN ---+        ^       +-------+    +------------+    +-------------+    +------------+  |
                    |           ^   odac      ^                  ^                  ^         |
                    +-----------+-------------+------------------+------------------+         |
                                         phase_drv (11 lines, clock-loss guard)               |
                                              ^                                               |
   CLK, RST_N, MOD_EN, ODAC_* ----> argkmod_digital: phases, DMOD, offset loop <-------------+

Each analog block is one SPICE subcircuit in ``cir/``. The C-to-V
amplifier ``ota_ctov`` is also drawn, and every figure below that comes
from transistors uses its extracted netlist. The logic is SystemVerilog
in ``rtl/``: ``argkmod_phases`` (tick counter, phase decode, bit strobe,
DMOD) and ``argkmod_offset`` (correlator, accumulator, dither and ODAC
selects) under the top ``argkmod_digital``.

3 Pins
------

The pins of the readout are listed below.

===========================  =========  =======================================================
Pin                          Direction  Description
===========================  =========  =======================================================
VDD, VSS                     supply     1.08 to 1.32 V
VREF                         input      1.0 V reference, sense step and feedback level
IBIAS                        input      5 uA bias current into the readout
CLK                          input      8 MHz clock, 32 ticks a cycle
RST_N                        input      asynchronous reset, low active
MASS, SENP, SENN             analog     proof mass and sense electrodes
BS, BS_STB                   output     bitstream and its strobe at 250 kHz
MOD_EN                       input      enables DMOD and the offset loop
ODAC_PRESET                  input      holds the offset loop and takes the code from ODAC_CODE
ODAC_CODE[6:0]               input      sign (bit 6 set for negative) and magnitude of the code
===========================  =========  =======================================================

A positive code cancels a positive mismatch, a coupling from the mass
pad to SENP. MOD_EN and ODAC_PRESET are taken at the start of each
cycle. DMOD is high for the first 512 cycles after reset and then
alternates every 512 cycles while MOD_EN is high.

4 Operation
-----------

4.1 Phases
~~~~~~~~~~

A cycle is 32 ticks of the 8 MHz clock. The phase logic decodes a tick
counter into eleven lines, and ``phase_drv`` buffers them with a
break-before-make delay so that phases sharing a node never overlap. The
electrode ground lines rise 10 to 14 ns late (design note 62), so the
electrode pulled in phase 2 holds VREF that long into 3R. The hold
returns the part of the feedback impulse that the routing of the sensor
takes at the start of the phase, so that full scale is 8 g. The phases
of one cycle are listed below.

=====  ========  ============================================================
Phase  Ticks     Action
=====  ========  ============================================================
1A     0 to 7    mass at VREF, summing nodes reset to VCMI, offset of the
                 C-to-V amplifier stored on CH1
1B     8 to 15   mass steps to 0, the C-to-V, integrator and compensator
                 settle
1Q     15        comparator strobe, the SR latch holds the bit
2      16 to 23  the electrode selected by the bit at VREF, the other
                 electrode and the mass at 0
3R     24, 25    every sensor node at 0, after the hold of the electrode
                 pulled in phase 2
3K     26 to 30  with DMOD both electrodes at VDD and the mass at 0, else
                 every node at 0
3Z     31        every sensor node at 0
=====  ========  ============================================================

Reset and a stopped clock give the safe state, in which every sensor node
is at 0 and the switched-capacitor stages are in reset. The clock-loss
guard in ``phase_drv`` forces that state a few microseconds after the
last edge of the sense line.

4.2 Offset loop
~~~~~~~~~~~~~~~

With MOD_EN high and ODAC_PRESET low, ``argkmod_offset`` correlates BS
with DMOD over windows of four whole modulation periods (16.4 ms). Each
cycle's BS XOR DMOD is weighted by its place in the half period: the
weight rises over the first 32 cycles of each half period and falls over
the last 32, so the state of the loop at a DMOD edge does not reach the
count. The excess of a window is clamped to four counts and added to an
accumulator with 8 fraction bits at 1/8 LSB a count. The integer part
is the ODAC code, saturating at +-63, and a first-order sigma-delta at
250 kHz dithers the fraction onto the code, so the code's mean equals
the accumulator. A window whose ones fraction lies outside 5 to 95%
(overload) is discarded, and a change of MOD_EN or ODAC_PRESET restarts
the window. ``doc/offset_logic.rst`` gives the registers and timing.

5 Electrical characteristics
----------------------------

The table below gives each figure at the typical, slow and fast corners
(tt 1.2 V 27 C; ss 1.08 V -20 C with worst-case passives; ff 1.32 V 85 C
with best-case passives) as minimum, typical and maximum over the three,
with the source of the figure and the run that made it (section 11).
*Extracted* means transistors with the extracted C-to-V amplifier and the
other blocks as schematics with junction areas and estimated wire loads.
Noise is an estimate from ``.noise`` for a clocked circuit.

=======================================  ===========  ===========  ===========  =======  ============  ===
Parameter                                Min          Typ          Max          Unit     Source        Run
=======================================  ===========  ===========  ===========  =======  ============  ===
Bitstream mean error at -0.9 FS          0.00625      0.00625      0.00625      FS       extracted     B
Bitstream mean error at 0.25 FS                       0                         FS       extracted     B
Full scale                               7.986        7.991        8.011        g        extracted     B
Maximum stable input                     0.98                                   FS       model         B
C-to-V gain                              1.540        1.686        1.859        mV/fF    extracted     B
C-to-V gain, model against transistors   0.02         0.16         0.16         %        model         B
C-to-V settling error at 1 us            4.7e-6       6.1e-6       6.4e-5       %        extracted     B
Input-referred noise (estimate)          1.93         2.20         3.02         aF/rtHz  extracted     B
Total power, logic included                           0.280                     mW       extracted     B
ODAC LSB at the sensor                   0.2269       0.2510       0.2742       fF       extracted     B
ODAC range                               -63                       +63          LSB      design
C-to-V offset at code 0                  -0.081       -0.079       -0.075       fF       extracted     B
Offset suppression of 7.5 fF             46.6         47.7         52.8         dB       model         B
Offset loop convergence from 7.5 fF      1.38         1.41         1.56         s        model         B
Code move after a 1 g step               0.37         0.37         0.49         LSB      model         B
Start-up to amplifier common modes       14.0         18.0         18.0         us       extracted     B
=======================================  ===========  ===========  ===========  =======  ============  ===

The bitstream mean error is the worst mean of a 128-cycle window against
the input, over every window that starts after the loop's first reversal
once the input is whole: 14, 14 and 13 windows at -0.9 FS at typical,
slow and fast, with a cancelled mismatch of 7.5 fF and the preset codes
+30, -27 and +33, and the first window at 0.25 FS at typical. An exact
loop reads windows of 6 or 7 minority bits at -0.9 FS, 0.00625 or
0.009375 FS from the input. Full scale is 8 g times the feedback impulse
of a cycle, the squared gap voltage integrated over the cycle against
VREF squared over 1 us, read in the same runs. The maximum stable input
is the largest input tried, 63/64 FS: from its open-loop deflection, a
model run of 768 cycles keeps its mean within one count of a 128-cycle
mean and the mass within 0.1 d0 at every corner, with the feedback
impulse that the model bench measures at that corner. The C-to-V
settling error is read with the sense phase stretched to 1.75 us,
against a straight line fitted to the held output from 1.1 to 1.55 us
after the mass step, so the comparator strobe and the slow drift from
switch leakage are left out. The drift follows the signal and is
largest at the fast corner (about 0.12 mV/us, design note 17), so it
acts as a change of C-to-V gain, and the C-to-V gain row, read 5 ns
before the strobe of the real sense phase, contains it. The convergence
time is the time from code 0 after which the period mean of the
residual stays within 188 aF, 32 dB of 7.5 fF.

6 Noise budget
--------------

ngspice has no periodic noise analysis, so each sampled noise source is
taken with ``.noise`` in the configuration where it is sampled, carried
to the C-to-V output with a gain from charge conservation on the summing
node and on the OTA input behind CH1, folded into 0 to fs/2, and
referred to the input through the C-to-V gain. The terms at each corner
are listed below. The specification's limit of 4 aF/rtHz applies at
typical.

==========================================  =========  =========  =========
Term (aF/rtHz at the input)                 Typical    Slow       Fast
==========================================  =========  =========  =========
C-to-V amplifier sample held on CH1 in 1A   1.755      1.519      2.460
C-to-V amplifier in the sense phase         1.085      0.962      1.513
integrator sample held on CH2               0.492      0.479      0.568
integrator in the sense phase               0.566      0.526      0.686
total, root sum of squares                  2.195      1.934      3.022
==========================================  =========  =========  =========

The held sample is carried by a gain of 14.3 at typical, and 78% of its
variance comes from the C-to-V amplifier itself. The typical column is
the ``noise`` bench of run B, the slow and fast columns the same deck
run by the ``model`` bench of run B.

.. image:: noise_terms.png
   :width: 70%

7 Offset cancellation
---------------------

The offset loop is judged in the error model, because its 244 Hz period
and its convergence over some 1.5 s are far beyond a transistor run. The
``model`` bench runs, at each corner, the block decks that give the
model its parameters (the open-loop gain, input capacitance and settling
time constant of the C-to-V amplifier, the MIM density, the LSB of each
ODAC array, the C-to-V offset and DMOD shift, the noise terms and the
feedback impulse of the whole readout), then
the loop from code 0 against 7.5 fF of mismatch for 512 modulation
periods, and judges the last 64. Suppression is 20 log10 (7.5 fF / r),
where r is the RMS of the residual mismatch averaged over each period.
The results are listed below.

======================================  =========  =========  =========
Figure (model, run B)                   Typical    Slow       Fast
======================================  =========  =========  =========
suppression of 7.5 fF                   47.7 dB    46.6 dB    52.8 dB
residual, RMS of period means           31 aF      35 aF      17 aF
residual, mean                          26 aF      2 aF       11 aF
mean code                               29.46      27.07      32.64
largest code move after a 1 g step      0.37 LSB   0.47 LSB   0.49 LSB
======================================  =========  =========  =========

The residual stays within 188 aF from 1.41, 1.56 and 1.38 s after code 0
at typical, slow and fast. The mismatch that the loop cancels includes
the C-to-V offset of the amplifier, so the code settles near (7.5 fF + offset) / LSB. The 1 g
step falls in the middle of a half period with DMOD high, and the move
is read against a run without the step from the same state; the clamp of
four counts bounds it to 0.5 LSB a window. The C-to-V shift between
DMOD low and high enters the model as a mismatch present only with DMOD
high; it is -0.005 to +0.018 aF at the three corners and -0.100 to
+0.205 aF in four slow mismatch runs of the ``odac`` bench, which the
loop reads as about 8.5 times as much mismatch.

.. image:: offset_loop.png
   :width: 70%

8 Dynamic behaviour
-------------------

The loop at typical with a 0.25 FS input and a cancelled 7.5 fF mismatch
is shown below, from the whole readout on transistors in run B, with the
loop model fed the same bits, DMOD and input ramp and the feedback
impulse of the run. The C-to-V output after the mass step is shown with
its distance from the final value, from the ``ctov_settle`` bench of
run B.

.. image:: loop_typical.png
   :width: 70%

.. image:: ctov_settling.png
   :width: 70%

9 Layout
--------

The C-to-V amplifier is drawn by ``layout/ota_ctov.py`` with the kit's
PCells, 53.6 by 117.4 um as ``make gds`` prints it. The input pair is a
common-centroid array with dummies in its own n-well on the tail, the
sinks and current sources are interleaved rows with dummies, and the
CMFB capacitors lie symmetrically about the axis of the pair with via
stacks up to TopMetal1. It passes DRC and LVS in ``signoff/ota_ctov.toml``.
The other analog blocks are schematics. The logic is placed and routed
by the kit's OpenROAD flow (``flow/``) on a 240 by 240 um die, as a check
of its timing at 8 MHz; that layout is not delivered.

.. image:: ota_ctov_layout.png
   :width: 50%

10 Integration notes
--------------------

The benches load and drive the readout as listed below, and the figures
of section 5 hold for these conditions.

======================  ===================================================================
Item                    Bench condition
======================  ===================================================================
Supply                  VDD through 0.5 Ohm
VREF                    1.0 V through 10 Ohm; it charges the electrodes and pads every cycle
IBIAS                   5 uA ideal current into the pin
Sensor                  C0 = 1 pF a side, d0 = 2 um, 10 fF/g, Q = 1, 5 kOhm in series and
                        5 pF to ground at each of MASS, SENP and SENN
CLK                     8 MHz, 1 ns edges
Logic inputs            through 1 kOhm
Logic outputs           each line through the 1 kOhm drive of a standard cell
======================  ===================================================================

Full scale depends on the routing of the sensor. The gap voltage follows
the pad with a lag of about 2 RP C0, 10 ns for the bench sensor, and the
hold of the ground lines is sized to return what that lag takes. In the
loop model, with the hold that gives the bench sensor an exact impulse,
each nanosecond of 2 RP C0 above 10 ns lowers full scale by 0.08%
(``tests/test_model.py`` checks it), so a sensor with 10 kOhm of routing
at each node has a full scale 0.8% below 8 g.

The one-sided pull-in voltage of the bench sensor is 0.96 V, below VREF,
so the clock-loss guard must stay connected: a clock stopped in phase 2
or 3K would otherwise snap the mass in within 0.35 to 1.3 ms. For a
factory trim, ODAC_PRESET with the code nearest to the measured mismatch
holds the loop; with ODAC_PRESET low and MOD_EN high the loop then tracks
drift. The bitstream carries the 244 Hz modulation residue of the
remaining offset and the dither of the code, whose lowest tone can reach
about 1 kHz at a few aF for fractions near a whole code; a decimation
filter that rejects 244 Hz and its harmonics removes the first.

11 Runs
-------

Every figure above names one of the runs below.

===  ==========================================================================================
Run  Description
===  ==========================================================================================
B    the CI run of 2026-12-21 started at 20:10 UTC: ``.ci/run`` on a fresh clone of commit
     ffd4575 with an empty HOME, which ran ``signoff run`` on ``signoff/argkmod.toml`` and
     ``signoff/ota_ctov.toml``
===  ==========================================================================================

12 Limitations of this release
------------------------------

The analog blocks other than the C-to-V amplifier are schematic netlists
with junction areas and estimated wire loads, and only the amplifier is
drawn. The noise figure is an estimate from ``.noise`` for a clocked
circuit. The offset loop is shown in the model and in the logic bench,
never closed around the transistor circuit: the whole-readout benches
run with the code preset from pins.

The C-to-V offset at code 0 spreads from -0.24 to +0.39 fF over four slow
mismatch runs of the ``odac`` bench, above the 0.3 fF that a preset code
alone allows; the offset loop removes it with the bondwire mismatch.

The logic's timing is checked with the kit's slow Liberty (1.08 V,
125 C) and fast Liberty (1.32 V, -40 C), the only views the kit has near
those supplies, and with one nominal extraction of the routing.

Runs of the whole readout can stop in ngspice when a Newton step sends a
node of the kit's MOS model to NaN. The benches avoid the known cases
(design notes 22, 27, 42, 44, 47 and 62), and every run of the sign-off
reaches its end. At the two crossings of the fast process with the
opposite supply and passives, outside the locked corners, the ``odac``
bench still stops (design note 46); every other bench ends there and
meets its rows.
