Trim estimate attempt 1: the couplings inside the DAC
=====================================================

sib_ldo_trim's parasitic estimate (designs/sib_ldo_trim.parasitics.toml) goes into the sessions and
into the loop model, and it must give trim_lstb's phase margin within 2 deg of the bench on the
extracted layout. At code 0, tt_m40 and 200 uA it did (50.56 against 50.75 deg), but at code 15,
ff_125 and no load it gave 59.30 against 61.53 deg, so test_trim_estimate_against_extraction_at_code_15
stood as a listed miss (study:trim_estimate_code_15).

The cause is the estimate's rule for couplings. The DAC's nets carry 273 couplings under 5 fF
between one another, 93 fF in all, and the estimate lumped each of them to VSS at both ends. Kept as
capacitors between their nets, they give 61.62 deg against 61.53 deg, and the test passes as an
ordinary test. The mend was adopted (commit ac78e27).

Everything here is on the present design, designs/sib_ldo.toml as it stands at 0b7d411, and on the
compact drawing with C_ff right of C_c. The layout code and the design file are the same as at
b59a098, so the extraction is that drawing's. The sizes are being changed on main by a sizing run,
and the figures will move with them, but the rule does not depend on the sizes.

How it was traced
-----------------

The extraction is signoff's own (``make`` and then ``signoff extract signoff/sib_ldo.toml`` at
0b7d411, which writes build/extracted/sib_ldo_trim.spice). The trace command
(sibrailsizer/trace.py, ``python -m sibrailsizer trace``) runs trim_lstb at one point on four
netlists:

=========  ==============================================================================
Variant    Netlist
=========  ==============================================================================
extracted  The extraction as signoff wrote it
joined     The extraction with every wiring resistor shorted, so each net is one node
lumped     The joined extraction with its capacitors kept or lumped to VSS by the
           estimate's rule, and the capacitance between two nets outside the estimate dropped
estimate   The schematic with the estimate, built as the sessions build it
=========  ==============================================================================

So extracted against joined shows the wiring resistance, joined against lumped the rule for
couplings, and lumped against estimate everything else (the devices' own geometry and the
estimate's series resistances). With ``--groups`` it also runs the lumped variant once for each
group of lumped couplings, with that group kept as capacitors. The groups go by the kind of net at
each end (LPI, SENSE, a tap, a node of the tree, or a net of the core).

The first run used the estimate as committed at 0b7d411 and the old rule:

.. code-block:: sh

   git show 0b7d411:designs/sib_ldo_trim.parasitics.toml > build/trace/estimate_0b7d411.toml
   python -m sibrailsizer trace designs/sib_ldo.toml --estimate build/trace/estimate_0b7d411.toml \
       --coupling 5 --groups --out build/trace/groups

That run is from commit 50b494f, and every figure in the next three sections comes from it or from
the same command with another ``--coupling``. The bench on the extraction agrees with ``signoff sim
signoff/sib_ldo.toml trim_lstb --corner ff_125 --at code=15 --at iload=0 --out build/probe/a``
(61.526 deg both), and the same command with ``--schematic`` gives 65.75 deg.

Figures at ff_125, code 15 and no load
--------------------------------------

=========  ==========  =========  ========
Variant    pm_deg      ugf        gain
=========  ==========  =========  ========
extracted  61.53 deg   3.933 MHz  53.00 dB
joined     61.60 deg   3.965 MHz  53.03 dB
lumped     59.28 deg   3.934 MHz  53.03 dB
estimate   59.30 deg   3.921 MHz  53.02 dB
=========  ==========  =========  ========

The wiring resistance is worth 0.07 deg here, and the schematic with the estimate repeats the lumped
extraction within 0.02 deg. The whole gap of 2.23 deg is in the couplings. Keeping one group at a
time shows where it lies:

=====  =====  =========  ========  ==========  ======
Kept          Couplings  Sum, fF   pm_deg      Change
=====  =====  =========  ========  ==========  ======
TREE   TREE   57         38.79     60.21 deg   +0.93
TAP    TAP    93         23.10     59.85 deg   +0.57
TAP    TREE   78         18.34     59.71 deg   +0.43
CORE   CORE   12         16.23     59.13 deg   -0.15
LPI    TREE   14         7.26      59.69 deg   +0.41
SENSE  TREE   8          2.62      59.30 deg   +0.02
CORE   LPI    4          2.44      59.31 deg   +0.03
SENSE  TAP    15         2.25      59.30 deg   +0.02
LPI    TAP    8          0.67      59.31 deg   +0.03
CORE   SENSE  1          0.19      59.28 deg   +0.00
CORE   TREE   8          0.03      59.28 deg   +0.00
CORE   TAP    14         0.03      59.28 deg   +0.00
=====  =====  =========  ========  ==========  ======

The changes add up to 2.3 deg. No single net or coupling holds the gap. It is spread over every
node of the string and the tree, roughly 0.025 deg per fF. Lowering the threshold of the rule
(``--coupling`` of 3 down to 0 in the command above) shows the same thing, because every step down
keeps more small couplings and gains a little:

=================  =====================  ========  ================
Kept over          Couplings kept         Sum, fF   lumped, pm_deg
=================  =====================  ========  ================
5 fF (old rule)    15                     174.4     59.28
3 fF               21                     198.2     59.37
2 fF               28                     215.4     59.88
1 fF               40                     231.7     60.34
0.5 fF             78                     259.6     60.95
0.25 fF            97                     266.1     61.12
0.1 fF             168                    275.5     61.33
0.05 fF            279                    285.8     61.59
every one          327                    286.3     61.61
=================  =====================  ========  ================

Why lumping costs margin here
-----------------------------

Every node of the string and the tree, and LPI with them, follows SENSE at 0.8 to 1 of its swing up
to the crossover. A coupling between two such nodes sees almost the same voltage at both ends
and carries almost no current, whereas lumped to VSS it loads each end with its whole value. For
example, TREE_1_1 has 18.7 fF in all, of which 9.4 fF go to other nets of the DAC, and the old
estimate put all 18.7 fF on VSS. At code 15 the nodes of the path sit behind the string's Thevenin
resistance (about 13 kOhm at tt_27) and the switches, so an extra load on them delays LPI. At code 0
the path starts at SENSE itself, which the output drives, and with no load the old estimate was only
0.1 to 0.25 deg low (see the table of every point below).

The nets side by side
---------------------

Each net's capacitance in the extraction, in all and to the estimate's other nets, against what the
estimate of 0b7d411 holds to VSS and to its other nets, in fF. An estimate keeps the whole of a net's
capacitance, so the two totals agree, and the difference is where it goes.

========  =========  ===========  ===============  ===========
Net       Extracted  To its nets  Estimate to VSS  To its nets
========  =========  ===========  ===============  ===========
VGSO      119.69     91.46        40.24            79.44
VMIL      88.25      79.72        8.80             79.44
VBP       22.00      5.04         22.00            0.00
VS        21.82      13.43        14.87            6.95
REF_1V2   121.45     13.20        114.50           6.95
VDD_1V2   738.84     5.09         738.84           0.00
LPI       37.63      18.07        29.93            7.70
SENSE     47.10      12.77        39.40            7.70
TAP_1     18.32      11.78        10.48            7.84
TAP_2     22.20      18.12        7.62             14.58
TAP_3     21.20      17.49        6.86             14.34
TAP_4     21.64      17.52        7.67             13.97
TAP_5     20.78      16.98        7.02             13.76
TAP_6     21.05      16.93        7.66             13.39
TAP_7     20.04      16.19        6.86             13.18
TAP_8     20.35      16.18        7.55             12.81
TAP_9     19.50      15.58        6.91             12.60
TAP_10    19.81      15.58        7.58             12.23
TAP_11    19.01      14.99        6.99             12.02
TAP_12    19.29      14.98        12.54            6.75
TAP_13    18.51      14.40        11.97            6.54
TAP_14    18.63      13.98        12.09            6.54
TAP_15    13.48      7.33         13.48            0.00
TREE_1_0  17.41      7.41         17.41            0.00
TREE_1_1  18.67      9.38         18.67            0.00
TREE_1_2  18.31      9.18         18.31            0.00
TREE_1_3  17.72      8.71         17.72            0.00
TREE_1_4  17.08      8.40         17.08            0.00
TREE_1_5  16.16      7.50         16.16            0.00
TREE_1_6  15.42      6.75         15.42            0.00
TREE_1_7  14.78      5.74         14.78            0.00
TREE_2_0  15.22      7.05         15.22            0.00
TREE_2_1  13.87      9.19         13.87            0.00
TREE_2_2  12.47      8.15         12.47            0.00
TREE_2_3  11.07      7.09         11.07            0.00
TREE_3_0  9.72       6.06         9.72             0.00
TREE_3_1  8.63       5.26         8.63             0.00
========  =========  ===========  ===============  ===========

Every coupling over 5 fF that touches one of the estimate's nets, in fF, and what the estimate of
0b7d411 holds of it. A coupling to a net outside the estimate (VSS, VDD_1V8, a code line) is lumped
by design, since those nets sit at ac ground.

=======  =======  =========  ========
Net      Net      Extracted  Estimate
=======  =======  =========  ========
VDD_1V2  VSS      721.95     lumped
REF_1V2  VSS      106.12     lumped
VGSO     VMIL     79.44      79.44
SENSE    VSS      20.85      lumped
VGSO     VSS      20.71      lumped
LPI      VSS      14.40      lumped
VDD_1V2  VDD_1V8  11.78      lumped
VBP      VDD_1V8  10.68      lumped
TAP_1    TAP_2    7.84       7.84
LPI      SENSE    7.70       7.70
TAP_3    TAP_4    7.60       7.60
VDD_1V8  VGSO     7.40       lumped
TAP_5    TAP_6    7.39       7.39
CODE0_B  SENSE    7.27       lumped
TAP_7    TAP_8    7.17       7.17
TAP_9    TAP_10   6.96       6.96
REF_1V2  VS       6.95       6.95
VS       VSS      6.85       lumped
TAP_11   TAP_12   6.75       6.75
TAP_2    TAP_3    6.74       6.74
TAP_13   TAP_14   6.54       6.54
TAP_4    TAP_5    6.37       6.37
VBP      VSS      6.28       lumped
TAP_6    TAP_7    6.00       6.00
TAP_8    TAP_9    5.63       5.63
TAP_10   TAP_11   5.26       5.27
VMIL     VSS      5.26       lumped
=======  =======  =========  ========

The series resistances, in Ohm. The first four are the estimate's own paths (doc/parasitics.rst).
For the DAC's nets, which the estimate holds no resistance of, the table gives the largest
resistance between two devices on the net, with the fingers of one device tied. The path of code 15
runs from SENSE through TAP_15, TREE_1_7, TREE_2_3 and TREE_3_1 to LPI.

========================  =========  ========
Path                      Extracted  Estimate
========================  =========  ========
VDD_1V8 to the sources    10.04      10.04
Drains to VDD_1V2         24.19      24.19
C_OUT_TOP                 2.57       2.56
C_OUT_BOTTOM              8.16       8.16
LPI                       492.6      0
SENSE                     117.9      0
TAP_1 to TAP_14           97.4 to    0
                          99.0
TAP_15                    104.0      0
TREE_1_0 to TREE_1_7      289.9 to   0
                          294.6
TREE_2_0 to TREE_2_3      282.9 to   0
                          284.9
TREE_3_0 and TREE_3_1     282.3 and  0
                          281.6
========================  =========  ========

LPI's track, the pair's gate to the last switches and C_ff, is the largest at 493 Ohm. Along the
path of code 15 the wiring adds up to at most 1.6 kOhm, against about 13 kOhm of string and four
switches of 3 to 5 kOhm each, which is why shorting it moves the margin by only 0.07 deg.

The mend
--------

sibrailsizer/parasitics.py now takes the least coupling it keeps for each cell
(``parasitics.coupling_of``). sib_ldo keeps those over 5 fF as before, so its estimate did not
change, and sib_ldo_trim keeps every coupling between two of its nets. ``make parasitics`` at
ac78e27 regenerated the trim estimate with 327 couplings. The sessions and the loop model read every ``[[between]]`` entry as a
capacitor already, so equations.trim_loop_gain needed no change.

The estimate's test against the extraction (``pytest tests/test_parasitics.py -k
trim_estimate_against``), before at 0b7d411 and after at ac78e27:

=========================  =========  ==========  =========  =======
Point                      Extracted  Before      After      Allowed
=========================  =========  ==========  =========  =======
ff_125, code 15, no load   61.53 deg  59.30 deg   61.62 deg  2 deg
tt_m40, code 0, 200 uA     50.75 deg  50.56 deg   50.72 deg  2 deg
=========================  =========  ==========  =========  =======

The trace with the new estimate (``python -m sibrailsizer trace designs/sib_ldo.toml`` at 13847a7)
gives 61.53, 61.60, 61.61 and 61.62 deg for its four variants, so the rule now costs nothing at
this point.

Every point that signoff judges trim_phase_margin at
-----------------------------------------------------

To make sure the mend does not trade one point for another, the trace ran at every corner, both
loads and both codes with each estimate. The loop was this, at 13847a7:

.. code-block:: sh

   for corner in tt_27 tt_m40 tt_125 ss_m40 ss_125 ff_m40 ff_125; do
     for load in 0 200u; do
       for code in 0 15; do
         for estimate in build/trace/estimate_0b7d411.toml designs/sib_ldo_trim.parasitics.toml; do
           python -m sibrailsizer trace designs/sib_ldo.toml --estimate $estimate \
               --corner $corner --load $load --code $code --out build/trace/grid/run
         done
       done
     done
   done

The table gives the phase margin on the extraction and the estimate's difference from it, in deg.

=======  ======  ====  =========  =======  ======  =====
Corner   Load    Code  Extracted  Joined   Before  After
=======  ======  ====  =========  =======  ======  =====
tt_27    0       0     66.45      66.56    -0.20   +0.19
tt_27    0       15    67.73      67.75    -2.55   +0.08
tt_27    200 uA  0     58.59      54.60    -0.01   -0.06
tt_27    200 uA  15    90.99      89.48    -1.03   -0.98
tt_m40   0       0     71.72      71.80    -0.16   +0.23
tt_m40   0       15    71.56      71.51    -2.96   +0.08
tt_m40   200 uA  0     50.75      45.92    -0.19   -0.03
tt_m40   200 uA  15    87.91      86.05    -0.21   -1.19
tt_125   0       0     60.05      60.16    -0.21   +0.15
tt_125   0       15    62.67      62.71    -2.11   +0.06
tt_125   200 uA  0     68.77      65.71    +0.06   -0.01
tt_125   200 uA  15    96.02      94.94    -1.88   -0.74
ss_m40   0       0     72.20      72.24    -0.25   +0.18
ss_m40   0       15    73.07      72.99    -2.85   +0.04
ss_m40   200 uA  0     53.08      48.37    +0.20   -0.16
ss_m40   200 uA  15    92.20      90.52    +0.64   -1.05
ss_125   0       0     60.85      60.93    -0.23   +0.12
ss_125   0       15    63.98      64.00    -2.00   +0.04
ss_125   200 uA  0     69.48      66.38    +0.16   -0.10
ss_125   200 uA  15    98.99      97.94    -1.46   -0.74
ff_m40   0       0     71.08      71.22    -0.10   +0.31
ff_m40   0       15    70.20      70.20    -3.07   +0.14
ff_m40   200 uA  0     51.26      46.47    -0.28   +0.10
ff_m40   200 uA  15    85.46      83.54    -1.03   -1.25
ff_125   0       0     59.38      59.53    -0.22   +0.19
ff_125   0       15    61.53      61.60    -2.23   +0.09
ff_125   200 uA  0     70.24      67.40    +0.05   +0.08
ff_125   200 uA  15    94.19      93.21    -2.41   -0.67
=======  ======  ====  =========  =======  ======  =====

Before the mend, eight points were more than 2 deg low, code 15 with no load at all seven corners
(ss_125 by 2.003 deg) and code 15 with 200 uA at ff_125. After it, every point is within 1.25 deg,
and code 15 with no load is within 0.14 deg at every corner.
The points that bind the row, code 0 at 200 uA and -40 C, were within 0.3 deg before and are
within 0.2 deg after.

The largest differences left are at code 15 and 200 uA, where the estimate is 0.67 to 1.25 deg low
at phase margins of 85 to 99 deg. There the extraction's wiring resistance is worth 1 to 2 deg
(Joined against Extracted) and the estimate holds only the pass device's and C_out's part of it.
That is far from the 50 deg limit and within the 2 deg allowed, so it was not traced further.

The loop model
--------------

equations.trim_loop_gain with each estimate, on the operating points of a session at each corner,
run at 50b494f:

.. code-block:: python

   import tempfile
   from pathlib import Path

   from sibrailsizer import design, equations, kit, netlist, parasitics, session

   start = design.load("designs/sib_ldo.toml")
   hertz = equations.frequencies()
   for corner_name in ("ff_125", "tt_m40"):
       corner = kit.corner("signoff/sib_ldo.limits.toml", corner_name)
       for path in ("build/trace/estimate_0b7d411.toml", "designs/sib_ldo_trim.parasitics.toml"):
           estimate = parasitics.load(path, parasitics.TRIM_NETS)
           with tempfile.TemporaryDirectory() as folder:
               running = session.Session(start, corner, Path(folder), names=(), parasitics=estimate,
                                         cell=netlist.trim_cell(start))
               try:
                   points = running.sweep(start)
               finally:
                   running.close()
           for point in points:
               loop = equations.trim_loop_gain(start, point, corner, hertz, estimate)
               print(corner_name, path, point.code, point.iload, equations.margins(hertz, loop).pm_deg)

=======  ======  ====  =========  =========  =========
Corner   Load    Code  Extracted  Before     After
=======  ======  ====  =========  =========  =========
ff_125   0       0     59.38      59.49      59.89
ff_125   0       15    61.53      59.67      61.98
ff_125   200 uA  0     70.24      70.38      70.39
ff_125   200 uA  15    94.19      92.18      93.81
tt_m40   0       0     71.72      71.99      72.37
tt_m40   0       15    71.56      69.08      72.12
tt_m40   200 uA  0     50.75      49.96      50.07
tt_m40   200 uA  15    87.91      87.81      86.54
=======  ======  ====  =========  =========  =========

The model follows the sessions, 61.98 deg at ff_125, code 15 and no load.

Verdict
-------

The missing term was the small couplings between the DAC's own nets, which the estimate lumped to
VSS. The trim estimate now keeps them all, and the test at code 15 passes within the 2 deg it was
always held to. The sizer reads the same file, so its next run on main sees the new estimate. The
estimate must be regenerated (``make parasitics``) once the new sizes are drawn.
