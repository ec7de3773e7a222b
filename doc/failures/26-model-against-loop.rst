Loop model apart from the transistor loop
=========================================

loop_post compares the loop model with the transistor loop cycle by
cycle. The model starts from the static deflection that the operating
point gives, takes DMOD and the bits of the transistor run, so that a
single different decision cannot send the two loops apart, and is read at
every strobe for the mass position, the C-to-V output, the integrator
output and the compensator output. Compared over cycles 0 to 29 of
loop_typical, the first model parted from the transistors by 0.27 nm,
1.16 mV, 5.3 mV and 14.2 mV, and the C-to-V difference swung with the
mass velocity.

Causes and mends, in order of size:

- The C-to-V output was taken from the mass position at the strobe. The
  summing-node reset opens at the end of 1A with the mass at VREF, and the
  imbalance at that instant sees the step VREF - VCMI, two thirds of the
  whole; only VCMI less the common-mode fall acts on the position at the
  strobe. The mass moves by up to 1 nm between the two, so the model now
  takes both positions with their own weights.
- The ODAC unit of the model (3.43 fF) was not the one in the netlist, and
  the netlist LSB was 6% above its design value (design note 25). The
  model now derives every capacitor from the netlist at the MIM density of
  the corner, edge included, with the ODAC step 1% above VREF/16 as the
  odac bench measures it.
- The electrode voltages reach the element through 5 kOhm of routing at
  each end, so the force of each phase rises and falls with about 10 ns.
  The model applied the pad voltages at once and drove the mass 1.2% too
  hard; it now integrates each tick with the lagged voltage.
- The C-to-V output of the first cycle after reset is lost, because the
  switched-capacitor CMFB starts from an operating point that leaves the
  outputs near VDD at typical and near 0.1 V at fast. The model loses that
  cycle too, and the comparison leaves out the first four cycles, in which
  the common mode is still more than 15 mV from its level. In those
  cycles the C-to-V gain is up to 3% high at typical, and the compensator
  clips at 125 mV in cycle 1 at fast.
- The common-mode fall of the summing nodes is 0.146 V, and the C-to-V
  output is 0.75% below charge conservation with the finite gain of
  ota_ctov. Both come from the odac bench at typical.

With these the model follows the transistors within the figures below,
over cycles 4 to 33, with MOD_EN low for the first 8 cycles as in the
benches. At slow and fast the model scales every capacitor with the MIM
density of the corner and keeps the two scale factors of the typical
corner.

============ ========= ========= ========== ============
Run          Mass      C-to-V    Integrator Compensator
============ ========= ========= ========== ============
loop_typical 0.06 nm   0.08 mV   0.9 mV     1.3 mV
loop typical 0.04 nm   0.12 mV   0.4 mV     1.0 mV
loop slow    0.04 nm   0.11 mV   1.0 mV     1.6 mV
loop fast    0.03 nm   0.10 mV   1.6 mV     2.5 mV
============ ========= ========= ========== ============
