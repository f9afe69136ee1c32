Views
=====

xschem symbols
--------------

xschem/sib_ldo.sym and xschem/sib_ldo_trim.sym place the two cells in an xschem schematic. The
build writes them into build/xschem/ from the port lists of sibrailsizer/netlist.py, one for every
cell the design makes, and ``make views`` copies them over the committed ones. signoff's rebuilt
check compares the two, so the symbols are never edited by hand. Each begins with a line that
names its generator, inside xschem's version header, where xschem keeps it when the symbol is
saved again.

To place a cell, we add the folder to xschem's symbol search path, in an xschemrc or with
``--tcl`` on the command line::

    append XSCHEM_LIBRARY_PATH :/path/to/sibrailsizer/xschem

and insert sib_ldo.sym or sib_ldo_trim.sym. The symbols have no schematic behind them
(``spice_primitive=true``), so xschem netlists an instance as one line that calls the subcircuit
by the symbol's name, with the nets in the subcircuit's order::

    x1 VDD_1V8 VDD_1V2 SENSE CODE3 CODE2 CODE1 CODE0 GND sib_ldo_trim

The simulation then needs the cell's netlist (cells/sib_ldo.spice or cells/sib_ldo_trim.spice)
with an ``.include`` and the kit's models of the corner.

Every pin is numbered with ``sim_pinnumber`` in the subcircuit's order, and xschem sorts the nets
of an instance by that number, whatever the order of the pins in the file.

.. list-table::
   :header-rows: 1

   * - Pin
     - Side
     - xschem dir
     - Number in sib_ldo
     - Number in sib_ldo_trim
   * - VDD_1V8
     - top
     - inout
     - 1
     - 1
   * - VDD_1V2
     - right
     - out
     - 2
     - 2
   * - LPI
     - left
     - in
     - 3
     -
   * - SENSE
     - left
     - in
     -
     - 3
   * - CODE3, CODE2, CODE1, CODE0
     - left
     - in
     -
     - 4, 5, 6, 7
   * - VSS
     - bottom
     - inout
     - 4
     - 8

The trim code comes in as four pins rather than one bus pin CODE[3:0], for the same reason that
the subcircuit names them CODE3 to CODE0 (doc/sib_ldo_trim.rst).

Testbench schematics
~~~~~~~~~~~~~~~~~~~~

xschem/tb_sib_ldo.sch and xschem/tb_sib_ldo_trim.sch place each cell with xschem's own device
symbols and nothing from the kit. Every pin of the cell sits on a net named after it, and VSS is
on GND.

.. list-table::
   :header-rows: 1

   * - Source
     - Connection
     - Value
   * - Vsupply
     - VDD_1V8 to GND
     - 1.8 V
   * - Iload
     - VDD_1V2 to GND
     - 0 (200u for full load)
   * - Vfb (sib_ldo)
     - VDD_1V2 to LPI
     - 0 V
   * - Vsense (sib_ldo_trim)
     - VDD_1V2 to SENSE
     - 0 V
   * - Vcode3 to Vcode0 (sib_ldo_trim)
     - CODE3 to CODE0, each to GND
     - 0 V or 1.8 V, bit n of the parameter code

Vfb and Vsense tie the feedback input to the output and keep it a net of its own, which is where a
loop probe would go. In sib_ldo_trim a code block sets ``.param code=0``, and a function
``bit(n)`` turns it into the four source voltages, so the code is changed in one place. Both code
blocks run an operating point and print vout. Before simulating, we add the models and the cell's
netlist in a code block of our own, for example::

    .lib /path/to/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include /path/to/sibrailsizer/cells/sib_ldo_trim.spice

tests/test_xschem.py netlists both testbenches in batch with the committed symbols, with HOME in
the run folder and undo kept in memory::

    xschem -n -s -q -x --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH {:DIR}' -o OUT -l LOG tb_sib_ldo.sch

It checks that the instance's nets follow netlist.PORTS and netlist.TRIM_PORTS, then runs each
netlist in ngspice with the cell's committed netlist and the model lines of tt_27 from
sibrailsizer/models.py. The test allows 5 mV from the target.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Code
     - Target
     - vout at tt_27
   * - tb_sib_ldo
     -
     - 1.2 V
     - 1.20323 V
   * - tb_sib_ldo_trim
     - 0
     - 1.2 V
     - 1.20330 V
   * - tb_sib_ldo_trim
     - 15
     - 1.5 V
     - 1.50370 V

The figures are from the ngspice logs of ``.venv/bin/python -m pytest -q tests/test_xschem.py``.
The same test fails when xschem is not on PATH, when xschem reports an error in the netlist (an
undriven pin in tests/cases/xschem/tb_sib_ldo_open_lpi.sch, or a symbol that is not on the search
path), and when a pin is out of order. tests/cases/xschem/sib_ldo_swapped.sym numbers VDD_1V2 and
LPI the wrong way round, and the order check names both pins.

Verilog-A models
----------------

va/sib_ldo.va and va/sib_ldo_trim.va are behavioural models of the two cells for a chip-level
simulation. They are macromodels, not copies of the circuit, and each runs the load_step bench
about a hundred times faster than the extracted transistors. The parameters come from
sibrailsizer/vamodel.toml, which ``python -m sibrailsizer va fit`` writes, and the same command
writes va/sib_ldo.model.spice and va/sib_ldo_trim.model.spice. Each of these holds the ``.model``
card and a subcircuit with the cell's name and ports around one instance of the module, so a
netlist that calls sib_ldo or sib_ldo_trim runs unchanged on the model.

Using the models
~~~~~~~~~~~~~~~~

``make`` compiles both modules with OpenVAF into build/va/, or by hand::

    openvaf va/sib_ldo.va -o build/va/sib_ldo.osdi

ngspice 45 has to load the OSDI file before it reads the netlist. In the deck this is ``pre_osdi``
in a ``.control`` block, and in .spiceinit it is ``osdi`` without the prefix. We tried both
placements with both commands: ``osdi`` in the deck and ``pre_osdi`` in .spiceinit leave the
module unknown, so the ``.model`` card is ignored and the ``N`` instance fails. A relative path in
the deck is read from the top deck's folder, not from an included file's, so the subcircuit files
do not load the OSDI themselves. A typical deck::

    * my chip at tt_27
    .control
    pre_osdi /path/to/sibrailsizer/build/va/sib_ldo_trim.osdi
    .endc
    .include /path/to/sibrailsizer/va/sib_ldo_trim.model.spice
    xldo vdd v1v2 v1v2 c3 c2 c1 c0 0 sib_ldo_trim

The models need no kit files. SENSE is tied to VDD_1V2 outside sib_ldo_trim as on the real cell,
and each CODE input is read against half of VDD_1V8.

Structure
~~~~~~~~~

Both modules share the core below. sib_ldo adds the bleeder, and sib_ldo_trim the string in its
place with the tap selection.

.. list-table::
   :header-rows: 1

   * - Part
     - Parameters
     - Model
   * - Reference
     - k_ref, r_ref, c_ref, r_ladder
     - k_ref times VDD_1V8 behind the ladder's Thevenin resistance, with C_ref. The ladder draws
       VDD_1V8 over r_ladder from the supply
   * - Error amplifier
     - gm, i_tail, r_tail, v_ref0, share, g_mirror, c_mirror, tau
     - Transconductance limited to the tail current by a tanh, the tail following the reference
       through the tail resistor. The mirror's share of the signal passes the mirror's pole, and
       the input passes one further pole (tau)
   * - Gate node
     - v_balance, g_o1, g_o2, g_o3, c_gate, c_lpi
     - The amplifier's output current at zero input as a cubic around the gate voltage where
       both sides balance, which gives the systematic offset as well as the output conductance
   * - Compensation
     - c_c, r_z, c_mil
     - C_c with R_z from the gate node to the output
   * - Pass device
     - i_spec, v_th, slope, theta, sigma, alpha, r_source, r_drain
     - An EKV-style current of its source-gate and source-drain voltages, so that it runs into
       triode at code 15, behind the wiring of its source and drain
   * - Pass device charge
     - vsg_low, vsg_high, c_gg_low, c_gg_high, c_dg_low, c_dg_high, c_gd, c_dd
     - The gate's own capacitance and the drain's response to the gate (cdg, which delays the
       drain current) move linearly between the no-load and full-load bias
   * - Output
     - c_out, r_esr, c_wire, r_b (sib_ldo)
     - C_out behind the series resistance of its plates, the wiring on VDD_1V2 and the bleeder
   * - String and tree (sib_ldo_trim)
     - r_string, tap_0 to tap_15, r_switch, c_tap, c_ff, code_width
     - The string from SENSE, the chosen tap's fraction behind its Thevenin resistance and the
       switches that are on, c_tap for the string's own capacitance, and C_ff
   * - Noise
     - noise_white, noise_flicker, noise_exponent
     - One equivalent input noise source, to which sib_ldo_trim adds the thermal noise of the
       resistance it sees at LPI at the chosen code

The taps are the extracted ones, not f(c) = 1.2 / (1.2 + 0.02 c) itself. At code 15 the extracted
tap sits at 0.79839 of SENSE against 0.8 (the committed fit, on the extraction of commit 706f433),
from the wiring and contacts of the segments, which puts
the output 3 mV higher. The nominal fractions would have missed the 2 mV tolerance there, so the fit
reads every fraction from the extraction. The four bits are smooth steps of 20 mV width, and the
sixteen fractions are blended by them as the tree's four levels would, so a dc sweep through the
codes converges.

Fitting
~~~~~~~

``python -m sibrailsizer va fit --signoff build/signoff/sib_ldo`` measures the extracted netlists
that the last ``signoff run`` left in its netlists folder (or ``--netlists build/extracted`` after
``signoff extract``), all at tt_27. The measurements are:

- an operating point of each cell at 0 and 200 uA (and codes 0 and 15), for the gm, gds,
  capacitance matrix and current of every finger of the pair, mirror and pass device and the
  voltages of VGSO, VBP, VS, REF_1V2 and LPI,
- the amplifier's output current with its gate held at C_c's plate, swept over the gate voltage at
  zero and 2 mV input, and its transconductance from 1 kHz to 1 GHz,
- the pass device's current with its gate and output held, from 0.5 to 1.3 V on the gate and 0.9
  to 1.75 V on the output, and with the gate at VDD_1V8 for the bleeder,
- the impedance at REF_1V2 and the amplifier's input-referred noise from 100 Hz to 100 kHz,
- for sib_ldo_trim, LPI over SENSE at every code and the transfer from SENSE to LPI at codes 0
  and 15,
- the loop gain with Tian's probe at each operating point.

C_c, R_z, C_out, R_b and C_ff come from the kit's formula on the extracted sizes, and the wiring
capacitance and the series resistances from the extraction, as in doc/parasitics.rst. The output
voltage and the supply current of the operating points are never read, and the held benches keep
the output at its nominal value, so the fit cannot take the figures it is judged on. Each
transconductance, pole and the pass device's curve is fitted by least squares (the pass device
also to its current, gm and gds at every operating point). The closed loop is not fitted: its
low-frequency gain and dominant pole check the fitted blocks, and the fit stops when the model's
own figures are more than 1.5 dB or 30% away. The committed parameters were fitted on the
extraction of commit 706f433. The table is that fit's loop check, computed with
``vafit.check_loops`` from sibrailsizer/vamodel.toml and the measurements in tests/cases/va/, the
same check that ``va fit`` prints.

.. list-table::
   :header-rows: 1

   * - Cell
     - Point
     - Loop gain, transistors
     - Model
     - Dominant pole, transistors
     - Model
   * - sib_ldo
     - 0 uA
     - 53.03 dB
     - 53.40 dB
     - 16.713 kHz
     - 16.748 kHz
   * - sib_ldo
     - 200 uA
     - 55.33 dB
     - 55.17 dB
     - 13.955 kHz
     - 14.146 kHz
   * - sib_ldo_trim
     - code 0, 0 uA
     - 53.03 dB
     - 53.42 dB
     - 17.213 kHz
     - 16.857 kHz
   * - sib_ldo_trim
     - code 0, 200 uA
     - 55.39 dB
     - 55.22 dB
     - 14.399 kHz
     - 14.190 kHz
   * - sib_ldo_trim
     - code 15, 0 uA
     - 51.18 dB
     - 51.76 dB
     - 17.211 kHz
     - 16.369 kHz
   * - sib_ldo_trim
     - code 15, 200 uA
     - 51.52 dB
     - 51.50 dB
     - 17.466 kHz
     - 16.980 kHz

The fit also writes its measurements to tests/cases/va/, and tests/test_va.py fits them again and
expects the committed parameters, and checks that the fitted blocks reproduce the measurements
(the pass device within 8% over 5 to 500 uA and 0.2 to 0.75 V, its current and slopes at the
operating points within 3%, the noise density within 15%).

Comparison with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make va`` runs every bench at tt_27 on both models, exactly as committed in benches/, with the
parameters that signoff sets, and compares each figure with the same figure of signoff's own run
on the RC extraction. A figure with a row in the specification comes from spec/values.csv. ugf_hz,
each code's output and any figure at a place that values.csv does not hold come from the run.log of
signoff's run at that place, whose run.sp must set that place's parameters. A figure missing or
unreadable on either side fails, and so does a miss. ``make va`` writes the whole table to
doc/va.rst and exits nonzero unless every figure is met.

The committed doc/va.rst comes from ``python -m sibrailsizer va compare --signoff
build/va/signoff_ci``, where build/va/signoff_ci was a copy of the build/signoff/sib_ldo folder of
a ``signoff run signoff/sib_ldo.toml`` (signoff 1.6c) on commit 706f433. The models were fitted on
the extracted netlists of the same run, and the first lines of doc/va.rst give the hashes of its
layouts and netlists. That run ended in SIGNOFF FAIL only because a pending row had nothing left
under it (the sib_ldo_trim page, Results after extraction), and doc/va.rst names that verdict. All
53 figures are met. The two closest to their tolerance, each at about half of it, are
sib_ldo_trim's phase margin at code 0 and 200 uA (73.16 deg on the transistors, 70.51 deg on the
model, with 5 deg allowed) and sib_ldo's line-step change with no load (66.66 mV against
66.14 mV, with 1 mV allowed). doc/va.rst holds every figure.

``make bench`` times the load_step bench at tt_27 in one process with
``python -m sibrailsizer va speed``: one run on the extracted transistors of the last signoff run
and the mean of ten runs on the model. On the run of commit c1e9914, with the models of the fit
before the present one, it gave 11.86 s of CPU against 0.105 s, 113 times faster. No such figure
of the present models is kept. Each model run includes the start of ngspice and the load of the
OSDI file, and earlier runs of the same measurement gave between 90 and 110.

Where the model departs from the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The model is fitted at tt_27 alone. It has no process corner and no temperature, apart from the
  kT of the noise, so at any other corner it still gives the tt_27 cell.
- It has no mismatch. The output at every seed is the nominal one, where the schematic spreads by
  3.4 mV of sigma over 500 samples at tt_27 (``make mc500`` on the design of commit 706f433,
  doc/montecarlo.rst).
- The supply below 1.8 V is not fitted. The tail current falls with the reference and the pass
  device's curve is fitted from 5 to 500 uA and 0.2 to 0.75 V across it, so dropout below 0.2 V
  and start-up are extrapolations. On the startup bench's 10 us supply ramp at tt_27 the models
  of the earlier fit agreed with the transistors of that fit's extraction (10.385 us on both at
  0 uA, 10.395 and 10.394 us at 200 uA, from a one-off run of benches/startup.sp on both, not
  kept). No such run of the present models is kept. On a 1 us ramp from 0 V the model's output
  follows the supply toward 1.8 V before the loop pulls it back to 1.2 V, which the cell does not
  do (seen on both present models at tt_27 with no load, in a one-off run that was not kept).
  Nothing in the modules holds the gate node between the rails, so while the supply is low
  the model's pass device can be fully on. The model's earlier arrival at 1.2 V is therefore not
  a faster power-up, and a chip-level power-up on the models shows the 1.2 V rail rising toward
  1.8 V.
- Load and line steps are judged on undershoot, the line-step change and its settling only. The
  overshoot, the ringing and the PSRR away from 1 MHz are not compared.
- The loop gain is compared at the six operating points through its low-frequency gain and
  dominant pole in the fit (at most 0.58 dB and 5%, both at code 15 and no load), and through the
  phase margin and unity-gain frequency in doc/va.rst. No kept run compares the whole loop-gain
  curve of the present models with the transistors', so no bound on the phase between those
  points is given here.
- In sib_ldo_trim, r_switch, c_lpi and c_tap are fitted to the transfer from SENSE to LPI at codes
  0 and 15 together and stand for every code, and the phase margin and noise are compared at
  codes 0 and 15 only.
- A code input between the rails gives a blend of two taps, where the real tree would switch
  somewhere inside it. The code inputs draw no current.
- The noise is one source at the input, white plus flicker. The noise of the pass device, R_b and
  R_z is not in it, and the outputs still agree within 1.5% at tt_27.
