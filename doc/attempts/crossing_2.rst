Crossing attempt 2: more tail current
=====================================

Crossing attempt 1 describes the row (study:crossing_ff_high_125_1v7): sib_ldo_trim's undershoot
at ff_high_125_1v7 is 60.50 mV at code 0 and 62.11 mV at code 15 after extraction of the design
of commit 706f433, against at most 60 mV.

The tail current speeds up the whole loop, so this attempt shortened the tail resistor from
12.21 um to 11 um (about 10% more tail current) and changed nothing else.

How it was judged
-----------------

Both cells ran every bench at the seven corners in the sessions with the committed estimates of
the layout of 706f433 (designs/sib_ldo.parasitics.toml and designs/sib_ldo_trim.parasitics.toml),
as the sizer's second stage runs them (sibrailsizer/refine.py, ``Refiner.evaluate`` and
``margins``, on one worker). The crossings ran the load_step and trim_load_step benches in the
sessions at ff_high_125_1v7 (``size.CROSSINGS``). Code of commit 1e61035. On the design of 706f433
the same sessions give 61.89 mV at code 15 and 60.23 mV at code 0 there, against 62.11 and
60.50 mV after extraction.

==============================================  ==================  ==================
Figure                                          706f433             Tail 11 um
==============================================  ==================  ==================
Trim undershoot, ff_high_125_1v7, code 15       61.89 mV            58.42 mV (2.6%)
Trim undershoot, ff_high_125_1v7, code 0        60.23 mV            56.75 mV (5.4%)
sib_ldo undershoot, ff_high_125_1v7                                 52.30 mV
trim_quiescent_current, ff_125, code 15, 0 uA   36.90 uA (7.7%)     38.17 uA (4.6%)
quiescent_current, ff_m40, no load              34.46 uA (13.8%)    35.67 uA (10.8%)
phase_margin, ss_m40, 200 uA                    58.55 deg (17.1%)   57.41 deg (14.8%)
trim_load_step_undershoot, ss_125, code 15      55.67 mV (7.2%)     52.38 mV (12.7%)
==============================================  ==================  ==================

The 706f433 column's rows of the specification are the second stage's figures of the sizing
round that made it (doc/sizing.rst).

Verdict
-------

Not adopted. The crossing is met at both codes, but the trim cell's supply current at code 15
keeps only 4.6%, under the 5% that the sizing asks after extraction, and the supply current
follows the extraction closely (36.70 uA after extraction against 36.90 uA in the sessions on
706f433). A row of the specification is not traded for the crossing.
