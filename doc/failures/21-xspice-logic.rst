Logic in the loop as native XSPICE gates
========================================

The whole-readout runs with the logic in d_cosim still stopped with
"timestep too small" at a different phase edge for every change of
tolerance or corner, after the clock had moved into the shim (note 11)
and the shim had changed from Icarus to Verilator (note 20). The shim
also needed a Verilator build of the logic in every CI run.

Fix: ``make xspice`` maps the logic with Yosys to generic gates and
flip-flops, and ``flow/xspice.py`` writes them as XSPICE digital
primitives, so the logic runs inside the event-driven kernel of ngspice
with no shim. ``tests/test_xspice_logic.py`` compares every output of that
netlist with the RTL in Icarus over 400 cycles. The 8 MHz clock is one
XSPICE gate that inverts its own output every 62.5 ns while the bench's
clock enable is high.

The stops went on with the gates in place, so the shim was not their
cause; note 22 gives the cause that was found.
