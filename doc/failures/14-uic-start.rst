Proof mass thrown by a start without operating point
====================================================

Started with ``uic``, the Verilog-A sensor began with a velocity equal to
its acceleration in the model's scaled units, the proof mass swung out to
330 nm, and the counted bitstream was two counts off.

Fix: every whole-readout run starts from an operating point, which puts the
mass at its static deflection (see the note on the safe state of the logic
outputs for why the operating point now converges).
