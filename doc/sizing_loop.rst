Sizing rounds
=============

The sized design goes round a loop: search with the parasitic estimate, build and extract the
layout, refresh the estimate, and check the design again in the sessions. The plan allows three
rounds. doc/sizing.rst is the generated report of the search itself; this page records the rounds.

Round 1
-------

``make size`` searched from designs/start.toml with the estimate of the start design's layout (37.8
fF on VGSO, 15.0 fF on VMIL, 477 fF on VDD_1V2 and 78.2 fF between VGSO and VMIL). The first stage
ran 8 generations of 40 candidates, the second stage 30 evaluations, in 33 minutes on 8 cores.
In the sessions with that estimate the result met every binding row with at least 5.1% (the
undershoot, 56.9 mV at ss_125).

The generator's first layout of the sized design failed DRC (licon and via3 spacing 5 nm short),
because a row of cuts that started half a grid step off rounded both ways along the row. The row
now snaps its start once. No size changed.

``make parasitics`` then extracted the layout and refreshed the estimate:

=================  ==========  ========
Capacitance        Start's     Sized
=================  ==========  ========
VGSO to VSS        37.8 fF     33.3 fF
VMIL to VSS        15.0 fF     17.6 fF
VDD_1V2 to VSS     477 fF      770 fF
VGSO to VMIL       78.2 fF     50.0 fF
=================  ==========  ========

With the refreshed estimate the sessions (``make extracted``, doc/extracted.rst) still meet every
binding row: 55.5 deg of phase margin at ff_125 and no load, and 56.4 mV of undershoot at
ss_125. ``signoff run signoff/sib_ldo.toml`` on the extracted layout gives 55.3 deg and 58.6 mV
there, and meets every binding row at all seven corners. So the loop stopped after one round.

Against the estimate, extraction took the undershoot 2.2 mV higher and the phase margin at
tt_m40 and 200 uA 7.1 deg higher (61.0 against 68.1 deg), the same direction and size as on the
start design (doc/parasitics.rst).

Round 2: the matched layout
---------------------------

The sizes stayed as round 1 left them, and the layout changed around them (doc/layout.rst): the
common-centroid resistor array, the interdigitated pair and mirror with their dummy fingers, and the
new floorplan. The schematic gained the four dummy fingers, and the pair's and mirror's fingers now
share every strip. ``make parasitics`` refreshed the estimate:

=================  ========  ========
Capacitance        Round 1   Round 2
=================  ========  ========
VGSO to VSS        33.3 fF   30.5 fF
VMIL to VSS        17.6 fF   10.7 fF
VBP to VSS         14.9 fF   23.4 fF
VS to VSS          12.6 fF   9.8 fF
VDD_1V2 to VSS     770 fF    766 fF
VGSO to VMIL       50.0 fF   54.4 fF
VGSO to VS         under 5   6.6 fF
REF_1V2 to VS      under 5   6.8 fF
=================  ========  ========

The first channel order of the new floorplan put the VBP and VGSO tracks side by side, which gave
5.1 fF between them and 59.48 mV of undershoot at ss_125 after extraction. Three orders of the
tracks were tried with ``signoff sim signoff/sib_ldo.toml load_step --corner ss_125`` on the
extracted layout: VGSO beside VDD_1V8 gave 60.18 mV (VGSO's capacitance to ground rose to 41 fF),
VGSO beside VDD_1V2 gave 59.56 mV, and VGSO between VS and VMIL, with VBP at the top beside
VDD_1V8, gave 59.31 mV. The last is the one drawn. R_b and R_z were then moved right until their
columns cleared the resistor array's (a random draw over designs/bounds.toml found one design where
they met), which moved R_z 1.5 um to the left and changed the estimate by at most 1 fF on any net.

Shorting every wiring resistor of VDD_1V8 in that extraction took the undershoot at ss_125 from
59.33 to 57.79 mV, and shorting those of VDD_1V2 only to 59.27 mV. The pass device's sources were
about 31 Ohm from the VDD_1V8 pin on average, through one via1 and one met2 column, so its source
now leaves through a column from every source strip (five for eight fingers), which brings that to
20 Ohm (the mean over the eight fingers of the effective resistance in the extracted network). The
rest was not traced further. A second tie on the pass
device's n-tap ring was tried as well and changed nothing (58.806 against 58.804 mV), so it was
left out.

With the estimate refreshed once more, the sessions give 57.0 mV of undershoot at ss_125 and
55.2 deg of phase margin at ff_125 and no load (``make extracted``). ``signoff run
signoff/sib_ldo.toml`` gives 58.80 mV and 55.01 deg there, and meets every binding row at all seven
corners, so the loop stopped after this round without sizing again. The undershoot keeps 1.2 mV
(2.0%) after extraction. A new search with the same estimate would aim at the same 5% in the
sessions, and the estimate still reads the undershoot 1.8 mV low, so it would not be expected to
keep much more.

Joint sizing of sib_ldo and sib_ldo_trim
----------------------------------------

From here the sizer sizes both cells together (doc/sizer.rst): the trim rows at codes 0 and 15 join
the score, the trim budget gives way to them, the string's R_S, the switches and C_ff are sizes of
their own, and each cell has its own estimate, which now also holds the series resistance of the
pass device's supply and output paths and of C_out's plates (doc/parasitics.rst).

**Round 1.** The first ``make size`` searched from designs/start.toml alone, with an estimate of the
pass device's resistances but not yet C_out's plates. In ten generations differential evolution
found nothing better than the earlier sized design, because the first population was drawn over
the whole space and nothing in it came near. The second stage then shortened the ladder unit from
39.99 to 17.17 um for 0.1 mV of undershoot at the cost of 3.6 uA of supply current and 3.3 dB of
PSRR, and ended at 3.4%. We kept none of it. ``make size`` now puts the last sized design into
the first population with half of the rest drawn within 15% of each span around it
(``--also``). The next run ended at 5.1% in the sessions, on the undershoot (56.94 mV at ss_125),
with the ladder unit at its new bound of 60 um. After extraction (``signoff run
signoff/sib_ldo.toml``) every binding row of both cells was met, with 57.84 mV of undershoot at
ss_125 (3.6%) as sib_ldo's least margin and 33.24 uA of supply current at code 15 and ff_m40 (16.9%)
as sib_ldo_trim's. The phase margin kept 65.8 deg at worst and PSRR at 1 MHz improved to -13.0 dB,
but the area stretch row was missed (20330 um2).

The estimate of that layout read the phase margin at tt_m40 and 200 uA at 63.2 deg against 65.8
deg after extraction. C_out's plates sat 2.5 Ohm from the VDD_1V2 port and 7.8 Ohm from the VSS port,
which gives C_out a zero near 1 GHz and about 3 deg near the 60 MHz crossover. With those
resistances in the estimate the sessions gave 66.3 deg there, so the estimate now carries them.

**Round 2.** ``make size`` from that design with the refreshed estimates of both cells ended at
5.0% in the sessions (57.0 mV of undershoot at ss_125, and 53.97 deg of phase margin at tt_m40 and
200 uA). After extraction every binding row was met, with 57.79 mV of undershoot at ss_125 (3.7%)
and 52.97 deg at tt_m40 and 200 uA (5.9%) for sib_ldo, and 37.24 uA at code 15 and ff_m40 (6.9%) for
sib_ldo_trim. The area was back under the stretch row (19480 um2) and PSRR read -11.4 dB. Against
the sessions, extraction again added about 0.8 mV of undershoot and took 1.0 deg of phase margin,
so a design at the sizer's 5% gate keeps about 3.7% after extraction. The gate is therefore 7%
(doc/sizer.rst).

**Round 3.** ``make size`` from the round 2 design with its refreshed estimates and the 7% gate ended
at 7.0% in the sessions (55.8 mV of undershoot at ss_125, 54.25 deg of phase margin at ss_m40 and
200 uA). Its first layout failed DRC: a pair gate of 1.205 um put the middle of each gate half a
grid step off, so a gate contact centred there rounded to 0.165 um. The generator now snaps the
middle first (tests/test_matched.py, test_gate_contacts_keep_their_width_off_the_grid), and no size
changed. After extraction ``signoff run signoff/sib_ldo.toml`` ends in SIGNOFF PASS. sib_ldo's least
margins are 53.04 deg of phase margin at ss_m40 and 200 uA and 56.36 mV of undershoot at ss_125,
both 6.1%, and sib_ldo_trim's is 56.27 deg at tt_m40, 200 uA and code 0 (12.5%). So both cells keep
at least 5% after extraction, and this is the sized design.

The sessions with the estimate of this layout give 53.56 deg at tt_m40 and 200 uA against 53.25 deg
after extraction, 53.38 against 53.04 deg at ss_m40 and 200 uA, 66.31 against 66.16 deg at ff_125 and
no load, and 55.72 against 56.36 mV of undershoot at ss_125. For sib_ldo_trim they give 57.76
against 56.27 deg at tt_m40, 200 uA and code 0, but 56.38 against 59.46 deg at ff_125, no load and
code 15. That gap came from the trim estimate lumping the small couplings between the DAC's nets to
VSS, and it was closed later (doc/attempts/trim_estimate_1.rst).

The search ended with the ladder unit at 59.98 of its 60 um and C_c at 29.345 of its 30 um, which
is the largest MIM unit Magic's generator draws, and C_ff at 8.055 um against its lower bound of 8
um. The ladder unit would take more area, and the cell is already 21278 um2 against the area
stretch row's 20000 um2 (study:area), because past the gate the sizer ranks by PSRR, which the
longer unit improves (-15.35 dB at ff_m40 against -8.07 dB before the joint sizing). C_ff's bound
was reached in the last of the three rounds that the plan allows, so it was not widened.

=========================  ===============  ==============  ==============
Figure after extraction    Before joint     Round 2         Round 3
=========================  ===============  ==============  ==============
Least phase margin         55.01 deg        52.97 deg       53.04 deg
Undershoot at ss_125       58.80 mV         57.79 mV        56.36 mV
sib_ldo least margin       2.0%             3.7%            6.1%
sib_ldo_trim least margin  6.4%             6.9%            12.5%
PSRR at 1 MHz (stretch)    -8.07 dB         -11.44 dB       -15.35 dB
Area (stretch)             17832 um2        19480 um2       21278 um2
=========================  ===============  ==============  ==============

The trim cell's rows of the specification table
------------------------------------------------

The specification table's rows now hold for sib_ldo_trim too (trim_load_step_undershoot at codes
0 and 15, and the line-step rows). On the design above the trim cell undershot by 74.84 mV at
ss_125 and code 15 after extraction, because at 1.5 V the feedback reaches the pair through the
string's upper part and the tree, and the pass device has only 0.3 V across it. The first stage
gained sib_ldo_trim's load-step estimate at both codes and the two crossings as points of the
search, and the second stage runs trim_load_step and trim_line_step (doc/sizer.rst). The trim cell
is now drawn compact (doc/layout.rst), and both rounds below searched with the estimate of that
drawing before the DAC's small couplings were kept (doc/attempts/trim_estimate_1.rst).

A few hand runs in the sessions at ss_125 and code 15, on the design of commit 0c8cefb with the
estimate of the first trim drawing, showed where the undershoot comes from. More tail current
lowers it most (77.8 mV to 56.5 mV for half the tail resistance), but a tail resistor of 12 um for
16.3 um already takes the trim cell's phase margin at tt_m40, code 0 and 200 uA from 57.8 deg to
48.5 deg (68.0 mV) and adds 3.3 uA of supply current. A larger C_ff lowers it at code 15 and raises the trim cell's phase margin at
code 0 too (57.8 to 69.0 deg for a C_ff of 20 um), because it bypasses the tree's resistance at
LPI. A smaller pass device (40 um for 59 um) gains about 9 deg of phase margin in both cells for
3 mV more undershoot. A design with all three and a 0.5 um mirror (designs/rounds/trim_rows_hand.toml)
came to 56.9 mV at code 15 in the sessions.

**Round 1** (code of commit 8db0be4, the crossings counted like corners) ended in the first stage
with its best candidate predicted 1.5% under the limit of trim_load_step_undershoot at
ff_high_125_1v7 and code 15 and 4.1% over the quiescent current row, because more tail current
was the cheapest way to speed up the loop at 1.7 V. The second stage, which runs the seven corners
only, ended at -3.1% (designs/rounds/trim_rows_1.toml). It was not built. The crossings now rank
after the specification's rows (doc/sizer.rst).

**Round 2** (commit b42904a) searched from designs/start.toml with round 1's result, the hand
design and the earlier sized design in the first population. The first stage's best met every
row with 7.5% in the model, with the crossings at -2.7% (sib_ldo_trim at code 0 and
ff_high_125_1v7). The second stage ended at 7.2% in the sessions (55.67 mV at ss_125 and code 15),
close to the hand design: C_ff 26 um, tail 12.21 um, pass device 40 by 0.15 um, mirror length
0.5 um. ``signoff run signoff/sib_ldo.toml`` on commit 706f433 met every binding row of both cells
after extraction:

==========================  ==========================  ==========================
Row                         Before (commit 3415ec9)     Round 2 (commit 706f433)
==========================  ==========================  ==========================
phase_margin                53.04 deg, ss_m40 (6.1%)    59.25 deg, ss_m40 (18.5%)
load_step_undershoot        56.36 mV, ss_125 (6.1%)     50.16 mV, ss_125 (16.4%)
quiescent_current           31.50 uA (21.3%)            34.38 uA, ff_m40 (14.1%)
trim_phase_margin           56.27 deg, tt_m40 (12.5%)   62.43 deg, tt_125 (24.9%)
trim_quiescent_current      33.60 uA (16.0%)            36.70 uA, ff_125 (8.3%)
trim_load_step_undershoot   74.84 mV, code 15 (missed)  55.64 mV, ss_125, code 15 (7.3%)
trim_line_step_settling     3.18 us                     3.16 us, ss_125 (36.8%)
trim_vout_low_mc            1.1950 to 1.2108 V          1.1914 to 1.2141 V
sib_ldo least margin        6.1%                        14.1% (quiescent current)
sib_ldo_trim least margin   12.5% (one row missed)      7.3% (load step at code 15)
PSRR at 1 MHz (stretch)     -15.35 dB                   -14.85 dB
Area (stretch)              21278 um2                   21278 um2
sib_ldo_trim area           78324 um2                   29503 um2
==========================  ==========================  ==========================

So two rounds of the three allowed were used. The trim cell's least margin is lower than before,
because the load step at code 15 that had missed is now its least margin, and its supply current
rose by 3.1 uA for the tail current that the load step needed.

doc/montecarlo.rst was run again on this design (``python -m sibrailsizer mc designs/sib_ldo.toml
--samples 40 500 --workers 2`` on commit 9141931, with the design of 706f433), and its "last signoff
run" is the run of 706f433. The shorter mirror (0.5 um for 0.895 um) raised the output's sigma
from 2.48 to 3.28 mV over 40 samples at no load, and signoff's vout_mc still spans only 1.1920 to
1.2137 V against 1.17 to 1.23 V. sib_ldo_trim's trim_vout_low_mc, which the report now gives
beside it, spans 1.1914 to 1.2141 V.
