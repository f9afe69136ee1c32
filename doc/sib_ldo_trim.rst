sib_ldo_trim
============

sib_ldo_trim is sib_ldo with a 4-bit trim DAC in place of the unity feedback at LPI, so that the
output can be set from 1.2 V (code 0) to 1.5 V (code 15) in 20 mV steps. The core (ladder, tail,
pair, mirror, pass device, C_c, R_z, C_out and C_ref) has the sizes of designs/sib_ldo.toml and
the same netlist as sib_ldo. R_b is left out, because the DAC string from SENSE to VSS carries
the bleeder current. The DAC's sizes are the ``[trim]`` tables of the same design file, and the
generator writes cells/sib_ldo_trim.spice and its parametric copy beside sib_ldo's.

The layout is drawn by the same generator (doc/layout.rst), and signoff judges every trim row on
its RC extraction at all seven corners, both loads and codes 0 and 15, as it does sib_ldo's.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD_1V8
     - supply
     - 1.8 V input supply
   * - VDD_1V2
     - output
     - Regulated output, drain of the pass device
   * - SENSE
     - input
     - Top of the DAC string. Users tie it to VDD_1V2 outside the cell
   * - CODE3, CODE2, CODE1, CODE0
     - input
     - Trim code CODE[3:0] at 0 V or VDD_1V8, 0 for 1.2 V and 15 for 1.5 V
   * - VSS
     - ground
     - Ground, substrate and every p-tap

The subcircuit's ports come in the order of the table. The code bus is written CODE3 to CODE0
rather than CODE[3] to CODE[0], because ngspice reads ``v(code[3])`` as an index into a vector
in its control language.

SENSE and VDD_1V2 are never joined inside the cell, in the schematic, the layout or the LEF. An
extracted instance can't take a series source, so trim_lstb places Tian's probe between VDD_1V2
and SENSE, the same break that lstb uses between VDD_1V2 and LPI on sib_ldo.

The string
----------

The string's total R_S is a size of its own, which the sizer sets with the core's sizes
(doc/sizer.rst): 81840 Ohm at tt_27 in the sized design. When the cell was first built, R_S was the
sized R_b's resistance at tt_27 (77678 Ohm), so that the no-load output pole stayed where the
sizer had put it. Tap c sits at the fraction
f(c) = 1.2 / (1.2 + 0.02 c) of R_S above VSS, which makes the output steps equal: with LPI held
at the reference, the output at code c is the output at code 0 divided by f(c). Code 0 is SENSE
itself, and code 15 sits at 0.8 R_S.

The fifteen segments between the taps are 1.34 kOhm to 0.88 kOhm. A 0.35 um res_high_po stripe
of that value would be mostly head (0.72 kOhm), so each segment is one res_high_po_1p41 stripe,
whose head is about 0.28 kOhm. The bottom 0.8 R_S is four 0.35 um stripes of 15.485 um. Every
length is solved from the kit's formula (sibrailsizer/kit.py) at tt_27 and snapped to the 5 nm
grid, so the lengths follow from R_S and are not sizes of their own (sibrailsizer/trim.py). The
snapping moves no tap by more than 0.02% of its fraction.

The switch tree
---------------

Thirty PMOS switches in four levels (16, 8, 4 and 2) connect one tap to LPI. CODE0 picks between
neighbouring taps, and CODE3 picks between the two halves next to LPI, so LPI sees only the two
switches of the last level, the gate of the pair's LPI device and C_ff. Each level takes its bit
for the switches on the even side and the bit's complement for the odd side, from an inverter on
VDD_1V8 (nfet_01v8 of 1 um and pfet_01v8 of 2 um, both 0.15 um long). Each switch's n-well is at
VDD_1V8.

LPI sits near 1.2 V, so a switch with its gate at 0 V has little overdrive. We measured a single
switch of W = 2 um with its source at 1.2 V and 10 mV across it, with the kit's models:

.. list-table::
   :header-rows: 1

   * - Switch
     - tt_27
     - ss_m40
     - ss_125
     - ff_m40
   * - pfet_01v8, L = 0.15 um
     - 4.6 kOhm
     - 9.2 kOhm
     - 4.3 kOhm
     - 4.9 kOhm
   * - pfet_01v8, L = 0.35 um
     - 20.4 kOhm
     - 73.4 kOhm
     - 13.5 kOhm
     - 38.7 kOhm
   * - pfet_01v8_lvt, L = 0.35 um
     - 3.9 kOhm
     - 4.4 kOhm
     - 5.0 kOhm
     - 3.0 kOhm

We picked pfet_01v8_lvt. Its threshold is low enough that the overdrive hardly moves over the
corners, while the pfet_01v8 at 0.15 um doubles its resistance from ff to ss at -40 C and would
need twice the width for the same resistance at ss_m40, with twice the capacitance on every inner
node. The cell was first built with W = 4 um and L = 0.35 um in two fingers, 2.1 kOhm at ss_m40. The
sizer has since set the width and length with the core (3.32 um by 0.545 um in the sized design),
which gives 3.0 kOhm (ff_m40) to 5.0 kOhm (ss_125) for one switch, so the four in series stay under
20 kOhm at every corner. The sizer keeps the device, because a session can't change it.

C_ff
----

C_ff is one cap_mim_m3_1 unit from SENSE to LPI, with its bottom plate on SENSE, which the output
drives, and its top plate on LPI. It bypasses the string and the tree above the loop's crossover.
The cell was first built with a 16 um square (0.52 pF), several times the capacitance at LPI. On
that design's schematic at ss_m40 and 200 uA, removing it took code 0 from 79.9 to 72.3 deg and code
15 from 96.8 to 68.9 deg, and the gain margin at code 15 from 26.2 to 8.7 dB (``signoff sim ...
trim_lstb --schematic --corner ss_m40,ff_125`` on a copy of the netlist without C_ff, not kept).
The sizer sets its side with the other sizes. The joint sizing left it at 8.055 um (0.135 pF),
close to its lower bound of 8 um, but once the trim cell's load step joined the search it grew to
26 um, about 1.4 pF against 25 fF of wiring capacitance at LPI. There it lowers the undershoot at
code 15 and raises the phase margin at code 0 as well, because above the crossover it carries
the feedback past the tree's resistance (doc/sizing_loop.rst).

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - trim_dc
     - op at code {code}, SENSE tied to VDD_1V2
     - vout, iq_ua
   * - trim_lstb
     - Tian's probe between VDD_1V2 and SENSE, two ac runs
     - pm_deg, ugf_hz, gain_db, gm_db
   * - trim_noise
     - output noise from 100 Hz to 100 kHz at code {code}
     - vn_uv
   * - trim_linearity
     - dc sweep of a select source over the 16 codes, no load
     - monotonic, dnl_lsb, vout_code0 to vout_code15
   * - trim_load_step
     - load_step's 0 to 200 uA step and back at code {code}
     - undershoot_mv, overshoot_mv
   * - trim_line_step
     - line_step's 0.1 V supply drop at code {code}
     - dv_mv, settle_us, ring_mv
   * - trim_code_step
     - code {code_from} to {code_to} in one 10 ns edge at {iload}, outside signoff (make trim-steps)
     - change_mv, past_mv, dip_mv, settle_us, start_v, final_v, low_v, high_v

trim_dc, trim_lstb and trim_noise drive the four code inputs from {code} with sources at 0 V or
{vdd}. They reuse the measurement lines of dc, lstb and noise. trim_linearity sweeps one select
voltage from 0 to 15 V in 1 V steps and derives each code input from it with a behavioural
source at 0 V or {vdd}, so one dc run gives all sixteen outputs. The LSB is the end-point step
(V15 - V0) / 15, the DNL of step c is (V(c+1) - V(c)) / LSB - 1, dnl_lsb is the largest absolute DNL,
and monotonic is 1 only when every step is positive. A sweep short of sixteen codes prints
nothing, so the rows fail.

trim_load_step and trim_line_step reuse the harness and the measurement lines of load_step and
line_step around sib_ldo_trim. In trim_line_step each code input is a controlled source at 0 or 1
times the stepped supply, as a driver on VDD_1V8 would give. With fixed code levels a high input
would sit 0.1 V above the supply after the step.

tests/test_measure.py proves the measurements on stand-in cells whose output at each code is
given (tests/cases/trim_linearity, written by its make_cases.py): equal steps, fourteen equal
steps with one of 1.544 steps (DNL 0.49) and one of 1.567 steps (DNL 0.51), a wide step and a
narrow step in both orders, codes 5 and 6 exchanged (not monotonic), and a sweep one code short,
which must fail. trim_lstb gets the two-pole loops of lstb with the break moved to SENSE, and the
lstb case broken at LPI, which must fail.
trim_load_step and trim_line_step get the RC cases of load_step and line_step, and each has a
stand-in cell of its own (tests/cases/trim_steps). The load-step stand-in feeds its output through
SENSE with a resistance that doubles when CODE3 is high, so its undershoot at codes 0 and 15 shows
that the code arrived and that SENSE is tied to the output. The line-step stand-in follows
(1.2 V + 20 mV per code) / 1.8 V of the supply behind a 1 us RC and reads its code as fractions of
the supply, so its change of 66.67 mV at code 0 and 83.33 mV at code 15, and its settling of
4.656 us from the RC's own formula, hold only when the code inputs follow the supply.

trim_code_step changes the code while the rail is loaded. It is not one of signoff's benches: the
build does not write it to benches/, and ``make trim-steps`` runs it on signoff's extraction of
sib_ldo_trim at tt_27, ss_m40 and ff_125, from 0 to 15, 15 to 0, 7 to 8 and 8 to 7 at 200 uA, into
doc/trim_steps.rst and the datasheet. The four code inputs move together from the bits of
{code_from} to those of {code_to} at 0 V or {vdd} in one 10 ns edge, 0.5 us into a run of 8.5 us with
a 0.25 ns step. Its measurement lines are written in ngspice's control language, as line_step's
settling is. The start is the output at the edge and the final value the trapezoidal mean of the
last 1 us, both taken from the vectors, because meas would round them to seven digits. Both
excursions are positive in the direction that they name and zero when there is none:

* past_mv, the excursion past the final value, is the greatest distance beyond the final value in the
  direction of the change, from the edge to the end. When the output rises (0 to 15, 7 to 8) it is an
  overshoot above the final value, and when it falls (15 to 0, 8 to 7) an undershoot below it.
* dip_mv, the dip before it, is the greatest distance beyond the start against the direction of the
  change, from the edge until the output first reaches the middle of its change: a move down below
  the start when the output rises, up above the start when it falls. A swing back past the start
  after the middle is in neither figure, so the bench also prints low_v and high_v, the least and
  greatest output from the edge to the end.
* settle_us runs from the start of the code edge to the last sample more than 1% of the change from
  the final value, as in line_step.

A run that stops short, an output that changes by less than 1 mV, or one that leaves the band within
the last 4 us of the run prints nothing, so every figure fails. make trim-steps measures the waveform
that each run writes once more in Python (sibrailsizer/trimsteps.py) and fails when the two
measurements disagree, and it repeats 0 to 15 and 8 to 7 at tt_27 with half the step. The step is
finer than the 1 ns of the datasheet's 10 ns load edges, because the output turns within a few
nanoseconds of the code edge. On the extraction of the design that this page describes, at tt_27,
a 1 ns step read the dip of 0 to 15 as 31.66 mV and the undershoot of 8 to 7 as 32.62 mV, 0.5 ns
read the latter as 33.20 mV, and 0.25 ns reads 32.85 and 33.34 mV (trial runs, not kept, beside
the figures of doc/trim_steps.rst).

tests/test_measure.py proves the lines on waveforms given by hand (tests/cases/code_step): a
first-order rise whose 1% settling time is tau ln(100), a shelf 1.01% and 0.99% of the change short
of the final value, rising and falling steps with a dip of 8 mV and an excursion of 5 mV and the
other way round, a falling step that swings back above its start after the middle, an output that
rings or creeps to the end of the run and an output that stops short (no figure), and a waveform
that is no number or not on VDD_1V2 (ngspice fails). The line-step stand-in, with a 0.4 us RC,
shows that the harness drives both codes: 0 to 15 and 8 to 7 change its output by 20 mV a code and
settle as the RC's formula says. tests/test_trimsteps.py checks the Python measurement against the
bench's lines on the same cases and runs make trim-steps' pool on the stand-in.

Checks on the schematic
-----------------------

tests/test_trim.py compares the kit formula's fraction of every tap with an operating point of
the bare string at tt_27 within 0.1%. It runs sixteen copies of sib_ldo_trim, one at each code,
in one operating point at tt_27 and checks that the output at code c is the output at code 0
divided by f(c) within 3 mV. At ff_m40 and code 15 it compares the supply current with a hand
figure, sib_ldo's supply current less its bleeder current plus the string's current at 1.5 V,
within 3%. It also checks the loader's refusals (a negative, NaN, missing or unknown entry, an
NMOS switch, and a pfet_01v8_lvt shorter than 0.35 um), that the tree has 16, 8, 4 and 2
switches, that code 15 reaches the tap of code 15 through the switches whose gates are low, and
that no instance joins SENSE to VDD_1V2.

The sixteen codes
-----------------

Fractions and lengths are from the kit's formula at tt_27 for the sized design. The expected output
is the measured output at code 0 (1.2033 V) divided by f(c), and the measured one is trim_linearity
at tt_27 on the schematic (``make sim-trim``).

.. list-table::
   :header-rows: 1

   * - Code
     - f(c)
     - Segment below the tap
     - Expected
     - Measured
   * - 0
     - 1.00000
     - 4.620 um, 1342 Ohm
     - 1.2033 V
     - 1.2033 V
   * - 1
     - 0.98361
     - 4.430 um, 1298 Ohm
     - 1.2234 V
     - 1.2233 V
   * - 2
     - 0.96774
     - 4.250 um, 1257 Ohm
     - 1.2434 V
     - 1.2434 V
   * - 3
     - 0.95238
     - 4.080 um, 1218 Ohm
     - 1.2635 V
     - 1.2634 V
   * - 4
     - 0.93750
     - 3.920 um, 1181 Ohm
     - 1.2835 V
     - 1.2834 V
   * - 5
     - 0.92308
     - 3.765 um, 1145 Ohm
     - 1.3036 V
     - 1.3034 V
   * - 6
     - 0.90909
     - 3.615 um, 1110 Ohm
     - 1.3236 V
     - 1.3235 V
   * - 7
     - 0.89552
     - 3.475 um, 1078 Ohm
     - 1.3437 V
     - 1.3435 V
   * - 8
     - 0.88235
     - 3.340 um, 1047 Ohm
     - 1.3637 V
     - 1.3635 V
   * - 9
     - 0.86957
     - 3.210 um, 1017 Ohm
     - 1.3838 V
     - 1.3836 V
   * - 10
     - 0.85714
     - 3.085 um, 988 Ohm
     - 1.4039 V
     - 1.4036 V
   * - 11
     - 0.84507
     - 2.965 um, 961 Ohm
     - 1.4239 V
     - 1.4236 V
   * - 12
     - 0.83333
     - 2.850 um, 934 Ohm
     - 1.4440 V
     - 1.4436 V
   * - 13
     - 0.82192
     - 2.740 um, 909 Ohm
     - 1.4640 V
     - 1.4637 V
   * - 14
     - 0.81081
     - 2.635 um, 885 Ohm
     - 1.4841 V
     - 1.4837 V
   * - 15
     - 0.80000
     - four bottom stripes, 65480 Ohm
     - 1.5041 V
     - 1.5037 V

The measured outputs fall up to 0.4 mV short of the expected ones at the high codes. The tap
fractions are within 0.02%, so the shortfall is the amplifier's: at code 15 VGSO must sit 39 mV
lower (1.0486 V against 1.0878 V at code 0), and with the loop's finite gain LPI settles 0.33 mV
lower (1.20296 V against 1.20330 V, one operating point at tt_27 of both codes, not kept).

Results after extraction
------------------------

From ``signoff run signoff/sib_ldo.toml`` (signoff 1.6c) on commit 706f433, on the design of the
second trim-rows round (doc/sizing_loop.rst) and the compact drawing (doc/layout.rst), on Magic's RC
extraction of sib_ldo_trim. Each cell is the worst value at that corner over both loads and, where
the row asks, codes 0 and 15. Every row of both cells passed, and DRC, LVS, the LEF, the rebuilt
views and seven planted faults passed too. The run ended in SIGNOFF FAIL only because the pending
row of trim_load_step_undershoot had nothing left under it, and that row was then removed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_27
     - tt_m40
     - tt_125
     - ss_m40
     - ss_125
     - ff_m40
     - ff_125
   * - trim_phase_margin
     - at least 50 deg
     - 69.74
     - 66.33
     - 62.43
     - 65.28
     - 62.61
     - 69.80
     - 62.61
   * - trim_vout_low
     - 1.17 to 1.23 V
     - 1.2043
     - 1.2036
     - 1.2059
     - 1.2030
     - 1.2048
     - 1.2045
     - 1.2076
   * - trim_vout_high
     - 1.45 to 1.55 V
     - 1.5076
     - 1.5082
     - 1.5065
     - 1.5144
     - 1.5121
     - 1.5030
     - 1.4971
   * - trim_quiescent_current
     - at most 40 uA
     - 31.84
     - 31.82
     - 31.39
     - 28.66
     - 28.16
     - 36.31
     - 36.70
   * - trim_noise
     - at most 80 uV
     - 55.10
     - 51.55
     - 61.06
     - 52.38
     - 62.33
     - 50.64
     - 59.60
   * - trim_monotonic (stretch)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - trim_dnl (stretch)
     - at most 0.5 LSB
     - 0.0118
     - 0.0137
     - 0.0154
     - 0.0160
     - 0.0100
     - 0.0152
     - 0.0204
   * - trim_load_step_undershoot (mV)
     - at most 60 mV
     - 34.41
     - 25.73
     - 50.62
     - 28.93
     - 55.64
     - 22.43
     - 45.56
   * - trim_line_step_change (mV, code 0)
     - 57 to 77 mV
     - 66.66
     - 66.58
     - 66.71
     - 66.58
     - 66.69
     - 66.60
     - 66.76
   * - trim_line_step_settling (us)
     - at most 5 us
     - 2.43
     - 2.36
     - 2.58
     - 2.90
     - 3.16
     - 1.87
     - 2.03
   * - trim_line_step_ringing (mV)
     - at most 0.67 mV
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00

Every row is met after extraction. The least margins are the undershoot at code 15 (55.64 mV at
ss_125, 7.3%), where the pass device has 0.3 V across it, and the supply current at code 15
(36.70 uA at ff_125, 8.3%). The phase margin keeps 62.43 deg at worst (tt_125, code 0, no load),
and the line step settles within 3.16 us. trim_vout_low_mc gives 1.1914 V to 1.2141 V. Both
stretch rows are met.

Before this design (commit 3415ec9, on the first drawing) the undershoot at code 15 was 74.84 mV
(63.25 mV at code 0), the least margin of the rows then met was the phase margin at code 0, tt_m40
and 200 uA (56.27 deg, 12.5%), and the supply current read 33.60 uA. A larger C_ff (26 um for
8.055 um), more tail current and a smaller pass device bought the undershoot back
(doc/sizing_loop.rst).

Results on the schematic
------------------------

From ``make sim-trim`` (``signoff sim signoff/sib_ldo.toml trim_dc trim_lstb trim_noise
trim_linearity --schematic``, signoff 1.6c) on the sized design committed with this page. Each cell is
the worst value at that corner over both loads and, where the row asks, codes 0 and 15.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_27
     - tt_m40
     - tt_125
     - ss_m40
     - ss_125
     - ff_m40
     - ff_125
   * - trim_phase_margin
     - at least 50 deg
     - 68.10
     - 59.51
     - 62.70
     - 62.09
     - 63.32
     - 59.54
     - 62.24
   * - trim_vout_low
     - 1.17 to 1.23 V
     - 1.2033
     - 1.2029
     - 1.2043
     - 1.2025
     - 1.2037
     - 1.2033
     - 1.2050
   * - trim_vout_high
     - 1.45 to 1.55 V
     - 1.5037
     - 1.5046
     - 1.5021
     - 1.5113
     - 1.5085
     - 1.4969
     - 1.4936
   * - trim_quiescent_current
     - at most 40 uA
     - 29.31
     - 29.42
     - 28.78
     - 26.53
     - 25.82
     - 33.54
     - 33.70
   * - trim_noise
     - at most 80 uV
     - 54.12
     - 50.57
     - 60.28
     - 51.50
     - 61.65
     - 49.56
     - 58.72
   * - trim_monotonic (stretch)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - trim_dnl (stretch)
     - at most 0.5 LSB
     - 0.0009
     - 0.0019
     - 0.0049
     - 0.0058
     - 0.0010
     - 0.0015
     - 0.0078

Every row is met on the schematic at all seven corners. The least margins are the phase margin at
code 0, tt_m40 and 200 uA (59.51 deg, 19.0%), the supply current at code 15 (33.70 uA at ff_125,
15.8%) and the noise at code 15 (61.65 uV at ss_125, 22.9%). The layout's capacitance at LPI and on
the tree is not in these figures.
