Benches slowed by the fingers of the extracted amplifier
========================================================

With the drawn C-to-V amplifier in place of its schematic, the sign-off
run of 2026-12-20 started at 14:43 UTC took 14.0 minutes for ``noise``,
against 30 s on the schematic, and 203 s a corner for ``stability``,
against 60 to 84 s. Magic's extraction writes every finger as its own
instance, 129 transistors where the schematic has 44 with ``m``, and both
the time of a point and the number of noise sources grow with them. The
whole run came to about 210 core-minutes against its budget of 180.

Fix: with capacitance-only extraction every finger of a device sees
exactly the same nets, so ``layout/merge_fingers.py`` writes them as one
instance with ``m``. The junction areas and perimeters are summed on each
side and given per finger, and every wiring capacitor is kept.
``make pex`` runs signoff's extraction of the block and the merge, and
``signoff/argkmod.toml`` simulates the merged netlist, which signoff
matches against the schematic. On it ``stability`` took 67 s at typical,
with every margin equal to six digits to that of the unmerged netlist,
and ``noise`` took 30 s for 2.20 aF/rtHz.
