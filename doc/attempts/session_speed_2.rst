Session speed attempt 2: the loop's crossings without a loop
============================================================

After attempt 1 the lstb bench was the next measurement that walks its points in a while loop. Timed on 0b7d411
on the sized design at tt_27, the two ac sweeps with the reset between them took about 0.06 s and the loop over
the 361 points about 0.14 s, at each of the two loads.

Change
------

The sessions send their own measurement lines for lstb and trim_lstb
(sibrailsizer/templates/session/lstb.sp.j2). The sweeps, the loop gain and the printed figures are those of the
bench. The search works on the 360 steps between neighbouring points at once:

* Every step whose loop gain crosses 0 dB is marked, and its share of the step and its phase margin are worked
  out for all steps with the same expressions as the bench. Steps that do not cross divide by 1 in place of the
  gain difference, so that none divides by zero.
* pm_deg is the least margin over the marked steps, and ugf_hz the crossing of the last marked step.
* gm_db is read at the first step where the phase falls through -180 degrees.

Each figure is found with the same floating-point operations on the same values as in the loop, so the printed
figures are the same to the last digit. tests/test_measure.py runs every lstb case through both sets of lines.
The cases hold two margins either side of 50 degrees, three crossings with the least first or last, a gain
margin, positive feedback, a loop below 0 dB and a misnamed probe, and each set of lines must print the same
figures for them.

Measurement
-----------

Both runs were ``python -m sibrailsizer bench designs/sib_ldo.toml --workers 1 --first-stage 2`` on core 6,
from a copy of the named commit, with 20 candidates at tt_27 and ss_125 (440 analyses on each side). The run
before the change is attempt 1's.

=======================  =======  ====================  ===============  =========
Run                      Commit   Plain decks, CPU (s)  Sessions, CPU    Ratio
=======================  =======  ====================  ===============  =========
before                   22c32e2  289.1                 76.4             3.78
after                    05a1db6  294.4                 66.4             4.43
=======================  =======  ====================  ===============  =========

Agreement
---------

All 960 figures that make bench compared are within the tolerances of tests/test_session.py, and the largest
difference of each figure is the same share of its tolerance as before the change (0.010 for ugf_hz, 0.001 for
pm_deg). ``pytest tests/test_session.py tests/test_measure.py`` passes on 05a1db6.

The attempt is adopted.
