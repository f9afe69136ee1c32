Session speed attempt 5: one check of each candidate
====================================================

A session refuses a candidate whose counts, devices or resistor widths differ from its own, because alterparam
can't change them. It built the candidate's structure (every instance with its device and nets, which for the
trim DAC reads kit parameter files) before each of the 11 bench runs, and once more for the whole candidate.
Timed on 0a5fe0a, one structure took about 8 ms on the sized design, so the checks cost about 0.1 s of the 1.5 s
that a candidate took at one corner. Under cProfile, the sessions' own Python process used 0.16 s of CPU for each
candidate at tt_27.

Change
------

A session keeps the last candidate that passed the check (the design it started with, at first) and builds the
structure again only for a candidate that differs from it. The designs are frozen dataclasses, so comparing two
takes about a microsecond. tests/test_session.py checks that a good candidate is built once for all its runs and
that a candidate with more pass-device fingers is still refused after it.

Measurement
-----------

Both runs were ``python -m sibrailsizer bench designs/sib_ldo.toml --workers 1 --first-stage 2`` on core 6,
from a copy of the named commit, with 20 candidates at tt_27 and ss_125 (440 analyses on each side). The run
before the change is attempt 3's. The commits between them change only the first stage's part of the report and
the documents, and attempt 4 was reverted before this one.

=======================  =======  ====================  ===============  =========
Run                      Commit   Plain decks, CPU (s)  Sessions, CPU    Ratio
=======================  =======  ====================  ===============  =========
before                   0a5fe0a  291.6                 60.1             4.85
after                    6b63722  298.8                 56.0             5.34
=======================  =======  ====================  ===============  =========

Agreement
---------

The change sends the same commands to ngspice. All 960 figures that make bench compared are within the
tolerances of tests/test_session.py, with the same largest shares as attempt 3. ``pytest tests/test_session.py``
passes on 6b63722.

The attempt is adopted.
