Parasitic estimate
==================

The sizer works on the schematic, and the layout adds capacitance that costs phase margin and
undershoot. The parasitic estimate (designs/sib_ldo.parasitics.toml) carries the extracted
capacitance of the inner nets (VGSO, VMIL, VBP, VS, REF_1V2) and of VDD_1V2 into the sessions and
the loop model. ``make parasitics`` runs ``signoff extract`` and sums every capacitor of the RC
extraction by net (pieces of a net are named NET__piece). Capacitance over 5 fF between two of
those six nets stays a capacitor between them, and everything else on one of them is lumped to
VSS. The file is generated and must be refreshed after every change of the layout. CI checks it
against the netlist that ``signoff run`` has just extracted (``make parasitics-check``), and fails
when a value differs by more than 10% and by more than 5 fF, or when that netlist is missing.

sib_ldo_trim has its own estimate, designs/sib_ldo_trim.parasitics.toml, written and checked the
same way by the parasitics command with ``--cell sib_ldo_trim``, which both Makefile targets run.
It holds the same six nets, LPI, SENSE, the fifteen taps and the fourteen inner nodes of the tree,
because LPI sits behind the string and the tree, where every 10 fF matters (finding 16 of the design
review). The sizer reads it for sib_ldo_trim's sessions and loop model (``--trim-parasitics``).

Unlike sib_ldo's, the trim estimate keeps every coupling between two of its nets as a capacitor,
however small. The string, the tree and LPI all follow SENSE, so a coupling between two of them
carries little current, whereas lumped to VSS it loads both ends with its whole value. On the compact
drawing the DAC's nets have 273 couplings under 5 fF among them, 93 fF in all, and lumping them cost
2.2 deg of phase margin at ff_125, code 15 and no load (doc/attempts/trim_estimate_1.rst). With them
kept, the sessions give 61.62 deg there against 61.53 deg after extraction, and 50.72 deg against
50.75 deg at code 0, tt_m40 and 200 uA (tests/test_parasitics.py, commit ac78e27). On that drawing
LPI has 37.6 fF in all, 18.1 fF of it to other nets of the estimate, the taps 13 to 22 fF and the
tree's nodes 9 to 19 fF. ``python -m sibrailsizer trace`` compares the estimate with an extraction
net by net when they part again.

For the start design the estimate held the values below. The committed file is now the sized
design's (doc/sizing_loop.rst).

========  ==========
Net       To VSS, fF
========  ==========
VGSO      37.8
VMIL      15.0
VBP       17.1
VS        12.6
REF_1V2   103.3
VDD_1V2   477.5
========  ==========

and 78.2 fF between VGSO and VMIL.

How close it comes
------------------

``make extracted`` (doc/extracted.rst) runs every bench at every corner through the sessions with
the estimate, and on the extracted netlist itself:

==============  ==================================  ========  =========  ==========
Design          Point                               Estimate  Extracted  Difference
==============  ==================================  ========  =========  ==========
start           phase margin, tt_m40, 200 uA        44.5 deg  51.5 deg   -7.0 deg
start           undershoot, ss_125                  60.3 mV   62.3 mV    -2.0 mV
sized, first    phase margin, tt_m40, 200 uA        61.0 deg  68.1 deg   -7.1 deg
sized, first    undershoot, ss_125                  56.4 mV   58.6 mV    -2.2 mV
sized, matched  phase margin, tt_m40, 200 uA        63.4 deg  67.5 deg   -4.0 deg
sized, matched  undershoot, ss_125                  57.0 mV   58.8 mV    -1.8 mV
sized, joint    phase margin, tt_m40, 200 uA        53.6 deg  53.2 deg   +0.3 deg
sized, joint    undershoot, ss_125                  55.7 mV   56.4 mV    -0.6 mV
==============  ==================================  ========  =========  ==========

"First" is the sized design on the earlier floorplan, "matched" the same design with the
common-centroid ladder and the interdigitated pair and mirror (doc/layout.rst), and "joint" the
design that the joint sizing of both cells left, with the series resistances in the estimate. Up to
"matched" the estimate carried capacitance alone, and the rest of this section is about those rows.
The
undershoot is at the edge of the plan's 2 mV (within it on the start design and on the present
layout, 0.2 mV past it on the earlier one), and the phase margin is 4 to 7 deg low, well outside its
2 deg. A probe on the extracted netlist at tt_m40 and 200 uA (lstb decks edited by hand, not
kept) shows why. Without its capacitors the extracted netlist gives 65.0 deg, 5.8 deg above the
schematic's 59.2 deg, and with its wiring resistors shorted it gives 46.2 deg, within 1.7 deg of the
estimate. So the capacitance is estimated well, and what the estimate can't see is the wiring
resistance of the extraction. Shorting the resistors of VDD_1V8 alone costs 3.0 deg and those of
VSS 2.0 deg. The pass device's fingers sit 64 to 211 Ohm from the VDD_1V8 pin and their n-well
300 to 500 Ohm, by the extraction's resistor network. We have not found which of these paths gives
the margin back.

The capacitance-only estimate was therefore pessimistic in phase margin by 4 to 7 deg and
optimistic in undershoot by about 2 mV. With the series resistances of the pass device and of
C_out's plates (below) the sized design's estimate is within 0.4 deg and 0.7 mV, so
test_estimate_phase_margin_against_extraction in tests/test_parasitics.py is an ordinary test again
and study:estimate_phase_margin is closed.

A probe at tt_m40 and 200 uA with the pass device's sources joined and tied to VDD_1V8 through
28 Ohm, the extraction's resistance from the pin to those sources, gave 47.6 deg on the start
design's schematic with the estimate (44.5 deg without it) and 61.6 mV at ss_125 (60.3 mV), so
about half of the gap comes from that one resistance. The VSS resistors' 2 deg did not come from
the pair's bulk or C_ref's bottom plate (tried the same way). The estimate now carries that
resistance and its counterpart on the output side (see below).

Series resistance
-----------------

Besides capacitance, the estimate holds the wiring resistance in series with the pass device, in
Ohm, in its ``[series]`` table. ``VDD_1V8`` is the resistance from the VDD_1V8 port node to the
sources of every pass finger tied together, and ``VDD_1V2`` the resistance from their drains tied
together to the VDD_1V2 port node. The extraction renumbers its devices, so we find the fingers by
what they connect: every pfet_01v8 whose gate is on VGSO (the mirror's output device has its drain
on VGSO but its gate on VBP). Each value comes from a nodal solve of the net's own resistors, with
the port grounded and 1 A driven into the tied fingers. An extraction is refused when it has no
such finger, when a finger has no diffusion on VDD_1V8 or VDD_1V2, when a finger is not connected
to the port through its net's resistors, or when a resistor line can't be read. The check flags a
value that is more than 10% and more than 1 Ohm away from the fresh extraction, and a file without
the table is refused.

The table also holds C_out's plates: ``C_OUT_TOP`` from the VDD_1V2 port to the plates of every
MIM unit between VDD_1V2 and VSS tied together, and ``C_OUT_BOTTOM`` from the VSS port to their
other plates. Together they are C_out's equivalent series resistance, whose zero the loop sees at
full load, where it crosses near 60 MHz. The sessions put the pass device and C_out behind these
resistances in the cell's netlist (sibrailsizer/session.py), and the loop model and the load-step
estimate add them as nodes of their own (sibrailsizer/equations.py). On the layout of the first
round of the joint sizing, the sessions with the pass device's resistances alone gave 63.2 deg of
phase margin at tt_m40 and 200 uA against 65.8 deg after extraction, and with C_out's plates as well
66.3 deg. At ss_m40 and 200 uA they gave 67.2 deg against 66.8 deg, and the undershoot at ss_125
moved from 57.17 to 57.15 mV against 57.84 mV.

The values of the sized design's layout (``make parasitics``):

============  ============  ============  ==============  ================
Cell          VDD_1V8, Ohm  VDD_1V2, Ohm  C_OUT_TOP, Ohm  C_OUT_BOTTOM, Ohm
============  ============  ============  ==============  ================
sib_ldo       10.3          25.6          2.6             8.2
sib_ldo_trim  16.3          30.3          9.6             15.3
============  ============  ============  ==============  ================

On the sized design before the joint sizing, an ngspice operating point of the same resistor networks,
with the fingers tied by 0 V sources and 1 A into them, gave the pass device's four values to five
digits.

The output side is the larger one. On sib_ldo each finger alone sits about 78 Ohm from the VDD_1V2
port node, and the eight of them tied together still see 30.7 Ohm, so most of that path is shared
by all the drains. On the supply side each finger alone sits 62 to 200 Ohm from the port node.
tests/test_parasitics.py checks the solve on hand-written networks, against sums worked out by hand
and against ngspice.

MIM overlap
-----------

Magic puts about 0.084 fF/um2 between met3 and met4 across each MIM capacitor, although the capm
plate lies between them, so it may count that capacitance twice. Removing every extracted capacitor
between VGSO and VMIL, between VDD_1V2 and VSS and between REF_1V2 and VSS (615 fF, nearly all of
it over C_c, C_out and C_ref) from the extracted start design changes:

==============================  ============  =============
Point                           As extracted  Without them
==============================  ============  =============
phase margin, tt_m40, 200 uA    51.46 deg     50.22 deg
phase margin, ff_125, no load   56.52 deg     56.28 deg
undershoot, ss_125              62.29 mV      61.34 mV
==============================  ============  =============

No verdict changes, so no tool row is added.
