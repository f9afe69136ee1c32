Trim area attempt 1: the DAC over the core
==========================================

sib_ldo_trim is drawn at 337.3 um by 232.2 um (78324 um2), and the aim is under 30000 um2 with no
trim row's margin worse than it is now. The least of those margins is trim_phase_margin at code 0,
tt_m40 and 200 uA, 56.27 deg against at least 50 deg (12.5%).

This attempt drew the cell at 124.1 um by 225.9 um (28044 um2). Every trim row that has a bench is
still met after extraction, but trim_phase_margin falls to 50.90 deg at the same point (1.8%), so
the drawing was not adopted and the cell went back to the first drawing. The attempt lives in the
history of the repository and not in the code.

The drawing
-----------

The core is sib_ldo's floorplan without R_b, exactly as wide as sib_ldo, and the whole DAC lies over
it as one block with a routing channel of its own:

- Below the DAC's channel, just over the core, sit the string array and the tree's first level (the
  sixteen switches at the taps). Both are mirrored in y so that their exits face up into the
  channel, and each sits 2 um above the highest core block beneath it. The string array lies over
  the pair and the mirror, where the core is lowest, and the first level over C_c.
- Above the channel lie C_ff, the upper three levels of the tree (fourteen switches) and the four
  inverters. The tree therefore stands in two n-wells, each with its own closed n-tap ring to
  VDD_1V8, because the first drawing's single row of thirty switches is 134 um long, more than the
  core is wide.
- The channel holds the DAC's 41 nets on tracks 0.4 um wide at a 0.8 um pitch, since none of them
  carries more than the string's current. The taps are at the bottom, the nets that both sides reach
  in the middle, and LPI at the top. The DAC's VSS and VDD_1V8 tracks reach the core's on two met4
  risers at the left edge.
- LPI leaves the pair's gate upwards on one met2 column (62 um) to its track, which runs 26 um to
  C_ff and the last level of the tree. In the first drawing LPI's track ran along the core's channel
  to the far end of the 337 um block.

The DAC block, its channel and C_ff take 6766 um2 over sib_ldo's 21278 um2. sib_ldo's own drawing
did not change. The commits that hold the attempt are these:

=======  ============================================================================================
Commit   Contents
=======  ============================================================================================
94f8809  The compact floorplan in sibrailsizer/layout.py, its LEF, the trim estimate from its
         extraction and its layout tests (area under 30000 um2, as wide as sib_ldo, DAC over the
         core, LPI's wiring under 110 um, one track per net).
e647a85  The output-gate fault reading the core's channel from the floorplan's list of channels.
59e7968  The trim estimate's test against the compact drawing's extraction.
e1babd5  The documents of the compact drawing and its picture (doc/layout_sib_ldo_trim.png there).
=======  ============================================================================================

a263e48 (the string array's dummy check) and 49ffe48 (the layout pictures) came with the attempt
but stand on their own and were kept. ``git checkout e1babd5 && make && make pictures`` rebuilds the
drawing and its picture.

Results
-------

Both columns are from ``signoff run signoff/sib_ldo.toml`` (signoff 1.6c, through ``make signoff``),
on Magic's RC extraction at all seven corners, both loads and the codes each row asks for. Each
figure is the worst over those points. The first drawing's figures are from the run of commit
c1e9914, the design that the joint sizing of both cells left (that run's trim_vout_low_mc is from
the run of a68d1c4), and the run of commit 8973065 on the restored drawing repeats every one of
them. The compact drawing's figures are from the run of commit e647a85, whose layout is that of
94f8809, and the run of commit e1babd5 gave the same figures. Both runs of the compact drawing ended
in SIGNOFF OPEN on the four trim rows that have no bench yet (trim_load_step_undershoot and the three
line-step rows), with every other check passing.

======================  ===============  =========================  =========================
Row                     Limit            First drawing              Compact drawing
======================  ===============  =========================  =========================
Area                                     78324 um2                  28044 um2
trim_phase_margin       at least 50 deg  56.27 deg, tt_m40, 200 uA  50.90 deg, tt_m40, 200 uA
                                         (12.5%)                    (1.8%)
trim_vout_low           1.17 to 1.23 V   1.2050 V, ff_125 (83%)     1.2050 V, ff_125 (83%)
trim_vout_low_mc        1.17 to 1.23 V   1.1950 to 1.2108 V (64%)   1.1931 to 1.2115 V (62%)
trim_vout_high          1.45 to 1.55 V   1.5141 V, ss_m40 (72%)     1.5140 V, ss_m40 (72%)
trim_quiescent_current  at most 40 uA    33.60 uA, ff_125 (16.0%)   33.60 uA, ff_125 (16.0%)
trim_noise              at most 80 uV    61.80 uV, ss_125 (22.7%)   61.79 uV, ss_125 (22.8%)
trim_monotonic          1 (stretch)      1                          1
trim_dnl                at most 0.5 LSB  0.0307 LSB, ff_125         0.0201 LSB, ff_125
                        (stretch)
======================  ===============  =========================  =========================

Every trim_phase_margin point is in the table below (worst over both loads and both codes).

=============  =====  ======  ======  ======  ======  ======  ======
Drawing        tt_27  tt_m40  tt_125  ss_m40  ss_125  ff_m40  ff_125
=============  =====  ======  ======  ======  ======  ======  ======
First          63.54  56.27   59.70   58.84   60.52   56.73   59.00
Compact        58.68  50.90   60.22   53.09   61.01   51.46   59.56
=============  =====  ======  ======  ======  ======  ======  ======

The compact drawing's extracted capacitances, from ``make parasitics`` (``signoff extract`` and the
parasitics command) at each commit, against the first drawing's:

===========================  ========================================  ========================
Net                          First drawing (c1e9914)                   Compact drawing (94f8809)
===========================  ========================================  ========================
LPI, to VSS                  17.2 fF                                   15.7 fF
LPI, to other nets           7.7 fF to REF_1V2, 7.1 fF to SENSE,       7.0 fF to SENSE
                             8.0 fF to VDD_1V2
LPI, whole                   40.0 fF                                   22.8 fF
SENSE, to VSS                81.5 fF                                   36.9 fF
Taps, to VSS                 18.1 to 25.2 fF                           6.7 to 13.5 fF
Tree's nodes, to VSS         14.8 to 34.9 fF                           8.0 to 18.1 fF
C_out's plates, in series    9.6 Ohm (top), 15.3 Ohm (bottom)          2.6 Ohm, 8.2 Ohm
===========================  ========================================  ========================

Couplings under 5 fF are lumped to VSS by the estimate. On the compact drawing the sessions with its
estimate gave 50.64 deg at code 0, tt_m40 and 200 uA against the extracted 50.90 deg, and 59.9 deg
at code 15, ff_125 and no load against 61.8 deg, which is inside the 2 deg that the estimate's test
allows (it misses by 3.1 deg on the first drawing, study:trim_estimate_code_15).

Cause
-----

LPI and SENSE carry less capacitance than before, so the loss is not in the DAC. It is in the core.
With the DAC gone from the core's channel, that channel is as short as sib_ldo's, and the series
resistance from the ports to C_out's plates fell from 9.6 and 15.3 Ohm to 2.6 and 8.2 Ohm, which are
sib_ldo's values. That resistance forms a zero with C_out, and with less of it the zero moved from
about 400 MHz to about 900 MHz. At code 0 and 200 uA the loop crosses near 40 MHz, where the zero
now gives less phase lead.

To check this, a resistor was put in series with each of C_out's nine units on a copy of the
extracted netlist of the run of e647a85, and trim_lstb was run at code 0, tt_m40 and 200 uA. With
7 Ohm and 14 Ohm for the nine units together the phase margin rose from 50.90 deg to 53.03 deg and
55.10 deg. So the first drawing's longer wiring to C_out made up about 4 of the 5.4 deg. The edited
netlist and its command were not kept, so this check can't be repeated from the repository.

Verdict
-------

Not adopted. The area is met (28044 um2 against under 30000 um2), but trim_phase_margin keeps only
0.9 deg above its limit, against 6.27 deg before, which breaks the condition that no trim margin
gets worse (trim_vout_low_mc also lost 2 points). The Monte Carlo sigma of the phase margin is 1.22 deg (40 seeds on the schematic at
tt_m40 and 200 uA), so 0.9 deg would not hold under mismatch. The sizing aims for 5% after
extraction, and this drawing leaves 1.8%.

What would recover it
---------------------

The design was sized with the first drawing's estimate and was not sized again for this one. The
way back is a sizing round of both cells with the compact drawing's estimate
(designs/sib_ldo_trim.parasitics.toml at commit 94f8809), so that the sizer sees the lower
resistance to C_out and trades the core's sizes for it. sib_ldo was sized with the same 2.6 and
8.2 Ohm in its own estimate and keeps 53.04 deg (6.1%). Whether a round brings the trim cell back to
56.27 deg while holding every other row is not known until it runs. One round takes about 33 minutes
on 8 cores, which were not available for this attempt, so it is left to a later issue.

Drawing the resistance back in front of C_out alone would not be enough. Even 14 Ohm gave 55.10 deg,
still below the 56.27 deg that the condition asks for.
