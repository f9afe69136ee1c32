Layout
======

sibrailsizer/layout.py draws sib_ldo and sib_ldo_trim flat with klayout.db from our own primitives
(sibrailsizer/primitives.py and sibrailsizer/matched.py). The sized design comes out at
124.1 um by 171.4 um, 21278 um2. The design before the joint sizing of both cells came out at
17832 um2 on this floorplan, against 25217 um2 on the previous one. The joint sizing lengthened
the ladder unit from 40 to 60 um, which makes the resistor array and the column beside C_out taller
(doc/sizing_loop.rst).

Floorplan
---------

C_out's nine MIM units fill the lower left. C_ref sits in a column to their right, with the
resistor array above it. A channel of met3 tracks, one for each net, runs across the whole block
above these. Above the channel lie R_b and R_z, turned to run along x, then the input pair, the
mirror and the pass device, each in its own guard ring, and C_c at the right.

Blocks below the channel reach its tracks with columns running up (met2 from devices, met4 from
capacitors), and blocks above it with columns running down. The resistor array is drawn mirrored in
y, so that the heads that carry its exits face the channel. C_c is drawn upside down for the same
reason. The ports are labelled on their tracks, which cross the whole block, while an inner net's
track ends at its last column. R_b, R_z, the pair, the mirror and the pass device are each moved
right in 0.5 um steps until none of their columns runs into one already placed, so the floorplan
holds over the sizer's whole search (tests/test_layout.py draws it at both ends of
designs/bounds.toml).

Resistor array
--------------

The ladder's 18 stripes (six lower units and three upper units of two stripes each), the three
tail stripes and a dummy stripe at each end form one array at a 1 um pitch. Read left to right, with
D a dummy, L a lower stripe, U an upper stripe and T the tail::

    D LLULLULLU TTT ULLULLULL D

Each half holds six lower and three upper stripes, with the upper ones spread evenly, and the right
half mirrors the left about the tail. The centroids of the lower stripes, the upper stripes and the
tail all fall on the array's centre, so a linear gradient of sheet resistance along the array leaves
the 6/9 ratio unchanged. tests/test_layout.py checks the order and the centroids on the start and
the sized designs.

Each chain (lower, upper and tail) is wired left to right, each stripe joined to the next at the
end opposite its last join. Neighbours are joined by met1 at their heads. Stripes further apart are
joined by a met1 jump in a row just beyond the heads, reached by met2 from each head, and jumps that
overlap in x take separate rows (for sib_ldo, two rows at the end that faces the channel and one at
the other). Both heads of each dummy go to the VSS track. R_z and R_b are separate stripes beside
the array, each in its own p-tap ring.

Pair and mirror
---------------

The pair is drawn ABBA on one diffusion (ABBAABBA for four fingers a side), with a dummy finger at
each end, inside a closed p-tap guard ring tied to VSS. A is the feedback side (gate LPI, drain VBP)
and B the reference side (gate REF_1V2, drain VGSO). The diffusion strips alternate between drain
and the common source VS, and the outer strip beyond each dummy is joined to the VBP drain bar, so
each dummy has both sides on VBP and its gate on the ring. Each side's gates are contacted on a row
of their own above the diffusion, and each side's drains join on a met2 bar of their own.

The mirror is drawn the same way in its own n-well with its own closed n-tap ring to VDD_1V8
(ABBAABBA, A the diode side on VBP, B the output side on VGSO), and its dummies have their gates on
VDD_1V8. The pass device sits in a third ring. Its source current leaves through a met2 column from
every source strip, because a single column left it 31 Ohm from the VDD_1V8 pin on average, which
cost 0.5 mV of undershoot at ss_125 (doc/sizing_loop.rst).

The schematic carries the four dummy fingers (MPAIR_DUMMY, MMIRROR_DUMMY) so that LVS matches them,
and every finger of the pair and the mirror gets half of each of its two strips as junction area.
Magic extracts the same figures for those fingers.

Stacked C_out
-------------

A design can ask for C_out's units to stack a cap_mim_m3_2 over each cap_mim_m3_1 (``stacked = true``
in [c_out]), which about doubles C_out for the same area. The met4 top plate of each lower unit is
the bottom plate of the upper one and stays on VDD_1V2. cap2m lies exactly over capm, with met4 0.2 um
around it, and 0.8 um via4 cuts on a 1.6 um pitch join it to one met5 sheet over the whole array,
which reaches VSS through via4 on the bottom-plate strips. Those strips are 1.2 um wide and keep
1.4 um from cap2m, because Magic's full rules ask 1.34 um from cap2m to unrelated met4. The rules
come from Magic's own generator. The netlist gets one cap_mim_m3_2 for each unit, cap2m plate
first. On the sized design both cells pass DRC, LVS and extraction stacked, in a copy of the
project, and the extraction's C_out matches the kit's formula (31.76 pF against 15.88 pF
unstacked, with 0.6 pF more wiring capacitance). The sized design does not use it
(doc/sizer.rst).

sib_ldo_trim
------------

sib_ldo_trim is drawn by the same generator from the same design (build/gds/sib_ldo_trim.gds and
lef/sib_ldo_trim.lef). Its core is sib_ldo's floorplan with R_b left out of the row above the
channel, and the trim DAC lies over the core with a routing channel of its own. The design sized
with the trim cell's load and line steps (commit 706f433, doc/sizing_loop.rst) comes out at
124.1 um by 237.7 um, 29503 um2, exactly as wide as sib_ldo, so the DAC, its channel and C_ff (now
26 um a side) take 8225 um2 over sib_ldo's 21278 um2. On that design the estimate of
``make parasitics`` holds 24.8 fF from LPI to VSS and 48.1 fF from SENSE to VSS, and C_out's
plates sit 2.6 and 8.2 Ohm from the ports as before. On the first drawing the trim cell's least
margin was 12.5% (trim_phase_margin, run of 3415ec9) with trim_load_step_undershoot missed at
74.84 mV; on this drawing and design every trim row is met, and the least margin is 7.3%
(trim_load_step_undershoot, 55.64 mV at ss_125 and code 15, run of 0cacef1). Both pictures above
are the datasheet's, rendered from the GDS of that run. The rest of this section describes the
drawing at commit b59a098, on the design sized before, which came out at 124.1 um by 220.3 um,
27352 um2. sib_ldo's own drawing did not change (its GDS has
the same sha256, 7d7d3d65..., as on main at 0c8cefb). The first drawing of this cell, with the DAC
after C_c above the core's channel, came to 337.3 um by 232.2 um (78324 um2), and trim area
attempt 1 (doc/attempts/trim_area_1.rst) drew the DAC over the core as here, with C_ff above the
DAC's channel, at 124.1 um by 225.9 um (28044 um2).

.. image:: datasheet/layout_sib_ldo.png
.. image:: datasheet/layout_sib_ldo_trim.png

Both pictures are rendered at 3 pixels per um by sibrailsizer/picture.py, sib_ldo first, by
``make datasheet`` from the GDS of the datasheet's signoff run. In the trim cell the core fills the
lower three quarters, C_ff is the square right of C_c, and the DAC's channel and its upper row are
the top band. doc/layout_sib_ldo_trim.png is the same picture of the drawing at commit b59a098, on
the design sized before.

The DAC over the core
~~~~~~~~~~~~~~~~~~~~~

C_ff is drawn upright (its top plate's bar and its bottom plate's strip at the top) at the right of
the core's row above the channel, 3 um right of C_c and 2 um above the core's channel. There the
core is lowest: C_c is the tallest block of that row, and right of it, up to the cell's right
edge, about 40 um by 35 um were empty. C_ff's top plate reaches LPI's track, and its bottom plate's
strip SENSE's track, on one met4 column each, which rise past the tree's first level into the DAC's
channel.

Below the DAC's channel also sit the string array, over the pair, the mirror and the pass device,
and the tree's first level (the sixteen switches at the taps), over C_c and C_ff. Both are drawn
mirrored in y so that their exits face up into the DAC's channel, and each sits 2 um above the
highest block beneath it, C_ff included. Above the channel lie the upper three levels of the tree
(fourteen switches, the two of the last level at the left) and the four inverters, with the NMOS in
a p-tap ring and the PMOS in an n-tap ring. The tree therefore stands in two n-wells, one for the
first level and one for the rest, each with its own closed n-tap ring to VDD_1V8. The first drawing
held all thirty switches in one row and one n-well, but that row is 134 um long, more than the core
is wide.

The channel holds the DAC's 41 nets, one track each, 0.4 um wide at a 0.8 um pitch. None of them
carries more than the string's current (under 25 uA), so the narrow tracks cost nothing. From the
bottom the channel holds the taps, which only the blocks below it reach, then the nets that both
sides reach (the first level's outputs, CODE0 and its complement, SENSE, VSS and VDD_1V8), then the
upper levels' code lines and nodes, and LPI at the top. SENSE and CODE3 to CODE0 are ports labelled
on tracks across the whole block, and the DAC's VSS and VDD_1V8 tracks reach the core's on two met4
risers at the left edge.

LPI leaves the pair's gate exit upwards on one met2 column (61.8 um) to its track at the top of the
DAC's channel. The track runs 83.8 um right to C_ff's met4 column (61.9 um, down to C_ff's top
plate), and the two switches of the last level drop 5.2 um onto it near its left end. LPI has no
track in the core's channel. In trim area attempt 1 C_ff sat above the DAC's channel next to the
last level, and LPI's track ran 26 um. Here it crosses the cell to C_ff, which costs LPI capacitance
(below) but no height: a C_ff of 30 um a side above the channel made attempt 1's drawing 139.6 um by
247.8 um (34587 um2).

Each channel keeps the outline of every block whose columns reach it, and tests/test_layout.py
checks that none of them overlap at both ends of designs/bounds.toml, with C_ff at 30 um a side,
and with C_ff at 30 um and the pass device at 30 um wide. It also bounds the trim cell's area under
30000 um2 on the sized design and in those two cases, checks that the cell is as wide as sib_ldo,
that C_ff lies right of C_c and below the DAC's channel, that every switch and every stripe of the
string array lies above the core's channel, and LPI's riser, C_ff's column, the last level's drops
and the track's length.

=====================================  ================================  =======================
Design (from designs/sib_ldo.toml)     Box                               Area
=====================================  ================================  =======================
Sized, C_ff 8.055 um                   124.1 um by 220.3 um              27352 um2
C_ff 20 um                             124.1 um by 220.3 um              27352 um2
C_ff 26 um                             124.1 um by 220.3 um              27352 um2
C_ff 30 um                             124.1 um by 221.0 um              27434 um2
C_ff 30 um, pass device 30 um wide     124.1 um by 221.0 um              27434 um2
C_ff 30 um, pass device 80 um wide     124.1 um by 222.8 um              27658 um2
Every size at its low bound            114.5 um by 148.4 um              16999 um2
Every size at its high bound           148.3 um by 255.3 um              37853 um2
=====================================  ================================  =======================

Each row changes only the named sizes of the sized design, except the last two, which set every
size of designs/bounds.toml on designs/start.toml. All are drawn by sibrailsizer/layout.py at
commit b59a098. Up to a C_ff of 26 um the capacitor is lower than C_c and the cell keeps its
height; at 30 um it lifts the first level by 0.7 um. At the high bounds the core's blocks alone
reach 133.8 um right and 189.2 um up, and the DAC's channel and upper row add about 43 um over them,
so a DAC over the core can't stay under 30000 um2 there. 40 designs drawn at random within the
bounds (numpy's default_rng(1)) came to 21102 to 31786 um2, one of them over 30000 um2.

The DAC array holds, left to right, a 0.35 um dummy, the four bottom stripes, the fifteen
res_high_po_1p41 segments from TAP_15 up to SENSE and a 1.41 um dummy, in one p-tap ring, with both
heads of each dummy on VSS. The gap between poly edges is 0.65 um whatever the width, and each
1.41 um head has two licon slots and four mcon columns as in Magic's generator. The segments differ
in length, so their heads at one end lie up to 0.2 um apart in height. Neighbours that share a tap
are joined by met1 over the part of the heads' height they share, so that the string's current
stays inside the array. In the first drawing only heads at equal heights were joined, and the
current of the taps between them ran out through the columns and a met3 track. That added about
70 Ohm to each of those segments and took code 15 to 1.516 V at tt_27 after extraction, against
1.5044 V on the schematic. With the joins it read 1.5075 V on the first drawing (``signoff sim
signoff/sib_ldo.toml trim_dc --corner tt_27``). The rest is the contact and wiring resistance of the
segments' heads.

Each switch is a pfet_01v8_lvt of two fingers with lvtn 0.18 um around its gates, as Magic's
generator draws it, and the switches sit 0.6 um apart in their rings.

Extraction and the loop
~~~~~~~~~~~~~~~~~~~~~~~

designs/sib_ldo_trim.parasitics.toml was written by ``make parasitics`` (``signoff extract`` and the
parasitics command) at commit 0a2a2d2, on the drawing of b59a098. Against the first drawing and
attempt 1:

===========================  ========================  ========================  ========================
Net                          First drawing (c1e9914)   Attempt 1 (94f8809)       This drawing (0a2a2d2)
===========================  ========================  ========================  ========================
LPI, to VSS                  17.2 fF                   15.7 fF                   29.9 fF
LPI, to SENSE                7.1 fF                    7.0 fF                    7.7 fF
LPI, whole                   40.0 fF                   22.8 fF                   37.6 fF
SENSE, to VSS                81.5 fF                   36.9 fF                   39.4 fF
C_out's plates, in series    9.6 Ohm (top),            2.6 Ohm, 8.2 Ohm          2.6 Ohm, 8.2 Ohm
                             15.3 Ohm (bottom)
===========================  ========================  ========================  ========================

Couplings under 5 fF are lumped to VSS by the estimate. Of LPI's 14.2 fF more to VSS than in
attempt 1, 5.2 fF is its own capacitance to VSS (9.2 fF there, 14.4 fF here), from the longer track
and C_ff's column, and 9.0 fF the small couplings lumped with it (6.5 fF there, 15.5 fF here), most
of them to the tree's nodes, the code lines and VDD_1V8 whose tracks and switches that column and the
track pass (both from ``signoff extract`` of each drawing, summed by net pair). The core's wiring is
attempt 1's, so C_out's series resistance stays at sib_ldo's values. The taps (6.9 to 13.5 fF) and
the tree's nodes (8.6 to 18.7 fF) are within 0.61 fF of attempt 1's.

On the sized design, which was not sized for this drawing, ``signoff sim signoff/sib_ldo.toml
trim_lstb`` on the extraction of b59a098 at all seven corners, both loads and both codes gives
trim_phase_margin 50.75 deg at worst (code 0, tt_m40, 200 uA, 1.5% over its 50 deg limit), 0.15 deg
under attempt 1's 50.90 deg; the worst point of each corner is 58.59 (tt_27), 50.75 (tt_m40),
60.05 (tt_125), 53.08 (ss_m40), 60.85 (ss_125), 51.26 (ff_m40) and 59.38 deg (ff_125). The
estimate's sessions gave 50.56 deg at the worst point and 59.3 deg at code 15, ff_125 and no load
against 61.5 deg after extraction. Since the trim estimate keeps the couplings under 5 fF between
the DAC's nets (doc/attempts/trim_estimate_1.rst), they give 50.72 and 61.62 deg. With C_ff at 20
to 30 um (about 0.8 to 1.8 pF) LPI's wiring is a few percent of C_ff or less.

Structure check
---------------

signoff does not judge these structures, so ``make check-layout`` does (sibrailsizer/structure.py),
on build/gds/sib_ldo.gds and build/gds/sib_ldo_trim.gds as they stand:

- Every NMOS gate (poly over diffusion outside the n-well) must lie in the hole of a merged p-tap
  polygon, and the tap of each such ring must be on the net labelled VSS in the top cell. In sib_ldo
  that is the pair's ring. In sib_ldo_trim the inverters' NMOS have a ring of their own, which must
  hold too. A ring with a gap of one grid step has no hole and fails.
- An array is a run of upright stripes that share an edge of their bodies, with at most 1.15 um
  between neighbouring bodies (a 1.5 um pitch for 0.35 um stripes). The ladder array is the largest,
  and its first and last stripe must have both heads on the net labelled VSS.
- In sib_ldo_trim (``check-layout --string``) the string array must hold too. It is the one of the
  two largest arrays that has stripes wider than 0.5 um (the 1.41 um segments), and its first and
  last stripe must have both heads on VSS. A cell in which no such array is found fails.

Nets are traced through licon, li and the metal stack with KLayout's own connectivity, leaving out
the resistor bodies.

A missing or unreadable file and a GDS without the cell fail. tests/test_structure.py runs the
check on small cases that tests/cases/structure/make_cases.py draws (a ring with a gap of one grid
step and one just closed, a floating ring, a missing dummy at either end, a dummy on another net, the
widest pitch and one grid step past it, no NMOS gate, no VSS label, a second NMOS device in a ring
tied to VSS, in a floating ring and in none, a string array with both dummies, without its left or
its right one, at the widest gap and one grid step past it, a cell without one when it is asked for,
a missing file, a GDS without the cell and a garbled file). It also draws sib_ldo_trim from the sized
design and checks it whole and with the poly of the string array's two dummies taken out, which must
fail at both ends of the string array and not at the ladder array.

Planted faults
--------------

signoff/sib_ldo.toml lists seven faults. signoff plants each in a copy of the project and its build,
and each must turn a passing item into a failing one.

=====================  ==================================================================  ==================
Fault                  What is planted                                                     Must fail
=====================  ==================================================================  ==================
miller_quarter         C_c's sides halved (tests/faults/miller_quarter.patch)              spec:phase_margin
tap_five_ninths        the reference taken at 5/9 (tests/faults/tap_five_ninths.patch)     spec:vout
output_gate_short      a met2 strap from the VDD_1V2 track to the VGSO track               lvs
spacing_cut            a met3 box 0.2 um from the VSS track                                drc
guard_ring_missing     the tap of the pair's ring removed                                  make check-layout
dummies_missing        the poly of both dummy stripes removed                              make check-layout
code3_swapped          CODE3's select lines swapped in the tree (tests/faults/             spec:trim_vout_high
                       code3_swapped.patch)
=====================  ==================================================================  ==================

The first two patches are written by tests/faults/make_patches.sh from the sized design, and must be
written again after ``make size``. code3_swapped patches the one function from which both the
netlist and the layout take the tree's switches, so LVS still matches and only the output at the
high codes moves. The four GDS faults are scripts in tests/faults that damage
build/gds/sib_ldo.gds.

In ``signoff run signoff/sib_ldo.toml`` every fault was caught. With C_c at a quarter the extracted
sized design keeps 24.5 deg of phase margin at ff_125 and no load (7 of the 14 points under the
50 deg limit), and with the tap at 5/9 the output sits at 1.0006 to 1.005 V. The short fails LVS on
VGSO, the spacing cut fails met3 spacing (m3.2) in KLayout's deck, and ``make check-layout``
prints the ring and the dummy phrases for the next two. With CODE3's lines swapped, code 15 takes the
tap of code 7 and the output sits at 1.3407 to 1.3481 V.
