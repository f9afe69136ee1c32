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
review). On the first layout of sib_ldo_trim LPI has 18.2 fF to VSS, 24.2 fF to SENSE, 8.1 fF to
VDD_1V2 and 7.8 fF to REF_1V2, the taps about 18 to 25 fF each and the tree's nodes 15 to 34 fF. The
sessions and the loop model do not use this file yet.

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
==============  ==================================  ========  =========  ==========

"First" is the sized design on the earlier floorplan, "matched" the same design on the present one
with the common-centroid ladder and the interdigitated pair and mirror (doc/layout.rst). The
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

The estimate is therefore pessimistic in phase margin by 4 to 7 deg and optimistic in undershoot
by about 2 mV. A design sized with it keeps more phase margin after extraction than
the sessions report. The phase margin stays a listed miss in tests/test_parasitics.py and
stands as study:estimate_phase_margin. The undershoot was a listed miss too until the present layout
brought it within 2 mV, so its test is now an ordinary one.

A probe at tt_m40 and 200 uA with the pass device's sources joined and tied to VDD_1V8 through
28 Ohm, the extraction's resistance from the pin to those sources, gave 47.6 deg on the start
design's schematic with the estimate (44.5 deg without it) and 61.6 mV at ss_125 (60.3 mV), so
about half of the gap comes from that one resistance. The VSS resistors' 2 deg did not come from
the pair's bulk or C_ref's bottom plate (tried the same way). The estimate does not carry series
resistances yet.

MIM overlap
-----------

Magic puts about 0.084 fF/um2 between met3 and met4 across each MIM capacitor, although the capm
plate lies between them, so it may count that capacitance twice. Removing every extracted capacitor
between VGSO and VMIL, between VDD_1V2 and VSS and between REF_1V2 and VSS (615 fF, nearly all of
it over C_c, C_out and C_ref) from the extracted start design changes:

==============================  ===========  =============
Point                           As extracted  Without them
==============================  ===========  =============
phase margin, tt_m40, 200 uA    51.46 deg    50.22 deg
phase margin, ff_125, no load   56.52 deg    56.28 deg
undershoot, ss_125              62.29 mV     61.34 mV
==============================  ===========  =============

No verdict changes, so no tool row is added.
