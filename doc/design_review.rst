.. ======================================================================
.. design_review.rst  findings against the plan and where they are covered
.. ======================================================================

Design review
=============

1 Findings
----------

The plan of the readout was read against the specification by reviewers
who had no part in it, and each fault that could be shown with a concrete
case was fixed in the plan. A second reading of the plan and the
specification added the cases R1 to R3. A reading of the first circuit's
netlists and waveforms added RV1 to RV6, and a reading of the revised
plan RV7 to RV10. Building the offset loop and its model added RV11,
a review of its change by a reviewer with no part in it RV12, and the
loop bench at a large input FS1. The table below lists every
finding, its severity, the fix or the reason for none, and the test or run
that covers it. A status of *pending* names the row of ``signoff/pending``
that holds it open. Figures in the status column come from the sign-off
runs of run B, the CI run of 2026-12-21 started at 20:10 UTC (``.ci/run``
on a fresh clone of commit ffd4575), whose results are also in the
README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - DR1
     - The OTA noise held on CH1 at the end of 1A reaches the output
       multiplied by 1/beta (about 16), and the summing-node reset noise
       was left out, so a plain sum read 0.8 aF/rtHz where the circuit
       gave 2.9.
     - high
     - Each sampled variance is carried to the C-to-V output with its own
       gain: the summing-node reset cancels, the held sample returns with
       the held gain G of about 14, and CH1 is 8 pF a side (RV4).
     - ``noise`` bench, which prints each term; ``tests/test_noise_estimate.py``
       checks the arithmetic on a kT/C case
     - done; 2.20 aF/rtHz at typical
   * - DR2
     - A sign decision of the correlator every window cannot resolve one
       ODAC LSB, and a code that toggles between neighbours cannot reach
       32 dB.
     - high
     - Integrating correlator with 8 fraction bits and a first-order
       sigma-delta dither of the code; suppression defined on the residual
       averaged over each modulation period.
     - ``model`` bench (offset_suppression at every corner); logic bench
       cases ``model_converge_positive`` and ``model_converge_negative``,
       which converge to fractional targets on bitstreams of the model
     - done; 47.7 / 46.6 / 52.8 dB at typical / slow / fast (run B); both
       logic cases within 0.5 LSB of their targets, the logic equal to the
       model in every cycle
   * - DR3
     - A clock that stops in phase 2 or in 3K holds an electrode near or
       above the pull-in voltage of 0.96 V, and the proof mass snaps in
       within 0.35 ms.
     - high
     - Reset and a stopped clock put every sensor node at 0 and the SC
       stages in reset. The guard in ``phase_drv`` restarts its timers on
       the edges of line e1, which the logic bridges every 2 us.
     - ``clock_loss`` bench at the fast corner
     - done; 0.0049 d0 at fast
   * - DR4
     - In overload, or with MOD_EN low, the offset loop steps on windows
       that carry no offset information and walks the code to a rail.
     - high
     - The loop updates only with MOD_EN high and preset off, a change of
       either restarts the window, and windows outside 5 to 95% ones are
       discarded.
     - logic bench cases ``dr4_overload_ones``, ``dr4_overload_zeros``,
       ``dr4_mod_en_low``, ``dr4_preset``, ``dr4_restart_mod_en`` and
       ``dr4_restart_preset``
     - done; 0 failures in the ``logic`` bench (run B)
   * - DR5
     - An analog 8 MHz clock and a transistor-level logic run make the two
       longest benches take 29 and 40 minutes a corner.
     - high
     - The clock and the logic stay in the event-driven kernel of ngspice
       as XSPICE gates, only the logic outputs are bridged, the warm-up
       comes from the loop model, and the logic runs on transistors in the
       power bench alone.
     - CPU time of every bench in the results table of the README
     - done; the time of every bench is in the README (RV6, RV7)
   * - DR6
     - A common-mode cancelling capacitor lifts the summing nodes at the
       start of 1B and the PMOS tail leaves saturation at 1.08 V, and a
       25 kOhm VCM divider ripples by tens of mV at 244 Hz.
     - medium
     - No cancelling capacitor, summing nodes reset to VCMI = VREF/3, the
       extra state 3Z makes the charge drawn from VCMI the same in every
       cycle, and VCMI is buffered.
     - ``ctov_settle`` at the slow corner with 40 mismatch runs; ``loop``
       prints the VCMI shift between cycles with DMOD low and high
     - done; all 40 mismatch runs finish and settle, worst 5.8e-5 %; VCMI moves by 0.014 to 0.078 mV with DMOD
   * - DR7
     - CF1 is a MIM capacitor, so the C-to-V gain moves by -9 to +11% with
       the capacitor corner, which a model without that corner cannot
       follow within 3%.
     - medium
     - The model derives the gain from charge conservation on the summing
       nodes and scales the capacitors by the MIM density of the corner.
     - ``model`` bench, row model_agreement
     - done; the model's gain is within 0.16 / 0.05 / 0.02 % of the
       transistors' at typical / slow / fast (run B)
   * - DR8
     - With full scale equal to the feedback level, an input of 8 g needs
       an all-ones bitstream, which a one-bit loop cannot hold.
     - not adopted
     - Full scale is the feedback level by the usual convention of
       sigma-delta modulators, benches stay within +-0.5 FS, and the
       maximum stable input is a measured figure.
     - ``model`` bench, which prints the maximum stable input at each
       corner (a run of 768 cycles holds its mean within one count of a
       128-cycle mean and the mass within 0.1 d0)
     - done; at least 0.98 FS (63/64, the largest step tried) at every
       corner, with the feedback impulse of the corner (run B)
   * - R1
     - The sign of the ODAC code was not stated. Read the wrong way round,
       every row still passes with no mismatch, while on the chip a 7.5 fF
       mismatch drives the code to the wrong rail and leaves 23 fF.
     - high
     - A positive code adds charge on the SENN side and so cancels a
       positive mismatch at SENP. ``loop`` runs with 7.5 fF of mismatch and
       the cancelling code, with the negative pair at the slow corner and
       the positive pair elsewhere and in ``loop_typical``.
     - ``loop``, ``loop_typical``
     - done; loop_typical gives a mean error of 0 with code +30, and loop at -0.9 FS 0.00625 FS at every corner
       with codes +30, -27 and +33; the
       ``model`` bench takes the LSB of each array with its sign (0.2510 and 0.2510 fF at typical, run B), and
       the logic bench case ``model_converge_negative`` converges to a negative code for a mismatch at SENN
   * - R2
     - No transistor run has DMOD low, so an error of the C-to-V that
       follows DMOD, which the offset loop reads as offset, goes unseen.
     - high
     - ``odac`` runs the C-to-V at a fixed proof-mass position with DMOD
       low and high and prints the shift in aF at every corner and in four
       slow mismatch runs. The figure becomes a parameter of the offset
       loop in the model.
     - ``odac`` (figure dmod_shift_af, stretch row odac_dmod_shift)
     - done; -0.100 to +0.205 aF over the slow mismatch runs; the ``model``
       bench takes the shift of each corner (-0.005 to +0.018 aF, run B)
       as a mismatch present only with DMOD high
   * - R3
     - A guard timed from CLK edges trips in the whole-readout bench, where
       CLK is an event source and only the phases are bridged.
     - medium
     - The guard restarts its timers on the edges of the bridged phase line
       e1, and its timeout stays between 2 and 10 us at every corner. The
       guard stays active in every bench.
     - ``loop`` (figure guard_trips) and ``clock_loss``
     - done; guard_trips is 0 in every loop run
   * - RV1
     - With the loop benches' long steps ngspice held or reversed the
       comparator latch, and 9 of the first 32 bits of ``loop_typical``
       disagreed with the sign of the compensator output at the strobe.
     - high
     - The whole-readout benches force a time point every 200 ps from
       4.4 to 8.4 ns after the clock edge of tick 15, which covers the
       latch decision at every corner, and run at a truncation tolerance
       of 7 (design note 24). ``loop_post.py`` counts bits against the
       sign of the compensator output where it is at least 2 mV.
     - rows wrong_decisions and wrong_decisions_typical
     - done; 0 wrong decisions in every loop run
   * - RV2
     - ``loop`` stopped in the first cycle at typical and slow, and 5 of
       the 40 slow mismatch runs of ``ctov_settle`` stopped, on a Newton
       step that the kit's MOS model turns into NaN.
     - high
     - A truncation tolerance of 7 in the whole-readout benches, the
       guard timer of the loop benches started empty (design note 27),
       and in ``ctov_settle`` and ``clock_loss`` 1 MH chokes that hold the
       capacitor-only nodes at DC (design notes 42 and 44). A stop is a
       failure, never a skipped figure.
     - ``loop`` at every corner, the 40 slow mismatch runs of
       ``ctov_settle``
     - done; every run of the sign-off reaches its end
   * - RV3
     - The 1.6 um ODAC unit gave 0.30 fF at the sensor, not 0.25 fF, so
       the preset code cancelled 8.9 fF of a 7.5 fF mismatch.
     - high
     - A 1.45 um unit, vr16 decoupled by 2 pF so that switch feedthrough
       no longer enlarges the step (design note 25), an ``odac`` bench
       that measures the LSB at every corner, and loop benches that
       preset the nearest code at the LSB that the kit's MIM density of
       the corner gives.
     - row odac_lsb, ``odac`` at every corner, ``loop``
     - done; 0.2510 fF at typical, 0.2742 at slow, 0.2269 at fast
   * - RV4
     - The noise bench had no valid operating point, carried the
       summing-node reset with a gain of 13.6 although CDS cancels it,
       missed the CF1 plate reset and counted the integrator output
       noise, so its 6.3 aF/rtHz did not measure the design.
     - high
     - Every configuration is checked for conducting pairs and an output
       common mode within 20 mV of vcm before a figure is printed, the
       transfer gains follow charge conservation with the measured input
       capacitance, each has a test on a known case, and CH1 is 8 pF for
       margin (design notes 30 to 32).
     - row noise, ``tests/test_noise_estimate.py``
     - done; 2.20 aF/rtHz at typical against the target of 3
   * - RV5
     - No bench opened the amplifiers in their unity feedback of 1A,
       where the feedback factor and so the phase lag are largest.
     - medium
     - ``stability`` also opens each amplifier in its 1A connection with
       its real load (design note 33).
     - rows ctov_1a_stability, integrator_1a_stability and
       compensator_1a_stability
     - done; at least 79.7 deg at every corner
   * - RV6
     - The sign-off run used 136 core-minutes, and the fixes of RV1 and
       RV2 add to every whole-readout run, while a later machine may have
       2 cores for CI's 120 minutes.
     - medium
     - ``make signoff`` prints the CPU time of the whole run and the time
       of every simulation by bench (``flow/run_times.py``).
     - the CI log and the results table of the README
     - done; 219 core-minutes in run B, over the 180 of RV7
   * - RV7
     - The whole-readout runs with their breakpoints, the model, the
       ``odac`` bench and the drawn OTA would take the run to about 240
       core-minutes.
     - high
     - The 40 mismatch runs of ``ctov_settle`` settle only and measure the
       second sense phase, the DMOD comparison moved to ``odac``, the
       latch window is 4 ns, the comparator bisection runs 11 steps of
       1 us, and ``clock_loss`` forces its time points only while the
       clock runs.
     - the CI log and the results table of the README
     - open: run B used 219 core-minutes against 180; the loop runs took 113 against 85 and the power bench 28 against 15; listed in ``signoff/pending``
   * - RV8
     - No update gain of the offset loop met 32 dB as first planned.
     - high
     - The excess enters at fraction bit 5, and the model steps the
       mechanics once a phase with the exact linearised solution (about
       45 us of CPU a cycle). The count was then found too noisy for that
       gain (RV11).
     - ``model`` bench, logic bench
     - done; the model's loop gives the same bits as the tick-by-tick
       model on a known case (``tests/test_phase_loop.py``); see RV11
   * - RV9
     - Routes on Metal1 to Metal3 alone cannot reach the MIM plates of
       the CMFB capacitors.
     - medium
     - ``layout/ota_ctov.py`` stacks vias up to Metal5 and TopMetal1 at
       each capacitor, mirrored about the axis of the pair.
     - LVS of ``signoff/ota_ctov.toml``
     - done; LVS matches 44 devices and 15 ports
   * - RV10
     - An input step inside a window moves the ODAC code by up to 4 LSB.
     - medium
     - Each window's excess is clamped to +-4 counts.
     - model case with a 1 g step in the middle of a half period with DMOD
       high, read against a run without it; logic bench case ``rv10_step``
     - done; the code moves by 0.37 / 0.47 / 0.49 LSB at typical / slow /
       fast (run B), and under one LSB in ``rv10_step``
   * - RV11
     - With a plain count of BS XOR DMOD the window excess has 2.4 counts
       of noise, not one: the loop state at each DMOD edge enters the
       count twice. The model at the slow corner gave 29.9 dB; lower
       gains and longer windows did not hold 32 dB in every 64-period
       record (design note 60).
     - high
     - Each cycle's BS XOR DMOD is weighted by a trapezoid that rises over
       the first 32 cycles of its half period and falls over the last 32.
       Every other rule of the loop is kept. Noise of a window 0.39
       counts against 0.35 counts per LSB at 1.08 V.
     - ``model`` bench at every corner; ``tests/test_offset.py`` checks
       the weights on known windows
     - done; 47.7 / 46.6 / 52.8 dB (run B)
   * - RV12
     - A review of the change of RV11 showed three faults around it. The
       model's 1 g step fell on a DMOD edge, where it cancels with or
       without the clamp. The logic stored the accumulator divided by 32,
       which the weighted update no longer allows (24.7 dB when the
       fraction is dropped). With any fraction of 1/256 the dither's
       lowest tone falls to about 1 kHz, at some 2 aF.
     - medium
     - The step falls in the middle of a half period with DMOD high and
       is read against a run without it. The accumulator keeps all 8
       fraction bits and the dither error 8 bits. The dither tone is
       stated in the datasheet's integration notes.
     - ``model`` bench (step_code_move_lsb); logic bench (every case
       compares each cycle's code with the model)
     - done (run B)
   * - FS1
     - At -0.9 FS windows read 0.022 FS off: the feedback delivered 0.991
       of the 8 g impulse.
     - high
     - Ground lines rise 10 to 14 ns late, so the pulled electrode holds
       VREF into 3R (design note 62).
     - ``loop`` (bitstream_mean_large)
     - done (run B)
   * - DS1
     - The datasheet gave the C-to-V settling error without what it is
       read against.
     - low
     - Section 5 states the stretched phase, the fitted line, and that the
       leakage drift is part of the C-to-V gain.
     - datasheet
     - done
