The sizer
=========

The sizer sizes sib_ldo and sib_ldo_trim together, because they share every core size, in two
stages. The first stage (sibrailsizer/size.py) runs scipy's differential evolution on the equation
model. The second stage (sibrailsizer/refine.py) runs Powell's method from the first stage's best
candidate, with every bench of both cells in the ngspice sessions at all seven corners, for a fixed
count of evaluations. Both stages add each cell's parasitic estimate of the last extracted layout
(doc/parasitics.rst) when they are given one, as ``make size`` does. The second stage scores a
candidate exactly as the first, from the benches' own figures, and writes the best to
designs/sib_ldo.toml. The report of the last run is doc/sizing.rst.

Search space
------------

designs/bounds.toml gives the bounds of seventeen sizes: the ladder unit's stripe length, the tail
stripe length, the width and length of the pair, the mirror and the pass device, the sides of the
C_c, C_out and C_ref units, the stripe lengths of R_z and R_b, and for the trim DAC the string's
total R_S, the switches' width and length and the side of C_ff. The string's segment and bottom
lengths follow from R_S (doc/sib_ldo_trim.rst). Counts (stripes, units, fingers) and devices come
from the start design and never change in a search, because a session can't change them. So the
switch device stays pfet_01v8_lvt, which doc/sib_ldo_trim.rst chooses from the on-resistances over
the corners. The ladder keeps nine units with its tap at 6/9, and MIM units stay square. Every
length is snapped to the 5 nm grid, a transistor's width as its finger width, and R_S to whole ohms.

The last search before the trim DAC stopped at the ladder unit's bound (39.99 of 40 um) and near
C_out's (29.55 of 30 um). The ladder unit's bound is now 60 um, and the C_ref settling bound still
holds it for each candidate. C_out's can't move: Magic's generator draws MIM units of at most 30 um
a side, which is also every other capacitor's bound now. The way to more C_out for the same area is
to stack cap_mim_m3_2 over each unit (``stacked = true`` in [c_out], doc/layout.rst). Stacked at the
sized side, the model's least phase margin falls from 55.3 deg (ff_125, no load) to 42.5 deg
(tt_m40, 200 uA) and the undershoot at ss_125 rises from 57.7 to 61.9 mV (two one-generation runs
of the first stage from the sized design with its estimates), so the design does not ask for more
C_out and stays unstacked. The pass device's length stopped at 0.155 um against 0.15 um, which is the shortest
pfet_01v8 the kit models, so that bound can't move either.

What a candidate is judged on
-----------------------------

Each candidate gets, at every corner and after one reset of each cell, one dc sweep of sib_ldo over
the load and one of sib_ldo_trim over the load and the code input, which all four code inputs
share, so that the sweep gives codes 0 and 15. The swept device parameters are saved by name in
the session's deck and written to a raw file, which is far quicker than printing them. The
sessions' netlists merge identical fingers into one kit instance with m set to their count, which
gives the same operating point and takes a reset less than half as long (tests/test_session.py,
tests/test_trim.py). From the operating points the first stage predicts:

======================  ==========================================================
Row                     Source
======================  ==========================================================
phase_margin            the loop network on the operating point
vout                    the operating point
quiescent_current       the operating point's supply current less the load
load_step_undershoot    the load-step estimate, with the fitted factor
noise                   the session's noise bench at ss_125 and no load only
line_step_change        100 mV times the ladder ratio, because the output follows
                        the reference (66.7 mV; the bench gives 66.1 to 66.8 mV)
trim_phase_margin       sib_ldo_trim's loop network, broken at SENSE, at codes 0
                        and 15 and both loads
trim_vout_low and       sib_ldo_trim's operating point at code 0 and at code 15
trim_vout_high
trim_quiescent_current  its supply current less the load, at both codes
trim_noise              the session's trim_noise bench at ss_125, code 15 and no
                        load only
trim_load_step\_        sib_ldo_trim's load-step estimate at codes 0 and 15, each
undershoot              code with its own fitted factor
trim_line_step_change   the same figure as line_step_change, because at code 0
                        the output is the reference itself
======================  ==========================================================

sib_ldo_trim's loop network is sib_ldo's without R_b, with the string from the kit's formula at the
corner, every switch of the tree with its conductance and capacitances from the operating point,
C_ff, and the gate of the pair's LPI device. It agrees with the trim_lstb bench within 1 deg at all
28 points of the seven corners, both codes and both loads (tests/test_trim.py, and the table in
doc/sizing.rst). Its noise model takes sib_ldo's noise and the thermal noise of the resistance seen
at LPI, the string's Thevenin resistance at the tap and the switches that are on, both divided by
the tap's fraction. It agrees with trim_noise at ss_125 and code 15 within 1%. The first stage
takes the bench's figure.

sib_ldo_trim's load-step estimate runs sib_ldo's load-step model on the trim cell's loop network,
closed with SENSE on VDD_1V2, so that the string loads the output in place of R_b and the pair's
feedback gate sits on LPI behind the tree and C_ff. The pass device's curve and the pair's tail
limit are taken from the two operating points of the same code. With the code of commit 8db0be4,
on the design of commit 0c8cefb and its trim estimate, the bench's undershoot was 0.96 to 1.02
times the model's dip at factor 1 at ss_125, ff_125 and tt_27 at both codes, and 0.93 to 0.97
times it on a design with 1.35 times the tail current, a C_ff of 26 um and a 40 um pass device.
tests/test_trim_estimate.py fits each code's factor at ss_125 on both designs and checks it at
ff_125 within 10%.

The two crossings of the corners (ss with low passives at -40 C, and ff with high passives at
125 C and 1.7 V, doc/crossings.rst) are points of the first stage with ``--crossings``, which
``make size`` passes. There a candidate gets both cells' operating points, and only the load-step
rows of both cells (at both codes for sib_ldo_trim) and the headroom constraints are judged, with
the same margins as at a corner. The crossings' other figures have their own reference for the
output voltage and are left to ``make crossings``. The second stage runs the benches at the seven
corners only.

The crossings are not the specification's corners, so they rank after its rows (see the score
below). In the first sizing round with the crossings counted like corners (code of commit 8db0be4),
the first stage's best candidate was predicted at 59.1 mV (1.5%) of sib_ldo_trim's undershoot at
ff_high_125_1v7 and code 15, paid for with 41.6 uA of quiescent current at ff_m40 against at most
40 uA, because more tail current was the cheapest way to speed
up the loop at 1.7 V, where the pass device has 0.28 V across it.

The plan's constraints are judged like rows: VBP - VS and VGSO - VS at least 150 mV at every
corner and load of sib_ldo and at code 15 of sib_ldo_trim, where the pass device has 0.3 V across
it, and 2 R_u C_ref of the candidate's own ladder unit at ss_125 at most 0.95 us. The trim budget
that stood in for sib_ldo_trim, Iq(ff_m40, 0 uA) + 0.25 I_b(ff_m40), has given way to the trim
rows themselves. The first stage does not predict vout_mc (mismatch), line_step_settling (the
C_ref bound stands in), line_step_ringing or the trim stretch rows.

The score
---------

Every figure is turned into a margin. For a row with one limit the margin is the distance to the
limit over the limit's size, so 55 deg against at least 50 deg is 10%, and 54 mV against at most
60 mV is 10%. For a row with both limits it is the distance to the nearer limit over half the
window, so 1.200 V in 1.17 V to 1.23 V is 100% and 1.227 V is 10%. A miss is a negative margin.

The score is the least margin over every predicted row and constraint at every corner and load,
and differential evolution maximises it. Once that least margin reaches 7%, the stretch rows are
run (PSRR at 1 MHz from the session's psrr bench at ff_m40 and no load, area from the
generator's layout), and the score becomes 10 plus the least stretch margin. With the crossings in
the search, a candidate past the gate scores 10 plus its least crossing margin while that is under
7%, and 20 plus the least stretch margin once it reaches 7% too. Every candidate past
the gate therefore ranks above every candidate short of it, and among those past it the
stretch rows decide. The gate keeps a design with a thin binding margin from winning on PSRR,
because extraction takes some margin from the estimate. The plan asks at least 5% after
extraction, and with the series resistances in the estimate extraction still added about 0.8 mV
(1.3%) of undershoot in the first two rounds of the joint sizing (doc/sizing_loop.rst), so the gate
is 7%. A candidate that fails in a session scores -1000.

The load-step factor
--------------------

The load-step estimate has one factor, fitted to the session's load_step transient at ss_125 and
ff_125 by least squares on the best candidate of each generation. sib_ldo_trim's estimate has one
factor for each code, fitted to trim_load_step at ss_125 on the same candidate. differential evolution keeps
each member's score and never recomputes it, so a score made under an older factor can't be
compared with a new one. We therefore run differential evolution one generation at a time, each
run starting from the last population with the factor fixed. The first step of every run scores
the whole population again under the new factor (operating points are cached, so this costs no
simulation), and the candidates handed on are chosen from the rescored population.
tests/test_size.py (test_handed_on_follows_the_rescored_figures) sets up two candidates whose order
flips with the refit and checks that the handed-on list follows it.

Running
-------

    make size          # both stages at all seven corners, doc/sizing.rst and designs/sib_ldo.toml
    make bench         # the sessions against plain decks, and the first stage's cost for each candidate
    make size-case     # the pinned short search that tests/test_size.py repeats exactly
    make refine-case   # the pinned short local search that tests/test_size.py repeats exactly

Operating points come from worker processes that each hold the sessions of some corners for the
whole run. The search's result depends on its seed, population, generations and corners, never on
the number of workers or the speed of the machine.

The first stage's cost
----------------------

``make bench`` measures the first stage's CPU time for one candidate at all seven corners, the
first candidate left out because it starts the sessions, on one core for each side. Before the
sweeps it evaluated sib_ldo alone with an op at each load on every finger. After, it evaluates both
cells with one sweep each, the merged fingers, the trim loop at both codes and both noise runs. On
the sized design, with 5 counted candidates, that took 12.31 s before and 10.07 s after, a ratio of
0.82 (``make bench``), so both cells together cost less than sib_ldo alone did.
