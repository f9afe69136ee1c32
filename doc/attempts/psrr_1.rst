PSRR attempt 1: a second reference filter stage
===============================================

A resistor R_f from REF_1V2 to the gates of the pair's reference side and a capacitor C_f from those gates to VSS make the reference filter second order. Two poles fall faster above their corners, so for the same settling they should give more attenuation at 1 MHz than C_ref alone (the filter's bound is -21.73 dB at ff_m40 with two equal poles, against -15.51 dB with one).

R_f is 0.5 MOhm at tt_27, drawn as 9 stripes of res_high_po_0p35, 0.35 by 54.87 um, in series. It is fixed so that its noise stays inside the noise rows. C_f is one square MIM unit.

The attempt is an emulation on the extracted netlist. Its parts are kit devices (sky130_fd_pr__cap_mim_m3_1 and sky130_fd_pr__res_high_po_0p35) added to copies of sib_ldo.spice and sib_ldo_trim.spice from the signoff run of main at 3415ec9, by the same edit in both cells. They are not laid out, not sized by the sizer and not signed off, and they carry no wiring, coupling or bottom-plate parasitics of their own.

That is enough to decide. A drawn C_f and R_f would add capacitance at the pair's gates, which acts as a larger C_f, and the sweeps below show that past the best value a larger C_f only makes the worst figure worse.

Search of C_f
-------------

C_f was bisected between 0.1 and 4 pF for the line_step and trim_line_step benches at ss_125, both loads and codes 0 and 15, against the settling rows' 5 us. Each value tried is listed with the slowest point of each row. The largest C_f that meets both rows is 0.5875 pF, and the trim cell is the slower by 0.02 us.

==========  =======================  ============================
Added (pF)  line_step_settling (us)  trim_line_step_settling (us)
==========  =======================  ============================
0.1         3.438                    3.462
4           16.72                    16.73
2.05        11.01                    11.02
1.075       6.897                    6.912
0.5875      4.973                    4.992
0.8312      5.907                    5.923
0.7094      5.433                    5.452
0.6484      5.202                    5.218
0.618       5.088                    5.107
==========  =======================  ============================

Sweeps
------

C_f was swept below that bound with the psrr bench alone at every corner, and then in eighths of the span from zero to 0.235 pF around the best value of the first sweep.

=================================  ===============  =========
Change                             Worst PSRR (dB)  Point
=================================  ===============  =========
A, R_f 0.5 MOhm and C_f 0.1175 pF  -18.57           ff_m40, 0
A, R_f 0.5 MOhm and C_f 0.235 pF   -18.47           ss_125, 0
A, R_f 0.5 MOhm and C_f 0.3525 pF  -16.97           ss_125, 0
A, R_f 0.5 MOhm and C_f 0.4112 pF  -16.51           ss_125, 0
A, R_f 0.5 MOhm and C_f 0.47 pF    -16.17           ss_125, 0
A, R_f 0.5 MOhm and C_f 0.5287 pF  -15.90           ss_125, 0
A, R_f 0.5 MOhm and C_f 0.5875 pF  -15.68           ss_125, 0
=================================  ===============  =========

==================================  ===============  =========
Change                              Worst PSRR (dB)  Point
==================================  ===============  =========
A, R_f 0.5 MOhm and C_f 0.02938 pF  -16.76           ff_m40, 0
A, R_f 0.5 MOhm and C_f 0.05875 pF  -17.33           ff_m40, 0
A, R_f 0.5 MOhm and C_f 0.08813 pF  -17.93           ff_m40, 0
A, R_f 0.5 MOhm and C_f 0.1469 pF   -19.24           ff_m40, 0
A, R_f 0.5 MOhm and C_f 0.1763 pF   -19.72           ss_125, 0
A, R_f 0.5 MOhm and C_f 0.2056 pF   -19.04           ss_125, 0
==================================  ===============  =========

Up to about 0.15 pF the worst figure is at ff_m40 and falls as C_f grows. Above it the worst figure moves to ss_125. There the rest leads by about 60 degrees, and the second pole turns the reference path to about -130 degrees, so it no longer cancels the rest and the figure rises with C_f. The two ends cross near 0.176 pF, which got every bench.

Figures at 0.1763 pF
--------------------

=======================  ============  ===============  ===============  =====================  ==========  ==========  ===
Row                      Cell          Limit            Least margin at  Point                  Margin      Margin (%)  Met
=======================  ============  ===============  ===============  =====================  ==========  ==========  ===
phase_margin             sib_ldo       at least 50 deg  57.93            ss_m40, 200u           +7.925 deg  +15.9%      yes
vout                     sib_ldo       1.17 to 1.23 V   1.205            ff_125, 0              +0.02514 V  +83.8%      yes
load_step_undershoot     sib_ldo       at most 60 mV    59.49            ss_125                 +0.507 mV   +0.8%       yes
quiescent_current        sib_ldo       at most 40 uA    31.5             ff_m40, 0              +8.503 uA   +21.3%      yes
noise                    sib_ldo       at most 80 uV    60.14            ss_125, 0              +19.86 uV   +24.8%      yes
line_step_change         sib_ldo       57 to 77 mV      66.36            ff_m40, 0              +9.356 mV   +93.6%      yes
line_step_settling       sib_ldo       at most 5 us     3.638            ss_125, 0              +1.362 us   +27.2%      yes
line_step_ringing        sib_ldo       at most 0.67 mV  0                tt_27, 0               +0.67 mV    +100.0%     yes
trim_phase_margin        sib_ldo_trim  at least 50 deg  57.63            ff_125, code 0, 0      +7.626 deg  +15.3%      yes
trim_vout_low            sib_ldo_trim  1.17 to 1.23 V   1.205            ff_125, code 0, 0      +0.02504 V  +83.5%      yes
trim_vout_high           sib_ldo_trim  1.45 to 1.55 V   1.514            ss_m40, code 15, 0     +0.03585 V  +71.7%      yes
trim_quiescent_current   sib_ldo_trim  at most 40 uA    33.69            ff_125, code 15, 0     +6.311 uA   +15.8%      yes
trim_noise               sib_ldo_trim  at most 80 uV    76.24            ss_125, code 15, 0     +3.763 uV   +4.7%       yes
trim_line_step_change    sib_ldo_trim  57 to 77 mV      66.35            ff_m40, code 0, 0      +9.353 mV   +93.5%      yes
trim_line_step_settling  sib_ldo_trim  at most 5 us     3.663            ss_125, code 15, 200u  +1.337 us   +26.7%      yes
trim_line_step_ringing   sib_ldo_trim  at most 0.67 mV  0                tt_27, code 0, 0       +0.67 mV    +100.0%     yes
psrr_1mhz                sib_ldo       at most -20 dB   -19.72           ss_125, 0              -0.2827 dB  -1.4%       no
=======================  ============  ===============  ===============  =====================  ==========  ==========  ===

======  ====  =========  =========================  ===============
Corner  Load  PSRR (dB)  Reference path (dB / deg)  Rest (dB / deg)
======  ====  =========  =========================  ===============
tt_27   0     -37.93     -15.98 / -114              -16.44 / 69
tt_27   200u  -40.79     -16.41 / -113              -16.93 / 68
tt_m40  0     -30.72     -15.78 / -112              -17.42 / 71
tt_m40  200u  -31.34     -16.08 / -111              -17.72 / 70
tt_125  0     -29.32     -16.42 / -119              -14.84 / 66
tt_125  200u  -31.78     -17.09 / -116              -15.66 / 66
ss_m40  0     -28.23     -18.01 / -122              -16.01 / 66
ss_m40  200u  -29.44     -18.43 / -121              -16.44 / 65
ss_125  0     -19.72     -18.64 / -131              -13.34 / 60
ss_125  200u  -21.28     -19.58 / -126              -14.45 / 61
ff_m40  0     -19.91     -13.42 / -100              -18.97 / 76
ff_m40  200u  -20.04     -13.62 / -100              -19.17 / 75
ff_125  0     -26.29     -14.07 / -107              -16.49 / 71
ff_125  200u  -26.11     -14.52 / -105              -17.06 / 71
======  ====  =========  =========================  ===============

Verdict
-------

The attempt misses. At 0.1763 pF the worst figure is -19.72 dB at ss_125 with no load, 0.28 dB short of the row, and ff_m40 follows at -19.91 dB. Every binding row of both cells is met, but the load step undershoots by 59.49 mV at ss_125 (0.51 mV, 0.8%, inside its 60 mV limit), and R_f's own noise takes sib_ldo_trim to 76.24 uVrms at ss_125 and code 15 (4.7% inside the row, against 61.8 uVrms signed off). With R_f between REF_1V2 and the pair's gates, the gate-to-drain capacitance of the pair couples the fall of VGSO during the load step into the gates, which only C_f holds, so the undershoot grows by 3.1 mV over the signed-off design. At the settling bound (0.5875 pF) the figure is -15.68 dB.

Run: ``python -m sibrailsizer psrr emulate --workers 4`` from the repository with its defaults, on copies of the netlists of the signoff run of main at 3415ec9 (build/signoff/sib_ldo/netlists) and checked against that run's spec/values.csv. The generated report is build/psrr/emulate.rst, and this attempt's decks and logs are in build/psrr/emulate/1_A, search_A, sweep_A and sweep_A_finer.
