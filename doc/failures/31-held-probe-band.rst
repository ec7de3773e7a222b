Held-sample probes that grew with the sweep
===========================================

The error that the C-to-V carries from 1A into 1B was first taken as two
node-voltage probes, the CDS gate and the CF1 plate with the charge held
between the summing node and the pad, electrode and DAC plates. Each
probe alone grew with the top of the sweep. The plate probe reached
1.4e-7 V^2 at 300 MHz and 2.8e-6 V^2 at 10 GHz, because above the
corners of the switch resistances the summing node moves against its
small wiring and junction capacitance and no longer stands for the
charge that the net holds.

Fix: the parts are summed into one error with the held gain measured in
1B, so that what moves the gate and the summing node together cancels as
it does in the circuit. .noise gives only magnitudes, so the bench runs
the gate, the plate part and their sum, and noise_post.py rebuilds the
sum for any gain from the three, source by source. The summed density
falls by four decades by 10 GHz, and the post-processing fails any term
whose density at the end of the sweep would still add a quarter of its
variance.
