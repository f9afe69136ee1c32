The sizer
=========

The sizer searches sizes of sib_ldo in two stages. The first stage (sibrailsizer/size.py) runs
scipy's differential evolution on the equation model. The second stage (sibrailsizer/refine.py)
runs Powell's method from the first stage's best candidate, with every bench at both loads in the
ngspice sessions at all seven corners, for a fixed count of evaluations. Both stages add the
parasitic estimate of the last extracted layout (doc/parasitics.rst) when they are given one, as
``make size`` does. The second stage scores a candidate exactly as the first, from the benches'
own figures, and writes the best to designs/sib_ldo.toml. The report of the last run is
doc/sizing.rst.

Search space
------------

designs/bounds.toml gives the bounds of thirteen sizes: the ladder unit's stripe length, the tail
stripe length, the width and length of the pair, the mirror and the pass device, the sides of the
C_c, C_out and C_ref units, and the stripe lengths of R_z and R_b. Counts (stripes, units,
fingers) come from the start design and never change in a search, because a session can't change
them. The ladder keeps nine units with its tap at 6/9, and MIM units stay square. Every value is
snapped to the 5 nm grid, a transistor's width as its finger width.

What a candidate is judged on
-----------------------------

Each candidate gets two operating points at every corner, at no load and at 200 uA, from the
sessions. From them the first stage predicts:

========================  ==========================================================
Row                       Source
========================  ==========================================================
phase_margin              the loop network on the operating point
vout                      the operating point
quiescent_current         the operating point's supply current less the load
load_step_undershoot      the load-step estimate, with the fitted factor
noise                     the session's noise bench at ss_125 and no load only
line_step_change          100 mV times the ladder ratio, because the output follows
                          the reference (66.7 mV; the bench gives 66.1 to 66.8 mV)
========================  ==========================================================

The plan's constraints are judged like rows: VBP - VS and VGSO - VS at least 150 mV at every
corner and load, 2 R_u C_ref of the candidate's own ladder unit at ss_125 at most 0.95 us, and
Iq(ff_m40, 0 uA) + 0.25 I_b(ff_m40) at most 40 uA, with I_b the bleeder current through R_b. The
first stage does not predict vout_mc (mismatch), line_step_settling (the C_ref bound stands in)
or line_step_ringing.

The score
---------

Every figure is turned into a margin. For a row with one limit the margin is the distance to the
limit over the limit's size, so 55 deg against at least 50 deg is 10%, and 54 mV against at most
60 mV is 10%. For a row with both limits it is the distance to the nearer limit over half the
window, so 1.200 V in 1.17 V to 1.23 V is 100% and 1.227 V is 10%. A miss is a negative margin.

The score is the least margin over every predicted row and constraint at every corner and load,
and differential evolution maximises it. Once that least margin reaches 5%, the stretch rows are
run (PSRR at 1 MHz from the session's psrr bench at ff_m40 and no load, area from the
generator's layout), and the score becomes 10 plus the least stretch margin. Every candidate past
the 5% gate therefore ranks above every candidate short of it, and among those past it the
stretch rows decide. The gate keeps a design with a thin binding margin from winning on PSRR,
because extraction can take up to about 2 deg and 2 mV from the estimate. A candidate that fails
in a session scores -1000.

The load-step factor
--------------------

The load-step estimate has one factor, fitted to the session's load_step transient at ss_125 and
ff_125 by least squares on the best candidate of each generation. differential evolution keeps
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
    make size-case     # the pinned short search that tests/test_size.py repeats exactly
    make refine-case   # the pinned short local search that tests/test_size.py repeats exactly

Operating points come from worker processes that each hold the sessions of some corners for the
whole run. The search's result depends on its seed, population, generations and corners, never on
the number of workers or the speed of the machine.
