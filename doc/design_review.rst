Design review findings
======================

The plan of sib_ldo was reviewed once before design work began, and the review found eight
failing cases (the design review of the sib_ldo plan). A second round on the sizer's sections
found six more, a third, on sib_ldo_trim, the joint sizing and the views, found four, and a
fourth, on the closing of release 3, sib_bgr and sib_ldo_bgr, found five and restored five trim
rows. These tables are the project's own record of them: what fails, how badly, what the plan
changed, and which test or run now covers the change. A finding that nothing covers yet says
so, and its open row stands in signoff/pending.

Figures of the present design come from one run, ``signoff run signoff/sib_ldo.toml`` on commit a68d1c4, on the sized design (designs/sib_ldo.toml).
It ended in SIGNOFF OPEN because the four trim rows without benches are open (see the fourth
round), and every other check passed. A figure of an earlier design says which design it came
from.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - The 0 to 200 uA load step at ss_125 undershoots by 89 mV for point A against 60 mV. The
       undershoot is slew-limited, and the tail was tied to the ladder so no size could raise it.
     - high
     - The tail resistor is sized on its own and the sizer carries a calibrated load-step
       estimate. The start design (point C) takes about 16 uA of tail current.
     - load_step in signoff at all seven corners on the extracted layout. The start design gave
       62.3 mV at ss_125, over the limit. The sized design gives 56.36 mV there in the run on
       a68d1c4, and the row is met. The equation model's undershoot estimate, fitted at ss_125, is checked against
       the load_step bench at tt_125 within 5% and on two other designs at ss_125 and ff_125
       within 10% in tests/test_equations.py. The sizer refits it after every generation
       (tests/test_size.py checks the short search's best candidate within 10% at ss_125).
   * - 2
     - The sheet-resistance budget gave 42.1 uA of supply current at ff_m40 where the kit's model
       gives 36.2 uA, because it left out the heads and the effective width and length.
     - medium
     - Every resistance comes from the kit's res_high_po formula at the corner's sheet resistance
       and temperature, read from the kit's parameter files (sibrailsizer/kit.py).
     - tests/test_kit.py compares the ladder unit, tail, R_z and R_b and the divider, tail and
       bleeder currents with ngspice operating points at tt_27 within 5%, with a case just past 5%
       that must fail, and tests/test_equations.py does the same for the equation model's divider
       and tail currents. signoff's quiescent_current row measured 35.06 uA at ff_m40 on the
       extracted start design, and measures 31.50 uA there (no load) on the sized design in the
       run on a68d1c4.
   * - 3
     - sib_ldo_trim at code 15 with the DAC string as bleeder draws 39.3 uA at ff_m40, so a
       bleeder over 12 uA passes sib_ldo and fails the trim row.
     - medium
     - The sizer holds Iq(ff_m40, 0 uA) + 0.25 I_b(ff_m40) at most 40 uA, judged like a row.
     - tests/test_size.py (test_trim_budget) keeps a candidate 0.01 uA inside the budget and
       rejects one 0.01 uA past it, both meeting every sib_ldo row. trim_quiescent_current in
       signoff on the extracted sib_ldo_trim gives 33.60 uA at worst (ff_125, code 15, no load)
       in the run on a68d1c4, against 40 uA.
   * - 4
     - More C_ref slows line-step settling past 5 us at ss_125 and makes PSRR at 1 MHz worse, so
       an objective that counted the stretch row would push C_ref past the settling bound.
     - medium
     - C_ref is bounded by settling at the slow corners (about 22 pF drawn), and stretch rows rank
       designs only after every binding row passes.
     - line_step_settling in signoff at all seven corners on the extracted layout, at most
       3.15 us (ss_125, 200 uA) in the run on a68d1c4, against 5 us, with the settling
       measurement proved in tests/test_measure.py.
       tests/test_size.py (test_binding_miss_ranks_below_a_pass) ranks a candidate with a
       better PSRR but one binding row just missed below one that passes, in both orders. The
       sizer's C_ref bound is finding 13's.
   * - 5
     - A session that loads the library's ss section simulates nominal passives, so the no-load
       output pole is 21% off between the sizer and sign-off at ss_125.
     - medium
     - Sessions build each corner's model lines with the high or low passive files, as the
       corners ask (sibrailsizer/models.py).
     - tests/test_models.py builds the ss_125 model lines with the high passive files and checks
       R_b and C_out there against the kit's parameter files within 1%.
       tests/test_session.py (test_session_agrees_with_plain_deck_at_ss_125) runs the start design
       at ss_125 through a session and through the plain decks, every figure of every bench at both
       loads, within 0.5 deg, 0.3 mV, 0.1%, 1% of noise and 0.5 dB.
   * - 6
     - The generator wrote into the committed cells/ and lef/, so the rebuilt check compared a
       file with itself.
     - medium
     - The generator writes to build/ only. ``make views`` refreshes cells/ and lef/.
     - signoff's rebuilt check in CI compares cells/ and lef/ with build/. The sizer writes its
       result to build/size unless told where, and the short sizer cases in tests/test_size.py
       write only to their own temporary folders.
   * - 7
     - The design type could not hold the notes' original design (no C_gate, and the Miller and
       bleeder parts were mandatory).
     - medium
     - The design type has C_gate, and C_gate, C_c, R_z, C_out and R_b are optional.
     - tests/test_design.py loads a design without the optional parts. tests/test_equations.py
       renders designs/original.toml with the notes' topology and predicts a phase margin under
       50 deg at 1 and 200 uA (-11.2 and -3.2 deg at tt_27, doc/predict_original.txt). At no load
       nothing draws current from the original's output, so it leaves regulation.
   * - 8
     - At the crossing of ff with high passives, 125 C and 1.7 V, the output is 1.137 V by
       design, a vout miss no sizing can fix, while the real miss there (101 mV of undershoot)
       was never run.
     - medium
     - At 1.7 V the output is judged against 2/3 of the supply within 30 mV, and dc, lstb and
       load_step run at both crossings.
     - ``make crossings`` runs dc, lstb and load_step at both crossings on the extracted layout
       (doc/crossings.rst), with the 2/3 rule tested in tests/test_crossings.py. The output at
       1.7 V is 1.136 V on the sized design, within the rule. The undershoot there is 63.73 mV
       (67.6 mV on the start design), over 60 mV, and stands as study:crossing_ff_high_125_1v7.
       doc/crossings.rst holds the figures of the last ``make crossings`` on the sized design.

Second round: sessions, parasitic estimate, search and Monte Carlo
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 9
     - The extraction puts 78 fF between VGSO and VMIL. Lumped to VSS on both nets, it takes the
       extracted start design from 51.5 to 29.3 deg at tt_m40 and 200 uA and from 61.5 to 72.0 mV
       of undershoot at ss_125, so an estimate built that way steers the sizer away from the
       layout on every round.
     - high
     - The estimate keeps capacitance over 5 fF between two named nets as a capacitor between
       them, and lumps only the rest to VSS.
     - tests/test_parasitics.py sums a short hand-written extraction (a coupling kept, one under
       5 fF lumped, a missing net and a garbled value failing), and runs the sized design through a
       session with the committed estimate against signoff's extracted figures:
       test_estimate_undershoot_against_extraction (55.72 against 56.36 mV on the sized design,
       within 2 mV) and test_estimate_phase_margin_against_extraction (53.56 against 53.25 deg at
       tt_m40 and 200 uA). The extracted figures are those of the run on a68d1c4, and the
       estimated ones were printed by the tests' session on the same commit. The second test passes since the estimate carries the series resistances of the pass
       device and of C_out's plates (doc/parasitics.rst).
   * - 10
     - Two passing candidates, one with 10% least margin and -11 dB of PSRR at 1 MHz, one with 1%
       and -12 dB: ranking by the stretch row picks the second, and its margin is gone after
       extraction. A smaller C_c buys PSRR with phase margin, so the drift is systematic.
     - high
     - Stretch rows rank only among designs whose least binding margin is at least 5%.
     - tests/test_size.py (test_stretch_ranks_only_past_the_gate): the candidate with 10% least
       margin and -11 dB ranks above the one with 1% and -12 dB, in both orders. The margins are
       sibrailsizer/spec.py's, tested in tests/test_spec.py.
   * - 11
     - The estimate is taken from one layout, and a later redraw of the pair and mirror adds
       about 10 fF on VGSO, about 2 deg, while nothing flags the stale file.
     - medium
     - After signoff has extracted the just-built layout, CI checks the committed estimate
       against it (10% or 5 fF) and fails when it is stale.
     - ``make parasitics-check`` in .ci/run after signoff run. tests/test_parasitics.py
       (test_check_tolerances) puts values just inside and just past 10% and 5 fF, and a missing
       extraction fails.
   * - 12
     - A session stuck in a long transient hangs CI without a clock, while a watchdog tuned on 8
       cores fires only on 2 and changes which member differential evolution keeps.
     - medium
     - A candidate fails only for an error line or a missing figure. A session that dies or
       stops answering ends the whole run. The watchdog allows 100 times the median command of
       that process, and never less than 120 s.
     - tests/test_session.py: test_killed_session_ends_the_run, test_stalled_session_ends_the_run
       (the process is stopped with SIGSTOP), test_error_line_fails_one_candidate_and_a_new_session_goes_on
       and test_bad_answer_fails_the_candidate. tests/test_size.py
       (test_short_search_repeats_its_committed_result) runs two generations of six candidates at
       ss_125 and ff_125 on two workers and must repeat tests/cases/size_short.toml exactly.
   * - 13
     - The C_ref settling bound of 22 pF was worked out for the notes' 16 kOhm unit. With the
       start design's 42.6 kOhm unit the bound is about 9 pF, so most of the allowed range fails
       the settling row.
     - medium
     - The bound is computed for each candidate from its own ladder unit at ss_125 with high
       passives (2 R_u C_ref at most about 0.95 us).
     - tests/test_size.py (test_settling_bound) puts C_ref 0.05 um inside and past the bound at
       ladder units of 20.4 and 35 um, and checks that the bound shrinks for the longer unit.
   * - 14
     - A Monte Carlo split over the ladder and the pair alone leaves out the mirror, which the
       kit's coefficients make the largest term (about 1.95 mV sigma against 1.67 mV for the ladder
       and 1.2 mV for the pair), so the split explains about a quarter of the variance.
     - low
     - The split runs the ladder, the pair and the mirror each alone, and the hand figure has all
       three.
     - ``make mc`` and ``make mc500`` (doc/montecarlo.rst) run the ladder, the pair and the mirror
       each alone on the sized design at tt_27 with the kit's own draws of the same seeds: 0.915,
       1.422 and 1.966 mV sigma over 40 seeds and 0.921, 1.428 and 1.994 mV over 500, each within
       30% of its hand figure (0.924, 1.536 and 1.928 mV), in the last ``make mc500`` that
       doc/montecarlo.rst records. tests/test_mismatch.py checks each group's gain against its
       hand figure within 3%.

Third round: sib_ldo_trim, both cells sized together, views and datasheet
-------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 15
     - Code 0 at ss_m40 and 200 uA. A pfet_01v8 switch of 2 um by 0.15 um has 8.9 kOhm there,
       and 68 kOhm at 0.35 um. Four switches of 4 um by 0.15 um and 60 fF more at LPI, around the
       extracted core with R_b removed, give 52.9 deg where sib_ldo has 67.5 deg, because at code 0
       the loop crosses near 30 MHz with its full gain.
     - high
     - The switches are pfet_01v8_lvt, whose resistance hardly moves over the corners, and C_ff
       from SENSE to LPI bypasses the string and the tree. The sizer sets the switches' width and
       length and C_ff's side with the core (3.32 um by 0.545 um, 3.0 to 5.0 kOhm a switch, and
       0.135 pF in the sized design, doc/sib_ldo_trim.rst).
     - trim_phase_margin in signoff at both codes, both loads and seven corners after extraction:
       58.84 deg at code 0, ss_m40 and 200 uA, and 56.27 deg at worst (tt_m40, 200 uA, code 0), in
       the run on a68d1c4 (doc/sib_ldo_trim.rst). The sizer's loop network of
       sib_ldo_trim, broken at SENSE, agrees with trim_lstb within 1 deg at all 28 points of the
       seven corners, both codes and both loads (tests/test_trim.py,
       test_trim_loop_network_against_trim_lstb_at_28_points, and the table in doc/sizing.rst), and
       the sizer judges trim_phase_margin at both codes.
   * - 16
     - LPI sits behind about 30 kOhm of string and switches at code 15, so every 10 fF of
       wiring there costs about 3 deg near 33 MHz, and an estimate without the trim cell's nets
       reads its margin high.
     - medium
     - The estimate and its CI check gain LPI, SENSE, the taps and the tree's inner nodes.
     - designs/sib_ldo_trim.parasitics.toml holds those nets, summed from signoff's extraction,
       and ``make parasitics-check`` in CI fails when it is stale against the layout just
       extracted (tests/test_parasitics.py checks that the trim estimate keeps its own nets and that
       an extraction without them fails). On the first layout LPI had 58.3 fF of wiring capacitance,
       and trim_phase_margin kept 53.21 deg at worst after extraction. On the sized design it has
       40.0 fF (doc/layout.rst), and trim_phase_margin keeps 56.27 deg at worst in the run on
       a68d1c4. The sizer's sessions and loop
       network of sib_ldo_trim carry this estimate, series resistances included (doc/sizer.rst,
       doc/sizing_loop.rst).
   * - 17
     - The Verilog-A check compared ugf_hz and the trim output at every code with signoff's
       spec/values.csv, which holds only the specification's rows, so those figures had no
       transistor side. A model fitted to the figures it is checked against passes by
       construction.
     - medium
     - trim_linearity prints the output at every code. Figures with no row are read from the
       logs of signoff's runs, a figure missing on either side fails, and the model is compared
       on figures its fit did not use.
     - trim_linearity prints vout_code0 to vout_code15 (tests/test_measure.py,
       test_trim_linearity_code_lines_pick_each_code). ``make va`` in CI reads ugf_hz and every
       code's output from the run.log of signoff's own run, and the rest from spec/values.csv, and
       fails on a figure missing on either side (tests/test_va.py). The fit reads operating points,
       held-amplifier sweeps and loop gains, never the output voltage or the supply current, and
       the 53 compared figures at tt_27 are all within tolerance in ``make va`` on the run on
       a68d1c4 (doc/views.rst, and doc/va.rst, which holds the same table from an earlier run of
       the same layouts).
   * - 18
     - Fourteen equal steps s and one of 1.51 s give an end-point LSB of 1.034 s and a DNL of
       0.46 LSB, inside 0.5, so a case meant to fall just past the limit would pass.
     - medium
     - The linearity cases are written in end-point terms.
     - tests/test_measure.py (test_trim_linearity_dnl): one step of 1.544 s reads 0.490 LSB and
       passes, one of 1.567 s reads 0.510 LSB and fails, a wide and a narrow step in both orders
       read the larger absolute DNL, codes 5 and 6 exchanged read not monotonic, and a sweep one code
       short prints nothing.

Fourth round: closing release 3, sib_bgr and sib_ldo_bgr
--------------------------------------------------------

The fourth round read the plan's sections on the closing of release 3 and the later work, a
current-mode bandgap of the kit's pnp_05v5 devices (sib_bgr) and the regulator built on it
(sib_ldo_bgr), with the draft rows of their specification. The rows were changed before they
were locked in signoff/sib_ldo_bgr.limits.toml. Neither cell is built yet, so every finding of
this round stands under the pending rows ``sib_ldo_bgr:*``, brief:later:reference and
brief:later:regulator until its test or run exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that will cover it
   * - 19
     - The reference's noise counted only the amplifier. With every source (R1, the pnp shot
       noise, R2A and R2B, R3, the amplifier and the three current sources) the density at
       VREF_RAW is about 700 nV per root hertz, so the planned 10 kHz filter leaves about
       85 uVrms, and the regulator carries about 98 uVrms against 80. The planned filter also
       needed 20 pF, about ten times sib_ldo's C_ref.
     - high
     - Every source is budgeted. The filter's corner moves near 2.5 kHz with R_F a res_xhigh_po
       resistor of about 3 MOhm and a MOS capacitor of about 20 pF, and the start-up limit
       follows its time constant (500 us).
     - ``make sim-bgr`` with a .noise run on sib_bgr alone before layout, and ref_noise in
       signoff on the extracted sib_ldo_bgr. Neither exists yet (``sib_ldo_bgr:*``).
   * - 20
     - A start-up row judged against the waveform's own final value passes a dead regulator. With
       VREF at 0 V the output settles at 0 V, and an ideal 200 uA sink drives a dead output to
       about -14.5 V, which also settles. sib_ldo's start-up bench looks 100 us ahead and can't
       judge a 200 us limit.
     - high
     - Both start-up rows judge absolute bands (1.18 to 1.22 V for VREF, 1.17 to 1.23 V for the
       output), the load is a resistor, and the window runs to 1.5 ms. sib_ldo_bgr gains a fault
       with the reference's start-up disabled.
     - bgr_startup and ref_startup in signoff, the start-up faults of both cells, and hand cases
       with a waveform that never enters its band. None exists yet (``sib_ldo_bgr:*``).
   * - 21
     - The offset budget used pfet_01v8 coefficients for lvt devices (10.89 against 5.856 mV um
       for PMOS, 5.456 against 3.356 mV um for NMOS). A 1% error in the source into VB moves VREF
       by 18.5 mV, so with 400 um2 devices the reference reaches 14.7 mV sigma and the regulator
       about 46 mV at 3 sigma against 30 mV.
     - high
     - The sources stay pfet_01v8 at about 2000 um2 each, the amplifier pair is nfet_01v8_lvt at
       about 850 um2 per device, Q1 has two units against sixteen, and the budget uses the kit's
       lvt coefficients and the solved weights (about 5.6 mV sigma for the reference).
     - ref_vout_mc in signoff, and the Monte Carlo split of sib_ldo_bgr into the reference's
       groups and the core against hand figures from the same coefficients. Neither exists yet
       (``sib_ldo_bgr:*``).
   * - 22
     - With an ideal 1.2 V reference and an lvt mirror, the sized core at ss_m40 and 200 uA keeps
       292 mV of VGSO - VS at 1.8 V but 106 mV at 1.62 V, below the 150 mV constraint. With the
       pfet_01v8 mirror the output at 1.62 V rises to 1.267 to 1.332 V at -40 C.
     - medium
     - The supply range of both cells is 1.7 to 1.9 V, where VGSO - VS is about 190 mV, and the
       sizer and ``make crossings`` hold the headroom and run lstb and load_step at 1.7 V.
     - ``make crossings`` already runs dc, lstb and load_step at 1.7 V on the extracted sib_ldo
       (finding 8, doc/crossings.rst). The sizer's headroom at 1.7 V and ref_vout at 1.7, 1.8 and
       1.9 V in signoff do not exist yet (the trim rows below and ``sib_ldo_bgr:*``).
   * - 23
     - The supply budget credited sib_ldo's 4.7 uA ladder of point C, but the sized ladder
       carries 1.65 uA at tt and 2.0 uA at ff_m40. With 8.7 uA in the reference's three branches
       at ff_m40, sib_ldo_bgr draws 39.5 to 40.8 uA against 40 uA.
     - medium
     - The budget is written from the sized core, and the sizer trades the Vbe / R2 share of the
       branches, the bleeder and the tail against noise, undershoot and phase margin.
     - ref_quiescent_current in signoff at ff_m40. It does not exist yet (``sib_ldo_bgr:*``).

The same round found the trim rows short of the specification table, whose rows hold for the
regulator whatever feeds LPI. The lock now holds five more rows for sib_ldo_trim. The benches
trim_load_step and trim_line_step measure four of them, and their figures come from
``signoff run signoff/sib_ldo.toml`` on commit 3415ec9, the same design and layout as a68d1c4.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - Figure
     - Where it stands
   * - trim_vout_low_mc
     - Output at code 0, mean +/- 3 sigma of 40 mismatch samples, 1.17 to 1.23 V
     - Met: 1.1950 to 1.2108 V over both loads in the run on a68d1c4.
   * - trim_load_step_undershoot
     - Undershoot of a 0 to 200 uA step at codes 0 and 15, at most 60 mV
     - Missed: 74.84 mV at ss_125 and code 15, 63.25 mV there at code 0, and over 60 mV also at
       tt_125 and ff_125 at code 15, in the run on 3415ec9. At code 15 the pass device runs in
       triode at 200 uA. It stays open (sib_ldo:spec:trim_load_step_undershoot) until both cells
       are sized with the row.
   * - trim_line_step_change
     - Output change for a -100 mV supply step with a 100 ns edge at code 0, 57 to 77 mV
     - Met: 66.35 to 66.70 mV in the run on 3415ec9.
   * - trim_line_step_settling
     - Settling of that step within 1% at codes 0 and 15, at most 5 us
     - Met: 3.18 us at worst (ss_125, code 15, 200 uA) in the run on 3415ec9.
   * - trim_line_step_ringing
     - Peak-to-peak output from 15 to 20 us after that step at codes 0 and 15, at most 0.67 mV
     - Met: 0.0 mV at every point in the run on 3415ec9.

Cases found on a second reading
-------------------------------

A second reading of the plan and the specification, with nothing simulated, found two more cases.
Each rule is written into the part's description, and both are now covered.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failing case
     - Fix
     - Where it stands
   * - trim_phase_margin is judged on the extracted sib_ldo_trim, but the plan gave the cell no
       port at which its loop can be broken, and a deck can't place a series source inside an
       extracted instance.
     - The top of the DAC string is a port of its own (SENSE), tied to VDD_1V2 outside the cell,
       and trim_lstb places its probe there (doc/sib_ldo_trim.rst).
     - sib_ldo_trim has SENSE as a port in its schematic, layout and LEF, and trim_lstb breaks the
       loop there on the extracted cell in ``signoff run`` (tests/test_trim.py checks that no
       instance joins SENSE to VDD_1V2, and LVS matches the port).
   * - differential evolution keeps each member's score, so after the load-step factor is refitted
       the population holds scores made under different factors, and a design scored under an
       early, optimistic factor can win.
     - The factor is fixed within each run, and the whole population is rescored after every
       refit before any comparison (doc/sizer.rst).
     - tests/test_size.py (test_handed_on_follows_the_rescored_figures): two candidates whose
       order flips when the factor is refitted, handed on in the rescored order from either
       order of the population.
