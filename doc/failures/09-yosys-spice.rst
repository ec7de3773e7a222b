Synthesised SPICE netlist without a subcircuit
==============================================

Yosys wrote the module marked top as a bare netlist without ``.SUBCKT``, and
a flattened port that aliased one bit of a register became a 0 V source.

Fix: the synthesis script splits all nets, purges aliases and clears the top
attribute before ``write_spice``. The netlist has 150 cell instances and no
sources.
