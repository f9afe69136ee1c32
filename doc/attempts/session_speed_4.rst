Session speed attempt 4: transient steps as long as the edges
=============================================================

After attempt 3 the transients are most of a session's time. The load step runs 120 us with steps of at most
10 ns (12020 samples), and the line step 22 us with steps of at most 5 ns (4414 samples). Both benches' edges are
100 ns long, so we tried steps of up to 100 ns in the sessions' transients, with ngspice still placing its own
steps at each corner of the PWL sources.

Change
------

``benches.SESSION_SETTINGS`` gave the sessions' load_step and line_step lines (and those of the trim benches) a
step of 100 ns, in the tran line and in the check that the run reached its end. The signoff benches kept theirs.
The change was committed as 22d9fce, measured, and reverted in 650b881. tests/test_measure.py, which wants the
session's line-step lines to print the bench's figures, fails on 22d9fce.

Measurement
-----------

Both runs were ``python -m sibrailsizer bench designs/sib_ldo.toml --workers 1 --first-stage 2`` on core 6,
from a copy of the named commit, with 20 candidates at tt_27 and ss_125 (440 analyses on each side). The run
before the change is attempt 3's. c7d92c2, the commit between them, changes only the first stage's part of the
report.

=======================  =======  ====================  ===============  =========
Run                      Commit   Plain decks, CPU (s)  Sessions, CPU    Ratio
=======================  =======  ====================  ===============  =========
before                   0a5fe0a  291.6                 60.1             4.85
after                    22d9fce  296.4                 24.4             12.13
=======================  =======  ====================  ===============  =========

Agreement
---------

166 of the 960 figures miss the tolerances of tests/test_session.py. The largest differences, as shares of
each figure's tolerance, were:

==============  =====================  ===================================
Figure          Largest difference     Where
==============  =====================  ===================================
undershoot_mv   12.4 (3.7 mV)          tt_27, candidate 5
overshoot_mv    66.6                   tt_27, candidate 12
settle_us       81.0                   tt_27, candidate 8, no load
ring_mv         0.008 mV against 0     tt_27, candidate 12, 200 uA
==============  =====================  ===================================

dv_mv and every figure of the other benches stayed within them. The attempt is not adopted.

A shorter step does not rescue it. On 05a1db6 we ran the sessions' load step for the first six candidates of
make bench at tt_27 and ss_125 with four steps. Against the figures at 10 ns, the twelve runs moved by:

======  =====================  ====================  =============
Step    undershoot_mv          overshoot_mv          Time (s)
======  =====================  ====================  =============
20 ns   -0.97 to +1.07         -0.53 to +0.21        0.29 to 0.52
50 ns   -2.55 to +2.04         -0.77 to -0.09        0.14 to 0.20
100 ns  -3.72 to +2.69         -1.84 to -0.59        0.10 to 0.11
======  =====================  ====================  =============

Even 20 ns misses the undershoot's 0.3 mV. The settling time is read at the last sample outside the band, so it
moves with the step in any case, by far more than its tolerance of a thousandth. Note that the undershoot also
moves by up to about 1 mV between steps of 10 and 20 ns, which is worth knowing where the load-step row is
binding.
