Session speed attempt 3: fewer resets
=====================================

After attempt 2 a candidate took about 1.5 s at one corner. Timed on 05a1db6 on the sized design at tt_27, with
the steps sent one at a time to each bench's process:

=========================================  =====  ============  ==========
Step                                       Runs   Each (s)      Total (s)
=========================================  =====  ============  ==========
alterparam lines, reset and destroy all    11     0.040-0.049   0.46
load_step transient and measurement        1      0.46          0.46
line_step transient and measurement        2      0.18-0.19     0.37
lstb, both sweeps and the reset between    2      0.07-0.09     0.16
dc, noise and psrr                         6      0.007-0.011   0.06
=========================================  =====  ============  ==========

A reset expands every kit subcircuit again, so the resets cost as much as the load step. Most of them do not
change the circuit. The second load of each bench runs the same candidate as the first, and only the value of
one dc current source differs. The lstb bench resets between its two sweeps only to move its probe from voltage
to current injection.

Change
------

A session remembers, for each bench's process, the candidate and code of its last reset. When the next run has
the same candidate and code, it sends ``alter iload dc=VALUE`` in place of the alterparam lines and the reset.
alter changes the source in the circuit as it stands, and the next reset reads the deck again, which drops the
change. The session's lstb lines set the probe with ``alter vprobe acmag`` and ``alter iprobe acmag``, so the
bench needs no reset between its sweeps. They set the probe back to voltage injection first, because a run
without a reset finds it as the last run left it. load_step moves its own load and is never altered.

A failed run, a new process and a sweep each make the session forget the candidate of that circuit, so the next
run resets. The first stage's "before" line of make bench makes its session forget the candidate between the two
loads, so that it still resets for each operating point as that stage did.

Of the 13 resets of a candidate at one corner, 6 are left, one for the first run of each bench.
Without a reset each analysis starts its operating point from the last solution, so a figure can move within
ngspice's tolerances.

tests/test_session.py checks the commands that a session sends: no reset for the second load and the same dc
figures as a session that reset, a reset after a failed run, and a reset after a sweep.

Measurement
-----------

Both runs were ``python -m sibrailsizer bench designs/sib_ldo.toml --workers 1 --first-stage 2`` on core 6,
from a copy of the named commit, with 20 candidates at tt_27 and ss_125 (440 analyses on each side). The run
before the change is attempt 2's.

=======================  =======  ====================  ===============  =========
Run                      Commit   Plain decks, CPU (s)  Sessions, CPU    Ratio
=======================  =======  ====================  ===============  =========
before                   05a1db6  294.4                 66.4             4.43
after                    0a5fe0a  291.6                 60.1             4.85
=======================  =======  ====================  ===============  =========

The sessions saved 6.3 s, about half of what the resets' timing above promised. The rest of the time is not
traced.

Agreement
---------

All 960 figures that make bench compared are within the tolerances of tests/test_session.py. The largest
difference of ugf_hz grew from 0.010 to 0.013 of its tolerance, and that of every other figure is the same
share as before. ``pytest tests/test_session.py tests/test_measure.py`` passes on 0a5fe0a.

The attempt is adopted.
