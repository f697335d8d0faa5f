.. ------------------------------------------------------------------
.. datasheet.rst    usecapcheck design and figures
.. ------------------------------------------------------------------

=====================
usecapcheck datasheet
=====================

1. Design
=========

usecapcheck checks the core-side pin capacitances of the IHP SG13G2 pad library (sg13g2_io) against the kit's own transistor netlists, which are pre-layout (no wiring of the pads' layouts and no bond pad), and states what an error costs in delay. It is a Tcl package sourced in OpenSTA. Each pin is measured in ngspice by two methods that share nothing but the edge rate:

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
   * - usecap::dcalc_check
     - a stdcell driver into a pad pin: OpenSTA with the kit's and the project's tables against ngspice on the written path (section 10)
   * - usecap::findings
     - the report of an audit or of the dcalc rows as text, csv or json, and SVG histograms
   * - usecap::characterise
     - the project driver Liberty of each corner (section 9)

`help usecap::*` lists the commands with their arguments, and an unknown option is OpenSTA's usual error.

2. Cells, pins and bias cases
=============================

The audited pins and their bias cases are listed below. A three-state or bidirectional cell is measured with its driver off, which is the Liberty convention, and for c2p also with its driver on, the only state in which a core driver's edge reaches the pad. Every supply is fed from the Liberty's voltage_map, and the pad carries the first load of its own delay table. The pad pin of the Out cells is a plain output with no capacitance attribute, so it has no case, and `usecap::measure -pin pad` on such a cell fails and says so.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Cell
     - Pin
     - Bias cases
     - Pad
   * - sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA, sg13g2_IOPadOut30mA
     - c2p
     - switching, and two held runs for the Miller part
     - loaded (first load of its delay table), or held at its level before each edge
   * - sg13g2_IOPadTriOut4mA, 16mA and 30mA, sg13g2_IOPadInOut4mA, 16mA and 30mA
     - c2p
     - c2p_en=0 (convention), c2p_en=1
     - loaded (first load of its delay table), starting at 0 V
   * - the same
     - c2p_en
     - c2p=0, c2p=1
     - loaded (first load of its delay table), starting at c2p's level
   * - sg13g2_IOPadIn
     - pad
     - p2c_open
     - the pin under test, on the hv ring (section 8.1)
   * - the TriOut and InOut cells
     - pad
     - c2p_en=0, with c2p low
     - the pin under test, on the hv ring (section 8.1)

A pad that floats has no operating point in the kit's diode cards, so it starts from `.ic` at its level before the first edge. The body of the kit's rppd resistor is the CDL global sub!, which the decks tie to 0 V.

2.1 Cells with one core-side netlist
------------------------------------

The core-side subcircuit of a pin is the one subcircuit instance of the cell that the pin's net connects to, flattened down to its devices. The pin must connect to nothing else in the cell, and every other port of the cell on that instance must be a rail or another core-side pin that also connects to nothing else. The instance's remaining nets (ngate and pgate) are where the pad side begins. Two cells share a core side when the flattened devices (instance path, model, parameters and nets, with the instance's ports standing for the nets they take) and the roles of the instance's ports are equal. usecap::netlist compares them by content, so a renamed copy of a subcircuit still matches and a copy that differs by one device does not (tests/netlist.test, tests/merge.test).

Cells that share the core side of a pin are measured once a corner and bias case, as the first of them in the bench's list, and the value is reported for each cell, with the cell it was measured as in the report's measured-as column. The merges of the audited cells are given below, with the reason why the pad side cannot reach the pin.

.. list-table::
   :header-rows: 1
   :widths: 26 22 14 38

   * - Cells
     - Core side
     - Cases
     - Why the pad side does not reach the pin
   * - sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA, sg13g2_IOPadOut30mA (c2p)
     - sg13g2_GateLevelUpInv, 16 devices
     - switching
     - The pad moves, but it meets the pin only through ngate and pgate, the outputs of the level shifters in the iovdd domain, and from there through two gate-drain overlaps in series inside the latch. The Miller part of the pad's edge is within 0.015 fF at typ 1.2 V (section 6).
   * - sg13g2_IOPadInOut16mA, sg13g2_IOPadInOut30mA, sg13g2_IOPadInOut4mA and the three sg13g2_IOPadTriOut cells (c2p)
     - sg13g2_GateDecode, 26 devices
     - c2p_en=0
     - The pad does not move. NOR(c2p, 1) and NAND(c2p, 0) hold both driver gates, so neither level shifter switches.
   * - the same (c2p)
     - the same
     - c2p_en=1
     - The pad moves with c2p. As for the Out cells, it meets the pin only through the level shifters' outputs.
   * - the same (c2p_en)
     - the same
     - c2p=0, c2p=1
     - The pad does not move. It is driven to c2p's level at the first enable and floats there between enables. One level shifter switches, and its output meets the pin only through the latch.

The clamp gates load ngate and pgate differently in each cell, and that load is outside the comparison. The release run of every corner therefore measures every merged cell once more in full, and fails by name when any figure (each method on the capacitance attribute and both edges, the settled charges and the Miller parts) differs from its representative's by more than 0.05 fF. The release report gives each merged case's worst figure, with its difference as a ratio to 0.05 fF, in a table of its own (section 12).

A case that misses the bound at a corner is entered in tcl/measured_apart.tcl with the figure and the difference that were measured. It is then measured on its own at that corner, in the release run, the audit bench and `usecap::audit` alike, and stays merged at every other corner. An entry whose corner, cell, pin, case or figure does not exist fails when the list is read, and the release report's notes name each case that the list keeps apart. The listed cases are given below.

.. list-table::
   :header-rows: 1
   :widths: 24 30 18 28

   * - Corner
     - Case
     - Representative
     - Difference found
   * - slow_1p08V_3p0V_125C
     - sg13g2_IOPadOut30mA/c2p switching
     - sg13g2_IOPadOut4mA
     - ring fall_capacitance, 0.051 fF (1.02 times the bound)
   * - slow_1p08V_3p0V_125C
     - sg13g2_IOPadOut16mA/c2p switching
     - sg13g2_IOPadOut4mA
     - ring fall_capacitance, 0.0677 fF (1.35 times)
   * - slow_1p08V_3p0V_125C
     - sg13g2_IOPadInOut30mA/c2p c2p_en=1
     - sg13g2_IOPadInOut16mA
     - settled fall charge, 0.0501 fF (1.002 times)
   * - slow_1p08V_3p0V_125C
     - sg13g2_IOPadTriOut30mA/c2p c2p_en=1
     - sg13g2_IOPadInOut16mA
     - settled fall charge, 0.0501 fF (1.002 times)
   * - sf_1p2V_3p3V_25C
     - sg13g2_IOPadOut16mA/c2p switching
     - sg13g2_IOPadOut4mA
     - ring fall_capacitance, 0.0651 fF (1.30 times)

The first was found by the release runs of the corners issue (commit 5dacf4c), the others by the release runs of section 12 (commit aac6d71). At every other corner every merged case lay within the bound, the largest figure of each corner lying between 0.41 times (fast 1.65 V) and 0.99 times it (sg13g2_IOPadInOut4mA/c2p with the driver on at slow 1.08 V, settled fall charge). The ring's fall value of the Out cells and the settled fall charge with the driver on are the figures nearest the bound, since the pad side's clamps differ in size and the settled window covers the pad's own edge.

3. Corners
==========

A corner is named by its pad Liberty without the library prefix. Its model sections follow the Liberty's process word in the kit's corner files (cornerMOSlv.lib, cornerMOShv.lib, cornerRES.lib, cornerCAP.lib and cornerDIO.lib), and its rails, temperature, thresholds and units come from the Liberty headers of the pad library and of the stdcell library of the same process, vdd and temperature. `-corner mos_tt` selects the typical file with the lowest vdd, and likewise for mos_ss and mos_ff. A corner whose stdcell Liberty or whose section in any corner file is missing from the kit fails by name.

The kit ships no Liberty for the mos_sf and mos_fs sections. Their corners borrow the headers of the typical 1.2 V files (sg13g2_io_typ_1p2V_3p3V_25C and sg13g2_stdcell_typ_1p20V_25C) for rails, thresholds and units, and take the typical RES, CAP and DIO sections, as signoff does for these processes. They are measured and reported without an audit column, because the borrowed file's capacitances are not theirs, and every report of them names the borrowed files. `-corner mos_sf` selects sf_1p2V_3p3V_25C.

The corners are listed below, with the values read from the headers.

.. list-table::
   :header-rows: 1
   :widths: 30 32 10 10 14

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
   * - slow_1p08V_3p0V_125C
     - mos_ss, res_wcs, cap_wcs, dio_ss
     - 1.08
     - 3.0
     - 125
   * - slow_1p35V_3p0V_125C
     - mos_ss, res_wcs, cap_wcs, dio_ss
     - 1.35
     - 3.0
     - 125
   * - fast_1p32V_3p6V_m40C
     - mos_ff, res_bcs, cap_bcs, dio_ff
     - 1.32
     - 3.6
     - -40
   * - fast_1p65V_3p6V_m40C
     - mos_ff, res_bcs, cap_bcs, dio_ff
     - 1.65
     - 3.6
     - -40
   * - sf_1p2V_3p3V_25C
     - mos_sf, res_typ, cap_typ, dio_tt
     - 1.2
     - 3.3
     - 25
   * - fs_1p2V_3p3V_25C
     - mos_fs, res_typ, cap_typ, dio_tt
     - 1.2
     - 3.3
     - 25

At the six pad Liberty corners the project also writes its driver and receiver Liberty, and the dcalc, playback and path rows hold there (sections 9 to 10.1). Under signoff the bench includes signoff's model header instead of the sections above, and checks that its .lib lines take exactly these sections and that signoff's vdd, iovdd and temperature equal the (possibly borrowed) header's.

4. Ring method
==============

The ring has 41 sg13g2_inv_1 stages from the kit's stdcell netlist and starts from `.ic v(n0)=0`. The pin is tied through a sense source to n5, the output of stage 5 and the input of stage 6. In a ladder run n5 carries rung k, a capacitor of k times dC, where dC is one eighth of the sg13g2_inv_1 input capacitance measured by the charge method at the same corner. The ladder spans 0 fF to 64 fF and doubles at most twice when a pin lies above its top.

A run stops at the rise of n0 that closes its last averaged period (`.options autostop`). The periods of start-up and the periods averaged are solver settings (section 7), and crossings are taken at the stdcell library's thresholds.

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

Each figure is matched over the rung indices of the whole ladder, with no start value from the other method or from the Liberty. The search keeps the rung pair (k, k+1) whose figures bracket the pin's figure, and the value is interpolated linearly between them. The rungs that the pin's earlier figures looked at narrow the bracket first. Rungs of other pins are read from the store all the same, but they do not steer the search, so a pin's bracket does not depend on the order in which the workers meet the pins. Each round then guesses the lower rung of the pair by interpolation between the figures of the bracket's ends, and runs it and its neighbour on the side of the figure. The slope of two neighbouring rungs is not used, because on the hv ladder of section 8.1 a rung moves the period by about 6 ps while the solver's noise on one period is about 3 ps. Two rounds in a row that each leave more than half of the bracket are followed by a midpoint. On a monotonic ladder the bracketing pair is unique, so the search ends on the pair that bisection would find, in fewer runs because its guesses land near the pin. Where neighbouring rungs' periods lie out of order, more than one pair can bracket a value, and the search then ends on one that depends only on the pin's own figures. Each match also gives the delay step of its rung pair in units of t_d (rung 0's period over 82). Rung runs are kept and shared between the figures, the cells and the processes of a corner (section 7), but a pin run is matched only against rungs run at its own settings.

A pin run must settle: the current into the pin, averaged over one stage delay ending where n2 launches the next edge of n5, must be below 1% of the peak of its edge. The residual is not read later, because by the n3 crossing stage 5's gate-drain capacitance already kicks n5.

5. Charge method
================

An ideal ramp drives the pin through a 0 V sense source. Each edge is a linear ramp over the full swing whose duration is the pin run's 20% to 80% slew at n5 divided by 0.6. The ramp is drawn in equal straight pieces, whose corners are breakpoints that hold the solver to the piece length on the ramp, while the settled window runs at a longer maximum step (section 7). The value of an edge is the charge over its ramp divided by vdd. The settled value integrates until 20 ramp durations after the ramp, and the capacitance attribute is the mean of the two edge values.

6. Miller part
==============

Where the pad moves with the pin, which is c2p of the Out cells, the pin is run twice more by both methods with the pad tied to a source at its level before each edge (0 V before a rise, iovdd before a fall). The Miller part is the switching value less the held value, per edge. The charge method's part is taken from the settled charge, and the run fails when the pad's transition ends after the settled window. For c2p with the driver off the NOR and NAND gates hold the driver, and for c2p_en the pad floats at c2p's level between enables, so those cases have no held run.

7. Simulator sessions
=====================

Each cell has one `ngspice -p` session in its own run folder (build/usecap/CORNER/CELL), with the kit's .spiceinit, PDK=ihp-sg13g2 and one thread. Rungs are set with `alter`. A failed run, a failed measure or a session that prints nothing goes through a fixed retry sequence by count, which starts from the settings below: the step is halved, halved again, and then the method is changed to gear. Every result records its settings, and a run that fails after the sequence is an error naming the cell, pin, corner and deck.

The solver settings below were chosen by a study (`sta -no_init -no_splash -exit bench/settings.tcl`, report in reports/settings.txt, run at commit acde860). It measured sg13g2_IOPadOut30mA/c2p with its held runs and sg13g2_IOPadInOut30mA/c2p_en with c2p low at typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C, at a reference (a quarter of the release-1 steps, 2.5 ps and 0.25 ps, and reltol 1e-5) and at 15 candidates. Every matched capacitance, per edge and on the capacitance attribute, every settled charge and every Miller part of each candidate was compared with the reference, and the bound was fixed before any run: 0.05 fF or 0.2% of the reference, whichever is larger. The cheapest candidate within the bound at both corners was taken. A ring run and the rungs it is matched against always share their settings.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Setting
     - Value
     - Reason
   * - ring and ladder maximum step
     - 0.33 t_d (8.74 ps at typ 1.2 V, 13.82 ps at slow 1.08 V)
     - At 0.5 t_d the matched capacitance of sg13g2_IOPadInOut30mA/c2p_en moved by 0.78 fF (14.8 times the bound), because the pin's edge and a rung's are not sampled alike. At 0.33 t_d the worst ring figure is 0.51 times the bound. The t_d is that of a first run of rung 0 at 0.33 times the t_d estimated from the stdcell Liberty, and rung 0 is run again at the step that follows.
   * - periods of start-up and averaged
     - 1 and 1
     - The ring starts from `.ic` in its steady oscillation, so 3 and 5 periods (0.64 and 0.44 times the bound) or 1 and 2 (0.40 and 0.45) came no nearer the reference than 1 and 1 (0.51 and 0.53), at up to 2.6 times the time.
   * - ring reltol
     - 1e-3, ngspice's default
     - 1e-4 cost 20% more and left a ring figure at 1.01 times the bound at typ 1.2 V, and 2e-3 gave no saving, since the maximum step sets the time points.
   * - charge ramp pieces
     - 80 a ramp
     - With 40 pieces the ramp charges lay at 0.93 and 0.98 times the bound.
   * - charge maximum step in the window
     - the ramp / 16
     - At the ramp / 8 the Miller part lay at 0.83 and 0.71 times the bound, where the settled window's tail is sampled too coarsely.
   * - charge reltol
     - 1e-3
     - As for the ring.
   * - lead before the first edge
     - 20 ramps
     - 5 ramps saved no time and moved a settled charge to 0.59 times the bound.

The chosen settings lie within the bound of the reference at 0.51 (typ 1.2 V) and 0.53 (slow 1.08 V) times it, and within the bound of the release-1 settings at 0.47 and 0.49 times it, the largest moves being sg13g2_IOPadOut30mA/c2p fall_capacitance by the ring (34.706 fF to 34.739 fF at typ 1.2 V) and its charge Miller part on the rise edge (-0.001 fF to -0.026 fF at slow 1.08 V). The release-1 settings lay at 0.60 and 0.15 times the bound of the reference. A process took 82 and 88 CPU-seconds for both cases with the chosen settings, against 331 and 509 with the release-1 settings, each with an empty rung store.

Each corner's ladder rungs, and the sg13g2_inv_1 charge run that sets dC, are written once to a rung store in the build folder (build/usecap/rungs/CORNER), a file a run. A file is keyed by a SHA-256 hash of the deck as ngspice reads it, with the text of every included file outside the kit (the tt=0 diode cards, signoff's model header), the session's .spiceinit, every command sent (options, the rung's `alter`, the `tran` line) and the thresholds and period counts that make the figures. A file is written under a name of its own process and then renamed, so a reader never sees half a file and two processes that write one rung both succeed. A file that holds another key is not used, and one whose checksum or header does not match fails by name. Every later process of the same build reads the store: the audit benches, the planted faults, the release run and later `usecap::measure` calls. Signoff's benches start in the project's root, so they share the project's store.

A measurement by both methods on both edges is also kept in build/usecap/CORNER/measured, keyed by the pin's ring deck, the ladder deck, the charge template, the settings and the thresholds. `usecap::dcalc_check` uses a kept measurement of the same pin, case and corner whose key matches, and measures again when it differs.

The kit's dantenna and dpantenna cards (tt 7e-7 s) abort ngspice-45 when a reverse bias falls through about 60 mV. Copies with tt=0 are included ahead of the kit sections. Note that ngspice-45 multiplies tt by the whole junction current, reverse breakdown included, so on a lone diode the two sets of cards differ even where both converge. On the rise ramp of sg13g2_IOPadOut30mA/c2p they agree within 0.1% (tests/aborts.test).

7.1 Settings of the written decks
---------------------------------

The decks that write_path_spice writes (the netlist and capacitor decks of dcalc_check and playback, section 10, and the receiver path decks, section 10.1) take their maximum step as a share of the fastest slew in the deck, so that a slow corner or a slow input does not run at the step of the fastest edge of the fastest corner. The fastest slew of a playback deck is the lesser of the input slew and the pin's slew that the project driver Liberty gives into the measured value. That of a path deck is the least slew of the path in OpenSTA's report (report_checks with the slew field), the pad's input ramp included. Each run stops by `.options autostop` at its last crossing, a slew threshold of the far edge past which nothing is measured, and the stop of the `tran` line only bounds it.

The shares were chosen by a study (`sta -no_init -no_splash -exit bench/written_settings.tcl`, report in reports/written_settings.txt). Its first runs (candidates at commit dbcbfae, references at 2f2ce49, the whole-set runs at 6068807) took the dcalc rows of sg13g2_IOPadOut30mA/c2p and of sg13g2_IOPadInOut30mA/c2p_en with c2p low. The run at ca4d9fc added sg13g2_IOPadInOut30mA/c2p with c2p_en low, the case that the plan names, and ran every candidate, reference and whole-set run again. The run at 9ba9959, whose report is committed, ran them all once more with the shift decks beside them (below). It shared the machine with the release runs of section 12, so its CPU times stand above those of ca4d9fc, while every figure compared is the same. Both took the three cases (both drivers, both listed slews, both edges, 24 rows) and four receiver paths (0.12 ns and 3.5 ns into the light load, both edges) at typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C. Each candidate's delays and slews (netlist, capacitor and ring decks, and both slews of each node) were compared with a reference at a quarter of the fixed steps of release 2 (0.25 ps and 0.5 ps) and reltol 1e-5. The bound was fixed in tcl/study.tcl before any run: 0.1 ps or 0.2% of the reference, whichever is larger. With ngspice's default abstol of 1 pA the reference path deck of the 0.12 ns pad fall at typ 1.2 V stopped at 5 fs with a time step too small on the supply branch of sg13g2_inv_8, through every retry, so the reference runs at abstol 0.1 nA. Each kind of deck takes the cheapest candidate within the bound at both corners, by its own CPU time.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Setting
     - Value
     - Reason
   * - playback and dcalc maximum step
     - 0.05 of the fastest slew
     - At 0.1 the 10% to 90% slew of the pin at the 640.8 ps input moved by 1.07 ps (3.23 times the bound, typ 1.2 V, sg13g2_inv_8 into sg13g2_IOPadInOut30mA/c2p_en). At 0.05 the worst figure is 0.96 (typ 1.2 V) and 0.83 (slow 1.08 V) times the bound, both on c2p_en; the rows of c2p with c2p_en low lie below them.
   * - path maximum step
     - 0.1 of the fastest slew
     - At 0.2 the p2c arrival of the 0.12 ns pad rise moved by 0.20 ps and 0.29 ps (1.42 and 1.32 times the bound). At 0.1 the worst is 0.37 and 0.31 times it.
   * - shift maximum step
     - 0.1 of the fastest slew
     - At 0.2 the rise shift of sg13g2_buf_2 into sg13g2_IOPadOut16mA/c2p moved by 0.22 ps (2.22 times the bound). At 0.1 the worst figure is 0.40 times the bound (the rise shift of sg13g2_inv_8 into sg13g2_IOPadInOut16mA/c2p with c2p_en high, -2.351 ps against -2.312 ps), where the fixed 1 ps step lies at 0.05.
   * - reltol
     - 1e-3, ngspice's default
     - At 1e-4 a step of 0.2 of the slew still missed (10.4 and 10.8 times the bound), and a step of 0.1 gave the same figures as at 1e-3 for more CPU time. The shift decks gave the same worst figure at both.

The fixed steps of release 2 (1 ps and 2 ps) lay within 0.27 and 0.24 times the bound. Side by side in the run at ca4d9fc at slow_1p08V_3p0V_125C, the whole dcalc set (27 pin cases, both drivers, 216 rows, with the fitted-load decks of section 10.2) and path row (44 paths) took 308.2 CPU-seconds with the chosen settings against 445.1 with the fixed steps, a ratio of 0.692 (0.676 for the dcalc set, 0.834 for the path row). The largest move between the two was 0.82 times the bound, and the worst dcalc row on the capacitor moved from 2.901 to 2.899. The busier run at 9ba9959 gave 539.5 against 744.8 CPU-seconds, a ratio of 0.724 (0.677 and 1.015), with the same moves. The first whole-set runs, at 6068807 before the fitted load, gave 227.0 against 356.3 CPU-seconds, a ratio of 0.637.

The audit's shift decks (spice/driver.sp, section 8) take their maximum step the same way. Their fastest slew is the least of the driver's middle input slew and the output slews that the kit's stdcell tables give into the shipped and the measured loads, at both edges and both bounds. A run stops by autostop once the second output edge has passed its far slew threshold by 5% of vdd, and the deck's own last_crossing measure fails the run where that never happens. The output must still stand within 1% of its rail one ramp before the first window ends. Until this study the shift decks ran at a fixed 1 ps step over the whole second window.

The shift decks were chosen on the whole shift set of slow_1p08V_3p0V_125C, every pin and case of the dcalc set into both drivers (54 shifts, 108 edge figures and 216 ngspice runs), with the measured side of a case of the class from the whole dcalc set at the chosen settings, as a release run takes it. Every candidate and a reference at the fixed 1 ps step and reltol 1e-5 ran the set on one worker, all with autostop, and every delay into the shipped and the measured load and every physical shift was compared with the reference by the same bound. In the run at 9ba9959 the chosen share took 53.3 CPU-seconds over the set, OpenSTA's timed shifts included, against 278.1 at the fixed 1 ps step with autostop, a ratio of 0.192. The reference at reltol 1e-5 took 282.

A driver into a capacitor is the same circuit for every cell that shares a measured value, such as the members of a merged group (section 2.1), so a process runs each capacitor deck once and every such cell takes its figures. The netlist deck is run for every cell, because the pad's transistors differ.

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
     - OpenSTA report_dcalc, project driver Liberty (section 9), and the kit's stdcell tables beside it
   * - hold
     - range minimum, on the pad pin
     - the same, with -min
     - OpenSTA report_dcalc, project driver Liberty, and the kit's stdcell tables beside it
   * - physical
     - nominal edge value
     - measured edge value
     - ngspice, the driver's kit netlist into each capacitor

The project driver Liberty is written at every corner with a shipped Liberty, so the setup and hold shifts of every such corner are timed on the project driver Liberty of that corner, with the kit's stdcell tables of the same corner beside it, and the findings report's shift-tables line names both. The physical shift is run at every shipped corner, on the settings of section 7.1. The sf and fs corners have no audit column, so they have no findings and no delay shift, and their reports give the measured values, the gaps between the methods and the Miller parts.

The shifts run on the audit's workers (`-jobs`) once every pin is measured. Each worker holds one ngspice session in a run folder of its own (build/usecap/CORNER/dcalc_w1, dcalc_w2 and so on) and writes its OpenSTA scripts there. A worker waits on OpenSTA's pipe as it does on ngspice's, so the others go on while it runs. A shift does not depend on the worker that ran it: tests/dcalc.test runs one set of six shifts on one worker and on three and finds every figure equal.

8.1 Pad pins
------------

The pad pin of sg13g2_IOPadIn and of the three TriOut and three InOut cells swings between iovss and iovdd, so it is measured by both methods on a ring, a ladder and a charge deck of its own in the iovdd domain (spice/ring_hv.sp, ladder_hv.sp and charge_hv.sp). The ring has 45 inverters built from the kit's sg13_hv_nmos and sg13_hv_pmos at the minimum hv length of 0.45 um, 2 um and 4 um wide, supplied from iovdd and started from `.ic v(n0)=0`. The pad pin is tied through the sense source to n5, and stage 5, which drives it, is 1.5 um and 4.5 um wide. The figures and the matching are those of section 4, with iovdd as the swing and the pad Liberty's thresholds (50% for delays, 10% and 90% for slews), and the rung store's key carries both. The ladder spans 0 pF to 1 pF and doubles at most twice, and its rung step dC is one eighth of the input capacitance of a 2 um and 4 um stage, measured by the charge method at the same corner. Only rung 0's slews are measured, because a heavy rung leaves n5 short of the far slew threshold.

The bias holds the driver of a three-state or bidirectional cell off, with c2p_en and c2p low, and leaves p2c of sg13g2_IOPadIn and of the InOut cells open. The pad is the pin under test, so no held run applies and the report says so. The Out cells' pad has no capacitance attribute, and `usecap::measure -pin pad` on one of them fails with an error that says so.

The pad pin is not one capacitor. Most of its junction charge sits in the ESD diodes behind the diode cards' series resistance, so the charge that a ramp draws grows with the ramp's length. The loaded stage is sized so that the transition of n5 from 10% to 90% lies within the range of the kit's output pads at their first load index (0.51 ns to 1.10 ns at typ 1.2 V), and 45 stages leave the pad's tail the dwell that the 1% settle check of section 4 asks for. Both were checked on the lightest and the heaviest pad of the netlist (sg13g2_IOPadIn and sg13g2_IOPadInOut30mA) at every corner by `sta -no_init -no_splash -exit bench/pad_sizing.tcl` (reports/pad_sizing.txt, run at commit 0620154). The sizes tried gave the figures below, as full-swing ramps of n5 against the range of the output pads' ramps.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Loaded stage, stages
     - Ramps outside the range
     - Worst settle
     - Result
   * - 1.6 um, 41
     - sg13g2_IOPadIn at seven corners (626 ps against 639 ps at typ 1.2 V, 449 ps against 466 ps at fast 1.32 V)
     - 1.09% (fs), 0.90% (slow 1.08 V)
     - transition too fast
   * - 1.5 um, 41
     - fs only
     - 1.28% (slow 1.08 V), 1.44% (fs)
     - settle check missed
   * - 1.5 um, 45 (chosen)
     - fs only (sg13g2_IOPadIn fall 637 ps against 639 ps, sg13g2_IOPadInOut30mA rise 1439 ps against 1376 ps)
     - 0.84% (fs), 0.82% (slow 1.08 V)
     - within the range and the check at the seven other corners

The fs corner is timed against the range of the typical 1.2 V pad Liberty that it borrows, because the kit ships no Liberty of mos_fs. Its pmos is slow and its nmos fast, so no one loaded stage of the ring's pmos-to-nmos ratio of 3 puts both edges of both pads inside that range. The charge method drives the pin with a ramp at the ring's slew at n5, as in section 5. C1 and C2 of section 10.2 are given at that ramp and again at each output pad's ramp, the first-index transition of its c2p to pad arc over the 10% to 90% share, each from one more charge run.

The solver settings of the hv decks come from a study of their own (`USECAP_STUDY_NAMES=... sta -no_init -no_splash -exit bench/pad_settings.tcl`, report in reports/pad_settings.txt, runs at commit f3a055b on the 45-stage ring) on the pads of sg13g2_IOPadIn and sg13g2_IOPadInOut30mA at typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C, against a reference at a quarter of the steps and reltol 1e-5, with the bound of section 7 fixed beforehand. The core ring's settings missed it on the pads, because a window step of a sixteenth of the ramp left C2 at the 4 mA pad's ramp at 1.30 (typ 1.2 V) and 1.42 (slow 1.08 V) times the bound. The hv decks run at a ring step of 0.25 t_d, ramps drawn in 160 pieces and a window step of a 32nd of the ramp, at reltol 1e-3, one period of start-up, one averaged and a lead of 20 ramps, within 0.56 and 0.70 times the bound. A ring step of 0.33 t_d at the same charge steps also held it (0.76 and 0.70) at the same CPU time within the study's noise, while on the earlier 41-stage ring it had left sg13g2_IOPadIn's ring capacitance at 1.23 times the bound.

The seven pad cases of a corner cost about 500 CPU-seconds with these settings, five times the pad line of the budget (section 13). They join the methods and shipped rows at every corner. The pad cases that miss the methods row stand in signoff/pending with their figures, as any left-out case does, so the audit bench measures the 15 of 56 that it keeps.

The kit's pad netlist ends at the ESD devices, while the shipped value includes the bond pad, so every pad note of the findings report says that the netlist has no bond pad. A shipped error of a pad pin is reported like any other.

The delay shift of a pad pin is that of each of the kit's output pads (sg13g2_IOPadOut4mA, 16mA and 30mA) in OpenSTA on the corner's shipped pad Liberty. Each pad drives the net of the pin from its first slew index at c2p, with its first load index beside the pin as a wire load. The shipped side loads the pin as OpenSTA does, the range maximum for setup and the range minimum for hold, and the measured side is C1 at that pad's ramp, the pad's rise taking the rise C1. A total load outside a pad's table fails by name before OpenSTA is asked, and a load above a pad's max_capacitance is named in a note. The sf and fs corners have no shipped Liberty and no output pad arc, so the pad pins join their methods row only.

The shift of sg13g2_IOPadOut4mA into a pin of 200 fF rise and 180 fF fall at typ 1.2 V was checked by hand against the slope of its first load interval, (1.92055 ns - 1.48454 ns) / 1 pF at 0.02 ns, which gives -18.120 ps from the rise range maximum of 241.559 fF, as OpenSTA does (tests/pad_shift.test, which checks every row this way at three corners).

9. Driver Liberty
=================

The project characterises the two reference drivers, sg13g2_inv_8 and sg13g2_buf_2, from the kit's stdcell netlist into a Liberty of its own at each corner, because the kit's tables are too coarse at pad-pin loads to time a driver into a pad within 5% or 2 ps. The models are those of the audit (section 3), with the tt=0 diode cards. It is written at each of the six pad Liberty corners of section 3, and rails, temperature, units, thresholds and slew derating come from the header of the stdcell Liberty of the corner's process, vdd and temperature (sg13g2_stdcell_typ_1p20V_25C at typ_1p2V_3p3V_25C, sg13g2_stdcell_slow_1p08V_125C at slow_1p08V_3p0V_125C, and so on). That header states no normalized_driver_waveform, so the input is a straight ramp over the full swing, lasting the slew divided by the 20% to 80% share.

One deck (spice/arcs.sp) is run a slew. It holds one instance a load, each with its own supply source, input sense source and load capacitor, all driven by one input source that rises and then falls. The window after each ramp starts at 20 ramps of the fastest slew and is doubled, at most six times, until every output lies within 1% of vdd of its rail at the end of both windows. Later slews start from the window that settled. The runs use reltol=1e-5 and a maximum step of a tenth of the ramp, between 2 ps and 20 ps. At the fastest slew of sg13g2_inv_8 at typ 1.2 V these settings gave the delays of a run at a 0.62 ps step and the default reltol within 0.02 ps, the slews within 0.1 ps and the energies within 0.5%, in a twentieth of the time. The input levels are run once more at DC (spice/leakage.sp) for leakage, function and sense.

The tables are indexed as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Points
   * - index_1, input slew
     - the kit's seven slews of the cell (18.6 ps to 2507.4 ps), each interval split in two, 13 points
   * - index_2, load
     - every 8 fF from 8 fF to 64 fF, then steps of 1.5 and 4/3 in turn up to the kit's max_capacitance of the cell: 19 points to 2.4 pF (sg13g2_inv_8), 15 points to 0.6 pF (sg13g2_buf_2)

The slew axis was split after a probe at typ 1.2 V (the midpoint of every interval of both axes simulated, against the mean of the four grid entries around it). With the kit's seven slews alone, sg13g2_inv_8 fall_transition missed by 1.40 times the 5% or 2 ps tolerance at 57.6 ps and 80 fF. With each interval split, the worst was 0.62 times (sg13g2_inv_8 rise_transition at 38.1 ps and 44 fF), and 0.18 times for sg13g2_buf_2.

Each entry of the library is defined below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Entry
     - Definition
   * - cell_rise, cell_fall
     - input threshold to output threshold (50% and 50%), by the output's edge
   * - rise_transition, fall_transition
     - time between the slew thresholds (20% and 80%) of the output, divided by slew_derate_from_library
   * - rise_power, fall_power
     - energy from the VDD source from the input edge to the next edge, less the leakage of the state after the edge over that window. An output rise also gives up the load's C vdd^2.
   * - rise_capacitance, fall_capacitance
     - charge of the input sense source over the edge's window, over vdd, at the first slew and load. capacitance is their mean.
   * - leakage_power
     - power of every source at the DC operating point of each input level, the input's gate current included. cell_leakage_power is the mean of the two.
   * - function, timing_sense
     - from the output level at each input level, checked against the kit's function
   * - area, max_capacitance
     - the SIZE of the cell's macro in the kit's LEF, and the kit Liberty's limit

Note that fall_power of sg13g2_inv_8 is negative at its fastest slews (-10.2 fJ at 18.6 ps and 8 fF at typ 1.2 V), because the rising input pushes charge through the p-channel gate capacitance back into VDD. Libraries share such energy between the edges in different ways, and the sum of the two edges is what the second run of tests/drivers.test and signoff compare.

A run that fails after the retry sequence of section 7, or an output that has not settled after the last doubling, is an error that names the cell, the arc, the slew, the load and the corner. No entry is ever filled in.

`sta -no_init -no_splash -exit bench/drivers.tcl` characterises both cells at the six corners, one worker a cell and corner, and writes build/liberty/usecap_drivers_STDCELL.lib, named after the stdcell library (usecap_drivers_typ_1p20V_25C.lib to usecap_drivers_fast_1p65V_m40C.lib). CI runs it ahead of the tests and signoff, so signoff judges what was just written, and prints its time. The committed samples in liberty/generated are copies of those files, and signoff's rebuilt check holds them equal to the fresh ones. `USECAP_DRIVERS_SAVED=1` writes the files again from the results that the last run kept in build/liberty/data, without ngspice.

Between grid points the tables are checked by a second ngspice run of their own at one slow and one fast corner (tests/drivers.test). At slow_1p08V_3p0V_125C and fast_1p65V_3p6V_m40C the point lies in the middle of the last interval of both axes (2196.3 ps, and 2224 fF for sg13g2_inv_8 or 556 fF for sg13g2_buf_2), and OpenSTA's delay and slew of both edges on the committed sample lie within 5% or 2 ps of the second run. The largest difference was 5.7 ps on a rise_transition of 1791.8 ps (sg13g2_inv_8 at slow 1.08 V).

ABC refuses a library of fewer than three cell classes, so tests/yosys.test maps its chain (tests/cases/chain.v) with Yosys's techmap for the inverter and insbuf for the buffer, each cell found by its function in the written library. OpenSTA then times the mapped chain with the same library.

9.1 Receiver Liberty
--------------------

The shipped pad-to-p2c cell_rise of sg13g2_IOPadIn is flat over pad slew (82.9 ps at every slew at typ 1.2 V), but the receiver trips on a rising pad near 1.3 V, well before the pad's 50% point at 1.65 V, so its rise delay falls with the pad slew and turns negative above about 0.6 ns into 24 fF. The project therefore characterises that arc into a Liberty of its own at each of the six pad Liberty corners (usecap_io_in_typ_1p2V_3p3V_25C to usecap_io_in_fast_1p65V_3p6V_m40C), from ngspice runs of the kit's netlist with the models and diode cards of section 3. The header, units and thresholds are the pad library's (50% delay, 10% and 90% slew), and the pad pin takes iovdd and iovss as its related supplies.

The pad is driven by a straight ramp from 0 V to iovdd lasting the slew divided by 0.8, and p2c drives a capacitor. The runs use reltol=1e-5 and a 5 ps maximum step. The tables are indexed as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Points
   * - index_1, pad slew
     - the shipped index_1 (0.12 ns to 3.5 ns), its intervals from 0.6 ns to 2.4 ns split in four and the others in two, 17 points: 0.12, 0.18, 0.24, 0.36, 0.48, 0.54, 0.6, 0.75, 0.9, 1.05, 1.2, 1.5, 1.8, 2.1, 2.4, 2.95 and 3.5 ns
   * - index_2, load
     - the shipped index_2, 6 points from 24 fF to 240 fF

At the typical and slow corners cell_rise crosses zero between 0.54 ns and 2.4 ns, depending on the load, and bends where it does, so the two shipped intervals from 0.6 ns to 2.4 ns are split finer. At the fast corners it crosses between 0.24 ns and 0.75 ns. `sta -no_init -no_splash -exit bench/receiver_probe.tcl` checks the written tables between grid points at all six corners. It runs the cell again at a quarter, a half and three quarters of every slew and load interval (48 slews by 15 loads) and compares each table's bilinear interpolation with it. Every interval where cell_rise changes sign is among them. The worst point of each corner is given below, from reports/receiver_probe.txt at commit 0f7b358. It is cell_rise at every corner, and cell_fall and both transitions lie within 0.14 times the tolerance.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 16 16 12

   * - Corner
     - Pad slew (ns)
     - Load (fF)
     - Table (ps)
     - ngspice (ps)
     - Ratio to 5% or 2 ps
   * - typ_1p2V_3p3V_25C
     - 0.675
     - 36
     - -8.46
     - -7.79
     - 0.331
   * - typ_1p5V_3p3V_25C
     - 0.42
     - 36
     - 35.62
     - 36.28
     - 0.333
   * - slow_1p08V_3p0V_125C
     - 1.35
     - 36
     - -31.40
     - -30.12
     - 0.641
   * - slow_1p35V_3p0V_125C
     - 1.35
     - 72
     - -8.12
     - -6.77
     - 0.674
   * - fast_1p32V_3p6V_m40C
     - 0.3
     - 36
     - 15.99
     - 16.66
     - 0.337
   * - fast_1p65V_3p6V_m40C
     - 0.3
     - 36
     - 14.47
     - 15.16
     - 0.346 Negative delays are written as measured, and OpenSTA reads and times with them (the p2c arrival of the path at 1.2 ns into 27.8 fF is the table's -138.23 ps).

`sta -no_init -no_splash -exit bench/receiver.tcl` writes the six files to build/liberty, together with sg13g2_io_tt0.spi, the netlist that signoff simulates the cell on. signoff's own decks put the kit's sections first, where the kit's antenna diode cards (tt 7e-7 s) stop ngspice-45 in the secondary protection's diode ("Timestep too small") and the logic and arcs runs of sg13g2_IOPadIn did not finish in 30 minutes. The copy points every dantenna and dpantenna instance at renamed copies whose area and perimeter diodes take the tt=0 cards, and ties sub! to 0 V, as the project's own decks do. signoff then judges the receiver Liberty with the driver Liberty, with the cell's bias (iovdd from the corner) and levels (the pad from 0 V to iovdd) in signoff/usecap.toml. Its reference check compares no table of the cell at any corner, with the note "not compared, for want of a shipped table of the same arc and range", though the kit's sg13g2_io Liberty of each corner holds the pad to p2c arc on a grid that the receiver Liberty's contains. That item stands open in signoff/pending with a reason that starts with 'tool:', and usecap::receiver::kit_check stands in for it: the median of abs(project - kit) / abs(kit) over the 168 entries of the kit's four tables (cell_rise, cell_fall and both transitions at every kit grid point), against the reference check's 25%. tests/receiver.test (receiver-kit-corners) runs it on the committed samples of the six corners; in its run at commit 1eb5d57 the medians are 6.19% (typ 1.2 V), 5.73% (typ 1.5 V), 5.15% (slow 1.08 V), 5.20% (slow 1.35 V), 6.68% (fast 1.32 V) and 6.10% (fast 1.65 V), and the furthest entry at every corner is cell_rise at 3.5 ns into 24 fF, where the kit gives 82.93 ps at typ 1.2 V and the project -788.83 ps.

The committed samples are also compared with a second ngspice run of their own (tests/receiver.test), at a 1 ps step and reltol=1e-4. At slow_1p08V_3p0V_125C and fast_1p65V_3p6V_m40C the point lies in the middle of the last interval of both axes (3225 ps and 216 fF). At both slow corners a second point lies at 1.5 ns and 72 fF, where cell_rise crosses zero, and at the typical corners the samples are compared at a grid point and between grid points. Every delay and slew lies within 5% or 2 ps. In the run at commit 0f7b358 the largest differences were 0.70 ps on a cell_rise of -15.43 ps (slow 1.08 V, 1.5 ns) and 2.20 ps on a cell_fall of 1396.22 ps at the same point.

The shipped table's error against the project's at each grid point is a finding about the kit. It is printed in reports/path_CORNER.txt and never gated.

Both libraries are characterised by one loop (usecap::characterise::sweep and its figures, edges and slew_run procedures), which each library calls with its own deck, input and output nodes and settings. The receiver keeps its fixed 5 ps step, and only the driver integrates its supply and input energy. When the loop was folded (commit 54afe5d), bench/drivers.tcl and bench/receiver.tcl rebuilt the twelve files of the six corners, each byte-equal to its committed sample, and signoff's rebuilt check passed 12 of 12. CI repeats that check on every run.

10. dcalc_check and playback
============================

`usecap::dcalc_check -driver sg13g2_inv_8 -load sg13g2_IOPadOut30mA/c2p` times a stdcell driver into a pad pin in OpenSTA and in ngspice, and prints the figures of both side by side. `-corner` defaults to typ_1p2V_3p3V_25C, `-slew` to 96.6 ps and 640.8 ps, and `-case` to the first bias case of the audit. The pin is measured by both methods in that bias case, unless build/usecap keeps a measurement of it under the same key (section 7).

The driver's input port drives the driver, whose output net goes to the pad pin. Two OpenSTA sessions run in their own sta processes, and each reads its driver Liberty first, so that set_input_transition and the written ramp follow the stdcell thresholds. The pad pin's own arcs are cut with set_disable_timing, which makes it an endpoint. `write_path_spice` writes one deck an input edge from port-only copies of the driver's and the pad's subcircuits, because it stops with error 1605 on the kit's netlists. Each written deck is kept in the run folder (build/usecap/CORNER/playback/DRIVER_CELL_PIN_CASE), and its run decks are copies in which the include of the port-only copies is replaced by the kit's netlists, the print line is commented out, and the load and `.options autostop` are added. Each run stops 5% of vdd past the farthest slew threshold of the pin.

The columns of a row are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Column
     - Driver model
     - Pad pin load
   * - kit
     - the kit's stdcell Liberty, report_dcalc -max
     - the shipped pin, as OpenSTA loads it (the range maximum of the edge)
   * - project
     - the project driver Liberty, report_dcalc -max
     - the charge method's edge value on an output port (set_load -pin_load)
   * - netlist
     - the written deck in ngspice
     - the pad's transistors in the bias case of the measurement
   * - capacitor
     - the written deck in ngspice
     - a capacitor of the charge method's edge value
   * - fitted, OpenSTA
     - the project driver Liberty, report_dcalc -max
     - the fitted load of the edge (section 10.2) on an output port
   * - fitted, capacitor
     - the written deck in ngspice
     - a capacitor of the fitted load of the edge

Delays run from the input port's 50% to the pad pin's 50%. The pin's slew is taken between the thresholds of the library of the cell that drives it, the stdcell library's 20% and 80%. Each ratio is abs(value - netlist) / max(0.05 * netlist, 2 ps). Where the ring and charge edge values differ by more than 5% or 0.5 fF, the edge is played back once more with the ring value, and the row says which of the two capacitors comes nearer the netlist.

A row that signoff/pending leaves out of the dcalc or the playback set carries the key of its pending row, left_out:dcalc:CORNER/DRIVER/CELL/PIN/CASE or left_out:playback:CORNER/DRIVER/CELL/PIN/CASE. The text shows the keys in its last column (a dash for a kept row), and the csv and json files hold them in the field left_out, which is empty for a kept row.

The kit column's ratio is a finding about the kit's tables, which load the range maximum and interpolate over a load grid of 1 fF to 187 fF (sg13g2_inv_8). It is printed and never gated.

The dcalc and playback sets hold at the six pad Liberty corners, each on the project driver Liberty of its corner, and each holds 27 pin cases, both drivers, two slews and both edges, 216 rows a corner. Their figures are given below, with those of the receiver path (section 10.1). They come from the committed reports of each corner (reports/dcalc_CORNER.txt by `USECAP_CORNER=CORNER sta -no_init -no_splash -exit bench/dcalc_release.tcl`, and reports/path_CORNER.txt), made with the settings of sections 7 and 7.1 and the fitted loads of section 10.2, the dcalc reports at commit e1c5b7c and the path reports at commit 94c61d9 (6c31437 at typ 1.2 V, after the pending edit that brought one path back). The audit bench under signoff gives the same figures from the same code.

.. include:: cross_corner_timing.rst

The project column agrees with the capacitor column within 0.36 ps on every row at every corner, so the driver Liberty matches ngspice into a capacitor. Where the gates behind the pin switch with it (c2p of the Out cells, c2p with the driver on, c2p_en) the pad's transistors load a fast driver less than the charge value does, because their Miller charge reaches the driver after its 50% point. For sg13g2_inv_8 into sg13g2_IOPadOut30mA/c2p at typ 1.2 V and 96.6 ps, a probe that swept the capacitor of the capacitor deck matched the netlist's delay at 26.5 fF (rise) and 27.5 fF (fall), where the charge method gives 37.4 fF and 36.2 fF. On that capacitor those rows miss both rows by up to 3.21 times (the playback row of sg13g2_inv_8 into sg13g2_IOPadOut30mA/c2p at fast 1.32 V and 640.8 ps, rise), and they are gated on the fitted load of section 10.2. The ring value comes nearer the netlist on every edge where it differs from the charge value (264 of 264 at each corner, 288 at slow 1.08 V, where four cases are measured apart), but it misses too. With the driver off (c2p_en=0) every row lies within 0.46 (0.84 at fast 1.65 V) on the capacitor. The pad pin's slew in the netlist is slower than with the capacitor, by up to 3.5 times the tolerance, because the same Miller charge draws out its tail. The kit column misses the netlist by up to 6.04 times the tolerance, a finding about the kit's tables.

10.1 Receiver path
------------------

The receiver path of sg13g2_IOPadIn is timed end to end: an input port drives the pad, p2c drives sg13g2_buf_2 and then sg13g2_inv_8 of the project driver Liberty into an output port loaded by 64 fF, and OpenSTA's arrival at the output port is compared with ngspice on the deck that write_path_spice writes (bench/path.tcl, tcl/path.tcl). Each column runs in its own OpenSTA session that reads its own sg13g2_IOPadIn Liberty first, because write_path_spice takes the input ramp from the library read first. With `-power iovdd -ground iovss` the pad source swings from 0 V to iovdd with the pad library's 10% to 90% slew, which tests/path.test reads back from the written deck. The written supplies are checked, and the run deck adds the kit's netlists, sub! at 0 V, the output load, and two autostop measures (the pad source can lag the output at slow slews).

The fixed set is listed below. The p2c load is the path's sg13g2_buf_2 with one or four sg13g2_inv_8 inputs beside it, which write_path_spice writes as instances.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Axis
     - Points
   * - pad slew, 10% to 90%
     - 0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.3, 1.5, 1.7, 2.4 and 3.5 ns (the shipped index_1, with points around the slews where the rise delay crosses zero)
   * - p2c load
     - light (27.8 fF at typ 1.2 V, 28.5 fF at typ 1.5 V) and heavy (101.5 fF and 104.0 fF)
   * - edge
     - rise and fall of the pad

The figure is the worst, not the median, of abs(OpenSTA - ngspice) / max(0.10 * abs(ngspice), 2 ps) over the project column, because the path delay passes through zero at slow pad slews, where a bare percentage either explodes or can never fail with a negative delay. The row holds at the six pad Liberty corners, each on the receiver and driver Liberty of its corner. `usecap::findings -table path` prints every point with both columns beside ngspice. Where the two columns' decks differ only in the stop that write_path_spice sets from OpenSTA's arrival, they share one ngspice run, at the later stop and the step of the faster of their slews.

Near the zero crossing of the rise delay the 2 ps floor governs, and six paths miss it, all of them rising pads: three at typ 1.2 V (1.2 ns and 1.3 ns into the light load, 1.7 ns into the heavy one), one at typ 1.5 V (1.3 ns, heavy), one at slow 1.08 V (2.4 ns, light) and one at slow 1.35 V (1.7 ns, light). Section 10.3 gives the stage that carries their error. Those paths stand in signoff/pending with their ratios (1.074 to 1.820), which leaves them out of the path row. The 1.2 ns light rise at typ 1.5 V, left out at 1.001 before the settings of section 7.1, came back into the set at 0.998. The shipped column misses by up to 190 times, because its flat cell_rise lies hundreds of picoseconds late at slow pad slews. Its fall delays lie within 5.1% of the project's at every grid point of every corner. The worst kept path of each corner is given in the table of section 10.

10.2 Pins that are not one capacitor
------------------------------------

Where the gates behind a pin switch with it, part of the pin's charge arrives after the driver's 50% point, so a fast driver sees less than the charge value and no single capacitance times every driver. Such a case is of the class of pins that are not one capacitor when any of its dcalc or playback rows misses on the charge method's edge value. Every row of a case of the class is gated on the case's fitted load, and every other case keeps the capacitor. The rows give both loads side by side, and each row names the load that gates it.

The dcalc release run decides the class over the rows of both drivers. `usecap::dcalc_check` runs one driver, and takes the class of its case from the dcalc rows saved for its corner (build/usecap/CORNER/dcalc.json) where they hold that case for both drivers, as the release run saves them. Only rows of the same corner and case count, and they decide even where the rows just run would not, so that dcalc_check and the release run gate a case alike. Where the saved rows lack the case, or hold it for one driver only, the other driver is run on the same measurement and slews, and the class is decided over the rows of both. The asked driver's rows alone are returned and saved, so a second dcalc_check of the other driver finds the case incomplete and runs both again. A saved file that cannot be read stops the command before any run.

The fitted load is a capacitor of C1 on each edge, the charge that the pin takes from an ideal ramp up to its 50% crossing over half the swing, as Liberty defines receiver_capacitance1. The ramp is the ring's own at n5, the edge rate of the methods, and the charge deck of section 5 runs it once more with the charge sampled at fixed shares of the ramp (0.125 to 20 ramps). C2, the charge from the 50% crossing to the settled point over half the swing, is reported beside it. The fit takes the charge waveforms alone, and the drivers and slews of the rows never enter it. OpenSTA is given the fitted load as set_load -rise and -fall on the output port, as it is given the capacitor, and ngspice puts a capacitor of C1 in place of the pin in the written deck. A plain capacitor gives C1 = C2 = C within 1%, and a capacitor behind a resistor gives the C1 and C2 of the hand formula for that RC and ramp (tests/waveform.test).

A probe of OpenSTA 3.1 (`sta -no_init -no_splash -exit bench/load_probe.tcl`, reports/load_probe.txt at commit dabf3fc) decided which load inputs report_dcalc honours. Its findings are given below, each held by a test of tests/load_probe.test with two values of the input.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Input
     - dmp_ceff_elmore
     - prima
     - per edge
   * - set_pi_model on the driver pin
     - moves
     - no
     - no
   * - sta::set_pi_model_cmd of one edge
     - moves
     - not probed
     - yes
   * - SPEF resistor of the driven net
     - moves
     - no
     - no
   * - SPEF capacitor of the driven net
     - moves
     - moves
     - no
   * - rise_capacitance or fall_capacitance of the pin beside SPEF
     - moves
     - moves
     - yes
   * - set_load -rise or -fall on a port beside SPEF
     - moves
     - moves
     - yes
   * - set_load -subtract_pin_load on the driven net
     - moves
     - not probed
     - no, -rise on a net warns
   * - receiver_capacitance in the pin or timing group
     - no
     - no
     - no

A pi model below the pins' capacitance of its edge is dropped without a warning, and ccs_ceff stops OpenSTA with a segmentation violation on the project driver Liberty. Two candidates were compared on the class cases of each corner (`sta -no_init -no_splash -exit bench/load_fit.tcl`, reports/load_fit.txt at commit f7978ff): a pi (C_near, R, C_far) fitted to the four ramp factors of each edge and given per edge by sta::set_pi_model_cmd, and a capacitor of C1 per edge at each factor. The rows of OpenSTA on the project driver Liberty against the netlist are summarised below.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 18 20

   * - Corner
     - charge value
     - pi per edge
     - C1 at x1
     - C1, other factors
   * - typ_1p2V_3p3V_25C
     - 6 of 32, 3.020
     - 23 of 32, 2.268
     - 32 of 32, 0.540
     - all within
   * - typ_1p5V_3p3V_25C
     - 9 of 32, 2.996
     - 26 of 32, 1.968
     - 32 of 32, 0.711
     - x0.25 and x2 miss
   * - slow_1p08V_3p0V_125C
     - 9 of 64, 2.899
     - 44 of 64, 1.726
     - 64 of 64, 0.543
     - all within
   * - slow_1p35V_3p0V_125C
     - 6 of 32, 3.015
     - 24 of 32, 1.936
     - 32 of 32, 0.799
     - x2 misses
   * - fast_1p32V_3p6V_m40C
     - 8 of 32, 3.193
     - 24 of 32, 2.592
     - 32 of 32, 0.542
     - x0.25 misses
   * - fast_1p65V_3p6V_m40C
     - 14 of 32, 2.283
     - 28 of 32, 1.648
     - 31 of 32, 1.014
     - x0.25 and x0.5 miss

The pi fits the waveforms to within 6.5% to 11.3% of the settled charge at best, because the late charge arrives at a share of the ramp rather than with a fixed time constant, and it loads a slow driver with nearly the whole settled charge. C1 at the ring's ramp is taken. The drivers and slews of the rows never enter the fit, but the candidate and the factor were chosen on these rows, so the study's rows are not unseen points. In every case at every corner the ring value lies between C1 at the ring's ramp and the charge value. It exceeds C1 by 1.4 fF to 6.9 fF and lies below the charge value by 0.3 fF to 6.1 fF, so the methods gap of these cases is about the size of the part of the charge that arrives after the 50% point.

The dcalc release runs of the committed reports (commit e1c5b7c) gate 21 cases of 27 at each corner on the fitted load, the c2p of the three Out cells and the enabled cases of the six InOut and TriOut cells (c2p with the driver on, c2p_en with c2p low and high). Of their 168 rows a corner, 90 to 147 miss on the capacitor, and on the fitted load every row lies within at five corners, the worst at 0.540 (dcalc) and 0.576 (playback) at typ 1.2 V and 0.799 and 0.833 at slow 1.35 V. At fast_1p65V_3p6V_m40C six rows miss, sg13g2_inv_8 at 640.8 ps into c2p with the driver on of each InOut and TriOut cell, rising, at 1.014 and 1.015 on the fitted load against 0.907 on the capacitor. They stand in signoff/pending with both figures. The project column on the fitted load agrees with ngspice on the same capacitor within 0.52 ps on every row.

The delay shift of a finding of the class takes its measured side per driver and edge from the fitted load where every row of that driver and edge passes on it. An edge with a row that misses takes the load at which the project driver Liberty meets dcalc_check's netlist column at its worst row, found on the line through the capacitor and the fitted load of that row. The findings report names the load of each driver's shift (charge, fitted or netlist), and the release audit reads the dcalc rows that the dcalc release run of its corner saved. `usecap::load_model -cell C -pin P ?-case NAME? ?-corner NAME? -output FILE` writes the fitted load of a pin and case at every released corner (the six pad Liberty corners) as a Tcl file for OpenSTA. It holds the two values of each corner and a proc, `usecap_fitted_load CELL/PIN CASE CORNER PORTS`, that sets them with set_load -rise and -fall -pin_load on the given ports, the per-edge input that the probe found honoured. OpenSTA reads the file with no warning, and report_dcalc then loads each edge of the port with its own value (tests/load_model.test). The file serves timing at the core's boundary, where the pad pin is an output port. The fitted loads are those of the pre-layout netlist and leave out the wiring of the pad's layout on the pin. Inside a netlist that instantiates the pad cell, the pin takes its shipped capacitance from the pad Liberty, and of the inputs above only a load on the net that replaces its pins can lower it, for both edges alike, while the fitted load differs by edge (27.9 fF and 29.8 fF for sg13g2_IOPadOut30mA/c2p at typ 1.2 V). On the rows of the cases outside the class the fitted load lies within as well, at 0.83 at worst (fast 1.65 V), but there it is reported and the capacitor gates.

10.3 Receiver path by stage
---------------------------

Every path of the path row is also split by stage. In the run that gives its path delay, the written deck is measured at the pad pin, at p2c, at the outputs of sg13g2_buf_2 and sg13g2_inv_8 and at the output port: the time of each crossing after the input port's, and the slew there. Each pin is measured at the thresholds of the library that OpenSTA times it by, which is the pad library's at the pad pin and p2c and the driver library's after it. The output port's slew is taken at the pad library's thresholds, as OpenSTA reports a port's slew by its default library. OpenSTA's arrival and slew at the same pins come from report_checks with its input pins. A stage's error is OpenSTA's delay across it less the deck's, so the stage errors of a path add up to its path error, and usecap::path::check fails a path where they do not.

OpenSTA hands the p2c slew on to every load pin of p2c (sg13g2_buf_2's input and the side inverters) scaled by the ratio of the two libraries' slew spans, 0.75 from the receiver's 10% to 90% to the driver library's 20% to 80%. The check holds OpenSTA's slew at every load pin to that conversion, and the deck measures each load pin's slew between the driver library's thresholds. OpenSTA's slew less the deck's is the hand-on term of the p2c stage. tests/path.test runs it on a straight ramp, where it is zero, and on an RC edge, where it is 0.75 - 0.631 of the 10% to 90% slew (ln 4 / ln 9 = 0.631 by hand).

The worst stage error of each corner and edge is given below, from reports/path_CORNER.txt at commit 94c61d9 (6c31437 at typ 1.2 V), where every path is listed. The wires at the two ports carry no error (below 0.01 ps).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13 20

   * - Corner
     - sg13g2_IOPadIn rise (ps)
     - sg13g2_IOPadIn fall (ps)
     - sg13g2_buf_2 rise (ps)
     - sg13g2_buf_2 fall (ps)
     - sg13g2_inv_8 rise (ps)
     - sg13g2_inv_8 fall (ps)
     - hand-on term (ps)
   * - typ_1p2V_3p3V_25C
     - 16.40
     - 17.33
     - -16.78
     - -9.79
     - -4.33
     - -2.25
     - -13.25 to -2.81
   * - typ_1p5V_3p3V_25C
     - 9.40
     - 10.76
     - -9.00
     - -6.88
     - -3.12
     - -1.35
     - -10.00 to -0.83
   * - slow_1p08V_3p0V_125C
     - 25.35
     - 29.25
     - -25.77
     - -16.24
     - -7.04
     - -3.63
     - -20.47 to -4.37
   * - slow_1p35V_3p0V_125C
     - 15.05
     - 17.35
     - -13.81
     - -9.27
     - -4.08
     - -1.59
     - -14.08 to -2.33
   * - fast_1p32V_3p6V_m40C
     - 10.36
     - 10.44
     - -10.24
     - -6.37
     - -3.22
     - -1.92
     - -8.98 to -1.74
   * - fast_1p65V_3p6V_m40C
     - 6.10
     - 6.89
     - -5.87
     - -5.49
     - -2.45
     - -1.39
     - -6.27 to 2.30

The error arises in the receiver stage. OpenSTA is late there on every path, and the deck's p2c edge is slower than OpenSTA's, so the hand-on term is negative on every path but a few at fast 1.65 V. The receiver Liberty is right for the capacitor that it is characterised into. `bench/path_candidate.tcl` runs the paths at the first pad slew again with the side inverters replaced by capacitors of their Liberty pin capacitance (reports/path_candidate_typ_1p2V_3p3V_25C.txt and reports/path_candidate_slow_1p08V_3p0V_125C.txt, at commit 94c61d9). At typ 1.2 V the deck's receiver delay then lies within 0.6 ps of OpenSTA's and its p2c slew within 0.9 ps, while with the gates p2c crosses 6.3 ps (light, rise) to 17.3 ps (heavy, fall) earlier and its slew is 4.3 ps to 16.6 ps longer. The gates on p2c take less charge than their pin capacitance up to p2c's 50% crossing and more after it, as the pins of section 10.2 do, and every sg13g2_inv_8 added to p2c adds about 3 ps to the receiver stage's error.

The falling offset at typ 1.2 V is that stage's error less part of sg13g2_buf_2's. Into the light load the falling paths are 7.10 ps to 8.76 ps late, the receiver stage 7.92 ps to 8.14 ps, sg13g2_buf_2 1.26 ps to 3.03 ps and sg13g2_inv_8 -2.25 ps to -2.20 ps. Into the heavy load they are 5.47 ps to 6.26 ps late, the receiver stage 17.10 ps to 17.33 ps, sg13g2_buf_2 -9.79 ps to -8.86 ps and sg13g2_inv_8 about -2 ps. The slower real p2c edge delays sg13g2_buf_2 in the deck, which OpenSTA, handed a faster slew, does not see.

The six listed paths are split as follows (errors in ps).

.. list-table::
   :header-rows: 1
   :widths: 22 16 12 12 12 12 14

   * - Corner
     - Path
     - Path error
     - sg13g2_IOPadIn
     - sg13g2_buf_2
     - sg13g2_inv_8
     - hand-on term
   * - typ_1p2V_3p3V_25C
     - 1.2 ns, light, rise
     - 3.64
     - 6.50
     - 1.46
     - -4.32
     - -3.04
   * - typ_1p2V_3p3V_25C
     - 1.3 ns, light, rise
     - 3.37
     - 6.13
     - 1.55
     - -4.31
     - -3.06
   * - typ_1p2V_3p3V_25C
     - 1.7 ns, heavy, rise
     - -2.45
     - 15.43
     - -13.70
     - -4.18
     - -5.92
   * - typ_1p5V_3p3V_25C
     - 1.3 ns, heavy, rise
     - -2.15
     - 8.04
     - -7.34
     - -2.84
     - -3.64
   * - slow_1p08V_3p0V_125C
     - 2.4 ns, light, rise
     - 5.91
     - 10.86
     - 2.00
     - -6.94
     - -5.28
   * - slow_1p35V_3p0V_125C
     - 1.7 ns, light, rise
     - 4.87
     - 5.95
     - 2.94
     - -4.02
     - -2.55

Into the light load the receiver stage's error carries each listed path. Into the heavy load it is cancelled by sg13g2_buf_2's, and sg13g2_inv_8's own -4 ps, the driver Liberty against a driving edge that is not a straight ramp, leaves the miss.

The fix is not found. bench/path_candidate.tcl tried the fitted load of section 10.2 on p2c, the sum of C1 of the load pins at p2c's own ramp, as `set_load -subtract_pin_load` on each p2c net (OpenSTA takes no per-edge load on a net). At typ 1.2 V (20.60 fF light and 77.66 fF heavy, against 27.84 fF and 101.46 fF of pins) the receiver stage comes within 3.49 ps on every path, but OpenSTA's p2c slew falls further short of the deck's (hand-on term -32.85 ps to -9.56 ps), sg13g2_buf_2's error grows to -26.29 ps and the worst path ratio goes from 1.820 to 12.613. At slow 1.08 V the receiver stage comes within 4.00 ps and the worst ratio goes from 1.789 to 4.136. It was therefore not taken. A pi on p2c (set_pi_model_cmd) is no candidate, because write_path_spice writes the pi into the deck as the net's parasitics beside the gates, which changes the path. One load on a net cannot give OpenSTA both the early charge that times p2c's crossing and the late charge that sets its slew, and OpenSTA 3.1 loads a pin by its capacitance alone (section 10.2). The fix stands open in signoff/pending as design:path:stage_fix, and the six listed paths keep their rows. The stage split adds about 3% to 7% to a corner's path check (96.3 against 93.5 CPU-seconds at typ 1.2 V and 88.3 against 82.5 at slow 1.08 V, old and new side by side, one core each).

11. Sign-off
============

CI runs two signoff configurations whole, and fails when either fails. `signoff run signoff/usecap.toml` includes the locked usecap.limits.toml, which holds the six pad Liberty corners and every row below, and adds only each corner's driver Liberty (section 9) and receiver Liberty (section 9.1) as its `lib`. Signoff judges both as model libraries at all six corners (its checks liberty, logic, arcs and reference simulate the cells again and compare the tables with the kit's), and runs the audit bench (bench/audit.tcl) and the path bench (bench/path.tcl) at each corner. `signoff run signoff/corners.toml` includes the locked corners.limits.toml, holds sf_1p2V_3p3V_25C and fs_1p2V_3p3V_25C with `no_liberty` and its reason, and runs the same audit bench for the methods row alone.

Signoff runs the benches of every corner in one pool, as many at a time as there are cores, and no bench can wait for another's values, so one process a corner measures every pin and bias case of its sets once (the union of the methods set and, at the pad Liberty corners, the dcalc set) and prints the figures of every row that holds there. Cells with one core-side netlist are measured once, less the cases measured apart at that corner (section 2.1). The bench checks that signoff's vdd, iovdd and temperature equal the Liberty header's (the borrowed one at sf and fs) and that signoff's model header takes the corner's sections, includes that header after the tt=0 diode cards, and prints its figures and its CPU time.

The rows and the corners at which they hold are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 50 10

   * - Row
     - Figure
     - Limit
   * - methods
     - largest abs(ring - charge) / max(0.05 * charge, 0.5 fF) on the capacitance attribute, per pin and bias case, at all eight corners
     - at most 1
   * - shipped_ring
     - median abs error of the shipped nominal values against the ring method, Liberty convention only, at the six pad Liberty corners
     - at most 25%
   * - shipped_charge
     - the same against the charge method
     - at most 25%
   * - dcalc (audit.delay_ratio)
     - largest ratio of the project column against the netlist column, over the dcalc set, at the six pad Liberty corners
     - at most 1
   * - playback (audit.playback_ratio)
     - largest ratio of the capacitor column against the netlist column, over the playback set, at the six pad Liberty corners
     - at most 1
   * - path (path.error_ratio)
     - largest abs(OpenSTA - ngspice) / max(0.10 * abs(ngspice), 2 ps) over the receiver paths of the project column, at the six pad Liberty corners
     - at most 1

The dcalc set is written on its own. It holds every pin and bias case of the audited cells, the cases that signoff/pending keeps out of the methods set among them, and times both drivers into each at both edges and at 96.6 ps and 640.8 ps, slews that the pin measurement never uses. The bench reads the driver Liberty that CI has just written. A row leaves the dcalc or the playback set only by a row of signoff/pending that names its driver, pin, bias case, slew and edge with its measured ratio.

The audit's set at each corner is every core-side pin and bias case of the nine signal pads that have one, less the cases that a left_out row of signoff/pending names at that corner. Those miss the methods row there, are left out of that corner's reports too, and their rows give their measured gaps. The same two cases of each three-state and bidirectional cell miss at every corner (c2p with the driver on and c2p_en with c2p high, gap ratios 1.22 to 1.99). Five planted faults, each a `[[fault]]` entry with its own test (bench/fault.tcl), are judged on their own pin against the committed baseline in reports/baseline: a value that moves by more than 5% or 0.5 fF, or a read that fails naming the pin, is a catch. A sixth, load_unit_ff, writes the driver Liberty's load axis in fF under a capacitive_load_unit of pF, and signoff's arcs check must fail on sg13g2_inv_8.

The left_out rows of signoff/pending are the one list of left-out cases. The audit, dcalc, playback and path benches, the release runs and dcalc_check read them from that file, and no bench holds a copy. The file's head comment gives the four forms of a row, which the table below sums up. Every row keeps the figures that its last release run measured, and the comment above each group names that run and its commit.

.. list-table::
   :header-rows: 1

   * - Key
     - Leaves out
     - Text
   * - left_out:CORNER/CELL/PIN/CASE
     - the case from the methods set and the reports of the corner
     - ring and charge values and the gap ratios
   * - left_out:dcalc:CORNER/DRIVER/CELL/PIN/CASE
     - each listed slew and edge from the dcalc set
     - the project against netlist ratio of each
   * - left_out:playback:CORNER/DRIVER/CELL/PIN/CASE
     - each listed slew and edge from the playback set
     - the capacitor against netlist ratio of each
   * - left_out:path:CORNER/SLEWps/LOAD/EDGE
     - the receiver path from the path row
     - OpenSTA and ngspice delays and their ratio

A bench fails, naming the line and key, on a key given twice, a row of none of these forms, a ratio that does not miss its limit, a corner, cell, pin, bias case or driver that the kit does not have, and a row that names no case, slew or path of the set that the bench runs at that corner. A case comes back into its set only by an edit that removes its row.

12. Results
===========

The committed reports hold the findings of every core-side pin and bias case of the nine signal pads that have one at all eight corners, less the cases that signoff/pending leaves out at each corner. Each file names the command and the commit that made it.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - File
     - Contents
   * - reports/findings_CORNER.txt
     - the header, findings, summary, merge check, text histograms and notes, laid out as below
   * - reports/findings_CORNER.svg
     - histograms of the shipped errors, the per-edge gaps and the Miller part
   * - reports/baseline/CORNER.csv
     - the clean values that the planted faults are judged against

The text report puts the findings ahead of everything that explains them. Its parts follow in the order below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Contents
   * - Header
     - the run, the Liberty (a kit file is named under $PDK_ROOT), the corner, the command, the commit, the date and the tables that time the shifts
   * - Findings
     - one row a pin, bias case and attribute, with the cell it was measured as (a dash where it was measured itself), the shipped, ring and charge values, the errors and ranges, the finding, the gap, the ring step, the Miller part and the delay shifts
   * - Summary
     - counts, median errors, worst gaps and mean ring steps
   * - Merge check
     - each merged case measured once more in full, with its representative, its worst figure and that figure's difference as a ratio to 0.05 fF
   * - Histograms
     - the shipped errors by method and edge, and the gaps by edge
   * - Notes
     - the cells without a core-side pin, then one note a pin, bias case and text, naming every cell it holds for (why the pad does not move, or the Miller part), then the cases left out and the cases measured apart

`usecap::findings -format csv` and `-format json` give the same columns in the same order, with values in the units that the column names carry (fF, %, ps). The json header also holds the merge check and the notes. The committed reports have this layout from the release runs at commit 2377787, and the reports of the six pad Liberty corners give the load of each driver's shift from the runs at commit 9ba9959. A report of an earlier run gives its notes ahead of the table, one a cell.

They are made one corner a run by `USECAP_CORNER=CORNER sta -no_init -no_splash -exit bench/release.tcl`. The findings and baselines committed now were made at commit 9ba9959 with the settings of section 7 and the shift decks' settings of section 7.1, one corner after another with four workers each. The six dcalc release runs at commit 2554b8f (three workers each) ran ahead of them in the same build, because the shifts of the pins that are not one capacitor take their measured side from the dcalc rows, and every figure of their reports equals that of the committed dcalc reports of e1c5b7c. Every capacitance, baseline value and OpenSTA shift equals that of the runs before (e1c5b7c at the six pad Liberty corners, 2377787 at sf_1p2V_3p3V_25C and fs_1p2V_3p3V_25C), and every physical shift moved by 0.04 ps at most, 0.40 times the written decks' bound of 0.1 ps (sg13g2_buf_2 rise into sg13g2_IOPadOut30mA/c2p at slow 1.08 V, -21.76 ps to -21.72 ps, and sg13g2_inv_8 fall into the c2p of the cells that share sg13g2_IOPadInOut16mA's core side with c2p_en low at typ 1.2 V, -2.57 ps to -2.61 ps). The path release runs are those at commit 2377787. Each report holds 15 pin cases of ten cells (45 rows). Every run measured each merged case once more in full at its own corner.

The figures of each corner are summarised below. The shipped medians are the shipped values' errors against the pre-layout netlist. The methods ratio is the largest over the corner's set, and the minutes are those of the release run while the runs named above shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 12 12

   * - Corner
     - methods ratio
     - shipped median, ring (%)
     - shipped median, charge (%)
     - findings
     - minutes
   * - typ_1p2V_3p3V_25C
     - 0.413
     - 7.2
     - 7.1
     - 33
     - 5.4
   * - typ_1p5V_3p3V_25C
     - 0.460
     - 8.2
     - 7.1
     - 27
     - 5.4
   * - slow_1p08V_3p0V_125C
     - 0.478
     - 6.1
     - 5.5
     - 30
     - 5.5
   * - slow_1p35V_3p0V_125C
     - 0.543
     - 6.3
     - 6.8
     - 27
     - 5.2
   * - fast_1p32V_3p6V_m40C
     - 0.541
     - 7.9
     - 7.7
     - 27
     - 5.4
   * - fast_1p65V_3p6V_m40C
     - 0.543
     - 8.4
     - 6.7
     - 27
     - 5.3
   * - sf_1p2V_3p3V_25C
     - 0.661
     - -
     - -
     - -
     - 3.5
   * - fs_1p2V_3p3V_25C
     - 0.119
     - -
     - -
     - -
     - 3.4

The delay shifts of every corner with a shipped Liberty are timed on the project driver Liberty of that corner, with the kit's stdcell tables beside it. The worst methods ratio is c2p_en with c2p low of the cells that share the core side of sg13g2_IOPadInOut16mA, at every corner. sf and fs have no audit column. At every corner the same two cases of each three-state and bidirectional cell are left out, and their gaps stand in signoff/pending.

The pad pins are reported at every corner, from the release runs at commit dd9a639 (typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C, three workers each) and 3df681b (the other six, two workers each). 41 of the 56 pad cases miss the methods row, because the ring value follows C1 while the charge value takes the charge of the whole ramp (section 8.1), and they stand in signoff/pending with their figures. Every pad of the fast corners misses, and at the typical and slow corners the pads of sg13g2_IOPadIn, sg13g2_IOPadTriOut4mA and sg13g2_IOPadInOut4mA miss. Every reported pad value is a finding against the pre-layout netlist, which has no bond pad and no wiring of the pad's layout, and the shipped values lie 54% to 61% above the charge values. The reported pads of the two corners of the settings study and their setup shifts from the shipped range maximum to C1 are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Pad pin, corner
     - shipped (fF)
     - charge (fF)
     - 4 mA pad, rise and fall (ps)
     - 16 mA pad (ps)
     - 30 mA pad (ps)
   * - sg13g2_IOPadInOut30mA, typ 1.2 V
     - 354.2
     - 223.9
     - -69.8, -65.6
     - -26.4, -19.4
     - -16.8, -10.9
   * - sg13g2_IOPadTriOut30mA, typ 1.2 V
     - 331.7
     - 206.1
     - -58.7, -55.7
     - -22.5, -16.6
     - -14.3, -9.3
   * - sg13g2_IOPadInOut16mA, slow 1.08 V
     - 271.6
     - 175.6
     - -81.7, -73.5
     - -30.6, -21.8
     - -19.2, -12.2
   * - sg13g2_IOPadInOut30mA, slow 1.08 V
     - 366.3
     - 238.3
     - -105.2, -98.3
     - -38.6, -28.8
     - -24.4, -16.3
   * - sg13g2_IOPadTriOut16mA, slow 1.08 V
     - 248.8
     - 158.2
     - -64.4, -58.3
     - -24.6, -17.6
     - -15.3, -9.7
   * - sg13g2_IOPadTriOut30mA, slow 1.08 V
     - 344.9
     - 221.0
     - -87.8, -83.0
     - -32.5, -24.5
     - -20.5, -13.7

The 4 mA pad's first load index with the pin lies above its max_capacitance at both corners, and the reports name each such shift.

The capacitance attribute of every reported pin and case by corner is given below, with the shipped value and its error (shipped - measured) / measured against each method, which is its error against the pre-layout netlist.

.. include:: cross_corner.rst

The typical-corner files that the settings study brought (commit 9fe752a) were compared with the release-1 files (commit 586f8aa, 10 ps and 1 ps steps). Every shipped, ring, charge, settled and Miller value of the baseline at typ_1p2V_3p3V_25C stayed within 0.05 fF or 0.2%, the largest move being 0.63 times that bound (sg13g2_IOPadInOut16mA/c2p with c2p_en low, capacitance by the ring, 25.477 fF to 25.509 fF). At typ_1p5V_3p3V_25C three values moved further, all toward a reference run at that corner (bench/settings.tcl's reference settings, run at commit acde860 for the two cases of the study).

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Value, typ_1p5V_3p3V_25C
     - release 1 (fF)
     - now (fF)
     - reference (fF)
     - move in bounds
   * - sg13g2_IOPadInOut16mA/c2p_en and sg13g2_IOPadInOut30mA/c2p_en, c2p low, fall_capacitance by the ring
     - 24.263
     - 24.180
     - 24.186
     - 1.65
   * - sg13g2_IOPadOut4mA/c2p, capacitance by the ring
     - 38.200
     - 38.278
     - 38.310 (sg13g2_IOPadOut30mA, which moved from 38.188 fF to 38.265 fF)
     - 1.02

The release-1 ring step of 10 ps is 0.56 t_d at 1.5 V (t_d is 17.8 ps there), coarser than the 0.5 t_d that the study found too coarse. At that corner the release-1 settings lie 1.58 times the bound from the reference and the chosen ones 0.76 times.

The spec figures of the CI run at commit 9746a7e moved little. The methods figure is 0.413 at 1.2 V and 0.467 at 1.5 V (0.432 and 0.491 at release 1), and the shipped medians are 7.60% (ring) and 7.82% (charge) at 1.2 V and 8.84% and 7.06% at 1.5 V (7.59%, 7.81%, 8.84% and 7.06%). The dcalc and playback figures are given in section 10.

13. Budget
==========

CI must end within 60 minutes on two cores. The plan holds a run on a quiet machine to 37 minutes, so that a run 50% slower still ends within 55. The run at commit 2fedf1d on a clean clone with an empty HOME (`taskset -c 0,1 bash .ci/run`, nothing else on the machine) ran both signoff configurations whole, with the driver and receiver Liberty, the dcalc, playback and path rows at the six pad Liberty corners and the fitted loads of section 10.2, and took 26 minutes, item by item as below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Item
     - On two cores
     - Budget
   * - install, driver Liberty (two cells, six corners) and receiver Liberty (six corners)
     - 1 s, 154 s and 73 s
     - 4 minutes
   * - tests
     - 147 s
     - 8 minutes
   * - usecap.toml: signoff's liberty, logic, arcs and reference checks on both libraries at six corners, side by side with the spec check
     - 1,012 s for the spec check (logic 913 s and arcs 986 s beside it)
     -
   * - the audit bench at each pad Liberty corner, audit and dcalc sets with playback and the fitted loads
     - 273 (typ 1.2 V), 273 (typ 1.5 V), 332 (slow 1.08 V), 254 (slow 1.35 V), 264 (fast 1.32 V) and 257 (fast 1.65 V) CPU-seconds
     - 600 CPU-seconds
   * - the path bench at each pad Liberty corner
     - 38, 50, 48, 52, 64 and 64 CPU-seconds, in the same order
     - 150 CPU-seconds
   * - usecap.toml: faults, six
     - 118 s
     - 100 CPU-seconds each
   * - corners.toml: the audit bench at sf and fs
     - 55 s (48 and 53 CPU-seconds)
     - 300 CPU-seconds each
   * - CI whole, both configurations
     - 26 minutes (usecap.toml 1,131 s)
     - 37 minutes quiet, 55 busy

Run alone (`signoff run signoff/usecap.toml --only liberty,logic,arcs,reference`), signoff's checks of both libraries at the six corners took 6 s (25 CPU-seconds). In the run above they took as long as the spec check only because they share the two cores with its benches. The driver and receiver Liberty together stand within the 4-minute cap.

Signoff sets nproc to 1 for its benches, so each bench runs one worker, and it runs two of them at a time on two cores. The audit and path benches of usecap.toml used 1,971 CPU-seconds together (1,653 and 318), and signoff's own checks about 25 more, so 998 s on two cores. With the pad pins, the CI run at commit d103cd9 (42 minutes on two cores) gave 3,212 CPU-seconds to the audit and path benches of usecap.toml (2,793 and 419, of which the pad cases 747), which set each bench's `minutes` at 26.8 times 1.6, 43. A bench's `minutes` bound each run of it alone, and a run has about one core, so 43 minutes is more than three times the dearest run of the CI run at 584c441 (730 s, the audit bench at slow 1.08 V). The two corners of corners.toml run at once, and in the CI run at 4a050db the sf run took 256 s and the fs run 172 s, so its audit bench has 9 minutes, twice the dearer run. It had 5 minutes, from the CPU sum of both corners on two cores at d103cd9. The project's CI at 4a050db failed corners.toml's spec check, and the kept part of its log does not say why. A run past 5 minutes is the likely cause, since here the sf run took 256 of its 300 seconds. CI now prints the failed items of a configuration that does not pass at the end of its log. The CI run at 584c441 took 48 minutes on two cores (install 0 s, driver Liberty 185 s, receiver Liberty 68 s, tests 253 s, usecap.toml 2,088 s, corners.toml 304 s), with its sf run at 303 s, past the old 5 minutes. Its audit benches used 3,121 CPU-seconds, against 2,793 at d103cd9 for the same work, so the machine ran slower. The CI run at e4f148f, the first with the receiver Liberty of 17 slews, took 26 minutes on two cores with nothing else on the machine (install 0 s, driver Liberty 112 s, receiver Liberty 53 s, tests 155 s, usecap.toml 1,135 s, corners.toml 135 s), within the 37 minutes. Its audit benches used 1,686 CPU-seconds and its path benches 238. The receiver probe of section 9.1 is not part of CI (2.5 minutes on eight cores). The run at ac57da9, the first with the fitted load, gave 1,925 CPU-seconds (1,686 and 239, 26 minutes), and the first with the path row at six corners (ee04a12) 1,901 (1,628 and 273, 26 minutes). The audit bench at slow_1p08V_3p0V_125C is the dearest, since it measures nine distinct cases where the others measure five (section 2.1). Each corner starts with an empty rung store. Runs on this machine vary by up to half, so the datasheet compares no item across runs.

A whole release corner was timed at slow_1p08V_3p0V_125C, bench/dcalc_release.tcl then bench/release.tcl with eight workers (`USECAP_JOBS=8`) on an empty build, at commit 6421f57 before the shift decks took the settings of section 7.1 and at 8f8822c after, one run after the other on a quiet machine. The table below gives the wall times.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - 6421f57
     - 8f8822c
     - Goal
   * - bench/dcalc_release.tcl
     - 166 s (633 CPU-seconds)
     - 179 s (661 CPU-seconds)
     -
   * - bench/release.tcl
     - 313 s (605 CPU-seconds)
     - 112 s (437 CPU-seconds)
     -
   * - the whole corner
     - 8.0 minutes
     - 4.85 minutes
     - 3 minutes

The shifts of the release run took about 240 s of one ngspice session at 6421f57, with the other workers idle, and 11 s on eight workers at 8f8822c. Side by side after both runs, one core each, `bench/shift_cost.tcl` timed the corner's shift set (54 shifts, 216 ngspice runs, 108 OpenSTA runs) on one worker at 213.6 CPU-seconds at 6421f57 and 47.7 at 8f8822c, a ratio of 0.223 against the goal of a quarter. The whole corner misses its goal of 3 minutes, and the miss stands in signoff/pending. By the times of the run folders, the pin measurements, fitted loads and merge-check measurements of the two runs take about 3.8 of the 4.85 minutes, because each cell is one task and each phase ends with its longest cell, the 54 dcalc and playback tasks about 50 s and the shifts 11 s.

The seven pad cases of a corner with their C1 and C2 runs were timed by the measurement that bench/pad_cost.tcl makes (one worker, empty rung store), run at commit 11f60d3 from a script outside the repository before the bench was committed, with eight corners side by side on six cores. They took 512 (typ 1.2 V), 496 (typ 1.5 V), 509 (slow 1.08 V), 506 (slow 1.35 V), 494 (fast 1.32 V), 476 (fast 1.65 V), 513 (sf) and 503 (fs) CPU-seconds, against the pad line of 100. At slow 1.08 V the 52 ladder runs took 281 s of ngspice time, the 29 charge runs 131 s and the seven pin runs 64 s. The line is missed, and the miss stands in signoff/pending. The audit bench measures only the pad cases that the left_out rows leave in its sets, 15 of 56 over the eight corners.

The fitted load of section 10.2 and its rows were timed side by side with the rows before it, one core each, on the dcalc set of typ_1p2V_3p3V_25C (`USECAP_CORNER=typ_1p2V_3p3V_25C sta -no_init -no_splash -exit bench/dcalc_release.tcl`, one worker, every pin measurement kept in the build). The run at b9a4861 took 209.3 CPU-seconds and the run at 1e7336a 246.4, so the fitted loads and their OpenSTA and ngspice rows add 37 CPU-seconds a pad Liberty corner to the audit bench, against the 75 that the plan allows.

The cost of one distinct pin case was measured at slow_1p08V_3p0V_125C by `sta -no_init -no_splash -exit bench/cost.tcl` at commit 9fe752a. It ran the five distinct release-1 cases (sg13g2_IOPadOut30mA/c2p with its held runs, and sg13g2_IOPadInOut30mA/c2p and c2p_en in both cases each) at the release-1 settings and at the settings of section 7, one worker and an empty rung store each, side by side. The release-1 settings took 788.0 CPU-seconds (157.6 a case) and the chosen ones 187.6 (37.5 a case), a ratio of 0.238 against the target of a quarter. Both runs use the ladder search of section 4, so the ratio counts the settings alone. The written decks' settings of section 7.1 took 0.692 times the CPU of the fixed steps over one corner's whole dcalc set and path row (run at ca4d9fc). The README's main job (sg13g2_IOPadOut30mA/c2p at typ_1p2V_3p3V_25C with its held runs, on a clean clone at commit c9a2580, one core, empty rung store) took 62.7 s, of which 39.9 s were its 14 ngspice runs.
