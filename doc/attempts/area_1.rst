Area attempt 1: a shorter ladder unit
=====================================

sib_ldo is drawn at 124.1 um by 171.4 um (21278 um2) on the sized design of 706f433, against the
stretch row's 20000 um2. On that floorplan the column beside C_out (C_ref with the resistor array
above it) is the tallest block under the channel, 120.3 um against C_out's 94.0 um, and the
array's height is the ladder unit's stripe length plus its heads. So every um taken off the ladder
unit takes 1 um off the cell's height, or 124.1 um2 off its area, until the column is down to C_out's
height at a unit of about 34 um.

The ladder unit is the only size that the attempt changes. It stands at 59.98 um of its 60 um bound
because it buys PSRR, and PSRR at 1 MHz misses its own stretch row anyway (-14.85 dB against
-20 dB). C_c and C_out were left alone. C_c is not the tallest block of its row by enough to matter
(22 um a side still leaves 20366 um2), and a C_out of 26 um a side would reach 19800 um2 but takes
the phase margin and the undershoot, which the other rows need.

Change
------

The ladder unit's two stripes are 49.0 um long in place of 59.98 um, and nothing else changes
(doc/attempts/area_1.toml). The floorplan is main's, sibrailsizer/layout.py of 25e308d.

========================  ========================  ===========
Ladder unit (um)          Box (um)                  Area (um2)
========================  ========================  ===========
60                        124.1 by 171.4            21280
55                        124.1 by 166.4            20660
50                        124.1 by 161.4            20039
49 (this attempt)         124.1 by 160.4            19915
48                        124.1 by 159.4            19791
45                        124.1 by 156.4            19418
40                        124.1 by 151.4            18797
========================  ========================  ===========

Each area is the bounding box of the top cell that sibrailsizer/layout.py (25e308d) draws, read with
klayout.db. The longest unit that stays under the row is about 49.6 um, and 49 um keeps 0.4%.

Figures in the sessions
-----------------------

``python -m sibrailsizer judge`` (sibrailsizer/refine.py, from commit fd0739a on) runs every bench of
both cells at all seven corners through the sessions with the parasitic estimates, exactly as the
sizer's second stage does, and prints each row's least margin and the area. It was run on the sized
design and on this attempt with the committed estimates of 706f433, and on this attempt again with
estimates of its own drawing. Each cell is the row's least figure over corners, loads and codes,
with its margin. A starred point is the attempt's where the sized design's differs (the sized
design's trim_line_step_settling is at no load, and its PSRR at 200 uA).

=========================  ========================  ================  ================  ================
Row                        Point                     Sized design      Attempt 1         Attempt 1, own
                                                                                         estimates
=========================  ========================  ================  ================  ================
trim_load_step_undershoot  ss_125 code 15 0 to 200u  55.46 (+7.6%)     55.45 (+7.6%)     55.45 (+7.6%)
trim_quiescent_current     ff_125 code 15 0          36.90 (+7.7%)     37.29 (+6.8%)     37.29 (+6.8%)
quiescent_current          ff_m40 0                  34.46 (+13.8%)    34.88 (+12.8%)    34.88 (+12.8%)
load_step_undershoot       ss_125 0 to 200u          49.58 (+17.4%)    49.58 (+17.4%)    49.58 (+17.4%)
phase_margin               ss_m40 200u               59.82 (+19.6%)    59.82 (+19.6%)    59.38 (+18.8%)
trim_noise                 ss_125 code 15 0          62.16 (+22.3%)    60.90 (+23.9%)    60.90 (+23.9%)
trim_phase_margin          tt_125 code 0 0           62.52 (+25.1%)    62.51 (+25.0%)    62.50 (+25.0%)
settling_bound             ss_125                    0.622 (+34.5%)    0.50986 (+46.3%)  0.50986 (+46.3%)
trim_line_step_settling    ss_125 code 15 200u *     3.1525 (+37.0%)   2.6025 (+47.9%)   2.6025 (+47.9%)
line_step_settling         ss_125 0                  3.1475 (+37.0%)   2.5925 (+48.2%)   2.5925 (+48.2%)
noise                      ss_125 0                  48.92 (+38.8%)    47.91 (+40.1%)    47.91 (+40.1%)
headroom_vbp               ss_m40 0                  0.24327 (+62.2%)  0.24327 (+62.2%)  0.24327 (+62.2%)
trim_vout_low              ff_125 code 0 0           1.2076 (+74.7%)   1.2076 (+74.7%)   1.2076 (+74.7%)
vout                       ff_125 0                  1.2074 (+75.3%)   1.2074 (+75.3%)   1.2074 (+75.3%)
trim_vout_high             ss_m40 code 15 0          1.5117 (+76.6%)   1.5117 (+76.6%)   1.5117 (+76.6%)
headroom_vgso              ss_m40 code 15 200u       0.2667 (+77.8%)   0.26677 (+77.8%)  0.26677 (+77.8%)
trim_line_step_change      ss_m40 code 0 0           66.59 (+95.9%)    66.59 (+95.9%)    66.59 (+95.9%)
line_step_change           tt_m40 0                  66.59 (+95.9%)    66.59 (+95.9%)    66.59 (+95.9%)
line_step_ringing          tt_27 0                   0 (+100.0%)       0 (+100.0%)       0 (+100.0%)
trim_line_step_ringing     tt_27 code 0 0            0 (+100.0%)       0 (+100.0%)       0 (+100.0%)
psrr_1mhz (stretch)        ff_m40 0 *                -14.85 dB         -12.77 dB         -12.77 dB
area (stretch)                                       21278 um2         19915 um2         19915 um2
=========================  ========================  ================  ================  ================

Units are mV, uA, deg, us, uV and V as in the specification. The own estimates came from the
attempt's drawing: ``make views DESIGN=doc/attempts/area_1.toml``, ``signoff extract
signoff/sib_ldo.toml sib_ldo sib_ldo_trim``, and ``python -m sibrailsizer parasitics`` on each
extracted netlist into a folder under build/ (the cell's own ``--cell`` and ``--estimate``), with
sibrailsizer/layout.py of 25e308d. The views were put back with ``git checkout cells lef benches
xschem`` afterwards. With the unchanged sized design the same steps give exactly the committed
estimates. The shorter column lowers the channel by 11 um, so C_out's plates sit 2.27 and 7.30 Ohm
from the ports in place of 2.57 and 8.16 Ohm, which costs 0.4 deg of phase margin at ss_m40.

Both judge runs were ``OMP_NUM_THREADS=1 taskset -c 6 .venv/bin/python -m sibrailsizer judge
doc/attempts/area_1.toml`` (with ``--parasitics`` and ``--trim-parasitics`` for the own estimates),
about 2.5 minutes each on one core, with the code of fd0739a and sibrailsizer/layout.py of 25e308d.
The sized design's column is the same command on designs/sib_ldo.toml.

Verdict
-------

The area is met (19915 um2), but not with the sizer's 7% gate. The ladder runs from VDD_1V8 to
VSS, and at 49 um its nine units come to 0.89 MOhm in place of 1.09 MOhm at tt_27, so it draws
0.4 uA more. That takes sib_ldo_trim's supply current at code 15, ff_125 and no load from 36.90 to
37.29 uA, and its margin from 7.7% to 6.8%, which is now the least of both cells. The attempt was
therefore not signed off. In the signoff run of 706f433 this row read 0.20 uA under the sessions
(36.70 uA), so it might keep about 7.3% after extraction, but that was not run.

The attempt also gives up 2.1 dB of PSRR (-12.77 dB at ff_m40), because the reference's filter
R_u C_ref is 18% faster. The line-step settling and the noise improve a little for the same reason.
It was not adopted, because area attempt 2 meets the row with the sizes unchanged.
