# sibrailsizer

sib_ldo is a 1.2 V low-dropout regulator on sky130A, fed from 1.8 V. A resistor ladder of nine units sets the reference at 6/9 of the supply, an NMOS pair with a PMOS mirror compares it with the feedback input LPI, and a PMOS pass device drives the output. C_c with R_z compensates the loop, C_out and the bleeder R_b load the output, and C_ref filters the reference. sibrailsizer is the Python package that holds the design as typed data and writes its netlist, GDS and LEF.

| Port | Direction | Description |
|---|---|---|
| VDD_1V8 | supply | 1.8 V input supply, sources and wells of every PMOS |
| VDD_1V2 | output | Regulated output |
| LPI | input | Feedback input, tied to VDD_1V2 for 1.2 V out |
| VSS | ground | Ground, substrate and every p-tap |

sib_ldo_trim is the same regulator with a 4-bit trim DAC in place of the unity feedback at LPI, so that CODE[3:0] sets the output from 1.2 V (code 0) to 1.5 V (code 15) in 20 mV steps. A res_high_po string from SENSE to VSS, whose taps sit at 1.2 / (1.2 + 0.02 c) of its total, replaces R_b, a tree of thirty pfet_01v8_lvt switches connects one tap to LPI, and C_ff from SENSE to LPI bypasses both. Its sizes are the `[trim]` tables of the same design file. The generator draws it from the same blocks as sib_ldo, and it meets every trim row after extraction at all seven corners (doc/sib_ldo_trim.rst, doc/layout.rst).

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

`make views` copies the built netlists (the schematic and its parametric copy of each cell), LEFs and benches over the committed ones in cells/, lef/ and benches/. Commit them after any change to the design or the generator, because signoff compares the committed views with a fresh build.

The package needs numpy, scipy, jinja2, klayout and matplotlib (for the Monte Carlo histograms), all from PyPI. scipy and matplotlib are not part of the machine's Python, so `make` installs them into .venv, which otherwise reuses the installed packages. Every named package is served, so none is replaced.

The flow also needs these tools on PATH: ngspice 45, Magic and Netgen (used by signoff), and `signoff`, the sign-off command of the machine. The kit is sky130A under `$PDK_ROOT`.

## Sign-off

    signoff run signoff/sib_ldo.toml

signoff judges DRC, LVS, extraction, the LEF abstract, the rebuilt views and every row of the specification on the extracted netlist at all seven corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the one list of unmet figures and unbuilt parts. CI (`.ci/run`) runs the tests, builds the views, runs signoff whole and prints that list.

CI also runs the layout structure check (`make check-layout`) and checks the committed parasitic estimate against the netlist that signoff has just extracted (`make parasitics-check`). On a clean clone of commit 73ff73e with an empty HOME on 2 cores, CI took 6 min 6 s: 3 min 4 s of tests (350 passed, 2 expected failures), among them the pinned two-generation search and the pinned three-step local search, and about 3 min of signoff, of which the spec rows took 135 s and the six planted faults 25 s. The earlier run of commit a53e340 took 11 min 21 s on the same 2 cores; the log does not say why it was slower.

## Design and layout

designs/start.toml is the start design, point C of the plan's starting-point table. C_out, a 68 um square in the plan, is drawn as nine equal MIM units of 22.57 um, whose total is within 0.1% of the square. designs/sib_ldo.toml is the sized design, written by `make size` with the same counts, and it is the design that the Makefile builds and signoff judges:

| Part | Start | Sized |
|---|---|---|
| Ladder unit, two stripes of 0.35 um | 20.4 um | 39.99 um |
| Tail, three stripes | 8.5 um | 17.115 um |
| Pair, two fingers each side | 7.8 / 2 um | 6.72 / 1.085 um |
| Mirror, four fingers each side | 16.1 / 1.12 um | 9.28 / 1.12 um |
| Pass device, eight fingers | 40 / 0.22 um | 33.12 / 0.155 um |
| C_c, one unit | 29.6 um square | 23.485 um square |
| R_z, one stripe | 19.3 um | 27.525 um |
| C_out, nine units | 22.57 um square | 29.55 um square |
| R_b, one stripe | 108.7 um | 77.105 um |
| C_ref, two units | 20 um square | 18.05 um square |

C_out fills the lower left of the layout, and C_ref and the resistor array stand in a column to its right. A channel of met3 tracks, one for each net, runs across the block above them. Above the channel lie R_b and R_z, turned to run along x, the input pair, the mirror and the pass device, each in its own guard ring, and C_c. Blocks below the channel reach its tracks with columns running up, blocks above it with columns running down, met2 from devices and met4 from capacitors. The ports are labelled on their met3 tracks, which cross the whole block, while the inner nets' tracks end at their last column. C_c has its bottom plate (met3, with its capacitance to the substrate) on VGSO and its top plate on VMIL, because the same capacitance on VMIL would form a pole with R_z.

The ladder's 18 stripes and the tail's three form one common-centroid array with a dummy stripe at each end tied to VSS (D LLULLULLU TTT ULLULLULL D, L lower, U upper, T tail), so a gradient along the array leaves the 6/9 ratio unchanged. The pair is interdigitated ABBA with a dummy finger at each end inside a closed p-tap ring to VSS, and the mirror is interdigitated ABBAABBA with dummy fingers inside its own n-tap ring. doc/layout.rst describes the floorplan, the wiring of the array and the blocks, and the six planted faults.

    make check-layout   # the guard rings around the NMOS and the ladder's dummies, on both cells' GDS

signoff does not judge these structures, so `make check-layout` (sibrailsizer/structure.py) checks them with KLayout on the built GDS of both cells, and CI runs it. It fails when an NMOS gate lies in no closed p-tap ring (the pair's, or in sib_ldo_trim also the inverters'), when such a ring is not tied to VSS, when either end of the ladder array lacks a dummy stripe with both heads on VSS, and when its input is missing or unreadable.

Every resistor value comes from the kit's formula in sibrailsizer/kit.py (head, effective width and length, the corner's sheet resistance and the body's temperature coefficient), read from the kit's own parameter files. At tt and 27 C the formula gives 42.5 kOhm for the start design's ladder unit, 28.3 kOhm for its tail and 109.1 kOhm for its R_b, and tests/test_kit.py finds the same values in ngspice operating points.

## Equation model

sibrailsizer/equations.py recomputes the design notes' hand figures (VREF, the flat PSRR of 20 log(2/3), the divider and tail currents from the sheet resistance alone) and the same currents from the kit's formula. Its loop model is a small-signal network of the pair, mirror, pass device, C_gate, C_c with R_z, C_out, R_b and the ladder at REF_1V2, broken with Tian's probe between VDD_1V2 and LPI as the lstb bench does, and solved at every frequency in one batch with numpy. Each MOSFET enters with gm, gds, gmbs and its whole capacitance matrix from an ngspice operating point at the corner. The matrix is not symmetric, and in saturation the drain's gate capacitance (cdg) delays each drain current by about cdg/gm. Leaving that out made the model 5.4 deg optimistic at 200 uA, where the loop crosses near 60 MHz. With it the model is within 0.6 deg of the lstb bench at all fourteen corners and loads of the start design (tests/test_equations.py runs all fourteen).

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

A measurement that can't find its answer (no 0 dB crossing, positive feedback, a run that stops short of its window) prints no figure, so signoff fails the row.

The schematic netlist gives every MOS finger the junction areas and perimeters of the diffusion strips that the layout draws (0.29 um strips, sources at both ends, an inner strip split between its two fingers), the same values that Magic extracts. netgen ignores them in LVS.

## Sessions and corners

The benches also run through ngspice sessions (sibrailsizer/session.py, doc/sessions.rst): for each corner, one ngspice in pipe mode for each bench, with the kit read once and the sizes changed by alterparam and reset on the parametric schematic, cells/sib_ldo.param.spice. A candidate that makes ngspice print an error or leaves a figure unprinted fails alone, and a session that dies or stops answering ends the run.

    make sim      # every bench at every corner and load on the schematic, doc/corners.rst
    make sim-trim # the trim benches on the schematic of sib_ldo_trim, through signoff sim
    make bench    # the same evaluations through the sessions and through plain decks

`make sim` takes about 14 s on 8 cores. In doc/corners.rst (`make sim` on the sized design) every binding row is met on the bare schematic, with the least margins at load_step_undershoot (52.8 mV at ss_125, 11.9%) and phase_margin (57.4 deg at ff_125 and no load, 14.7%), and the psrr_1mhz stretch row is missed. The schematic leaves out the layout's capacitance and wiring resistance, which take the undershoot to 58.8 mV after extraction. `make bench` (20 candidates at tt_27 and ss_125, 440 analyses on each side, 8 workers) measured 550.5 s of CPU for one ngspice run for each analysis against 409.9 s for the sessions, a ratio of 1.34 in CPU time and 1.31 in wall time. The transients take most of the time, so the sessions are far from the tenfold saving that the plan expected (study:session_speed in signoff/pending).

Every ngspice run that the package starts gets `set num_threads=1` from a .spiceinit in its run folder, because ngspice here is built with OpenMP and runs two threads by default.

## Sizer

The sizer's first stage (sibrailsizer/size.py, doc/sizer.rst) reads the corners and rows of the specification from signoff/sib_ldo.limits.toml and searches thirteen sizes within designs/bounds.toml with scipy's differential evolution. Each candidate gets its operating points at every corner and load from the sessions, its phase margins from the loop network, its undershoot from the load-step estimate and its noise from one session run. The score is the least margin over the binding rows and the plan's constraints (headroom, the C_ref settling bound and the trim budget), and the stretch rows rank only candidates past a 5% least margin.

    make size          # both stages with the parasitic estimate, doc/sizing.rst and designs/sib_ldo.toml
    make size-case     # the pinned short search behind tests/cases/size_short.toml
    make refine-case   # the pinned short local search behind tests/cases/refine_short.toml

The first stage alone on the bare schematic (`python -m sibrailsizer size designs/start.toml`, 40 candidates for 12 generations at all seven corners on 7 workers) simulated 520 candidates in 46.8 minutes on 8 cores, 307 CPU minutes. Its best candidate has a least predicted margin of 5.2% (the trim budget), with 57.4 deg of phase margin at ss_m40 and 200 uA and 56.2 mV of undershoot at ss_125, against the start design's 4.0%. The load-step factor stayed between 1.019 and 1.023 through the twelve refits. That report is in the history of doc/sizing.rst; the present doc/sizing.rst is the run of `make size`.

The second stage (sibrailsizer/refine.py) runs Powell's method from the first stage's best candidate for a fixed count of evaluations, each with every bench at both loads in the sessions at all seven corners with the parasitic estimate (doc/parasitics.rst). A candidate that fails in a session scores -1000 and the search goes on. Both stages judge their candidates with the same margins, constraints and score, which live in sibrailsizer/margins.py, and `python -m sibrailsizer size` runs the first stage and then, with `--refine N`, the second in the same sessions.

## Parasitic estimate

`make parasitics` sums signoff's RC extraction into designs/sib_ldo.parasitics.toml, and that of sib_ldo_trim, with LPI, SENSE, the taps and the tree's inner nodes as well, into designs/sib_ldo_trim.parasitics.toml. CI fails when either file no longer matches the layout it has just extracted (doc/parasitics.rst). The sessions use only sib_ldo's so far. On the start design the sessions with the estimate give 60.3 mV of undershoot at ss_125 against 62.3 mV after extraction, and 44.5 deg of phase margin at tt_m40 and 200 uA against 51.5 deg (`make extracted`, doc/extracted.rst). The phase margin is outside the plan's 2 deg, because the extraction's wiring resistance, which a capacitance-only estimate can't carry, gives back about 5 deg (study:estimate_phase_margin). Magic's met3 to met4 capacitance across the MIM capacitors (615 fF on the start design) changes no verdict: without it the extracted start design gives 50.2 instead of 51.5 deg at tt_m40 and 200 uA, and 61.3 instead of 62.3 mV at ss_125.

## Monte Carlo

    make mc       # 40 samples of the dc bench at tt_27 with the kit's mismatch, and the split by group
    make mc500    # the same with 500 samples as well

doc/montecarlo.rst gives, for the sized design on its schematic, a sigma of 2.68 mV over 40 samples and 2.85 mV over 500 at no load, with mean - 3 sigma to mean + 3 sigma of 1.1952 to 1.2123 V over 500 samples, well inside 1.17 to 1.23 V (`make mc500`, on the schematic with the dummy fingers). signoff's vout_mc row on the extracted present layout gives 1.1949 to 1.2123 V. Its sigma of 2.9 mV is 8% above our 40 samples' 2.68 mV. A 40-sample sigma carries about 11% of its own spread, and the two runs use different draws and netlists, so we have not treated the difference as a finding. The kit draws its offsets from the simulator's seed (`.options seed`), not from `set rndseed`, so the study writes the seed into each deck.

The split holds mismatch to the ladder, the pair or the mirror alone, with offsets drawn from the kit's own coefficients (sibrailsizer/mismatch.py reads them from the kit's model files) and written as a source in series with each gate or a controlled source in series with each stripe. Each group's sigma agrees with its hand figure within 30%. Over 40 seeds the three groups' variances add up to 160% of the full run's, more than the full run, which is within the spread of 40-sample estimates.

## Results

designs/sib_ldo.toml is the sized design that the Makefile builds (doc/sizing.rst, doc/sizing_loop.rst). From `signoff run signoff/sib_ldo.toml` on it, extracted with RC parasitics, at all seven corners (the run of the commit that added the layout of sib_ldo_trim, whose sib_ldo figures equal those of the commit that added the matched layout):

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| phase_margin | at least 50 deg | 55.01 deg (82.5 deg at best) | ff_125, 0 uA | 10.0% | met |
| vout | 1.17 V to 1.23 V | 1.2055 V (all 14 from 1.2011 to 1.2055 V) | ff_125, 0 uA | 82% | met |
| vout_mc | 3 sigma of 40 samples within 1.17 V to 1.23 V | 1.2123 V (least 1.1930 V) | tt_27, 0 uA | 59% | met |
| load_step_undershoot | at most 60 mV | 58.80 mV | ss_125 | 2.0% | met |
| quiescent_current | at most 40 uA | 30.5 uA (least 23.3 uA) | ff_m40, 0 uA | 24% | met |
| noise | at most 80 uV | 54.2 uV | ss_125, 0 uA | 32% | met |
| line_step_change | 57 mV to 77 mV | 66.07 to 66.68 mV | ff_m40, 0 uA | 91% | met |
| line_step_settling | at most 5 us | 1.49 us | ss_125, 200 uA | 70% | met |
| line_step_ringing | at most 0.67 mV | 0.0 mV (flat from 15 to 20 us) | | 100% | met |
| psrr_1mhz (stretch) | at most -20 dB | -8.1 dB | ff_m40, 0 uA | | missed |
| area (stretch) | under 20000 um2 | 17832 um2 (126.2 by 141.3 um) | | 11% | met |

DRC, LVS, extraction, the LEF, the rebuilt views and the seven planted faults pass in the same run, and `make check-layout` passes on the same build. A margin is the distance to the nearer limit over the limit, or over half the window for vout and the line-step change (doc/sizer.rst). The sizer aimed for 5% of every binding row in the sessions with the parasitic estimate and reached 5.1% there on the earlier floorplan. On the present layout the sessions with its own estimate give 57.0 mV of undershoot at ss_125 (5.0%), and extraction takes it to 58.80 mV, a margin of 1.2 mV (2.0%). The estimate reads the undershoot 1.8 mV low, and the earlier floorplan gave 58.6 mV. Most of that gap is the wiring resistance from the VDD_1V8 pin to the pass device's sources, so the pass device's source now leaves through a column from every source strip, which took 0.5 mV off the undershoot (doc/sizing_loop.rst, round 2). The row is met at every corner, so the design was not sized again. The phase margin keeps 10.0%. The new floorplan also brings the area from 25217 um2 to 17832 um2, which meets the area stretch row.

In the same run sib_ldo_trim meets every trim row after extraction at all seven corners, both loads and codes 0 and 15, with its least margin on the phase margin at no load and code 0 (53.21 deg at ff_125, 6.4%), and signoff ends in SIGNOFF PASS (doc/sib_ldo_trim.rst).

The start design gave 51.5 deg of phase margin at tt_m40 and 200 uA and 62.3 mV of undershoot at ss_125 after extraction, a miss of the load-step row.

The crossings (`make crossings`, doc/crossings.rst) and start-up (`make startup`, doc/startup.rst) are run outside CI. On the sized design with the present layout the only miss at the crossings is 65.9 mV of undershoot at ff with high passives, 125 C and 1.7 V (study:crossing_ff_high_125_1v7).
