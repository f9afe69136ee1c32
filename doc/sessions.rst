ngspice sessions
================

The sizer needs every figure of every bench for many candidate designs, and a plain deck reads
the kit's model files again for each analysis. A session reads them once. For each corner it keeps
one ngspice in pipe mode for each bench (dc, lstb, load_step, line_step, noise and psrr), loaded
with the corner's model lines from sibrailsizer/models.py. Each circuit is the bench's harness,
rendered from the same jinja2 template as ``benches/*.sp``, around the parametric schematic
(build/cells/sib_ldo.param.spice). A candidate is run as follows, for each bench and load:

1. For the candidate's first run in a bench's process, one ``alterparam sib_ldo NAME=VALUE`` line for every
   continuous size and ``alterparam iload`` for the load, then ``reset``, which builds the circuit again with the
   new sizes. A later run of the same candidate (and code) only moves the load, with ``alter iload dc=VALUE``,
   which needs no reset.
2. ``destroy all``, so that no figure of an earlier run can be printed again.
3. The bench's measurement lines and a marker line that tells the reader where the answer ends.

Most benches send the same measurement lines as ``benches/*.sp``. lstb and line_step (and their trim benches)
send the sessions' own, from sibrailsizer/templates/session/. Those find the same figures with vector
operations where the benches walk every point in a while loop, which took longer than the analyses. The
session's lstb also moves Tian's probe from voltage to current injection with ``alter`` on the probe sources, in
place of alterparam and a reset, and sets it back before each run. tests/test_measure.py runs every lstb and
line-step case through both sets of lines and wants the same figures from each.

A session remembers the candidate and code of each process's last reset. A failed run, a new process and a sweep
make it forget, so that the next run resets.

The parametric schematic has exactly the instances of cells/sib_ldo.spice. Finger width and
length, stripe length and MIM unit width and length are parameters of the subcircuit, and the
junction areas are expressions of the finger width. Counts (fingers, stripes, units), devices and
resistor widths can't change with alterparam, so a session refuses a candidate whose instances
differ from those it was started with.

Every run folder has a .spiceinit with ``set num_threads=1``. The ngspice on this machine is
built with OpenMP and runs two threads unless told otherwise, and it does not read
OMP_NUM_THREADS.

Why one process for each bench
------------------------------

We first put all six harnesses into one circuit, each around its own instance of the cell, so that
one reset would serve every bench. Every analysis then simulates all six cells. At tt_27 on the
start design the load_step transient took 10.2 s in that circuit against 1.8 s alone, and a reset
1.2 s against 0.23 s, so a candidate cost about three times as much as with plain decks.

Several circuits in one process fail in another way. After ``setcirc`` and ``reset`` on one of
several loaded circuits, ngspice 45 mixes up its list of circuits, and a later ``alterparam``
answers "No internal deck available". So each bench keeps a process of its own. A corner's
session costs six model loads when it starts (about 3 s) and none after that.

Failures
--------

.. list-table::
   :header-rows: 1

   * - What happens
     - Result
   * - ngspice prints an error line (for example a length that no model bin holds)
     - The candidate fails with the corner, bench, load and line. A new session takes the next
       candidate, and the restarts are counted.
   * - A figure is missing, garbled or not finite
     - The candidate fails in the same way, never with a zero.
   * - An ngspice process ends
     - The whole run ends with the corner, the bench and the candidate it was running.
   * - A process does not answer within 100 times the median of its earlier commands (never less
       than 120 s)
     - The process is killed and the whole run ends.

A stall ends the run rather than failing one candidate, because the watchdog needs a clock, and a
clock differs between an 8-core and a 2-core machine. The tests in tests/test_session.py kill a
session's process, stop one with SIGSTOP, feed a candidate with a 10 nm pass device, and parse
garbled, missing and NaN answers.

Agreement with the plain decks and with signoff
-----------------------------------------------

tests/test_session.py runs the start design at ss_125 through a session and through the plain
decks (the bench templates with the same model lines and cells/sib_ldo.spice), every figure of
every bench at both loads. A second case moves every size of a neighbour design through
alterparam and compares dc and lstb with that design's own plain decks.

``make sim`` (doc/corners.rst) agrees with ``signoff sim signoff/sib_ldo.toml BENCH --schematic``
(run for each bench, with ``--at iload=0,200u`` where the bench has a load) at all seven corners.
The largest differences over the 14 points of each figure were:

========================  ===================  ============
Figure                    Largest difference   Where
========================  ===================  ============
dc.vout                   48 uV                ff_m40, 200u
dc.iq_ua                  2.5 nA               ff_m40, 0
lstb.pm_deg               0.043 deg            ff_125, 200u
load_step.undershoot_mv   0.016 mV             ss_125
line_step.dv_mv           0.003 mV             ff_m40, 0
noise.vn_uv               0.014 uV             ss_m40, 0
psrr.psrr_1mhz_db         0.001 dB             ss_m40, 0
========================  ===================  ============

Cost
----

``make bench`` runs the design it is given (designs/sib_ldo.toml in the Makefile) and 19 neighbours, every
continuous size scaled by up to 1.25 either way with a fixed seed, at tt_27 and ss_125. Every bench runs at both
loads, once through one ``ngspice -b`` for each analysis and once through the sessions, and make bench compares
every figure of the two sides with the tolerances of tests/test_session.py (session.TOLERANCES).

The figures below are from ``python -m sibrailsizer bench designs/sib_ldo.toml --workers 1 --first-stage 2`` on
one core, 440 analyses on each side. The ratio is the plain decks' CPU time over the sessions'.

======================================  =======  ===============  ============  =====
Run                                     Commit   Plain decks CPU  Sessions CPU  Ratio
======================================  =======  ===============  ============  =====
before the changes below                f092631  304.7 s          127.5 s       2.39
settling search without a loop          22c32e2  289.1 s          76.4 s        3.78
crossing search without a loop          05a1db6  294.4 s          66.4 s        4.43
fewer resets                            0a5fe0a  291.6 s          60.1 s        4.85
one structure check for each candidate  6b63722  298.8 s          56.0 s        5.34
======================================  =======  ===============  ============  =====

Every figure of these runs was within the tolerances. The plain side moves by up to 10% from run to run with
the same code, because other jobs share the machine. doc/attempts/session_speed_1.rst to session_speed_5.rst give
each change, and attempt 4 (transient steps as long as the 100 ns edges) reached 12.13 but moved 166 figures past
their tolerances, so it was reverted.

The sessions are now 5.34 times cheaper, still short of the tenfold saving that the plan expected. Their 56.0 s
come to 1.4 s for each candidate at one corner, with the start of each corner's session (six reads of the kit,
about 3 s) shared among its candidates. Timed on 05a1db6 at tt_27, the load step's transient takes about 0.46 s (120 us in steps of
at most 10 ns), each line step about 0.18 s, and each reset about 0.04 s, six of which are left for a candidate.
The transients' steps can't grow without moving the load step's figures (attempt 4), so the rest of the saving
would have to come from fewer transients or fewer processes.

For one operating point, which is what the equation model's search asks for, a session takes about 0.25 s
against 0.6 s for a plain deck.
