Layout
======

sibrailsizer/layout.py draws sib_ldo flat with klayout.db from our own primitives
(sibrailsizer/primitives.py and sibrailsizer/matched.py). The sized design comes out at
126.2 um by 141.3 um, 17832 um2, against 25217 um2 for the previous floorplan of the same design.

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

Structure check
---------------

signoff does not judge these structures, so ``make check-layout`` does (sibrailsizer/structure.py),
on build/gds/sib_ldo.gds as it stands:

- The NMOS gates (poly over diffusion outside the n-well) must all lie in a hole of one merged
  p-tap polygon. A ring with a gap of one grid step has no hole and fails. The ring's tap must be on
  the net labelled VSS in the top cell.
- The ladder array is the largest run of upright stripes that share an edge of their bodies at a
  pitch of at most 1.5 um. Its first and last stripe must have both heads on the net labelled VSS.

Nets are traced through licon, li and the metal stack with KLayout's own connectivity, leaving out
the resistor bodies.

A missing or unreadable file and a GDS without the cell fail. tests/test_structure.py runs the
check on small cases that tests/cases/structure/make_cases.py draws (a ring with a gap of one grid
step and one just closed, a floating ring, a missing dummy at either end, a dummy on another net, the
widest pitch and one grid step past it, no NMOS gate, no VSS label, a missing file, a GDS without the
cell and a garbled file).

Planted faults
--------------

signoff/sib_ldo.toml lists six faults. signoff plants each in a copy of the project and its build,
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
=====================  ==================================================================  ==================

The two patches are written by tests/faults/make_patches.sh from the sized design, and must be
written again after ``make size``. The four GDS faults are scripts in tests/faults that damage
build/gds/sib_ldo.gds.

In ``signoff run signoff/sib_ldo.toml`` every fault was caught. With C_c at a quarter the extracted
sized design keeps 24.5 deg of phase margin at ff_125 and no load (7 of the 14 points under the
50 deg limit), and with the tap at 5/9 the output sits at 1.0006 to 1.005 V. The short fails LVS on
VGSO, the spacing cut fails met3 spacing (m3.2) in KLayout's deck, and ``make check-layout``
prints the ring and the dummy phrases for the last two.
