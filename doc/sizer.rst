The sizer
=========

The sizer is not built yet. It searches the equation model with scipy's differential evolution,
then refines the best candidates in ngspice sessions at all seven corners.

The equation model estimates the load-step undershoot with one calibration factor, refitted
against a session transient at ss_125 and ff_125. differential evolution keeps each member's score
and never recomputes it, so a score made under an older factor can't be compared with a new one.
The factor therefore stays fixed within each differential evolution run. After every refit the
whole population is rescored with the new factor before any further comparison, and the
candidates sent to the sessions are chosen from the rescored population. A short fixed-seed case
will refit the factor between two generations and check that the chosen candidates follow the
rescored figures.
