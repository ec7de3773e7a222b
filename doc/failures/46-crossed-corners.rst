Benches at the crossed corners
==============================

The locked corners put the slow process with cold and low supply and
the fast process with hot and high supply, with passives of the same
kind. The specification's ranges also allow the crossings, so
``make corners`` runs the shortest bench of each block once, outside CI,
at these four (``corners/crossed.toml``):

======================  =======  ======  =======  =================
Corner                  Process  Supply  Temp.    MIM and resistors
======================  =======  ======  =======  =================
slow_cold_high          ss       1.32 V  -20 C    wcs
fast_hot_low            ff       1.08 V  85 C     bcs
slow_passives_fast      ss       1.08 V  -20 C    bcs
fast_passives_slow      ff       1.32 V  85 C     wcs
======================  =======  ======  =======  =================

Failures met on the way
-----------------------

Integrator sign check. At slow_cold_high the integrator's 1B loop lags
109 deg at 10 kHz, and the stability bench refused its crossing because
its check of negative feedback took only a phase within 100 deg of 0.
Negative feedback lags there by 0 to about 110 deg, by the dominant pole
and its doublets, and positive feedback shows +90 or 180 deg, so the
check now takes a phase from -160 to +45 deg.

Comparator supply. The comparator deck set its own supply of 1.2 V after
the corner's, so it ran at 1.2 V at every corner, the locked ones too.
The deck now takes the corner's supply and reference.

Clock-loss stops. ``clock_loss`` stopped in three of the four crossings;
design note 44 gives the causes and fixes.

ODAC stops. ``odac`` stops with "timestep too small" at both crossings
with the fast process, at 9.001 us (fast_hot_low) and 18.001 us
(fast_passives_slow), each 1 ns after a phase edge, where the run of the
typical corner stopped before its tolerance was tightened (design note
47).

The tries below were whole runs at both crossings on 2026-12-20. The
first row is ``make corners`` of 16:56 UTC and the second
``signoff sim corners/crossed.toml odac`` of 17:29 UTC on a copy of the
bench with ``set xtrtol=7``. The others ran the deck that this second run
wrote, with the truncation tolerance of 7 kept and one change each, in
ngspice between 17:35 and 17:51 UTC; the 100 pF case also ran without
that tolerance, in ``signoff sim`` at 17:52 UTC, with the same outcome.

=======================================  ================  ==================
Change to the bench                      fast_hot_low      fast_passives_slow
=======================================  ================  ==================
none (relative tolerance 3e-4)           stops at 9.001    stops at 18.001
truncation tolerance (xtrtol) of 7       stops at 9.001    stops at 18.001
relative tolerance 1e-4                  stops at 10.001   stops at 3.001
relative tolerance 2e-4                  ends              stops at 23.001
Gear of order 2 at most                  stops at 9.001    stops at 18.001
largest step 10 ns                       ends              stops at 18.001
1 nF at the supply pin                   ends              ends
100 pF at the supply pin                 ends              ends
10 pF at the supply pin                  stops at 9.001    ends
=======================================  ================  ==================

Times are in us. With 100 pF of decoupling at the supply pin the two
crossings, the other two crossings and the typical, slow and fast
corners ended with the same LSB and offset as before (0.2510 fF and
-0.079 fF at typical), but the fourth slow mismatch sample of the
sign-off set then stopped at 9.000 us, where it had ended before. As in
design note 47, each change moves the stop to another run, and a change
that carries some runs through stops one that ended before. The bench
therefore stays as it is, every run of the sign-off set ends, and the
two crossings stand open in ``signoff/pending`` (row crossed_odac). The
LSB and offset of the crossed corners are those of the finished runs
with 100 pF, which are not a sign-off: 0.2274 fF and -0.082 fF at
fast_hot_low, 0.2723 fF and -0.073 fF at fast_passives_slow, from
``signoff sim corners/crossed.toml odac`` started at 17:52 UTC on a copy
of the bench with that capacitor.

Results
-------

The figures below come from ``make corners`` started on 2026-12-20 at
16:56 UTC, with the extracted C-to-V amplifier and the other blocks as
schematics. Every row that these benches judge was met at every crossing
where the bench reached its end. The stability margins are those of 1B,
with the 1A margin in brackets, and the CMFB margin is the smallest of
the three amplifiers.

=================================  ==========  ==========  ==========  ==========
Figure                             slow cold   fast hot    slow,       fast,
                                   high        low         passives    passives
                                                           fast        slow
=================================  ==========  ==========  ==========  ==========
C-to-V settling error, %           3.6e-5      5.8e-5      2.3e-5      1.3e-4
C-to-V gain, mV/fF                 1.54        1.86        1.86        1.55
C-to-V margin, deg                 104.4 (89)  102.2 (85)  103.5 (91)  103.7 (87)
integrator margin, deg             81.5 (89)   74.5 (86)   79.1 (92)   79.1 (87)
compensator margin, deg            103.9 (88)  103.0 (81)  103.5 (89)  104.0 (84)
CMFB margin, deg                   71.6        69.3        70.8        71.0
common-mode start-up, us           18.0        14.0        18.0        14.0
ODAC LSB, fF                       0.2737      stopped     0.2289      stopped
C-to-V offset at code 0, fF        -0.075      stopped     -0.084      stopped
clock-loss mass excursion, d0      0.011       0.013       0.013       0.013
comparator offset, mV              0.017       0.017       0.017       0.017
=================================  ==========  ==========  ==========  ==========

The guard took the safe state after both clock stops at every crossing.
The comparator has no mismatch in these runs, and its bisection resolves
49 uV, so the four runs end in the same step. The ODAC LSB at the two
finished crossings lies within the LSB of the locked slow and fast
corners, as the MIM corner sets it.
