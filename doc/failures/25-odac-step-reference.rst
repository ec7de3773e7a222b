ODAC step lifted by switch feedthrough on vr16
==============================================

The ODAC unit was 1.6 um square, 4.1 fF with its edge, which makes one
LSB 0.30 fF at the sensor where 0.25 fF is specified. Resized to 1.46 um
(3.43 fF), the unit still gave 0.266 fF in the odac bench, 6% high, and the
figure moved with the simulator tolerance: 0.266, 0.271, 0.273 and
0.274 fF at a relative tolerance of 2e-3, 1e-3, 3e-4 and 2e-4. The
mismatch step that the bench measures against gave the same C-to-V gain
within 0.01% at every tolerance.

Cause: vr16, the VREF/16 tap of the reference divider that the ODAC step
line charges to in 1A, had no capacitance of its own. At the start of 1B
the PMOS halves of the step switch and of the summing-node reset turn off
first, and their gate feedthrough lifted vr16 and the step line by some
17 mV just before the NMOS half of the reset isolated the summing nodes.
The selected units then moved their charge from a step that was several
mV too large. The same 32 units driven by an ideal source, and a test
capacitor stepped by an ideal source on the summing node, both gave the
charge of Cu x VREF/16 within 0.2%.

Fix: 2 pF of MIM on vr16 in the bias block, as vcm has, and a 1.45 um unit
(3.39 fF with its edge). The LSB then moves by 0.25% between tolerances of
2e-3 and 1e-3, and the odac bench gives the figures below at the default
tolerance. The LSB is 1% above Cu x (VREF/16) / (VREF - 0.146 V), the part
of the feedthrough that is left, and the loop benches compute their preset
code with that factor.

======== ======== ============ ============ ============
Corner   LSB      C-to-V gain  Offset       DMOD shift
======== ======== ============ ============ ============
typical  0.251 fF 1.685 mV/fF  0.0002 fF    0.011 aF
slow     0.274 fF 1.540 mV/fF  0.0002 fF    0.000 aF
fast     0.227 fF 1.859 mV/fF  0.0002 fF    -0.007 aF
======== ======== ============ ============ ============

Over four mismatch samples at the slow corner the DMOD shift lay between
0.004 and 0.19 aF and the C-to-V offset at code 0 between -0.54 and
+0.88 fF.

The first version of the odac bench also read its cycles too early. The
switched-capacitor CMFB of the C-to-V starts from an operating point with
its outputs near VDD and removes about two thirds of the common-mode
error each cycle, and the common-mode fall of the summing nodes at the
mass step follows the output common mode through CF1. Cycles 1 and 2
differed by 15 mV in that fall, which biases an LSB read across them by
several percent. The bench now holds code 0 for four cycles before it reads.
