Start-up
========

The start-up bench (benches/startup.sp) ramps VDD_1V8 from 0 V to 1.8 V in 10 us and reports the
last time the output is more than 30 mV away from its final value, the mean over the last 5 us of
a 100 us run. It is our own bench, not a row of the specification, so signoff does not run it in
a whole run. The review did not reach start-up, so we run it at the two corners where the loop is
slowest and fastest, with ``make startup`` (``signoff sim signoff/sib_ldo.toml startup --corner C
--at iload=0,200u``) on the extracted sized design (designs/sib_ldo.toml).

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Within 30 mV after
     - Final output
   * - ss_m40
     - 0
     - 10.57 us
     - 1.2024 V
   * - ss_m40
     - 200 uA
     - 12.54 us
     - 1.2010 V
   * - ff_125
     - 0
     - 10.25 us
     - 1.2049 V
   * - ff_125
     - 200 uA
     - 10.25 us
     - 1.2026 V

These are the design of the joint sizing of both cells (doc/sizing_loop.rst, round 3). The output
follows the ramp and settles within about 2.5 us of its end at every point, so no study row is
needed. The start design gave 9.9 to 12.0 us, and the design before the joint sizing 9.9 to 10.8 us. A bench that never comes within the band prints no figure and fails.
