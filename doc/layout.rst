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
lef/sib_ldo_trim.lef). Its core is placed exactly as in sib_ldo, with R_b left out of the row above
the channel. The DAC follows C_c above the channel, left to right: C_ff, the switch tree, the DAC
array and the inverters. The sized design comes out at 337.3 um by 232.2 um, 78324 um2 (66231 um2 when
the cell was first drawn). The area row of the specification is sib_ldo's.

A first attempt to draw this cell compact put the DAC over the core with a routing channel of its own
and came to 124.1 um by 225.9 um (28044 um2). It left trim_phase_margin only 0.9 deg above its limit,
because the shorter core wiring no longer adds series resistance to C_out, so it was not kept. Trim
area attempt 1 describes that drawing, its results and what would recover the margin.

.. image:: datasheet/layout_sib_ldo.png
.. image:: datasheet/layout_sib_ldo_trim.png

Both pictures are of the drawings described here, rendered at 3 pixels per um by ``make datasheet``
(sibrailsizer/picture.py) from the GDS of the datasheet's signoff run, sib_ldo first. In the trim cell the core takes the left third, the DAC's
columns fan out across the channel to the switch row and the DAC array at the upper right, and the
lower right holds nothing.

The channel holds the DAC's nets (SENSE, the code lines and their complements, the fifteen taps and
the fourteen inner nodes of the tree) on 38 tracks below the core's nine. The core's columns from
above the channel then stay as short as in sib_ldo, and the DAC's columns, whose nets are not in the
loop's fast path, cross the core's tracks instead. SENSE and CODE3 to CODE0 are ports labelled on
tracks across the whole block. LPI is an inner net here, so its track runs only from the pair to the
tree.

The thirty switches stand in one row, from the two next to LPI to the sixteen at the taps, in one
n-well with one closed n-tap ring to VDD_1V8. Each switch is a pfet_01v8_lvt of two fingers with
lvtn 0.18 um around its gates, as Magic's generator draws it, and the switches sit 0.6 um apart. The
row is moved right until its columns clear the resistor array's, which puts it right of the array
column. The four inverters' NMOS share a p-tap ring to VSS and their PMOS an n-tap ring to VDD_1V8.

The DAC array holds, left to right, a 0.35 um dummy, the four bottom stripes, the fifteen
res_high_po_1p41 segments from TAP_15 up to SENSE and a 1.41 um dummy, in one p-tap ring, with both
heads of each dummy on VSS. The gap between poly edges is 0.65 um whatever the width, and each
1.41 um head has two licon slots and four mcon columns as in Magic's generator. The segments differ
in length, so their heads at one end lie up to 0.2 um apart in height. Neighbours that share a tap
are joined by met1 over the part of the heads' height they share, so that the string's current
stays inside the array. In the first drawing only heads at equal heights were joined, and the
current of the taps between them ran out through the columns and a met3 track. That added about
70 Ohm to each of those segments and took code 15 to 1.516 V at tt_27 after extraction, against
1.5044 V on the schematic. With the joins it reads 1.5075 V (``signoff sim signoff/sib_ldo.toml
trim_dc --corner tt_27``). The remaining 3 mV is the contact and wiring resistance of the segments'
heads.

The extraction of the sized design gives LPI 40.0 fF of wiring capacitance: 17.2 fF to VSS, 7.7 fF
to REF_1V2, 7.1 fF to SENSE and 8.0 fF to VDD_1V2 (designs/sib_ldo_trim.parasitics.toml). Most of
it is the track from the pair to C_ff and the tree. On the first drawing, with a C_ff of 16 um, it
was 58.3 fF, 24.2 fF of it to SENSE. The sizer carries this estimate, and trim_phase_margin keeps
56.27 deg at worst after extraction (doc/sib_ldo_trim.rst).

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
