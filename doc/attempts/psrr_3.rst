PSRR attempt 3: more C_ref
==========================

More capacitance from REF_1V2 to VSS lowers the reference path at 1 MHz. The line-step settling rows bound it, and the bound is on the time constant 2 R_u C_ref alone, so a smaller ladder unit with a larger C_ref would give the same figures. The attempt therefore keeps the signed-off ladder (two stripes of 59.98 um for each unit) and adds MIM to C_ref.

The attempt is an emulation on the extracted netlist. Its parts are kit devices (sky130_fd_pr__cap_mim_m3_1) added to copies of sib_ldo.spice and sib_ldo_trim.spice from the signoff run of main at 3415ec9, by the same edit in both cells. They are not laid out, not sized by the sizer and not signed off, and they carry no wiring, coupling or bottom-plate parasitics of their own.

That is enough to decide. A drawn part's wiring on REF_1V2 is more C_ref, which the sweeps below already cover, and their best value misses the row with the part free of parasitics.

Search of the added capacitance
-------------------------------

The added capacitance was bisected between 0.1 and 4 pF for the line_step and trim_line_step benches at ss_125, both loads and codes 0 and 15, against the settling rows' 5 us. The largest value that meets both rows is 1.227 pF, which makes C_ref 1.6 times the signed-off 1.952 pF. The trim cell settles 0.02 us later than sib_ldo at every value tried.

==========  =======================  ============================
Added (pF)  line_step_settling (us)  trim_line_step_settling (us)
==========  =======================  ============================
0.1         3.303                    3.322
4           9.002                    9.027
2.05        6.157                    6.183
1.075       4.732                    4.753
1.562       5.447                    5.468
1.319       5.088                    5.112
1.197       4.912                    4.933
1.258       5.003                    5.022
1.227       4.952                    4.978
==========  =======================  ============================

Sweeps
------

The added capacitance was swept below that bound with the psrr bench alone at every corner, and then in eighths of the span from 0.7364 to 0.9819 pF around the best value of the first sweep.

=======================  ===============  ============
Change                   Worst PSRR (dB)  Point
=======================  ===============  ============
C, C_ref plus 0.2455 pF  -16.68           ff_m40, 200u
C, C_ref plus 0.4909 pF  -17.96           ff_m40, 200u
C, C_ref plus 0.7364 pF  -19.21           ff_m40, 200u
C, C_ref plus 0.8591 pF  -19.26           ss_125, 0
C, C_ref plus 0.9819 pF  -19.09           ss_125, 0
C, C_ref plus 1.105 pF   -18.92           ss_125, 0
C, C_ref plus 1.227 pF   -18.76           ss_125, 0
=======================  ===============  ============

=======================  ===============  ============
Change                   Worst PSRR (dB)  Point
=======================  ===============  ============
C, C_ref plus 0.7671 pF  -19.36           ff_m40, 200u
C, C_ref plus 0.7978 pF  -19.35           ss_125, 0
C, C_ref plus 0.8285 pF  -19.30           ss_125, 0
C, C_ref plus 0.8898 pF  -19.22           ss_125, 0
C, C_ref plus 0.9205 pF  -19.17           ss_125, 0
C, C_ref plus 0.9512 pF  -19.13           ss_125, 0
=======================  ===============  ============

Below about 0.77 pF the worst figure is at ff_m40, where the reference path sets it, and it falls as C_ref grows. Above it the worst figure is at ss_125, where the rest (-13.9 dB at +60 degrees) is larger than the reference path, and a smaller reference path cancels less of it. The two ends cross between 0.767 and 0.798 pF, short of -20 dB. The value 0.7671 pF got every bench.

Figures at 0.7671 pF
--------------------

=======================  ============  ===============  ===============  ====================  ==========  ==========  ===
Row                      Cell          Limit            Least margin at  Point                 Margin      Margin (%)  Met
=======================  ============  ===============  ===============  ====================  ==========  ==========  ===
phase_margin             sib_ldo       at least 50 deg  52.86            ss_m40, 200u          +2.863 deg  +5.7%       yes
vout                     sib_ldo       1.17 to 1.23 V   1.205            ff_125, 0             +0.02514 V  +83.8%      yes
load_step_undershoot     sib_ldo       at most 60 mV    56.15            ss_125                +3.849 mV   +6.4%       yes
quiescent_current        sib_ldo       at most 40 uA    31.5             ff_m40, 0             +8.503 uA   +21.3%      yes
noise                    sib_ldo       at most 80 uV    48.26            ss_125, 0             +31.74 uV   +39.7%      yes
line_step_change         sib_ldo       57 to 77 mV      66.36            ff_m40, 0             +9.356 mV   +93.6%      yes
line_step_settling       sib_ldo       at most 5 us     4.282            ss_125, 0             +0.7175 us  +14.4%      yes
line_step_ringing        sib_ldo       at most 0.67 mV  0                tt_27, 0              +0.67 mV    +100.0%     yes
trim_phase_margin        sib_ldo_trim  at least 50 deg  56.02            tt_m40, code 0, 200u  +6.02 deg   +12.0%      yes
trim_vout_low            sib_ldo_trim  1.17 to 1.23 V   1.205            ff_125, code 0, 0     +0.02504 V  +83.5%      yes
trim_vout_high           sib_ldo_trim  1.45 to 1.55 V   1.514            ss_m40, code 15, 0    +0.03585 V  +71.7%      yes
trim_quiescent_current   sib_ldo_trim  at most 40 uA    33.69            ff_125, code 15, 0    +6.311 uA   +15.8%      yes
trim_noise               sib_ldo_trim  at most 80 uV    61.49            ss_125, code 15, 0    +18.51 uV   +23.1%      yes
trim_line_step_change    sib_ldo_trim  57 to 77 mV      66.35            ff_m40, code 0, 0     +9.353 mV   +93.5%      yes
trim_line_step_settling  sib_ldo_trim  at most 5 us     4.303            ss_125, code 15, 0    +0.6975 us  +13.9%      yes
trim_line_step_ringing   sib_ldo_trim  at most 0.67 mV  0                tt_27, code 0, 0      +0.67 mV    +100.0%     yes
psrr_1mhz                sib_ldo       at most -20 dB   -19.36           ff_m40, 200u          -0.6362 dB  -3.2%       no
=======================  ============  ===============  ===============  ====================  ==========  ==========  ===

======  ====  =========  =========================  ===============
Corner  Load  PSRR (dB)  Reference path (dB / deg)  Rest (dB / deg)
======  ====  =========  =========================  ===============
tt_27   0     -24.02     -16.48 / -87               -17.03 / 69
tt_27   200u  -23.55     -16.87 / -85               -17.52 / 68
tt_m40  0     -23.79     -16.31 / -85               -18.05 / 71
tt_m40  200u  -23.38     -16.59 / -84               -18.37 / 69
tt_125  0     -22.95     -16.82 / -90               -15.40 / 66
tt_125  200u  -22.77     -17.45 / -87               -16.19 / 65
ss_m40  0     -23.92     -18.07 / -89               -16.60 / 66
ss_m40  200u  -23.60     -18.46 / -87               -17.05 / 65
ss_125  0     -19.39     -18.50 / -95               -13.88 / 60
ss_125  200u  -20.03     -19.37 / -90               -14.95 / 60
ff_m40  0     -19.44     -14.31 / -80               -19.64 / 76
ff_m40  200u  -19.36     -14.49 / -79               -19.86 / 74
ff_125  0     -21.95     -14.88 / -84               -17.08 / 71
ff_125  200u  -21.63     -15.30 / -82               -17.63 / 70
======  ====  =========  =========================  ===============

Verdict
-------

The attempt misses, though it is the only one that keeps the 5% least binding margin. At 0.7671 pF added to C_ref (378 um2 of MIM) the worst figure is -19.36 dB at ff_m40 and 200 uA, with -19.39 dB at ss_125 and no load, and every binding row of both cells is met. The least margin is the phase margin's, 52.86 deg at ss_m40 and 200 uA (2.86 deg or 5.7% above the row, against 3.04 deg on the signed-off design). Both settling rows keep about 0.7 us (4.282 us for sib_ldo, 4.303 us for sib_ldo_trim at ss_125). At the settling bound (1.227 pF) the figure is -18.76 dB at ss_125. With C_ref alone, the attenuation at ff_m40 and the cancellation at ss_125 pull in opposite directions and meet 0.64 dB short of the row.

Run: ``python -m sibrailsizer psrr emulate --workers 4`` from the repository with its defaults, on copies of the netlists of the signoff run of main at 3415ec9 (build/signoff/sib_ldo/netlists) and checked against that run's spec/values.csv. The generated report is build/psrr/emulate.rst, and this attempt's decks and logs are in build/psrr/emulate/3_C, search_C, sweep_C and sweep_C_finer.
