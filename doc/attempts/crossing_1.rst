Crossing attempt 1: the crossings counted like corners
======================================================

At the crossing ff_high_125_1v7 (ff transistors with high resistors and capacitors, 125 C and a
1.7 V supply) sib_ldo_trim's load step from 0 to 200 uA undershoots by 60.50 mV at code 0 and
62.11 mV at code 15 after extraction of the design of commit 706f433, against at most 60 mV
(``make crossings``, doc/crossings.rst). sib_ldo meets it there with 56.24 mV. The crossing is not
one of the specification's corners, so signoff does not judge it, and the row is our own
(study:crossing_ff_high_125_1v7).

At 1.7 V the reference follows 2/3 of the supply to 1.133 V, and at code 15 the output sits at
1.417 V, so the pass device has 0.28 V across it. High resistors also cut the string's current,
which is the trim cell's only bleeder, by about a tenth, so the pass device starts the step in
weaker inversion than at ff_125.

What was tried
--------------

The first sizing round of the trim cell's rows (code of commit 8db0be4, doc/sizing_loop.rst) put
both crossings into the first stage's score exactly like corners: the least margin over every
corner and crossing. Its first stage ended with a best candidate (designs/rounds/trim_rows_1.toml
after the second stage) whose figures in the model were:

=============================================  ========  ======
Point                                          Figure    Margin
=============================================  ========  ======
Trim undershoot, ff_high_125_1v7, code 15      59.07 mV  1.5%
Trim supply current, ff_125, code 15, no load  42.07 uA  -5.2%
sib_ldo supply current, ff_m40, no load        41.64 uA  -4.1%
=============================================  ========  ======

The search met the crossing by raising the tail current (tail resistor 7.53 um against 12.21 um
in the design of 706f433), and paid for it with the quiescent current rows of both cells. The
second stage, which runs the seven corners only, brought the supply currents back to -0.6% and
-1.8% and ended at -3.1% on the C_ref settling bound. The design was not built.

Verdict
-------

Not adopted. The crossing can be met in the model only by missing a row of the specification, so
the sizer now ranks the crossings after the specification's rows (doc/sizer.rst), and the second
round's design keeps 7.3% on the trim cell's rows with the crossing missed by 0.5 and 2.1 mV.
