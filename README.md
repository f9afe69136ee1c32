# sibrailsizer

sib_ldo is a 1.2 V low-dropout regulator on sky130A, fed from 1.8 V. A resistor ladder of nine units sets the reference at 6/9 of the supply, an NMOS pair with a PMOS mirror compares it with the feedback input LPI, and a PMOS pass device drives the output. C_c with R_z compensates the loop, C_out and the bleeder R_b load the output, and C_ref filters the reference. sibrailsizer is the Python package that holds the design as typed data and writes its netlist, GDS and LEF.

| Port | Direction | Description |
|---|---|---|
| VDD_1V8 | supply | 1.8 V input supply, sources and wells of every PMOS |
| VDD_1V2 | output | Regulated output |
| LPI | input | Feedback input, tied to VDD_1V2 for 1.2 V out |
| VSS | ground | Ground, substrate and every p-tap |

sib_ldo_trim is the same regulator with a 4-bit trim DAC in place of the unity feedback at LPI, so that CODE[3:0] sets the output from 1.2 V (code 0) to 1.5 V (code 15) in 20 mV steps. A res_high_po string from SENSE to VSS, whose taps sit at 1.2 / (1.2 + 0.02 c) of its total, replaces R_b, a tree of thirty pfet_01v8_lvt switches connects one tap to LPI, and C_ff from SENSE to LPI bypasses both. Its sizes are the `[trim]` tables of the same design file. The generator draws it from the same blocks as sib_ldo. After extraction it meets every trim row at all seven corners (doc/sib_ldo_trim.rst, doc/layout.rst).

| Port | Direction | Description |
|---|---|---|
| VDD_1V8 | supply | 1.8 V input supply |
| VDD_1V2 | output | Regulated output |
| SENSE | input | Top of the DAC string, tied to VDD_1V2 outside the cell |
| CODE3 to CODE0 | input | Trim code at 0 V or VDD_1V8 |
| VSS | ground | Ground, substrate and every p-tap |

## Setting up

    make          # installs the package into .venv and builds every view into build/
    make test     # installs and runs pytest

`make views` copies the built netlists (the schematic and its parametric copy of each cell), LEFs, benches and xschem symbols over the committed ones in cells/, lef/, benches/ and xschem/. Commit them after any change to the design or the generator, because signoff compares the committed views with a fresh build.

The package needs numpy, scipy, jinja2, klayout, matplotlib (for the Monte Carlo histograms and the datasheet's plots) and Pillow (for the layout pictures' text), all from PyPI. scipy, matplotlib and Pillow are not part of the machine's Python, so `make` installs them into .venv, which otherwise reuses the installed packages. Every named package is served, so none is replaced.

The flow also needs these tools on PATH: ngspice 45, Magic and Netgen (used by signoff), xschem 3.4.7 (the symbol tests netlist the testbench schematics in batch), OpenVAF (`make` compiles the Verilog-A models) and `signoff`, the sign-off command of the machine. The kit is sky130A under `$PDK_ROOT`.

## Sign-off

    signoff run signoff/sib_ldo.toml

signoff judges DRC, LVS, extraction, the LEF abstract, the rebuilt views and every row of the specification on the extracted netlist at all seven corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the one list of unmet figures and unbuilt parts. CI (`.ci/run`) runs the tests, builds the views, runs signoff whole and prints that list.

CI also runs the layout structure check (`make check-layout`), checks the committed parasitic estimate against the netlist that signoff has just extracted (`make parasitics-check`), compares the Verilog-A models with the run (`make va`) and checks the datasheet's tables against it (`make datasheet-check`).

A clean clone of commit 8821e32 with an empty HOME, run as `taskset -c 0,1 bash .ci/run` with a copy of the shared folder beside it, took 1839 s on 2 cores, while other runs held the machine's other cores. The time went as follows, beside the same run of d9e8b35, which had the earlier design and no datasheet check yet. A clean clone of commit 7c8df2f on 6 cores took 944 s, also with SIGNOFF PASS.

| Step | 8821e32 | d9e8b35 |
|---|---|---|
| venv, pip and `make test` | 460 s (1084 passed, 3 expected failures, of which one passed) | 273 s (820 passed, 3 expected failures) |
| `make` (views and both Verilog-A models) | 3 s | 3 s |
| signoff: lock, DRC, LVS, extraction, LEF and rebuilt views | 15 s | 12 s |
| signoff: every row of the specification at seven corners (spec) | 1297 s | 1694 s |
| signoff: the seven planted faults | 69 s | 77 s |
| `make check-layout`, `make parasitics-check`, `make va` and `make datasheet-check` | 9 s | 8 s |

The two trim transients take most of the growth: trim_line_step runs 28 points of 22 us at a 5 ns step and trim_load_step 14 points of 120 us at a 10 ns step, on the larger extracted netlist. The later work adds a second signoff run (sib_ldo_bgr), so its benches have about 25 minutes of the hour left, and its transients must be planned against that. The PSRR study's 84 tests, committed after d9e8b35, take about 2 s.

## Design and layout

designs/start.toml is the start design, point C of the plan's starting-point table. C_out, a 68 um square in the plan, is drawn as nine equal MIM units of 22.57 um, whose total is within 0.1% of the square. designs/sib_ldo.toml is the sized design, written by `make size` with the same counts, and it is the design that the Makefile builds and signoff judges:

| Part | Start | Sized |
|---|---|---|
| Ladder unit, two stripes of 0.35 um | 20.4 um | 59.98 um |
| Tail, three stripes | 8.5 um | 12.21 um |
| Pair, two fingers each side | 7.8 / 2 um | 9.14 / 1.205 um |
| Mirror, four fingers each side | 16.1 / 1.12 um | 10.76 / 0.5 um |
| Pass device, eight fingers | 40 / 0.22 um | 40 / 0.15 um |
| C_c, one unit | 29.6 um square | 29.345 um square |
| R_z, one stripe | 19.3 um | 24.405 um |
| C_out, nine units | 22.57 um square | 28.875 um square |
| R_b, one stripe | 108.7 um | 71.7 um |
| C_ref, two units | 20 um square | 21.94 um square |
| Trim string R_S at tt_27 | 109114 Ohm | 81840 Ohm |
| Trim switches, two fingers | 4 / 0.35 um | 3.32 / 0.545 um |
| C_ff, one unit | 16 um square | 26 um square |

C_out fills the lower left of the layout, and C_ref and the resistor array stand in a column to its right. A channel of met3 tracks, one for each net, runs across the block above them. Above the channel lie R_b and R_z, turned to run along x, the input pair, the mirror and the pass device, each in its own guard ring, and C_c. Blocks below the channel reach its tracks with columns running up, blocks above it with columns running down, met2 from devices and met4 from capacitors. The ports are labelled on their met3 tracks, which cross the whole block, while the inner nets' tracks end at their last column. C_c has its bottom plate (met3, with its capacitance to the substrate) on VGSO and its top plate on VMIL, because the same capacitance on VMIL would form a pole with R_z.

The ladder's 18 stripes and the tail's three form one common-centroid array with a dummy stripe at each end tied to VSS (D LLULLULLU TTT ULLULLULL D, L lower, U upper, T tail), so a gradient along the array leaves the 6/9 ratio unchanged. The pair is interdigitated ABBA with a dummy finger at each end inside a closed p-tap ring to VSS, and the mirror is interdigitated ABBAABBA with dummy fingers inside its own n-tap ring. doc/layout.rst describes the floorplan, the wiring of the array and the blocks, and the seven planted faults.

    make check-layout   # the guard rings around the NMOS and the arrays' dummies, on both cells' GDS

signoff does not judge these structures, so `make check-layout` (sibrailsizer/structure.py) checks them with KLayout on the built GDS of both cells, and CI runs it. It fails when an NMOS gate lies in no closed p-tap ring (the pair's, or in sib_ldo_trim also the inverters'), when such a ring is not tied to VSS, when either end of the ladder array, or in sib_ldo_trim of the DAC's string array, lacks a dummy stripe with both heads on VSS, and when its input is missing or unreadable.

Every resistor value comes from the kit's formula in sibrailsizer/kit.py (head, effective width and length, the corner's sheet resistance and the body's temperature coefficient), read from the kit's own parameter files. At tt and 27 C the formula gives 42.5 kOhm for the start design's ladder unit, 28.3 kOhm for its tail and 109.1 kOhm for its R_b, and tests/test_kit.py finds the same values in ngspice operating points.

## Equation model

sibrailsizer/equations.py recomputes the design notes' hand figures (VREF, the flat PSRR of 20 log(2/3), the divider and tail currents from the sheet resistance alone) and the same currents from the kit's formula. Its loop model is a small-signal network of the pair, mirror, pass device, C_gate, C_c with R_z, C_out, R_b and the ladder at REF_1V2, broken with Tian's probe between VDD_1V2 and LPI as the lstb bench does, and solved at every frequency in one batch with numpy. sib_ldo_trim's loop model is the same core without R_b, with the string, every switch of the tree and C_ff, broken at SENSE as trim_lstb breaks it, and it is within 1 deg of trim_lstb at all 28 points of the seven corners, both codes and both loads (tests/test_trim.py). Each MOSFET enters with gm, gds, gmbs and its whole capacitance matrix from an ngspice operating point at the corner. The matrix is not symmetric, and in saturation the drain's gate capacitance (cdg) delays each drain current by about cdg/gm. Leaving that out made the model 5.4 deg optimistic at 200 uA, where the loop crosses near 60 MHz. With it the model is within 0.6 deg of the lstb bench at all fourteen corners and loads of the start design (tests/test_equations.py runs all fourteen).

The load-step estimate steps the closed loop through the bench's 100 ns edge from the no-load point, linear except for the pass device's current, which follows its curve through the no-load and full-load points, and the pair's steered current, which the tail limits. One factor, fitted on the start design at ss_125, is 1.014. On 52 designs spread over designs/bounds.toml the factor that would fit each design lies within a ratio of 1.18 at ss_125 and ff_125, and with the start design's factor every one is within 10% of the bench.

    make predict    # doc/predict_original.txt and doc/predict_start.txt

designs/original.toml holds the notes' design. The notes give no transistor widths or MIM unit size, so those are assumptions, marked in the file, chosen so that the earlier, simpler model repeated the notes' 63 dB loop gain and their unity-gain frequency at 200 uA. In doc/predict_original.txt (`make predict`) the present model gives it -11.2 deg of phase margin at 1 uA and -3.2 deg at 200 uA at tt_27, and the lstb bench on the same netlist gives -11.2 and -3.6 deg, against the notes' measured -1 deg and 24 deg. So the assumed sizes reproduce the notes' loop gain but not their margins. For the start design, doc/predict_start.txt gives 66.8 deg at tt_27 and no load, where `signoff sim signoff/sib_ldo.toml lstb --schematic` measures 66.7 deg.

## Testbenches

Every testbench is a jinja2 template in sibrailsizer/templates, split into a harness (the circuit around the cell) and its measurement lines. `make` renders them into build/benches/ and `make views` copies them to benches/, where signoff reads them. Each measurement is proved in tests/test_measure.py on a circuit of tests/cases whose answer is worked out by hand, with cases just inside and just past each limit.

| Bench | Analysis | Figures |
|---|---|---|
| dc | op | vout, iq_ua |
| lstb | Tian's probe between VDD_1V2 and LPI, two ac runs from 1 Hz to 1 GHz | pm_deg (least over every 0 dB crossing), ugf_hz (last crossing), gain_db, gm_db |
| load_step | 0 to 200 uA at 20 us and back at 70 us, 100 ns edges | undershoot_mv, overshoot_mv |
| line_step | supply down by 0.1 V at 2 us with a 100 ns edge, 20 us window | dv_mv, settle_us, ring_mv |
| noise | output noise from 100 Hz to 100 kHz | vn_uv |
| psrr | 1 V ac on VDD_1V8 | psrr_1mhz_db, psrr_dc_db |
| startup | supply ramped from 0 V in 10 us | start_us (within 30 mV of the final output) |
| trim_dc | op of sib_ldo_trim at code {code} | vout, iq_ua |
| trim_lstb | Tian's probe between VDD_1V2 and SENSE | pm_deg, ugf_hz, gain_db, gm_db |
| trim_noise | output noise of sib_ldo_trim at code {code} | vn_uv |
| trim_linearity | dc sweep over the 16 codes | monotonic, dnl_lsb, vout_code0 to vout_code15 |
| trim_load_step | load_step's transient on sib_ldo_trim at code {code} | undershoot_mv, overshoot_mv |
| trim_line_step | line_step's transient on sib_ldo_trim at code {code}, with the code inputs following the supply | dv_mv, settle_us, ring_mv |
| trim_code_step | sib_ldo_trim's code from {code_from} to {code_to} in one 10 ns edge at {iload}; outside signoff, run by `make trim-steps` | change_mv, past_mv, dip_mv, settle_us, start_v, final_v, low_v, high_v |

A measurement that can't find its answer (no 0 dB crossing, positive feedback, a run that stops short of its window) prints no figure, so signoff fails the row.

The schematic netlist gives every MOS finger the junction areas and perimeters of the diffusion strips that the layout draws (0.29 um strips, sources at both ends, an inner strip split between its two fingers), the same values that Magic extracts. netgen ignores them in LVS.

## Sessions and corners

The benches also run through ngspice sessions (sibrailsizer/session.py, doc/sessions.rst): for each corner and cell, one ngspice in pipe mode for each bench, with the kit read once and the sizes changed by alterparam and reset on the cell's parametric schematic (cells/sib_ldo.param.spice, cells/sib_ldo_trim.param.spice). The parametric copies merge identical fingers into one kit instance with m set to their count, which gives the same operating point and halves the cost of a reset. The signed-off netlists keep every finger. A candidate's operating points come from one dc sweep after one reset: over the load for sib_ldo, and over the load and one source on all four code inputs for sib_ldo_trim, which gives codes 0 and 15. The swept device parameters are saved by name in the session's deck and written to a raw file. A candidate that makes ngspice print an error or leaves a figure unprinted fails alone, and a session that dies or stops answering ends the run.

    make sim      # every bench at every corner and load on the schematic, doc/corners.rst
    make sim-trim # the trim benches on the schematic of sib_ldo_trim, through signoff sim
    make bench    # the sessions against plain decks, and the first stage's cost for each candidate

In doc/corners.rst (`make sim` on the sized design) every binding row is met on the bare schematic, and the psrr_1mhz stretch row is missed. The schematic leaves out the layout's capacitance and wiring resistance. `make bench` on the sized design (20 candidates at tt_27 and ss_125, 440 analyses on each side, 8 workers) measured 313.9 s of CPU for one ngspice run for each analysis against 145.9 s for the sessions, a ratio of 2.15, and the first stage's CPU time for one candidate at all seven corners at 12.31 s before the sweeps and the trim cell and 10.07 s after, so both cells together cost 0.82 of what sib_ldo alone did (doc/sizer.rst). Since then the sessions find the line step's settling time and the loop's crossings without while loops, reset only for a new candidate, and check each candidate once. On one core (`--workers 1`) that took the ratio from 2.39 at f092631 to 5.34 at 6b63722, with every figure within the tolerances of tests/test_session.py, which make bench now checks (doc/sessions.rst). The transients take most of what is left, so the sessions are still short of the tenfold saving that the plan expected (study:session_speed in signoff/pending).

Every ngspice run that the package starts gets `set num_threads=1` from a .spiceinit in its run folder, because ngspice here is built with OpenMP and runs two threads by default.

## Sizer

The sizer (sibrailsizer/size.py and sibrailsizer/refine.py, doc/sizer.rst) sizes sib_ldo and sib_ldo_trim together, because they share every core size. It reads the corners and rows of the specification from signoff/sib_ldo.limits.toml and searches seventeen sizes within designs/bounds.toml: the core's thirteen and the trim DAC's R_S, switch width and length, and C_ff. The first stage runs scipy's differential evolution on the equation model: each candidate gets its operating points from the sessions, the phase margins of both cells from their loop networks, its undershoot from the load-step estimate of each cell (sib_ldo_trim at codes 0 and 15), and the noise of both cells from one session run each. The score is the least margin over the binding rows of both cells and the plan's constraints (headroom, also at code 15, and the C_ref settling bound), and the stretch rows rank only candidates past a 7% least margin, which keeps 5% after extraction. The second stage runs Powell's method from the first stage's best with every bench of both cells in the sessions. Both stages judge their candidates with the same margins and score (sibrailsizer/margins.py), and both take each cell's parasitic estimate.

    make size          # both stages with the estimates, doc/sizing.rst and designs/sib_ldo.toml
    make size-case     # the pinned short search behind tests/cases/size_short.toml
    make refine-case   # the pinned short local search behind tests/cases/refine_short.toml

`make size` puts the last sized design into the first population beside the start design, with half of the rest drawn close around it, so that each round of the sizing loop starts where the last ended. It also judges the load steps and the headroom at the two crossings of the corners (`--crossings`), ranked after the specification's rows. Three rounds of search, build, extraction and sign-off gave the joint design, and two more rounds, once sib_ldo_trim's load and line steps joined the search with a load-step estimate of the trim cell at codes 0 and 15, gave the present one (doc/sizing_loop.rst). The last search took about 41 minutes on 4 cores while other jobs held the rest of the machine. On its extraction (`signoff run` on commit 706f433) every binding row of both cells is met, with sib_ldo's least margin 14.1% (34.38 uA of supply current at ff_m40) and sib_ldo_trim's 7.3% (55.64 mV of undershoot at ss_125 and code 15).

## Parasitic estimate

`make parasitics` sums signoff's RC extraction into designs/sib_ldo.parasitics.toml, and that of sib_ldo_trim, with LPI, SENSE, the taps and the tree's inner nodes as well, into designs/sib_ldo_trim.parasitics.toml. Each holds the capacitance of the inner nets and the series resistance from the VDD_1V8 port to the pass device's sources, from its drains to the VDD_1V2 port, and from the VDD_1V2 and VSS ports to C_out's plates. CI fails when either file no longer matches the layout it has just extracted (doc/parasitics.rst). On the sized design the sessions with the estimate give 53.56 deg of phase margin at tt_m40 and 200 uA against 53.25 deg after extraction, and 55.72 mV of undershoot at ss_125 against 56.36 mV. Without the resistances they read the phase margin at full load about 4 deg low. The trim estimate keeps every coupling between two of its nets, because the DAC's nets follow SENSE together, and at code 15, ff_125 and no load it gives 61.62 deg against 61.53 deg after extraction (doc/attempts/trim_estimate_1.rst).

## Monte Carlo

    make mc       # 40 samples of the dc bench at tt_27 with the kit's mismatch, and the split by group
    make mc500    # the same with 500 samples as well

doc/montecarlo.rst gives, for the sized design on its schematic, a sigma of 2.48 mV over 40 samples and 2.62 mV over 500 at no load, with mean - 3 sigma to mean + 3 sigma of 1.1952 to 1.2110 V over 500 samples, well inside 1.17 to 1.23 V (`python -m sibrailsizer mc designs/sib_ldo.toml --samples 40 500 --workers 4`, the command of `make mc500` with fewer workers). signoff's vout_mc row on the extracted layout of the same design gives 1.1965 to 1.2104 V at no load. A 40-sample sigma carries about 11% of its own spread, and the two runs use different draws and netlists, so we have not treated the difference as a finding. The kit draws its offsets from the simulator's seed (`.options seed`), not from `set rndseed`, so the study writes the seed into each deck.

The split holds mismatch to the ladder, the pair or the mirror alone. The full run at no load prints the kit's own draw of every finger and stripe, and each group's run puts the draws of the same seed on that group's instances as fixed offsets, so the groups add up to the full run sample by sample (sibrailsizer/mismatch.py, doc/montecarlo.rst). Over 500 samples the ladder, the pair and the mirror give 0.921, 1.428 and 1.994 mV of sigma against hand figures of 0.924, 1.536 and 1.928 mV from the kit's coefficients, and their variances add up to 100% of the full run's. An earlier split drew its offsets with numpy from the seed number, so its samples had nothing in common with the full run's at the same seed, and over 40 seeds it read the pair at 1.28 times its hand figure and the variances at 160% of the full run's. The pair's 0.93 at 500 samples is the kit's own draw on those seeds: on the design before the joint sizing, 2000 further seeds gave 0.997 of the pair's hand figure.

## Views

A user places the cells from xschem/sib_ldo.sym and xschem/sib_ldo_trim.sym, which the build writes from the cells' port lists, with a testbench schematic for each (xschem/tb_sib_ldo.sch, xschem/tb_sib_ldo_trim.sch). tests/test_xschem.py netlists both in batch, checks that the instance's nets follow the subcircuit's port order, and runs the netlists in ngspice at tt_27 to 1.2 V, and to 1.5 V at code 15.

va/sib_ldo.va and va/sib_ldo_trim.va are behavioural models of both cells for chip-level simulation, fitted at tt_27 by `python -m sibrailsizer va fit` from the extracted netlists into sibrailsizer/vamodel.toml. `make` compiles them with OpenVAF into build/va/.

    make va       # the benches on both models against the figures of the last signoff run, doc/va.rst

CI runs `make va` after signoff. On the run of commit 706f433, whose extraction the models were fitted on, all 53 compared figures at tt_27 are within the plan's tolerances (doc/va.rst). On the run of commit c1e9914, with the models of the earlier fit, `make bench` timed the load_step bench at 113 times faster on the model than on the extracted transistors. doc/views.rst says how to place the symbols and load the models, and where the models depart from the transistors (other corners, mismatch, supply below 1.8 V).

## Results

designs/sib_ldo.toml is the sized design that the Makefile builds (doc/sizing.rst, doc/sizing_loop.rst). doc/datasheet.md is generated from the last signoff run by `make datasheet`. It gives the pins, the operating conditions, every row of the specification for both cells with its minimum, typical and maximum over the corners and its margin, the sixteen trim codes, the Monte Carlo result, the areas and layout pictures, and what a user asks beyond the specification (phase margin with capacitance on the output, load steps with 10 ns edges, and plots of the loop gain, the steps, PSRR and noise), and the trim code changed under load from `make trim-steps`. CI rebuilds its tables from its own run with `make datasheet-check` and fails when one differs from the committed datasheet at its printed precision. The plots and the study beyond the specification are not rebuilt in CI, and `make datasheet-check` says that it does not check the trim code changes.

In the run that the datasheet names (commit 0cacef1's design and layout), every row of the specification of both cells is met after extraction at seven corners, and the run ends in SIGNOFF PASS with DRC, LVS, extraction, the LEF, the rebuilt views and the seven planted faults. sib_ldo's least binding margin is 14.1%, on the supply current at ff_m40, and sib_ldo_trim's is 7.3%, on the undershoot at ss_125 and code 15 (doc/sib_ldo_trim.rst), so both keep the 5% that the plan aims for. A margin is the distance to the nearer limit over the limit, or over half the window for vout and the line-step change (doc/sizer.rst). psrr_1mhz (-14.85 dB at ff_m40 and 200 uA against -20 dB) and sib_ldo's area (21278 um2 against 20000 um2) are the two stretch rows missed, and both trim stretch rows are met. doc/releases.rst says why release 3 is not cut yet and which rows stand open with their attempts.

The sizer holds 7% in the sessions with the estimates, because extraction took about 0.8 mV more undershoot than the sessions in the first rounds. Past that gate it ranks designs by the crossings and then by their least stretch margin. The joint sizing lengthened the ladder unit to 60 um for PSRR, which took the area from 17832 to 21278 um2 (study:psrr_1mhz, study:area).

The start design gave 51.5 deg of phase margin at tt_m40 and 200 uA and 62.3 mV of undershoot at ss_125 after extraction, a miss of the load-step row.

The crossings (`make crossings`, doc/crossings.rst), start-up (`make startup`, doc/startup.rst) and the trim code changed under load (`make trim-steps`, doc/trim_steps.rst, after `signoff run`) are run outside CI. On the sized design the only misses at the crossings are sib_ldo_trim's undershoot at ff with high passives, 125 C and 1.7 V, 60.50 mV at code 0 and 62.11 mV at code 15 (study:crossing_ff_high_125_1v7, crossing attempts 1 to 3). sib_ldo meets 60 mV there with 56.24 mV, and every other figure of both cells is met, the trim cell's output at 1.7 V judged against 2/3 of the supply over f(c).
