ngspice sessions
================

The sizer needs every figure of every bench for many candidate designs, and a plain deck reads
the kit's model files again for each analysis. A session reads them once. For each corner it keeps
one ngspice in pipe mode for each bench (dc, lstb, load_step, line_step, noise and psrr), loaded
with the corner's model lines from sibrailsizer/models.py. Each circuit is the bench's harness,
rendered from the same jinja2 template as ``benches/*.sp``, around the parametric schematic
(build/cells/sib_ldo.param.spice). A candidate is run as follows, for each bench and load:

1. One ``alterparam sib_ldo NAME=VALUE`` line for every continuous size, and ``alterparam iload``
   for the load (lstb also sets its probe back to voltage injection).
2. ``reset``, which builds the circuit again with the new sizes.
3. ``destroy all``, so that no figure of an earlier run can be printed again.
4. The bench's own measurement lines, the same text as in ``benches/*.sp``, and a marker line that
   tells the reader where the answer ends.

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

``make bench`` runs the start design and 19 neighbours (every continuous size scaled by up to
1.25 either way, fixed seed) at tt_27 and ss_125, every bench at both loads, through one
``ngspice -b`` for each analysis and through the sessions, on 8 workers:

===========================  ========  =========  ========
Side                         Runs      Wall       CPU
===========================  ========  =========  ========
one ngspice for each run     440       70.1 s     550.5 s
sessions                     8         53.5 s     409.9 s
===========================  ========  =========  ========

The sessions are 1.34 times cheaper in CPU time and 1.31 times in wall time, not the tenfold the
plan expected. Reading the kit costs about 0.45 s here, and the analyses themselves take most of
the time. The load_step and line_step transients take 1.7 to 1.8 s each, and a reset takes about
0.23 s, not 30 ms, because it expands the kit's subcircuit of every one of the 57 instances again.
For one operating point, which is what the equation model's search asks for, a session takes
about 0.25 s against 0.6 s for a plain deck. The shortfall stands as study:session_speed.
