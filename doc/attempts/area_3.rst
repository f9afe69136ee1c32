Area attempt 3: C_ref over R_b, and larger
==========================================

Area attempt 2 moves sib_ldo's C_ref out of the column beside C_out into the row above the channel,
where it lies over R_b, and brings the sized design to 19192 um2 with every size unchanged
(doc/attempts/area_2.rst). That leaves about 800 um2 under the stretch row. This attempt spends
it on C_ref, because the reference's filter (R_u C_ref) is what PSRR at 1 MHz mostly depends on, and
PSRR is the other stretch row that the sized design misses (-14.85 dB against -20 dB). A larger
C_ref makes sib_ldo wider by twice the change of its side, since its two units lie side by side.

Change
------

C_ref's two units are 24.5 um a side in place of 21.94 um, which takes C_ref from 1.95 to 2.43 pF at
tt_27, and nothing else changes (doc/attempts/area_3.toml). The floorplan is attempt 2's
(sibrailsizer/layout.py of 6732e93, whose placement of C_ref is the same as at 8c3f419 for this
design). 2 R_u C_ref at ss_125 rises from 0.622 to 0.774 us against the plan's 0.95 us.

==============  ========================  ========================  =======================
C_ref side      sib_ldo                   sib_ldo_trim              2 R_u C_ref at ss_125
==============  ========================  ========================  =======================
21.94 um        130.7 by 145.2 (18974)    124.1 by 237.7 (29503)    0.622 us
23 um           132.8 by 145.2 (19282)    124.5 by 239.8 (29853)    0.683 us
23.5 um         133.8 by 145.2 (19427)    125.0 by 240.8 (30097)    0.713 us
24.5 um         135.8 by 145.9 (19812)    126.0 by 242.8 (30590)    0.774 us
25 um           136.8 by 146.4 (20026)    not drawn                 0.805 us
==============  ========================  ========================  =======================

Boxes are in um and areas in um2, from the generator of 6732e93 (klayout.db's bounding box of the top
cell). At 21.94 um this is attempt 2's first drawing, before its VSS column was moved, and 8c3f419
draws the sized design at 19192 um2. At 24.5 um both commits draw the same cell. sib_ldo_trim keeps
C_ref in the column under the resistor array, so that column grows with C_ref, and past 23 um the
units also make the column wider than the array.

Figures in the sessions
-----------------------

Estimates of the attempt's own drawing for both cells were made as in attempt 1 (``make views
DESIGN=doc/attempts/area_3.toml``, ``signoff extract signoff/sib_ldo.toml sib_ldo sib_ldo_trim``,
``python -m sibrailsizer parasitics`` on each netlist into build/area_3, and ``git checkout cells lef
benches xschem``). Against attempt 2's drawing, REF_1V2 gains 21.5 fF to VSS from the larger plates,
and C_out's bottom plate sits 5.77 Ohm from the VSS port. The judge run was
``OMP_NUM_THREADS=1 taskset -c 6 .venv/bin/python -m sibrailsizer judge doc/attempts/area_3.toml
--parasitics build/area_3/sib_ldo.parasitics.toml --trim-parasitics
build/area_3/sib_ldo_trim.parasitics.toml``, with the code of 6732e93.

=========================  ========================  ================  ================
Row                        Point                     Sized design      Attempt 3
=========================  ========================  ================  ================
trim_quiescent_current     ff_125 code 15 0          36.90 (+7.7%)     36.90 (+7.7%)
trim_load_step_undershoot  ss_125 code 15 0 to 200u  55.46 (+7.6%)     55.32 (+7.8%)
quiescent_current          ff_m40 0                  34.46 (+13.8%)    34.46 (+13.8%)
phase_margin               ss_m40 200u               59.82 (+19.6%)    57.56 (+15.1%)
load_step_undershoot       ss_125 0 to 200u          49.58 (+17.4%)    49.60 (+17.3%)
settling_bound             ss_125                    0.622 (+34.5%)    0.7738 (+18.5%)
line_step_settling         ss_125 0                  3.1475 (+37.0%)   3.8825 (+22.4%)
trim_line_step_settling    ss_125 code 15 0          3.1525 (+37.0%)   3.8775 (+22.4%)
trim_noise                 ss_125 code 15 0          62.16 (+22.3%)    61.97 (+22.5%)
trim_phase_margin          tt_125 code 0 0           62.52 (+25.1%)    62.54 (+25.1%)
noise                      ss_125 0                  48.92 (+38.8%)    48.77 (+39.0%)
headroom_vbp               ss_m40 0                  0.24327 (+62.2%)  0.24327 (+62.2%)
trim_vout_low              ff_125 code 0 0           1.2076 (+74.7%)   1.2076 (+74.7%)
vout                       ff_125 0                  1.2074 (+75.3%)   1.2074 (+75.3%)
trim_vout_high             ss_m40 code 15 0          1.5117 (+76.6%)   1.5117 (+76.6%)
headroom_vgso              ss_m40 code 15 200u       0.2667 (+77.8%)   0.26675 (+77.8%)
trim_line_step_change      ss_m40 code 0 0           66.59 (+95.9%)    66.59 (+95.9%)
line_step_change           tt_m40 0                  66.59 (+95.9%)    66.59 (+95.9%)
line_step_ringing          tt_27 0                   0 (+100.0%)       0 (+100.0%)
trim_line_step_ringing     tt_27 code 0 0            0 (+100.0%)       0 (+100.0%)
psrr_1mhz (stretch)        ff_m40 200u               -14.85 dB         -17.36 dB
area (stretch)                                       21278 um2         19812 um2
=========================  ========================  ================  ================

The sized design's column is the judge run on designs/sib_ldo.toml with the committed estimates of
706f433 (doc/attempts/area_1.rst). ``signoff run signoff/sib_ldo.toml --only drc,lvs`` passed on
the attempt (the code of 6732e93 with doc/attempts/area_3.toml copied over designs/sib_ldo.toml and
``make views``, neither committed). The full signoff run was not made.

Verdict
-------

In the sessions the attempt meets the area with 0.9% to spare, keeps every binding row of both cells
past the 7% gate (least 7.7%, sib_ldo_trim's supply current at code 15, ff_125 and no load, which
C_ref does not touch), and gains 2.5 dB of PSRR at ff_m40, though that is still 2.6 dB short of its
row. The settling rows give up most (3.88 us against 5 us, 22.4%), and sib_ldo's phase margin falls
by about 2 deg, as in attempt 2, from C_out's shorter path to the ports.

It was not signed off and is not the attempt to adopt. sib_ldo_trim keeps C_ref under the resistor
array, so it grows to 126.0 um by 242.8 um (30590 um2), past the 30000 um2 that
tests/test_layout.py (test_trim_cell_under_its_area_bound) holds on the sized design. C_ref of
23 um a side keeps both cells within their areas (19282 and 29853 um2), but it adds 0.19 pF, 40% of
this attempt's 0.48 pF, so it would be expected to gain about 1 dB (it was not run). The sizes are also a hand edit of the sized design, and PSRR still misses. If the PSRR
gain is wanted, a sizing round on attempt 2's floorplan would make the same trade itself, because
past its gate the sizer ranks candidates by the least stretch margin, which is the PSRR's.
