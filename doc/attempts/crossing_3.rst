Crossing attempt 3: a longer R_z
================================

Crossing attempt 1 describes the row. R_z sets the zero that C_c's Miller loop leaves, and a
longer R_z lets the loop cross higher, so this attempt lengthened R_z from 24.405 um to 28 um,
alone and together with crossing attempt 2's tail resistor of 11 um. Everything was judged as in
crossing attempt 2 (the sessions with the estimates of the layout of 706f433, code of commit
1e61035).

==============================================  ===================  ===================
Figure                                          R_z 28 um            R_z 28 um, tail 11 um
==============================================  ===================  ===================
Trim undershoot, ff_high_125_1v7, code 15       58.72 mV (2.1%)      55.45 mV (7.6%)
Trim undershoot, ff_high_125_1v7, code 0        55.90 mV (6.8%)      52.52 mV (12.5%)
sib_ldo undershoot, ff_high_125_1v7             51.78 mV             48.80 mV
phase_margin, ss_m40, 200 uA                    51.36 deg (2.7%)     49.37 deg (-1.3%)
trim_quiescent_current, ff_125, code 15, 0 uA   36.88 uA (7.8%)      38.17 uA (4.6%)
trim_phase_margin, ss_m40, code 0, 200 uA       56.71 deg (13.4%)    54.50 deg (9.0%)
==============================================  ===================  ===================

Verdict
-------

Not adopted. R_z buys the crossing with phase margin: alone it leaves sib_ldo 2.7% at ss_m40 and
200 uA, and with the shorter tail the phase margin misses its row. Together with attempts 1 and 2
this shows the crossing at ff_high_125_1v7 sits on the same front as the specification's rows:
each size that speeds the loop at 1.7 V takes either the supply current or the phase margin under
the 5% that the sizing keeps. We propose that the row stand at the release with its best figure
after extraction (62.11 mV at code 15, design of 706f433).
