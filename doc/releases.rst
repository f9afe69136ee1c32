Releases
========

Release 3
---------

Release 3 is not cut yet. Every row of the specification of both cells is met after extraction,
and ``signoff run signoff/sib_ldo.toml`` ends in SIGNOFF PASS on commit 0cacef1, but four rows of
our own studies stand open on signoff/pending. Each of them has its analysis and at least three
recorded attempts. One of them is not out of reach: area attempt 2 meets the area stretch row with
every binding row kept and ends in SIGNOFF PASS, but its floorplan is still on branch wt28a. The
release waits for that merge and its signoff run, and for the next review of the lock to mark the
other three rows out of reach. Until then pyproject.toml keeps its version and no release commit is
made.

What release 3 holds
~~~~~~~~~~~~~~~~~~~~

===================  ========================================================================
Part                 Contents
===================  ========================================================================
Cells                sib_ldo (21278 um2) and sib_ldo_trim (29503 um2), both drawn by
                     sibrailsizer/layout.py from designs/sib_ldo.toml
Views                schematic and parametric netlists (cells/), LEFs (lef/), GDS built by
                     ``make``, xschem symbols and testbench schematics (xschem/), Verilog-A
                     models (va/), the datasheet (doc/datasheet.md)
Benches              dc, lstb, load_step, line_step, noise, psrr, startup, and for the trim
                     cell trim_dc, trim_lstb, trim_noise, trim_linearity, trim_load_step and
                     trim_line_step; trim_code_step outside signoff (``make trim-steps``)
Planted faults       seven, run by signoff on every design (miller_quarter, tap_five_ninths,
                     short_output_gate, spacing_cut, remove_guard_ring, remove_ladder_dummies,
                     code3_swapped)
Own checks           ``make check-layout``, ``make parasitics-check``, ``make va`` and
                     ``make datasheet-check``
===================  ========================================================================

The sign-off run
~~~~~~~~~~~~~~~~

``signoff run signoff/sib_ldo.toml`` on commit 0cacef1 (signoff 1.6c, on 5 cores) ended in
SIGNOFF PASS: DRC, LVS, extraction, the LEF, the rebuilt views, all 21 rows of the specification
at seven corners and the seven planted faults. The least binding margins after extraction are
14.1% for sib_ldo (34.38 uA of supply current at ff_m40) and 7.3% for sib_ldo_trim (55.64 mV of
undershoot at ss_125 and code 15). The stretch rows psrr_1mhz (-14.85 dB) and area (21278 um2)
are missed, and trim_monotonic and trim_dnl (0.0204 LSB) are met.

``signoff run signoff/sib_ldo.toml --release`` was run once, outside CI and into a folder of its own,
on commit 579ccf3 (the same design and layout as 0cacef1). It also ended in SIGNOFF PASS, with the
same figures: the release bars found nothing open among signoff's own items. Its notes name the two
stretch rows that miss (psrr_1mhz at -14.85 dB and area at 21278 um2) and say that density and
antenna rules are not run. The open rows of signoff/pending below are our own, so signoff does not
hold them against the release, and this page does.

Rows that stand at the release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

================================  ==========================================  ===================================
Row                               Best figure                                 Attempts
================================  ==========================================  ===================================
study:psrr_1mhz (stretch)         -14.85 dB at ff_m40 and 200 uA, run of      PSRR attempts 1 to 4, on the
                                  0cacef1; -19.36 dB emulated at 5.7%         earlier design's extraction
study:area (stretch)              21278 um2, run of 0cacef1; 19192 um2 in     area attempts 1 to 3
                                  area attempt 2 (branch wt28a, not merged)
study:session_speed               5.34x at commit 6b63722                     session speed attempts 1 to 5
study:crossing_ff_high_125_1v7    62.11 mV at code 15 (60.50 mV at code 0)    crossing attempts 1 to 3
================================  ==========================================  ===================================

The rows sib_ldo_bgr:* and brief:later:* belong to the later work (sib_bgr and sib_ldo_bgr) and are
not part of release 3.
