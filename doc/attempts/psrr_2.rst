PSRR attempt 2: capacitance from VGSO to the supply
===================================================

A capacitor C_g from the pass device's gate VGSO to VDD_1V8 works against C_c as a divider, so that at 1 MHz the gate should follow the supply without the pair's help and the pass device's share of the figure (the rest) should fall.

The attempt is an emulation on the extracted netlist. Its parts are kit devices (sky130_fd_pr__cap_mim_m3_1) added to copies of sib_ldo.spice and sib_ldo_trim.spice from the signoff run of main at 3415ec9, by the same edit in both cells. They are not laid out, not sized by the sizer and not signed off, and they carry no wiring, coupling or bottom-plate parasitics of their own.

That is enough to decide. The best figure of the sweep misses by 3.9 dB, and at that value the phase margins and the load step miss by far. Wiring of a drawn C_g only adds capacitance at VGSO.

Sweep of C_g
------------

C_g was swept over 0.25 to 8 pF, one square MIM unit each, with the psrr bench alone at every corner. C_g does not slow the reference filter, so it has no settling search. The value with the lowest worst figure got every bench.

==============  ===============  =========
Change          Worst PSRR (dB)  Point
==============  ===============  =========
B, C_g 0.25 pF  -15.39           ff_m40, 0
B, C_g 0.5 pF   -15.44           ff_m40, 0
B, C_g 1 pF     -15.53           ff_m40, 0
B, C_g 2 pF     -15.72           ff_m40, 0
B, C_g 4 pF     -16.11           ff_m40, 0
B, C_g 8 pF     -12.68           ss_125, 0
==============  ===============  =========

The hand figure of the rest explains the small effect. For the pass current to stay still VGSO must move with the supply, and then C_g carries no current, while C_c still needs j 2 pi f C_c v_dd from the pair. C_g only helps through the parts the formula leaves out. At 8 pF the gate's pole falls low enough that the loop peaks near 1 MHz at ss_125.

Figures at 4 pF
---------------

=======================  ============  ===============  ===============  =====================  ==========  ==========  ===
Row                      Cell          Limit            Least margin at  Point                  Margin      Margin (%)  Met
=======================  ============  ===============  ===============  =====================  ==========  ==========  ===
phase_margin             sib_ldo       at least 50 deg  28.25            ss_125, 0              -21.75 deg  -43.5%      no
vout                     sib_ldo       1.17 to 1.23 V   1.205            ff_125, 0              +0.02514 V  +83.8%      yes
load_step_undershoot     sib_ldo       at most 60 mV    435.5            ss_125                 -375.5 mV   -625.9%     no
quiescent_current        sib_ldo       at most 40 uA    31.5             ff_m40, 0              +8.503 uA   +21.3%      yes
noise                    sib_ldo       at most 80 uV    48.53            ss_125, 0              +31.47 uV   +39.3%      yes
line_step_change         sib_ldo       57 to 77 mV      66.36            ff_m40, 0              +9.356 mV   +93.6%      yes
line_step_settling       sib_ldo       at most 5 us     3.158            ss_125, 200u           +1.842 us   +36.8%      yes
line_step_ringing        sib_ldo       at most 0.67 mV  0                tt_27, 0               +0.67 mV    +100.0%     yes
trim_phase_margin        sib_ldo_trim  at least 50 deg  26.05            ss_125, code 0, 0      -23.95 deg  -47.9%      no
trim_vout_low            sib_ldo_trim  1.17 to 1.23 V   1.205            ff_125, code 0, 0      +0.02504 V  +83.5%      yes
trim_vout_high           sib_ldo_trim  1.45 to 1.55 V   1.514            ss_m40, code 15, 0     +0.03584 V  +71.7%      yes
trim_quiescent_current   sib_ldo_trim  at most 40 uA    33.69            ff_125, code 15, 0     +6.311 uA   +15.8%      yes
trim_noise               sib_ldo_trim  at most 80 uV    61.84            ss_125, code 15, 0     +18.16 uV   +22.7%      yes
trim_line_step_change    sib_ldo_trim  57 to 77 mV      66.35            ff_m40, code 0, 0      +9.353 mV   +93.5%      yes
trim_line_step_settling  sib_ldo_trim  at most 5 us     3.183            ss_125, code 15, 200u  +1.817 us   +36.4%      yes
trim_line_step_ringing   sib_ldo_trim  at most 0.67 mV  0                tt_27, code 0, 0       +0.67 mV    +100.0%     yes
psrr_1mhz                sib_ldo       at most -20 dB   -16.11           ff_m40, 0              -3.888 dB   -19.4%      no
=======================  ============  ===============  ===============  =====================  ==========  ==========  ===

======  ====  =========  =========================  ===============
Corner  Load  PSRR (dB)  Reference path (dB / deg)  Rest (dB / deg)
======  ====  =========  =========================  ===============
tt_27   0     -20.79     -12.87 / -86               -14.51 / 71
tt_27   200u  -20.36     -14.27 / -82               -16.04 / 69
tt_m40  0     -20.02     -13.08 / -83               -15.90 / 73
tt_m40  200u  -19.82     -14.02 / -81               -16.91 / 70
tt_125  0     -21.08     -12.43 / -92               -12.09 / 67
tt_125  200u  -20.61     -14.79 / -84               -14.67 / 66
ss_m40  0     -22.31     -14.37 / -89               -14.38 / 68
ss_m40  200u  -21.66     -15.78 / -85               -15.89 / 66
ss_125  0     -17.43     -13.01 / -101              -9.79 / 59
ss_125  200u  -19.35     -16.59 / -89               -13.68 / 61
ff_m40  0     -16.11     -11.49 / -77               -17.34 / 77
ff_m40  200u  -16.26     -12.07 / -75               -17.99 / 75
ff_125  0     -18.36     -11.34 / -83               -14.13 / 73
ff_125  200u  -18.34     -12.79 / -79               -15.75 / 71
======  ====  =========  =========================  ===============

Verdict
-------

The attempt misses. Its best worst figure is -16.11 dB at ff_m40 with 4 pF, only 0.76 dB better than the signed-off design. At 4 pF the phase margin falls to 28.25 deg (ss_125, no load) and that of sib_ldo_trim to 26.05 deg (ss_125, code 0), and the load step undershoots by 435.5 mV, because VGSO has 4 pF more to slew. Smaller values keep more of those rows but give even less rejection (-15.39 dB at 0.25 pF), so no value of C_g reaches -20 dB.

Run: ``python -m sibrailsizer psrr emulate --workers 4`` from the repository with its defaults, on copies of the netlists of the signoff run of main at 3415ec9 (build/signoff/sib_ldo/netlists) and checked against that run's spec/values.csv. The generated report is build/psrr/emulate.rst, and this attempt's decks and logs are in build/psrr/emulate/2_B and sweep_B.
