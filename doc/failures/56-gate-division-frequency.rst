Gate capacitance read negative in the sense phase
=================================================

The ``model`` bench reads the input capacitance of the C-to-V amplifier
from the division between each summing node and its CDS gate across CH1,
with charge driven into the summing nodes in 1B. Read at 10 kHz on the
extracted amplifier at typical, the summing node moved 0.978 times as
much as the gate, a gate capacitance of -179 fF.

Cause: at 10 kHz the amplifier still has most of its open-loop gain, so
its output swings some 2000 times the gate. Two paths that are open in
the real phase then carry a current comparable to that through CH1: the
1 MH choke that sets the gate's DC level from the opposite output, and
the open unity-feedback switch from the output to the gate. With a choke
of 1e9 H the division at 10 kHz read 1.033 (267 fF), so the switch alone
still moved the figure by 40%.

Fix: ``bench/ota_sense.sp`` reads the division at 1 MHz, where the
output swings only some 40 times the gate. There it gives 187.2 fF at
typical, within 2% of the values at 100 kHz and 10 MHz, and the same
to six digits with either choke. ``bench/blocks.py`` refuses a division
below 1 or one whose imaginary part exceeds 1% of its real part.
