Supply rejection at 1 MHz
=========================

sib_ldo takes its reference from the supply. REF_1V2 is the tap of a nine-unit res_high_po ladder, six units up from VSS, so it is two thirds of VDD_1V8, and C_ref filters it against the ladder's Thevenin resistance. Inside the loop bandwidth the output follows the reference, and the rejection is 20 log(2/3) = -3.5 dB. At 1 MHz the stretch row psrr_1mhz asks for at most -20 dB at every corner and both loads (psrr bench, figure psrr_1mhz_db). The signed-off design gives -15.35 dB at ff_m40 with no load and -21.70 dB at ss_m40, so the row is not met.

Every figure on this page and in the four attempt records comes from signoff's RC extraction of the sized design (designs/sib_ldo.toml) in the signoff run of main at 3415ec9, whose netlists are build/signoff/sib_ldo/netlists/sib_ldo.spice and sib_ldo_trim.spice. Two commands made them, both from the repository with their defaults:

.. code-block:: sh

   python -m sibrailsizer psrr split --workers 4
   python -m sibrailsizer psrr emulate --workers 4

The first writes build/psrr/split.rst and the second build/psrr/emulate.rst, with every deck and log below build/psrr/split and build/psrr/emulate. Both ran on four cores with one ngspice thread each. Both reports of that run are committed beside this page as they were written (doc/psrr_split.rst and doc/psrr_emulate.rst), and the tables below and in the attempt records are copied from them.

The two paths
-------------

Because every node of the circuit sees the supply, we split the psrr bench into two excitations that add up to the whole. The split deck moves the pin of the ladder's top stripe from VDD_1V8 to a port of its own. One ac run puts 1 V on that port alone, which gives the reference path. A second run puts 1 V on the rest of the supply with the port held still, which gives what we call the rest: the pass device, the mirror and every capacitance to the supply. A third run drives both together and must give the psrr bench's figure. The two parts are complex, so they add as vectors, not in dB.

Only the stripe's pin moves, so the 34.7 Ohm of wire between VDD_1V8 and that pin stays on the supply side, which is harmless against the ladder's megohm. On the signed-off extraction the two parts add up to the whole within 6e-6 at every point, and the split netlist repeats the psrr bench within 0.01 dB (build/psrr/split.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - psrr bench (dB)
     - Reference path (dB / deg)
     - Rest (dB / deg)
   * - tt_27
     - 0
     - -19.67
     - -13.95 / -82
     - -16.97 / 69
   * - tt_m40
     - 0
     - -18.99
     - -13.80 / -80
     - -17.98 / 70
   * - tt_125
     - 0
     - -20.58
     - -14.27 / -85
     - -15.34 / 66
   * - ss_m40
     - 0
     - -21.70
     - -15.48 / -85
     - -16.54 / 65
   * - ss_125
     - 0
     - -20.03
     - -15.88 / -91
     - -13.83 / 60
   * - ss_125
     - 200u
     - -20.21
     - -16.76 / -87
     - -14.90 / 60
   * - ff_m40
     - 0
     - -15.35
     - -11.93 / -74
     - -19.55 / 75
   * - ff_m40
     - 200u
     - -15.37
     - -12.11 / -74
     - -19.78 / 74
   * - ff_125
     - 0
     - -17.26
     - -12.45 / -79
     - -17.01 / 71

The 200 uA points not shown lie within 0.6 dB of the no-load ones.

Neither path alone is below -20 dB anywhere. The reference path lags by 74 to 91 degrees and the rest leads by 60 to 75 degrees, so they point almost opposite ways and partly cancel. The figure is the small difference of two larger vectors, and that decides every attempt below.

The reference path
~~~~~~~~~~~~~~~~~~

The tap has six units below it and three above, so its Thevenin resistance is 6 x 3 / 9 = 2 R_u. With one pole the reference path is

   H_ref = (2/3) / (1 + j 2 pi f tau),  tau = 2 R_u C_ref

times the closed-loop gain from the pair's gate to the output, which is close to 1 at 1 MHz (0.94 to 1.04, with 6 to 14 degrees of lag).

At tt_27, R_u is 121.3 kOhm from the kit's sheet resistance and C_ref is 1.952 pF, so tau = 0.473 us and H_ref is -13.46 dB at -71 degrees. The split gives -13.95 dB at -82 degrees. The tap's own response fits a constant of 0.511 us, 8% above the hand figure, because the pair's gates and the wiring add about 0.16 pF to REF_1V2. With that constant the hand formula gives -14.05 dB, and the remaining 11 degrees are the loop's lag.

The pass-device path
~~~~~~~~~~~~~~~~~~~~

The pass device is a PMOS with its source on VDD_1V8. To keep its current, and so the output, still while the supply moves, VGSO must move with the supply. C_c ties VGSO to the output through R_z, and at 1 MHz the output barely moves, so a current of j 2 pi f C_c v_dd must flow in C_c. Only the pair can deliver it, and the pair delivers current only from an error at its inputs, i = gm v_err. In unity feedback that error is the output, so

   H_rest = j 2 pi f C_c / gm

where gm is that of one side of the pair. At tt_27, C_c is 1.74 pF and the operating point of the split deck gives 89.3 uS, so H_rest is 0.122, -18.25 dB at +90 degrees. The split gives -16.97 dB at +69 degrees, 1.3 dB more. The formula leaves out the pass device's own output conductance and the mirror, so it explains the size and the sense of the rest but not its last 16%.

The corners spread the two paths in opposite directions. The rest scales with C_c / gm, which is largest at ss_125 (high capacitance, and the least tail current at the highest temperature, 68.5 uS against 111.7 uS at ff_m40). The reference path scales with 1 / tau, which is smallest at ss_125 (high resistance and capacitance) and largest at ff_m40. So at ff_m40 the reference path is three times the rest and sets the figure, and at ss_125 the rest is the larger one.

The bound from settling
~~~~~~~~~~~~~~~~~~~~~~~

A -100 mV supply step moves REF_1V2 through the same filter, so the line-step settling rows of both cells (1% within 5 us, line_step_settling and trim_line_step_settling) bound tau. The bench starts its count at the edge, and the edge and the loop take about 0.1 us, so one pole settles in about 0.1 us + ln(100) tau = 0.1 us + 4.6 tau. At ss_125 the hand tau is 0.622 us, which gives 2.96 us. The line_step bench gives 3.15 us and the trim_line_step bench 3.17 to 3.18 us at codes 0 and 15, and the split's fitted constant (0.667 us) gives 3.17 us.

The rows therefore allow tau up to (5 - 0.1) / 4.6 = 1.064 us at ss_125. The kit's corners spread tau by 1.737 from ss_125 to ff_m40, so at ff_m40 it can be at most 0.613 us, where one pole gives -15.51 dB on its own. Two equal poles settle to 1% in 6.64 tau, so each may be 0.738 us at ss_125 and 0.425 us at ff_m40, where the filter gives -21.73 dB. These figures are the filter's alone. What the row then reads depends on how much of the rest is left, which the attempts measure.

Only tau counts for the reference path, so a smaller ladder unit with a larger C_ref is the same attempt as the present unit with more C_ref, and the attempts keep the signed-off ladder.

Attempts
--------

Each attempt is an emulation on copies of the extracted netlists of both cells, with kit devices added by the same edit in each. The added parts are not laid out, not sized by the sizer and not signed off. The emulate command runs the attempts in this order:

#. The unchanged netlists get every bench, and every point must repeat signoff's own figure in the run's spec/values.csv within 1e-4.
#. For A, C and C + D the added capacitance is bisected between 0.1 and 4 pF (seven halvings) for the line_step and trim_line_step benches at ss_125, both loads and codes 0 and 15, until both settling rows are just met.
#. The value is swept at 0.2, 0.4, 0.6, 0.7, 0.8, 0.9 and 1.0 of that bound with the psrr bench alone at every corner, then again in eighths of the span between the best value's neighbours. B has no settling bound and is swept over 0.25 to 8 pF.
#. The value with the lowest worst PSRR over both sweeps gets every bench of every binding row of both cells at all seven corners, and the psrr bench is split again on the edited netlist.

Before any attempt the same run repeats signoff's figures on the unchanged netlists. Every point of every binding row and of the PSRR row agrees within 1e-4, the trim line-step rows included, except trim_quiescent_current at ff_125 and code 15. There the emulation reads 33.69 uA at no load and 33.61 uA at 200 uA against signoff's 33.60 uA and 33.52 uA (0.28% more). The signoff run of a68d1c4 gave the same 33.60 uA, so the difference is not a stale run. It comes from ngspice's start-up settings. signoff starts ngspice with ``set ngbehavior=hsa`` and ``set ng_nomodcheck``, and the sizer's runs use neither, so ngspice checks the BSIM4 parameters and warns, for the kit's pfet models at this corner, that it sets A2 to 1 and A1 to 0. The emulation's own deck for that point, run alone, gives 33.689 uA as the emulation runs it, 33.667 uA with ng_nomodcheck, 33.616 uA with hsa, and exactly signoff's 33.596 uA with both. Every other point agrees within 1e-4 without the two settings, so the attempts' figures stand. The emulate command exits with a failure for as long as the point differs, and the miss is listed in its report.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Added area (um2)
     - Worst PSRR (dB)
     - Least binding margin
     - Binding rows
   * - Signed off
     - none
     - 0
     - -15.35 (ff_m40, no load)
     - load_step_undershoot +3.644 mV (6.1%)
     - every row met
   * - 1 (PSRR attempt 1)
     - R_f 0.5 MOhm and C_f 0.1763 pF, a second reference pole
     - 617
     - -19.72 (ss_125, no load)
     - load_step_undershoot +0.507 mV (0.8%)
     - every row met
   * - 2 (PSRR attempt 2)
     - C_g 4 pF from VGSO to VDD_1V8
     - 1986
     - -16.11 (ff_m40, no load)
     - load_step_undershoot -375.5 mV
     - phase_margin, trim_phase_margin and load_step_undershoot missed
   * - 3 (PSRR attempt 3)
     - C_ref plus 0.7671 pF
     - 378
     - -19.36 (ff_m40, 200 uA)
     - phase_margin +2.863 deg (5.7%)
     - every row met
   * - 4 (PSRR attempt 4)
     - C_ref plus 1.227 pF and C_c times 0.75
     - 391
     - -20.36 (ff_m40, 200 uA)
     - trim_line_step_settling +0.0325 us (0.6%)
     - every row met

The margin in percent is the sizer's, the distance to the limit over the limit's size, or over the half width of a window. The added area counts MIM units and resistor stripes at the layout's pitch, and the smaller C_c of attempt 4 gives back 215 um2.

Attempts 1 to 3 miss the row. Removing more of the reference path leaves the rest, which is -13.8 dB at ss_125, and the cancellation that keeps ss_125 near -20 dB on the signed-off design then falls away. A second pole turns the reference path too far in phase at ss_125 (attempt 1), a gate capacitor hardly moves the rest and costs the loop (attempt 2), and more C_ref alone meets ff_m40 and ss_125 at -19.36 dB (attempt 3). Attempt 4 lowers the rest itself with a smaller C_c, so C_ref can grow to its settling bound, and in the emulation it meets the row at every corner with every binding row met.

Adoption
~~~~~~~~

The sizer ranks stretch rows only among designs whose least binding margin is at least 5%, because margins of about 1% are gone after extraction of drawn parts and under mismatch (Design review of the sib_ldo plan, second round, finding 10). The Monte Carlo phase margin of sib_ldo at tt_m40 and 200 uA alone has a sigma of 1.22 deg over 40 seeds on the schematic (Monte Carlo).

No attempt meets -20 dB at every corner with every binding row met and a least binding margin of at least 5%. Attempt 4 meets the row only below that gate. Its least binding margin is 0.6% (trim_line_step_settling, 4.968 us at ss_125), and trim_phase_margin keeps 0.355 deg (0.7%), line_step_settling 0.0525 us (1.1%) and phase_margin 2.357 deg (4.7%). It is therefore not adopted, designs/sib_ldo.toml is unchanged, and psrr_1mhz stays on the pending list. The only attempt that keeps the gate is attempt 3, at -19.36 dB with 5.7%.

To close the row, a smaller C_c would have to be sized by the sizer together with the rest of the loop, so that both phase margins keep 5%, with C_ref below its settling bound by the same share, and then laid out and signed off after extraction.

Rows the attempts do not judge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Monte Carlo rows (vout_mc, trim_vout_low_mc) are dc figures, and the added parts carry no dc current, so the operating point stays as signed off and the dc rows are judged instead. The area is a figure of the layout, and the added parts are not laid out (each attempt's added MIM and stripe area is given instead). The trim string's monotonicity and DNL are dc stretch rows that the added parts leave alone. trim_load_step_undershoot is held open in signoff's pending list because it misses after extraction (74.84 mV at ss_125 and code 15 against at most 60 mV), so it binds no attempt and its bench is not run.
