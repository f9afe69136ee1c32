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
