Session speed attempt 1: the line step's settling time without a loop
=====================================================================

Timing each step of a session on the sized design at tt_27 (0b7d411, the steps sent one at a time to the
line_step process) showed where the line step's time goes:

=======================================  ==========
Step                                     Time (s)
=======================================  ==========
alterparam lines, reset and destroy all  0.04
tran 5n 22u 0 5n (4414 samples)          0.19 to 0.24
the measurement lines                    0.47 to 0.50
=======================================  ==========

Nearly all of the measurement time is the settling search. It is a while loop in ngspice's control language
that walks back from the end of the run, one sample a pass, until it finds the last sample outside the 1% band.
The output of the sized design settles about 2.3 us after the edge, so the loop makes about 3500 passes, and each
pass interprets several lines. The line step runs at both loads, so this loop cost about 1 s of the 2.9 s that
a candidate took at one corner.

Change
------

The sessions send their own measurement lines for line_step and trim_line_step
(sibrailsizer/templates/session/line_step.sp.j2). They mark every sample after the edge that lies outside the
band with one vector comparison, and take the largest time among them with ``vecmax``. That is the same sample
the loop stops at, so the printed figures are the same to the last digit. The analysis, the windows and every
other line are those of the bench. ``benches.measure(name, session=True)`` picks the session's lines where
there are any, and the signoff benches (``benches/*.sp``) are rendered as before.

tests/test_measure.py runs every line-step case through both sets of lines, with two new cases whose late blip
leaves the band by 1.1 mV or stays 0.1 mV inside it, and checks that both print the same figures.

Measurement
-----------

Both runs were ``python -m sibrailsizer bench designs/sib_ldo.toml --workers 1 --first-stage 2`` on core 6
(``taskset -c 6``), from a copy of the named commit. Each runs 20 candidates at tt_27 and ss_125, so 440 analyses
on each side. ``--first-stage 2`` only shortens the first stage's part of the report, which the ratio does not
use.

=======================  =======  ====================  ===============  =========
Run                      Commit   Plain decks, CPU (s)  Sessions, CPU    Ratio
=======================  =======  ====================  ===============  =========
before                   f092631  304.7                 127.5            2.39
after                    22c32e2  289.1                 76.4             3.78
=======================  =======  ====================  ===============  =========

The plain side changed by 5% between the two runs with the same code, which is the spread of timing on this
machine while other jobs run on its other cores. A first run of the same command on 0b7d411, before make bench
compared the figures, gave 328.0 s against 125.2 s (2.62).

Agreement
---------

make bench compares every figure of the 440 session runs with the plain deck's, with the tolerances of
tests/test_session.py (session.TOLERANCES). All 960 figures are within them. The largest difference of
settle_us, dv_mv and ring_mv is below a thousandth of its tolerance, as it was before the change. ``pytest tests/test_session.py tests/test_measure.py`` passes on 22c32e2.

The attempt is adopted.
