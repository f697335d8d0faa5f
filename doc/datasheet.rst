.. ------------------------------------------------------------------
.. datasheet.rst    usecapcheck design and figures
.. ------------------------------------------------------------------

=====================
usecapcheck datasheet
=====================

1. Design
=========

usecapcheck checks the core-side pin capacitances of the IHP SG13G2 pad library (sg13g2_io) against the kit's own transistor netlists, and states what an error costs in delay. It is a Tcl package sourced in OpenSTA. Each pin is measured in ngspice by two methods that share nothing but the edge rate:

* the ring method, after "On-Chip structures for Timing Measurement and Test" (section 2, Figures 3 and 4), matches the delay of a loaded inverter pair in a 41-stage ring of sg13g2_inv_1 against a ladder of known capacitors;
* the charge method integrates the current of an ideal ramp source into the pin, per edge.

The audit compares both values with the shipped Liberty, including its capacitance ranges, and gives the delay shift of two reference drivers as OpenSTA times it and as ngspice sees it.

The commands are typed at the `sta` prompt after `source usecap.tcl`.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Command
     - Purpose
   * - usecap::measure
     - one pin at one corner by one or both methods, with the table of values, gaps and delay steps
   * - usecap::audit
     - every core-side pin and bias case of the listed cells, with findings and delay shifts, written to build/usecap/CORNER/audit.json
   * - usecap::findings
     - the report of an audit as text, csv or json, and SVG histograms

2. Cells, pins and bias cases
=============================

The audited pins and their bias cases are listed below. A three-state or bidirectional cell is measured with its driver off, which is the Liberty convention, and for c2p also with its driver on, the only state in which a core driver's edge reaches the pad. Every supply is fed from the Liberty's voltage_map, and the pad carries the first load of its own delay table.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Cell
     - Pin
     - Bias cases
     - Pad
   * - sg13g2_IOPadOut4mA, sg13g2_IOPadOut30mA
     - c2p
     - switching, and two held runs for the Miller part
     - loaded (1 pF, 2 pF), or held at its level before each edge
   * - sg13g2_IOPadInOut16mA, sg13g2_IOPadInOut30mA
     - c2p
     - c2p_en=0 (convention), c2p_en=1
     - loaded (1 pF), starting at 0 V
   * - sg13g2_IOPadInOut16mA, sg13g2_IOPadInOut30mA
     - c2p_en
     - c2p=0, c2p=1
     - loaded (1 pF), starting at c2p's level
   * - sg13g2_IOPadIn
     - none
     - p2c is an output
     - the pad pin waits for an iovdd-domain ring

A pad that floats has no operating point in the kit's diode cards, so it starts from `.ic` at its level before the first edge. The body of the kit's rppd resistor is the CDL global sub!, which the decks tie to 0 V.

3. Corners
==========

A corner is named by its pad Liberty without the library prefix. Its model sections follow the Liberty's process word, and its rails, temperature, thresholds and units come from the Liberty headers of the pad library and of the matching stdcell library. `-corner mos_tt` selects the typical file with the lowest vdd.

.. list-table::
   :header-rows: 1
   :widths: 30 20 12 12 12

   * - Corner
     - Sections
     - vdd (V)
     - iovdd (V)
     - Temperature (C)
   * - typ_1p2V_3p3V_25C
     - mos_tt, res_typ, cap_typ, dio_tt
     - 1.2
     - 3.3
     - 25
   * - typ_1p5V_3p3V_25C
     - mos_tt, res_typ, cap_typ, dio_tt
     - 1.5
     - 3.3
     - 25

4. Ring method
==============

The ring has 41 sg13g2_inv_1 stages from the kit's stdcell netlist and starts from `.ic v(n0)=0`. The pin is tied through a sense source to n5, the output of stage 5 and the input of stage 6. In a ladder run n5 carries rung k, a capacitor of k times dC, where dC is one eighth of the sg13g2_inv_1 input capacitance measured by the charge method at the same corner. The ladder spans 0 fF to 64 fF and doubles at most twice when a pin lies above its top.

A run stops at the tenth rise of n0 (`.options autostop`). Its figures are averaged over periods 4 to 8, with crossings at the stdcell library's thresholds.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Figure
     - Definition
     - Matched to
   * - period
     - mean time between rising crossings of vdd/2 at n0
     - capacitance
   * - pair delay, rise
     - falling crossing at n4 to falling crossing at n6
     - rise_capacitance
   * - pair delay, fall
     - rising crossing at n4 to rising crossing at n6
     - fall_capacitance
   * - slew at n5
     - 20% to 80% of vdd, per edge
     - ramps of the charge method

Each figure is matched by bisection over the rung indices, and the value is interpolated linearly between the bracketing rungs. Each match also gives the delay step of its rung pair in units of t_d (rung 0's period over 82). Rung runs are kept and shared between the bisections and between the cells of a corner, but a pin run is matched only against rungs run at its own step and integration method.

A pin run must settle: the current into the pin, averaged over one stage delay ending where n2 launches the next edge of n5, must be below 1% of the peak of its edge. The residual is not read later, because by the n3 crossing stage 5's gate-drain capacitance already kicks n5.

5. Charge method
================

An ideal ramp drives the pin through a 0 V sense source. Each edge is a linear ramp over the full swing whose duration is the pin run's 20% to 80% slew at n5 divided by 0.6. The value of an edge is the charge over its ramp divided by vdd. The settled value integrates until 20 ramp durations after the ramp, and the capacitance attribute is the mean of the two edge values.

6. Miller part
==============

Where the pad moves with the pin, which is c2p of the Out cells, the pin is run twice more by both methods with the pad tied to a source at its level before each edge (0 V before a rise, iovdd before a fall). The Miller part is the switching value less the held value, per edge. The charge method's part is taken from the settled charge, and the run fails when the pad's transition ends after the settled window. For c2p with the driver off the NOR and NAND gates hold the driver, and for c2p_en the pad floats at c2p's level between enables, so those cases have no held run.

7. Simulator sessions
=====================

Each cell has one `ngspice -p` session in its own run folder (build/usecap/CORNER/CELL), with the kit's .spiceinit, PDK=ihp-sg13g2 and one thread. Rungs are set with `alter`. Ring runs use a 10 ps maximum step and charge runs 1 ps. A failed run, a failed measure or a session that prints nothing goes through a fixed retry sequence by count: the step is halved, halved again, and then the method is changed to gear. Every result records its settings, and a run that fails after the sequence is an error naming the cell, pin, corner and deck.

The kit's dantenna and dpantenna cards (tt 7e-7 s) abort ngspice-45 when a reverse bias falls through about 60 mV. Copies with tt=0 are included ahead of the kit sections. Note that ngspice-45 multiplies tt by the whole junction current, reverse breakdown included, so on a lone diode the two sets of cards differ even where both converge. On the rise ramp of sg13g2_IOPadOut30mA/c2p they agree within 0.1% (tests/aborts.test).

8. Audit
========

Every nominal attribute is compared with the matching value of each method, and each measured edge value is reported inside or outside the shipped range of its edge. The error of a shipped value is (shipped - measured) / measured. A finding is an attribute whose shipped value differs from the charge value by more than 5% or 0.5 fF, whichever is larger. A finding never removes a pin from anything.

The delay shift is given for sg13g2_buf_2 and sg13g2_inv_8 at the middle input slew of each driver's table, from the shipped load to the charge method's edge value.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Shift
     - Shipped side
     - Measured side
     - Computed by
   * - setup
     - range maximum, on the pad pin
     - output port with set_load -pin_load
     - OpenSTA report_dcalc, kit stdcell tables
   * - hold
     - range minimum, on the pad pin
     - the same, with -min
     - OpenSTA report_dcalc, kit stdcell tables
   * - physical
     - nominal edge value
     - measured edge value
     - ngspice, the driver's kit netlist into each capacitor

9. Sign-off
===========

`signoff run signoff/usecap.toml` runs the audit bench (bench/audit.tcl) at both typical corners. The bench measures a fixed set of pins and bias cases written in the bench, checks that signoff's vdd, iovdd and temperature equal the Liberty header's, includes signoff's model header after the tt=0 diode cards, and prints its figures.

.. list-table::
   :header-rows: 1
   :widths: 20 50 10

   * - Row
     - Figure
     - Limit
   * - methods
     - largest abs(ring - charge) / max(0.05 * charge, 0.5 fF) on the capacitance attribute, per pin and bias case
     - at most 1
   * - shipped_ring
     - median abs error of the shipped nominal values against the ring method, Liberty convention only
     - at most 25%
   * - shipped_charge
     - the same against the charge method
     - at most 25%

The set is every release-1 pin and bias case, less the cases named in bench/left_out.tcl. Those miss the methods row, are left out of the reports too, and stand in signoff/pending with their measured gaps. Four planted faults, each a `[[fault]]` entry with its own test (bench/fault.tcl), are judged on their own pin against the committed baseline in reports/baseline: a value that moves by more than 5% or 0.5 fF, or a read that fails naming the pin, is a catch.

10. Results
===========

The committed reports hold the findings of every release-1 pin and bias case at both typical corners, less the cases named in bench/left_out.tcl. Each file names the command and the commit that made it.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - File
     - Contents
   * - reports/findings_CORNER.txt
     - rows, notes on the Miller part and the still pads, summary and text histograms
   * - reports/findings_CORNER.svg
     - histograms of the shipped errors, the per-edge gaps and the Miller part
   * - reports/baseline/CORNER.csv
     - the clean values that the planted faults are judged against

They are made one corner a run by `USECAP_CORNER=CORNER sta -no_init -no_splash -exit bench/release.tcl`.
