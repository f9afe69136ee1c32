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
