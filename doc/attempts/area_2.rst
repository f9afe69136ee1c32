Area attempt 2: C_ref over R_b
==============================

On the floorplan of 706f433 sib_ldo is drawn at 124.1 um by 171.4 um (21278 um2) on the sized design,
against the stretch row's 20000 um2. Under the channel, the column beside C_out (C_ref's two units
stacked, with the resistor array above them) is 120.3 um tall against C_out's 94.0 um, so the channel
sits 26.2 um higher than C_out needs. Above the channel R_b lies along x under the pair, the mirror
and the pass device, and pushes C_c right to x = 82.2 um. Between the pass device and C_c, above R_b,
there was a gap of about 35 um by 29 um.

This attempt changes the floorplan only. Every size is the sized design's (designs/sib_ldo.toml as of
706f433), so no row moves except through the wiring.

Change
------

sib_ldo's C_ref leaves the column and lies in the row above the channel, right of the pass device and
over R_b's row. Its two units sit side by side in one row, upside down like C_c, so that its met4
columns run down from the bars at the bottom to REF_1V2's and VSS's tracks. The column beside C_out
now holds only the resistor array (68.1 um), which sits on the same baseline as C_out. The channel
falls to 1 um over C_out, 26.2 um lower, and C_c moves right of C_ref.

sib_ldo_trim keeps C_ref in the column under the resistor array. It has no R_b, and its DAC puts C_ff
right of C_c, so with C_ref in the row too C_ff would end at 159.8 um and the cell would be 160.9 um
by 204.0 um (32820 um2), past the 30000 um2 that its own test holds. Its GDS is unchanged (the same
sha256, 474046ce..., as at 25e308d).

The first drawing (commit 6732e93) came out at 130.7 um by 145.2 um (18974 um2) but failed DRC in
the signoff run of that commit (via3.2 in KLayout's deck and in Magic's, at 95.17 um by 97.03 um).
There C_ref's VSS column came down 0.35 um from the one that rises from C_out's bottom plate, and
both land a via3 on the VSS track. Channel.met4 allowed columns of one net at any distance. Commit
8c3f419 moves C_ref right in 0.5 um steps until each of its columns keeps 0.9 um from every other
met4 column, whatever its net, which puts it 1.5 um further right. Channel.met4 now refuses two via3
cuts of one net on one track under 0.4 um apart, and tests/test_layout.py checks both (0.345 and
0.395 um refused, 0.4 um and the same x allowed, and a lying C_ref moved clear of a VDD_1V2 or a VSS
column).

The layout tests that compared sib_ldo_trim's width with sib_ldo's now compare it with its own core's
blocks (the DAC's blocks reach no further right than the core's, and the cell ends 1 um past them),
because sib_ldo is now the wider cell. tests/test_layout.py also checks that sib_ldo holds C_ref's
units and C_c above the channel and C_out's nine units below it, and that sib_ldo_trim still holds
C_ref below.

=================================  ========================  ===========
Drawing (sized design)             Box                       Area
=================================  ========================  ===========
706f433 (C_ref beside C_out)       124.1 um by 171.4 um      21278 um2
6732e93 (failed DRC)               130.7 um by 145.2 um      18974 um2
8c3f419 (this attempt)             132.2 um by 145.2 um      19192 um2
=================================  ========================  ===========

Each area is the bounding box of the top cell that sibrailsizer/layout.py of that commit draws, read
with klayout.db. On this floorplan the ladder unit no longer sets the height: the array stays under
C_out's top for units up to about 86 um.

Estimate of the new drawing
---------------------------

``make parasitics`` on 8c3f419 refreshed designs/sib_ldo.parasitics.toml (sib_ldo_trim's is
unchanged):

=============================  =================  =================
Net                            706f433            8c3f419
=============================  =================  =================
VGSO to VSS                    36.3 fF            37.8 fF
VMIL to VSS                    11.4 fF            13.4 fF
VS to VSS                      9.3 fF             11.4 fF
REF_1V2 to VSS                 118.1 fF           121.3 fF
REF_1V2 to VS                  6.9 fF             7.2 fF
C_out's top plate, in series   2.57 Ohm           1.90 Ohm
C_out's bottom plate           8.16 Ohm           5.88 Ohm
=============================  =================  =================

C_out's plates are now closer to the ports, because the channel is lower and their columns are
shorter. That moves C_out's zero up and costs phase margin, as in trim area attempt 1
(doc/attempts/trim_area_1.rst), but by far less. REF_1V2's columns now come down across the tracks of
VS, VGSO, VMIL, VDD_1V8 and VBP, and VS and VMIL each gain about 2 fF to VSS. We did not trace where
those come from.

Figures in the sessions
-----------------------

``OMP_NUM_THREADS=1 taskset -c 6 .venv/bin/python -m sibrailsizer judge designs/sib_ldo.toml`` at
8c3f419, with the refreshed estimate. With the estimates of 706f433 the sessions give exactly the
sized design's figures, since the sizes are the same. Each cell is the row's least figure over
corners, loads and codes, with its margin.

=========================  ========================  ================  ================
Row                        Point                     Sized design      Attempt 2
=========================  ========================  ================  ================
trim_load_step_undershoot  ss_125 code 15 0 to 200u  55.46 (+7.6%)     55.46 (+7.6%)
trim_quiescent_current     ff_125 code 15 0          36.90 (+7.7%)     36.90 (+7.7%)
quiescent_current          ff_m40 0                  34.46 (+13.8%)    34.46 (+13.8%)
load_step_undershoot       ss_125 0 to 200u          49.58 (+17.4%)    49.68 (+17.2%)
phase_margin               ss_m40 200u               59.82 (+19.6%)    57.84 (+15.7%)
trim_noise                 ss_125 code 15 0          62.16 (+22.3%)    62.16 (+22.3%)
trim_phase_margin          tt_125 code 0 0           62.52 (+25.1%)    62.52 (+25.1%)
settling_bound             ss_125                    0.622 (+34.5%)    0.622 (+34.5%)
trim_line_step_settling    ss_125 code 15 0          3.1525 (+37.0%)   3.1525 (+37.0%)
line_step_settling         ss_125 0                  3.1475 (+37.0%)   3.1525 (+37.0%)
noise                      ss_125 0                  48.92 (+38.8%)    48.92 (+38.8%)
headroom_vbp               ss_m40 0                  0.24327 (+62.2%)  0.24327 (+62.2%)
trim_vout_low              ff_125 code 0 0           1.2076 (+74.7%)   1.2076 (+74.7%)
vout                       ff_125 0                  1.2074 (+75.3%)   1.2074 (+75.3%)
trim_vout_high             ss_m40 code 15 0          1.5117 (+76.6%)   1.5117 (+76.6%)
headroom_vgso              ss_m40 code 15 200u       0.2667 (+77.8%)   0.2667 (+77.8%)
trim_line_step_change      ss_m40 code 0 0           66.59 (+95.9%)    66.59 (+95.9%)
line_step_change           tt_m40 0                  66.59 (+95.9%)    66.59 (+95.9%)
line_step_ringing          tt_27 0                   0 (+100.0%)       0 (+100.0%)
trim_line_step_ringing     tt_27 code 0 0            0 (+100.0%)       0 (+100.0%)
psrr_1mhz (stretch)        ff_m40 200u               -14.85 dB         -14.88 dB
area (stretch)                                       21278 um2         19192 um2
=========================  ========================  ================  ================

The sized design's column is from the same command with the estimates of 706f433
(doc/attempts/area_1.rst). The first drawing's estimate gave 57.25 deg at ss_m40 and 200 uA, with
C_out's bottom plate at 4.19 Ohm.

After extraction
----------------

``taskset -c 6 signoff run signoff/sib_ldo.toml -j 1 --out /work/wt28a_signoff`` on commit 8c3f419
(``make views`` and ``make`` first, with no change to the committed views) ended in SIGNOFF PASS:
lock, rebuilt views, LEF, LVS, DRC, extraction, all twenty rows of the specification and the seven
planted faults. ``make check-layout`` passed on the same build, and the parasitics command with
``--check`` (as ``make parasitics-check`` runs it, on the run's netlists in /work/wt28a_signoff)
found both committed estimates within their tolerances. The spec group took 2312 s. The 706f433 column is that run's, from
doc/sizing_loop.rst.

=========================  ==========================  =============================  =============================
Row                        Limit                       706f433                        8c3f419 (this attempt)
=========================  ==========================  =============================  =============================
phase_margin               at least 50 deg             59.25 deg, ss_m40 (18.5%)      57.45 deg, ss_m40, 200 uA
                                                                                      (14.9%)
vout                       1.17 to 1.23 V                                             1.2074 V, ff_125 (75.3%)
vout_mc                    1.17 to 1.23 V                                             1.1935 to 1.2131 V (56.3%)
load_step_undershoot       at most 60 mV               50.16 mV, ss_125 (16.4%)       50.32 mV, ss_125 (16.1%)
quiescent_current          at most 40 uA               34.38 uA, ff_m40 (14.1%)       34.37 uA, ff_m40 (14.1%)
noise                      at most 80 uV                                              48.96 uV, ss_125 (38.8%)
line_step_change           57 to 77 mV                                                66.58 mV, ss_m40 (95.8%)
line_step_settling         at most 5 us                                               3.148 us, ss_125 (37.0%)
line_step_ringing          at most 0.67 mV                                            0 mV (100%)
trim_phase_margin          at least 50 deg             62.43 deg, tt_125 (24.9%)      62.43 deg, tt_125, code 0
                                                                                      (24.9%)
trim_vout_low              1.17 to 1.23 V                                             1.2076 V, ff_125 (74.7%)
trim_vout_high             1.45 to 1.55 V                                             1.5144 V, ss_m40 (71.2%)
trim_quiescent_current     at most 40 uA               36.70 uA, ff_125 (8.3%)        36.70 uA, ff_125, code 15
                                                                                      (8.3%)
trim_noise                 at most 80 uV                                              62.33 uV, ss_125 (22.1%)
trim_vout_low_mc           1.17 to 1.23 V              1.1914 to 1.2141 V             1.1914 to 1.2141 V (53.0%)
trim_load_step_undershoot  at most 60 mV               55.64 mV, ss_125, code 15      55.64 mV, ss_125, code 15
                                                       (7.3%)                         (7.3%)
trim_line_step_change      57 to 77 mV                                                66.58 mV, ss_m40 (95.8%)
trim_line_step_settling    at most 5 us                3.16 us, ss_125 (36.8%)        3.163 us, ss_125, code 15
                                                                                      (36.8%)
trim_line_step_ringing     at most 0.67 mV                                            0 mV (100%)
psrr_1mhz (stretch)        at most -20 dB              -14.85 dB, missed              -14.87 dB, ff_m40, 200 uA,
                                                                                      missed
area (stretch)             under 20000 um2             21278 um2, missed              19192 um2, met (4.0%)
trim_monotonic (stretch)   at least 1                                                 1, met
trim_dnl (stretch)         at most 0.5 LSB                                            0.0204 LSB, ff_125, met
=========================  ==========================  =============================  =============================

Blank cells are rows that doc/sizing_loop.rst does not list for 706f433. sib_ldo's least margin is
still the supply current at ff_m40 (14.1%), and the phase margin, at 14.9%, is now just above it.
sib_ldo_trim's figures match every one that doc/sizing_loop.rst lists for 706f433, because its drawing
did not change, and its least margin is still the load step at code 15 (7.3%). Against the sessions, extraction took
0.39 deg of phase margin and added 0.64 mV of undershoot on sib_ldo.

Verdict
-------

The attempt meets the row: sib_ldo is 19192 um2 against under 20000 um2, every binding row of both
cells keeps at least 7.3% after extraction (5% asked), and PSRR at 1 MHz stays where it was
(-14.87 dB). It is the attempt to adopt, and it is on wt28a in commits 6732e93 and 8c3f419 with the
sized design unchanged. The price is 1.8 deg of sib_ldo's phase margin, from C_out's shorter path to
the ports.

On main
-------

This record was brought to main at the end of the session that made the attempt, without its
code. The floorplan lives on branch wt28a (commits 6732e93, 8c3f419 and b282d75, which also hold the
refreshed estimate of sib_ldo and the layout tests). Adopting it changes sib_ldo's extraction, so the
datasheet, the Verilog-A fit and the estimate's check must be made again from a new signoff run, and
there was no time left for that run and a clean CI run after it. Until it is merged, main draws
sib_ldo at 21278 um2 and study:area stays open.
