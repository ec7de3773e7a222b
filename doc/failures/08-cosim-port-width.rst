d_cosim hung on a 38-bit output port
====================================

The co-simulation shims of ngspice keep each port in one 32-bit word and
build its bit masks with a shift of an int, so a 38-bit output port never
emptied its change mask and ngspice spun forever at the first output event.

Fix: the wrapper has one 12-bit input port and two output ports of 14 and 24
bits, which the deck lists in declaration order, each MSB first.

Later the logic left d_cosim altogether (note 21).
