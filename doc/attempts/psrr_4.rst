PSRR attempt 4: more C_ref with a smaller C_c
=============================================

The two paths show that at ss_125 the rest, which scales with C_c / gm, sets the figure once C_ref grows. This attempt adds capacitance to C_ref as attempt 3 does and also scales C_c by 0.75, so the rest falls by about 2 dB and C_ref can grow up to its settling bound before ss_125 takes over. C_c is scaled on each of its extracted MIM units, whose area shrinks with its side from 29.345 to 25.415 um, and R_z is kept.

The attempt is an emulation on the extracted netlist. Its parts are kit devices (sky130_fd_pr__cap_mim_m3_1) added to copies of sib_ldo.spice and sib_ldo_trim.spice from the signoff run of main at 3415ec9, by the same edit in both cells. They are not laid out, not sized by the sizer and not signed off, and they carry no wiring, coupling or bottom-plate parasitics of their own. The smaller C_c is the extracted unit redrawn smaller in the netlist, not a new layout.

The attempt meets the row in the emulation, so the caveats matter here. Its margins are thin (below), and a drawn C_ref and a redrawn C_c bring wiring and bottom-plate capacitance that the emulation leaves out.

Search of the added capacitance
-------------------------------

With C_c times 0.75, the added capacitance was bisected between 0.1 and 4 pF for the line_step and trim_line_step benches at ss_125, both loads and codes 0 and 15, against the settling rows' 5 us. The smaller C_c settles 0.005 to 0.01 us sooner than in attempt 3, and the largest value that meets both rows is again 1.227 pF (the next value tried, 1.258 pF, settles in 5.013 us in sib_ldo_trim).

==========  =======================  ============================
Added (pF)  line_step_settling (us)  trim_line_step_settling (us)
==========  =======================  ============================
0.1         3.292                    3.312
4           8.998                    9.018
2.05        6.152                    6.173
1.075       4.723                    4.742
1.562       5.438                    5.457
1.319       5.082                    5.103
1.197       4.902                    4.923
1.258       4.992                    5.013
1.227       4.947                    4.968
==========  =======================  ============================

Sweeps
------

The added capacitance was swept below that bound with the psrr bench alone at every corner, and then in eighths of the span from 1.105 to 1.227 pF.

===========================================  ===============  ============
Change                                       Worst PSRR (dB)  Point
===========================================  ===============  ============
C + D, C_ref plus 0.2455 pF, C_c times 0.75  -15.84           ff_m40, 0
C + D, C_ref plus 0.4909 pF, C_c times 0.75  -17.02           ff_m40, 0
C + D, C_ref plus 0.7364 pF, C_c times 0.75  -18.17           ff_m40, 0
C + D, C_ref plus 0.8591 pF, C_c times 0.75  -18.73           ff_m40, 0
C + D, C_ref plus 0.9819 pF, C_c times 0.75  -19.28           ff_m40, 200u
C + D, C_ref plus 1.105 pF, C_c times 0.75   -19.82           ff_m40, 200u
C + D, C_ref plus 1.227 pF, C_c times 0.75   -20.36           ff_m40, 200u
===========================================  ===============  ============

==========================================  ===============  ============
Change                                      Worst PSRR (dB)  Point
==========================================  ===============  ============
C + D, C_ref plus 1.12 pF, C_c times 0.75   -19.89           ff_m40, 200u
C + D, C_ref plus 1.135 pF, C_c times 0.75  -19.96           ff_m40, 200u
C + D, C_ref plus 1.151 pF, C_c times 0.75  -20.02           ff_m40, 200u
C + D, C_ref plus 1.166 pF, C_c times 0.75  -20.09           ff_m40, 200u
C + D, C_ref plus 1.181 pF, C_c times 0.75  -20.16           ff_m40, 200u
C + D, C_ref plus 1.197 pF, C_c times 0.75  -20.22           ff_m40, 200u
C + D, C_ref plus 1.212 pF, C_c times 0.75  -20.29           ff_m40, 200u
==========================================  ===============  ============

With the smaller C_c the worst figure stays at ff_m40 up to the bound and falls steadily with C_ref, so the best value is the bound itself, 1.227 pF, which got every bench.

Figures at 1.227 pF
-------------------

=======================  ============  ===============  ===============  ==================  ==========  ==========  ===
Row                      Cell          Limit            Least margin at  Point               Margin      Margin (%)  Met
=======================  ============  ===============  ===============  ==================  ==========  ==========  ===
phase_margin             sib_ldo       at least 50 deg  52.36            ss_m40, 200u        +2.357 deg  +4.7%       yes
vout                     sib_ldo       1.17 to 1.23 V   1.205            ff_125, 0           +0.02514 V  +83.8%      yes
load_step_undershoot     sib_ldo       at most 60 mV    53.64            ss_125              +6.361 mV   +10.6%      yes
quiescent_current        sib_ldo       at most 40 uA    31.5             ff_m40, 0           +8.503 uA   +21.3%      yes
noise                    sib_ldo       at most 80 uV    48.09            ss_125, 0           +31.91 uV   +39.9%      yes
line_step_change         sib_ldo       57 to 77 mV      66.36            ff_m40, 0           +9.356 mV   +93.6%      yes
line_step_settling       sib_ldo       at most 5 us     4.947            ss_125, 0           +0.0525 us  +1.1%       yes
line_step_ringing        sib_ldo       at most 0.67 mV  0                tt_27, 0            +0.67 mV    +100.0%     yes
trim_phase_margin        sib_ldo_trim  at least 50 deg  50.36            ff_125, code 15, 0  +0.355 deg  +0.7%       yes
trim_vout_low            sib_ldo_trim  1.17 to 1.23 V   1.205            ff_125, code 0, 0   +0.02504 V  +83.5%      yes
trim_vout_high           sib_ldo_trim  1.45 to 1.55 V   1.514            ss_m40, code 15, 0  +0.03585 V  +71.7%      yes
trim_quiescent_current   sib_ldo_trim  at most 40 uA    33.69            ff_125, code 15, 0  +6.311 uA   +15.8%      yes
trim_noise               sib_ldo_trim  at most 80 uV    61.29            ss_125, code 15, 0  +18.71 uV   +23.4%      yes
trim_line_step_change    sib_ldo_trim  57 to 77 mV      66.35            ff_m40, code 0, 0   +9.353 mV   +93.5%      yes
trim_line_step_settling  sib_ldo_trim  at most 5 us     4.968            ss_125, code 0, 0   +0.0325 us  +0.6%       yes
trim_line_step_ringing   sib_ldo_trim  at most 0.67 mV  0                tt_27, code 0, 0    +0.67 mV    +100.0%     yes
psrr_1mhz                sib_ldo       at most -20 dB   -20.36           ff_m40, 200u        +0.3569 dB  +1.8%       yes
=======================  ============  ===============  ===============  ==================  ==========  ==========  ===

======  ====  =========  =========================  ===============
Corner  Load  PSRR (dB)  Reference path (dB / deg)  Rest (dB / deg)
======  ====  =========  =========================  ===============
tt_27   0     -26.75     -17.65 / -86               -19.20 / 74
tt_27   200u  -26.23     -17.97 / -85               -19.57 / 73
tt_m40  0     -25.70     -17.47 / -85               -20.20 / 76
tt_m40  200u  -25.36     -17.70 / -84               -20.45 / 75
tt_125  0     -27.06     -18.00 / -89               -17.57 / 72
tt_125  200u  -26.50     -18.51 / -87               -18.20 / 71
ss_m40  0     -28.25     -19.22 / -89               -18.68 / 72
ss_m40  200u  -27.54     -19.54 / -87               -19.03 / 71
ss_125  0     -23.01     -19.65 / -93               -15.97 / 67
ss_125  200u  -23.40     -20.39 / -90               -16.83 / 67
ff_m40  0     -20.38     -15.46 / -81               -21.84 / 80
ff_m40  200u  -20.36     -15.61 / -80               -22.01 / 79
ff_125  0     -23.42     -16.06 / -84               -19.30 / 76
ff_125  200u  -23.21     -16.39 / -83               -19.73 / 74
======  ====  =========  =========================  ===============

Verdict
-------

The emulation meets the row, and it is not adopted. The worst figure is -20.36 dB at ff_m40 and 200 uA (0.36 dB inside the row), and every binding row of both cells is met, but four of them are met with less than the 5% least binding margin that the sizer asks of a design before it ranks stretch rows:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Point
     - Margin
   * - trim_line_step_settling
     - 4.968 us
     - ss_125, code 0, no load
     - 0.0325 us (0.6%)
   * - trim_phase_margin
     - 50.36 deg
     - ff_125, code 15, no load
     - 0.355 deg (0.7%)
   * - line_step_settling
     - 4.947 us
     - ss_125, no load
     - 0.0525 us (1.1%)
   * - phase_margin
     - 52.36 deg
     - ss_m40, 200 uA
     - 2.357 deg (4.7%)

The settling margins come from choosing C_ref at its bound, and a smaller C_ref would buy them back at the cost of PSRR (the finer sweep gives -20.02 dB at 1.151 pF, which did not get the other benches). The trim phase margin comes from the smaller C_c, not from C_ref, because attempt 3 with C_ref alone keeps at least 56.02 deg on sib_ldo_trim. Its 0.36 deg is less than a third of the 1.22 deg sigma that mismatch gives the phase margin of sib_ldo on the schematic at tt_m40 and 200 uA (Monte Carlo), so backing C_ref off does not make the attempt adoptable. The MIM for C_ref grows by about 606 um2 and C_c gives back about 215 um2 (391 um2 net).

Run: ``python -m sibrailsizer psrr emulate --workers 4`` from the repository with its defaults, on copies of the netlists of the signoff run of main at 3415ec9 (build/signoff/sib_ldo/netlists) and checked against that run's spec/values.csv. The generated report is build/psrr/emulate.rst, and this attempt's decks and logs are in build/psrr/emulate/4_C_D, search_C_D, sweep_C_D and sweep_C_D_finer.
