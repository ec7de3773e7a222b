.. ======================================================================
.. datasheet.rst  argkmod readout datasheet
.. ======================================================================

argkmod capacitive accelerometer readout
========================================

1 Description
-------------

argkmod reads a capacitive MEMS accelerometer in a one-bit force-feedback
sigma-delta loop at 250 kHz on IHP SG13G2 sg13_lv devices. In each cycle
the mass is stepped while the C-to-V stage senses the difference of the
two electrode capacitances by correlated double sampling, a
switched-capacitor integrator and lead compensator filter the result, and
a strobed comparator decides the bit BS. The bit then selects the
electrode that pulls the mass back in the feedback phase, so the mean of
BS times 8 g is the input acceleration.

Bondwire mismatch between the mass and one electrode shifts the output.
It is removed by spring-constant modulation: when DMOD is high, the
spring-constant phase 3K drives both electrodes to VDD, which softens the
mass by an amount that depends on the mismatch alone. A correlator of BS
with DMOD in the logic steps the offset capacitor DAC (ODAC) until the
component at 244 Hz vanishes. In preset mode the ODAC code is taken from
pins instead.

2 Operation
-----------

A cycle is 32 ticks of the 8 MHz clock. The phase logic decodes a tick
counter into eleven lines, and ``phase_drv`` buffers them with a rising
edge delay of 2.8 to 3.8 ns so that phases sharing a node never overlap.
The phases of one cycle are listed below.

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
3R     24, 25    every sensor node at 0
3K     26 to 30  with DMOD both electrodes at VDD and the mass at 0, else
                 every node at 0
3Z     31        every sensor node at 0
=====  ========  ============================================================

Reset and a stopped clock give the safe state, in which every sensor node
is at 0 and the switched-capacitor stages are in reset. The clock-loss
guard in ``phase_drv`` restarts two timers on each edge of line e1 and
forces the safe state 3.4 to 6 us after the last edge. The edge delay and
the timeout come from runs made while these drivers were sized (design
note 07 for the timeout), which no committed bench repeats; the sign-off
judges the guard by the mass excursion of the ``clock_loss`` bench.

3 Blocks
--------

Each block is one SPICE subcircuit in ``cir/``. The C-to-V amplifier is
also drawn, and every bench simulates its extracted netlist.

=============  ==============================================================
Block          Contents
=============  ==============================================================
tg_s/m/l       transmission gates in three sizes
tg_cmfb        minimum transmission gate of the switched-capacitor CMFB
mux            sense, feedback and modulation switches of the sensor nodes
ota_ctov       folded-cascode OTA, PMOS input, switched-capacitor CMFB,
               drawn (53.6 x 117.4 um)
ctov           C-to-V stage with CDS hold CH1 = 8 pF and CF1 = 0.5 pF
odac           two binary arrays of 1.45 um MIM units, 0.25 fF LSB at the
               sensor, +-63 LSB
ota_sc         smaller folded-cascode OTA of the integrator and compensator
intcomp        integrator (0.25 pF into 1 pF) and lead compensator
comparator     preamplifier, regenerative latch and SR latch
bias           current mirrors from IBIAS, cascode biases, VCM, a buffered
               VCMI and a decoupled VREF/16
drv_low/high   phase line drivers, low or high while the clock is lost
phase_drv      eleven line drivers and the clock-loss guard
=============  ==============================================================

The logic (``rtl/``) holds the tick counter, the phase decode, the bit
strobe, the DMOD divider (high for the first 512 cycles after reset) and
the offset loop, which drives the ODAC selects. The offset loop logic
description gives its rules, registers and logic bench.

4 Characteristics
-----------------

The design values below set the loop. Measured results at each corner,
with the run that made them, are in section 3 of the README.

=======================  ====================================================
Quantity                 Value
=======================  ====================================================
Supply, temperature      1.08 to 1.32 V, -20 to 85 C
Sampling rate            250 kHz, 32 ticks of 125 ns a cycle
Full scale               8 g, the average feedback force at VREF = 1.0 V
C-to-V                   CF1 = 0.5 pF, CH1 = 8 pF a side
Integrator               0.25 pF into 1 pF
Compensator              Ki : Kp : Kd = 0.2 : 2 : 16 against the C-to-V output
ODAC                     0.25 fF a step, signed code of -63 to +63
Modulation               DMOD at 244 Hz, the sampling rate divided by 1024
Bias                     IBIAS = 5 uA, VCM = VREF/3 buffered as VCMI
Clock-loss guard         safe state 3.4 to 6 us after the last e1 edge
=======================  ====================================================

5 Layout
--------

The C-to-V amplifier is drawn by ``layout/ota_ctov.py`` with the kit's
PCells, 53.6 by 117.4 um as ``make gds`` prints it. The input pair is a common-centroid array with
dummies in its own n-well on the tail, the sinks and current sources are
interleaved rows with dummies, and the CMFB capacitors lie symmetrically
about the axis of the pair with via stacks up to TopMetal1. Every bench
simulates its extracted netlist, with the fingers of each device merged.
The layout is shown below.

.. image:: ota_ctov_layout.png
   :width: 50%

6 Limitations of this release
-----------------------------

Every transistor bench runs with the ODAC code preset from ODAC_PRESET
and ODAC_CODE, and a positive code cancels a positive mismatch between
the mass and SENP. The offset loop logic is run in Icarus against its
bit-exact model, and never with the transistor circuit. The other blocks
are schematic netlists with junction areas and estimated wire loads.

The C-to-V offset at code 0 is -0.08 fF at typical with the drawn
amplifier, well inside the 0.3 fF that the loop allows, but four slow
mismatch samples spread it from -0.24 to +0.39 fF (``odac`` bench, the
sign-off runs that the README results name). The offset loop of the next release
removes it together with the bondwire mismatch.

Runs of the whole readout can stop in ngspice when a Newton step sends a
node of the kit's MOS model to NaN. The benches avoid the known cases
(design notes 22, 27, 42, 44 and 47), and every run of the sign-off
reaches its end. At the two crossings of the fast process with the
opposite supply and passives, outside the locked corners, the ``odac``
bench still stops (design note 46); every other bench ends there and
meets its rows.
