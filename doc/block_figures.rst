.. ======================================================================
.. block_figures.rst  measured figures behind the block sizing
.. ======================================================================

Block figures
=============

1 Switches
----------

The transmission gates are sized for their worst node voltage at the slow
corner. The on-resistances below come from a DC operating point of each
gate with 1 mV across it and its enable at the supply. These runs, and
those of the bias levels below, were made on 2026-12-20 while the blocks
were reworked. No committed bench makes them, so the sign-off does not
check them again.

======  ============================  =========  ========  ========
Gate    Node voltage                  Typical    Slow      Fast
======  ============================  =========  ========  ========
tg_s    0.45 V                        784 Ohm    3.71 k    421 Ohm
tg_m    0.40 V                        153 Ohm    419 Ohm   103 Ohm
tg_l    0 V                           158 Ohm    186 Ohm   161 Ohm
tg_l    1.0 V                         348 Ohm    386 Ohm   297 Ohm
======  ============================  =========  ========  ========

2 Bias levels
-------------

The vbpc diode sets the voltage across every PMOS source unit, and the
vbnc diode the level of the folding nodes. Both were read from the same
operating point, with ota_ctov in unity feedback at vcm.

============================  =========  ========  ========
Level                         Typical    Slow      Fast
============================  =========  ========  ========
across a PMOS source unit     0.335 V    0.339 V   0.321 V
ota_ctov folding node         0.128 V    0.136 V   0.116 V
============================  =========  ========  ========

3 Figures from the first sizing
-------------------------------

The figures below were recorded when the blocks were first sized. No
bench measures them now, and they were not run again with this release.

=====================================================  ==============================
Figure                                                 Value
=====================================================  ==============================
ota_ctov input pair transconductance, slow corner      0.55 mS
ota_ctov folding node resistance without boosting      20 kOhm
ota_sc DC gain at the fast corner, plain and boosted   41 dB and 61 dB
ota_sc CMFB loop without and with 0.49 pF on cmfb      82 MHz and 44 MHz crossover
CMFB margin by injection at cmfb against a break at    4 to 5 deg lower
the sink gates
differential margin by injection at the integrator's   about 20 deg lower
CDS gates against a break at the outputs
=====================================================  ==============================

4 Noise estimate
----------------

The noise row is an estimate for a clocked circuit from ``.noise`` on
transistors at the typical corner. Each source is taken in the static
configuration of the phase in which it is sampled, from an operating
point in which every input pair conducts and every output common mode lies
within 20 mV of vcm. The samples reach the C-to-V output as follows.

* The summing-node reset cancels, because the summing net returns to its
  1A level when the amplifier pulls its CDS gate back.
* The C-to-V amplifier's input held on CH1 at the end of 1A returns with
  the held gain G = ((Cs + CF1)(1 + Cg/CH1) + Cg)/CF1. It is summed with
  the CF1 plate reset (gain 1) and the charge held across the switches,
  routing and DAC plates of the summing net, so that their correlation
  counts.
* The sense-phase noise is the charge that the integrator takes from the
  C-to-V output at the end of 1B. Flicker noise counts only as far as CDS
  leaves it, with the weight 4 sin^2(pi f T) for T = 1 us, and so does
  any density below the frequency where that weight reaches 1.
* The integrator's own noise is referred through ci2. Its held sample
  returns with the same form of gain, summed with the ci2 plate reset,
  and its noise at the end of 1B is the charge that its own devices leave
  on cf2. Its output noise is shaped by the loop and left out.

Each variance is folded into 0 to fs/2, the variances are added, and the
sum is referred to the input through the C-to-V gain. The gains are read
from an AC run in 1B, so Cs and Cg are those of the transistors and
wiring. The terms at the typical corner, with CH1 at 8 pF and the
extracted C-to-V amplifier, are these, from the sign-off run of
2026-12-20 started at 16:15 UTC.

===============================  ===============
Term                             aF/rtHz
===============================  ===============
C-to-V held sample (held)        1.76
sense phase (sense)              1.08
integrator held sample           0.49
integrator in 1B                 0.57
total (cin)                      2.20
===============================  ===============

The gains that produced them are listed below.

=================================  ==============
Gain                               Value
=================================  ==============
held gain G                        14.29
summing capacitance Cs             6.34 pF
C-to-V input capacitance Cg        185 fF
integrator held gain               1.32
C-to-V gain                        1.690 mV/fF
=================================  ==============

Runs of the noise bench on the schematic amplifier, made while CH1 was
chosen and not part of a sign-off, gave a held term of 2.14 aF/rtHz and a
total of 2.53 aF/rtHz with CH1 at 5 pF, and 1.54 and 2.03 with 12 pF. CH1
carries no DC current, so the power does not change.

5 Unity-feedback margins in 1A
------------------------------

Each amplifier stores its offset in 1A in unity feedback, its largest
feedback factor. The stability bench opens each output there with the
loads of the circuit: CH1 and the summing net for the C-to-V, CH2 and
the integrating and input capacitors for the integrator, and the
compensator's input capacitors and the comparator. The margins with CH1
at 8 pF and the extracted C-to-V amplifier, from the same sign-off run,
are these.

===============  =========  =========  =========
Amplifier        Typical    Slow       Fast
===============  =========  =========  =========
C-to-V           88.2 deg   91.9 deg   84.6 deg
integrator       88.3 deg   93.0 deg   85.1 deg
compensator      86.2 deg   91.9 deg   79.7 deg
===============  =========  =========  =========
