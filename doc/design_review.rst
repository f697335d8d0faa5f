.. ------------------------------------------------------------------
.. design_review.rst    Review findings and what covers them
.. ------------------------------------------------------------------

=====================================
usecapcheck design review findings
=====================================

1. Findings of the first review
===============================

The first review worked concrete cases through the plan with short ngspice and OpenSTA probes at mos_tt, 1.2 V and 3.3 V, 25 C. Each finding below gives the failing case, its severity, the fix, and the test or run that covers it. The last column says whether the fix is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - R1
     - OpenSTA keeps only the range bounds of rise_capacitance_range and fall_capacitance_range, so a per-edge cross-check failed every read and the delay shift started from a load that OpenSTA never uses (sg13g2_IOPadOut30mA/c2p loads 40.59 fF and 43.07 fF for setup, 34.17 fF for hold).
     - high
     - The reader keeps nominal values and ranges and compares the range bounds with OpenSTA's min and max. The delay shift is given as timed for setup and hold and as a physical ngspice shift.
     - tests/liberty.test (pins with and without ranges, a changed bound fails naming the pin), tests/dcalc.test (setup loads the range maximum and hold the range minimum, the timed shift against a hand interpolation of the kit table).
     - yes
   * - R2
     - A row computed over the pins that met it could never fail, and an empty set was no error.
     - high
     - Each row is computed over a fixed set written in bench/audit.tcl, and an empty set fails. A pin leaves a set only by a committed edit that names it, with a pending row that gives its measured error.
     - tests/audit.test (a gap just past the limit, both orders, an empty set), and the audit bench under signoff.
     - yes
   * - R3
     - The per-edge gap between the methods exceeded 5% on two pins (sg13g2_IOPadOut30mA/c2p rise: ring 34.8 fF, charge 37.4 fF) while the capacitance attributes agreed.
     - high
     - The methods row is judged per pin and bias case on the capacitance attribute. The per-edge gaps are printed by usecap::measure and by the bench. The charge windows were not retuned.
     - The methods row of the audit bench, and the per-edge gap histograms of usecap::findings (tests/findings.test).
     - yes
   * - R4
     - The kit's stdcell tables lie 10% to 16% above ngspice at pad-pin loads, so dcalc could not meet 5% or 2 ps.
     - high
     - The project characterises sg13g2_inv_8 and sg13g2_buf_2 into its own Liberty on a finer load grid, with every interval of the kit's slews split in two.
     - Signoff's liberty, logic, arcs and reference checks on the Liberty that CI writes (bench/drivers.tcl), tests/drivers.test, tests/libwrite.test and tests/yosys.test, the load_unit_ff fault, and the dcalc row of the audit bench (bench/audit.tcl).
     - yes
   * - R5
     - Every release-1 pin had a finding on the clean audit, so a fault judged by findings could never turn a pass into a fail.
     - high
     - Each fault is judged against the committed clean baseline of its own pin.
     - The four faults of signoff/usecap.toml (swap_rise_fall, unit_pf, predriver_length, bias_swap), judged by bench/fault.tcl against reports/baseline.
     - yes
   * - R6
     - The Miller part was zero by construction on most pins, and the first pad load was taken as 1 pF where sg13g2_IOPadOut30mA's table starts at 2 pF.
     - medium
     - The Miller part is measured only on c2p of the Out cells. The pad load is read from the pad pin's delay table.
     - tests/miller.test (a known capacitor to a node swinging 2.4 V gives a Miller part of 20 fF within 5% by both methods, and a pad that settles after the window fails), and the held and switching runs of the release audit.
     - yes
   * - R7
     - The stdcell library measures slews at 20% and 80%, the pad library at 10% and 90%.
     - medium
     - Each node's slew uses the thresholds of the library that drives it. The reader reads the stdcell header.
     - The ring uses the stdcell thresholds (tests/liberty.test, tests/corner.test). dcalc_check takes the pad pin's slew at the stdcell library's 20% and 80%, and tests/playback.test compares it with a second measure at the pad library's 10% and 90% (1.343 times as long on sg13g2_buf_2 rise into sg13g2_IOPadOut30mA/c2p).
     - yes
   * - R8
     - A ladder sized from the shipped value would span 80 pF for a unit error, and cap a value ten times too small.
     - medium
     - The ladder spans 0 fF to 64 fF whatever the Liberty says and doubles at most twice.
     - tests/ring.test (a pin above the top rung doubles, past two doublings it fails with its delays).
     - yes
   * - R9
     - With the pin attached the ring's operating point failed, and charge decks aborted at the fall-ramp breakpoint with a 2 ps step.
     - medium
     - The ring starts from .ic, and a fixed retry sequence halves the step twice and then switches to gear. Every result records its settings. Charge runs used 1 ps at release 1; their steps now come from the settings study, and the chosen settings ran the study's cases at both of its corners and every case of the audit bench in CI at commit 9746a7e without a retry.
     - tests/aborts.test and tests/ngspice.test.
     - yes
   * - R10
     - The budgets did not count c2p_en's two bias cases.
     - low
     - Runs are counted per bias case. c2p_en has an 8-minute budget and the CI sample was cut.
     - The CI run time, read from the CI log.
     - yes

2. Cases found while building
=============================

The cases below were found while the measurement core was built. Each is handled in the code.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Case
     - What was seen
     - Handling
   * - Floating pad
     - With the driver off the pad of sg13g2_IOPadInOut30mA floats, and the transient operating point fails with every node at nan in the kit's diode cards.
     - The pad starts from .ic at its level before the first edge (0 V, or iovdd for c2p_en with c2p high).
   * - Substrate node
     - The kit's rppd resistor in sg13g2_SecondaryProtection has its body on sub!, a CDL global that ngspice treats as a local floating node.
     - The ring and charge decks make sub! global and tie it to 0 V.
   * - Settle check point
     - At the n4 crossing n5 has begun its next edge, and at the n3 crossing stage 5's gate-drain capacitance already kicks n5, so a residual read there is part of the next edge.
     - The residual is read at the n2 crossing that launches the next edge, averaged over one stage delay to remove the step-to-step ringing of the trapezoidal rule at 10 ps.

3. Cases of the second review
=============================

The second review read the plan and the specification without simulating. Each case was run in the shortest simulation that shows it, and the table gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - 1
     - set_load -subtract_pin_load cannot lower a net below its pins, so a measured value under the range maximum gave a setup shift of zero.
     - Wrong for the OpenSTA on this machine (sta 3.1). In a probe run of sta with the typ 1.2 V stdcell and pad Liberty files, a netlist of sg13g2_buf_2 into sg13g2_IOPadOut30mA/c2p and an input transition of 0.3294 ns, set_load -subtract_pin_load 0.030 on the net gives a total load of 30 fF for max and min, and a rise delay of 201.5 ps against 219.3 ps at the range maximum, so the pin's load is dropped, not kept. The measured side is timed into an output port with set_load -pin_load all the same, because that net needs no pad pin at all.
     - tests/dcalc.test (30 fF below the range gives a setup shift of -17.788 ps, the loads that OpenSTA reports, and one setup shift from the range maximum against ngspice, which stands as a listed miss).
   * - 2
     - c2p of a three-state or bidirectional cell was measured only with the driver off, where it never drives the pad.
     - Held for the plan. c2p is measured and audited with c2p_en low and high. In the release audit at typ 1.2 V (bench/release.tcl at commit 586f8aa) the driver-on case reads 28.96 fF by the ring and 31.62 fF by the charge method, against 25.48 fF with the driver off. The two methods differ by 8% there, so that case is left out of the rows and reports and stands in signoff/pending. The planted fault is the swap of the two biases.
     - The bias_swap fault, and the pending rows of the driver-on case.
   * - 3
     - The row sets held only a sample, so most released pins were never gated.
     - Held for the plan. The audit bench measures every release-1 pin and bias case at both typical corners, sharing ladder runs between cells. Cases that miss the methods row stand in signoff/pending with their gaps.
     - The audit bench under signoff.
   * - 4
     - A pin run that succeeded on a retry was matched against rungs made with other solver settings.
     - Held for the plan, and fixed. In a probe session on sg13g2_IOPadInOut30mA/c2p with c2p_en low at typ 1.2 V, whose pin runs at 10 ps and 5 ps were each matched by usecap::match_figures against rungs at both steps, a pin run at 10 ps matched against 5 ps rungs gives 27.256 fF from the period, and a 5 ps pin run against 10 ps rungs 23.699 fF, where equal settings give 25.477 fF and 25.467 fF. The pair delays move by less than 0.07 fF. A pin run is now matched only against rungs run at its own step and method, and a rung that fails at those settings moves the pin and its rungs on together.
     - tests/match.test.

4. Review of the release-2 plan
===============================

The release-2 plan was reviewed by reading, with figures from the kit's Liberty files. The rows below are those whose fixes are built so far, with what covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - mos_sf and mos_fs have no pad or stdcell Liberty, so at those corners the shipped rows had an empty set and the bench had no header to check, and the dcalc and path sets, written for the typical corners, would fail the first slow corner by construction.
     - high
     - sf_1p2V_3p3V_25C and fs_1p2V_3p3V_25C go into signoff/corners.toml with `no_liberty` and the methods row alone. The dcalc and playback rows hold at the typical corners (locked `corners` with their reason), and their slow and fast corners stand in signoff/pending as release-3 design rows with the driver Liberty of those corners. bench/audit.tcl writes each corner's rows and sets, and an empty set fails.
     - CI running both configurations whole, and the audit bench at all eight corners.
   * - R12
     - Scaling the release-1 times to eight corners gave 71 to 91 minutes of CI on two cores before the tests.
     - high
     - One sum over corners and benches (superseded by R16), the rung store (R18), and one measurement per distinct core-side netlist: usecap::netlist compares the flattened core-side subcircuits of the cells by content, and cells that match are measured once a corner and bias case. The release run at typ_1p2V_3p3V_25C measures every merged cell in full and fails by name beyond 0.05 fF.
     - tests/netlist.test (the kit's Out and GateDecode cells match, an edited copy that differs by one core-side device does not, a pad-side change does), tests/merge.test, the release run's full comparison, and the budget table of the datasheet.
   * - R13
     - At a 1.2 ns pad slew the pad-to-p2c rise is about -142 ps, so a receiver path is about +20 ps, and at slower slews its delay is negative, where abs(error) / ngspice either explodes or can never fail.
     - high
     - The path figure is the worst of abs(OpenSTA - ngspice) / max(0.10 * abs(ngspice), 2 ps), the 2 ps being the specification's per-point floor.
     - tests/path.test (the ratio just past 1 with a positive and with a negative ngspice delay, at the floor, the worst in both orders), and the path row of signoff/usecap.toml, with the paths that signoff/pending leaves out.
   * - R14
     - write_path_spice takes the input ramp's swing and slew conversion from the library read first, so with the stdcell library first the pad would ramp to 1.2 V and the receiver, which trips near 1.3 V, would never switch.
     - high
     - Each column runs in its own sta process that reads its own sg13g2_IOPadIn Liberty first, and write_path_spice is given -power iovdd -ground iovss.
     - tests/path.test (the written pad source swings from 0 V to iovdd with the 10% to 90% time of the set slew, and a source that swings to vdd fails).
   * - R15
     - Sets taken from the methods set would drop every case left out of it, among them c2p with the driver on, the only state in which a core edge reaches the pad.
     - medium
     - The dcalc and playback sets are written on their own in bench/audit.tcl, hold every release-1 pin and bias case, and use the charge method's edge value. A row leaves only by its own row of signoff/pending.
     - The sets of bench/audit.tcl, the left_out:dcalc and left_out:playback rows of signoff/pending, which the benches read as the one list, and tests/left_out.test, which reads every committed row and holds each to a case, slew and edge of its set.


5. Review of the release-2 re-plan
==================================

Release 2 was blocked on its budget, and the re-plan cuts the cost of the method itself. It was reviewed by reading the plan, the project and signoff's own pages, with figures measured at the review. The rows below are those whose fixes are built so far, with what covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The budget did not add up. With the plan's own caps and the items the first table left out (tests, signoff's logic and arcs on the driver Liberty, the faults), CI came to about 74 minutes on two cores, and a per-case cost ratio could be met by a warm rung store while every CI corner starts empty.
     - high
     - The budget is one sum over every item of both configurations, at the rates of slow_1p08V_3p0V_125C, within 55 minutes. The cost ratio of a pin case is measured with an empty rung store, side by side with the release-1 settings in one run.
     - bench/cost.tcl (CPU time per distinct pin case at both settings, each with an empty store), and the budget table of the datasheet, from the CI run on two cores that it names (commit 69b6fae, both configurations at eight corners, 9 minutes).
   * - R18
     - signoff starts every bench at every corner side by side, so a dcalc bench that waited for the audit bench's values would depend on the finishing order, and the dcalc bench measured its pins again. Two processes writing the first rungs could leave a half-written file that the other refuses.
     - high
     - One bench a corner (bench/audit.tcl) measures the union of the audit and dcalc sets once and prints the methods, shipped, audit.delay_ratio and audit.playback_ratio figures. Rung files are keyed by a hash of the ladder deck as sent, written under a name of their own and renamed.
     - tests/store.test (two processes that write one rung at once both succeed and leave one file, a later process reads it and runs nothing, a file of another key is not used, a garbled file fails by name), and the audit bench's log, which prints one measurement line a case.
   * - R19
     - A second configuration holding the slow and fast corners with limits of its own would leave the methods and shipped rows unlocked at six of eight corners.
     - medium
     - The six pad Liberty corners stand in signoff/usecap.toml under the locked rows of usecap.limits.toml. The slow and fast corners carry no driver lib, and signoff/corners.toml holds only sf and fs under the locked corners.limits.toml.
     - signoff's lock check on both files in each CI run.
   * - R20
     - With no sf or fs Liberty the bench had no header to check signoff's rails against, and the ring's thresholds and units would have been typed in.
     - medium
     - sf_1p2V_3p3V_25C and fs_1p2V_3p3V_25C borrow the typical 1.2 V pad and stdcell headers and the typical RES, CAP and DIO sections. The bench checks signoff's vdd, iovdd and temperature against the borrowed header and signoff's .lib lines against the corner's sections, and every report names the borrowed files and says that it has no audit column.
     - The bench at both corners in CI, tests/corner.test (the borrowed headers and sections, a skewed corner with no typical file to borrow from, a section that the kit lacks), and tests/findings.test (a report with no audit column).
   * - R17
     - The shipped pad-to-p2c cell_rise is flat over pad slew at every corner, so the path row needs the project's own arc, whose sign-off at the slow and fast corners costs what release 3 defers for the driver Liberty.
     - high
     - The path row holds at the typical corners, with `corners` and its reason in signoff/usecap.toml. The project's receiver Liberty is written and signed off there, and the path row and the receiver Liberty at the four slow and fast corners stand in signoff/pending as release-3 design rows.
     - The path row's corners, signoff's checks on the receiver Liberty at the typical corners, and the design:row:path and design:receiver rows of signoff/pending.


6. Review of the release-2 completion and the load-model plan
=============================================================

At the fourth review signoff's model checks of both project libraries at the two typical corners took 6 s when run alone, so the deferral of the driver and receiver Liberty at the slow and fast corners had rested on a misread figure. Release 2 was completed at all six pad Liberty corners. The rows below are those whose fixes are built so far, with what covers them. They supersede R11 and R17 where those held the dcalc, playback and path rows at the typical corners, and R19 where the slow and fast corners carried no driver Liberty.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - With the dcalc, playback and path rows at four more corners, CI came to about 43 minutes on a quiet machine, and the same head ran in 17 and in 25 minutes, so a run 50% slower would end near 63. signoff starts every bench at every corner side by side on two cores, so the audit benches would end past their `minutes = 40`.
     - high
     - The quiet-machine sum is held to 37 minutes. The decks that write_path_spice writes take their step as a share of the fastest slew in the deck, from a study against a reference at a quarter of the fixed steps and reltol 1e-5 with a bound fixed beforehand (datasheet section 7.1), and a capacitor deck is run once a process for every cell that shares its value. Each bench's `minutes` is the CPU sum of everything that runs beside it on two cores, times 1.6, and the datasheet gives that sum (section 13).
     - bench/written_settings.tcl and its report (reports/written_settings.txt), tests/playback.test and tests/path.test (the step from the fastest slew, a fixed step, a missing slew and a garbled setting fail, a report without slews fails, a shared capacitor run), tests/study.test (the written bound just past 0.1 ps and 0.2%), and the CI time on two cores with each bench's CPU-seconds, read from the CI log.
   * - R25
     - The path row stood in signoff/usecap.toml, and the planned slow and fast rows would have too, so `max = 2` on them would pass `signoff lock` and CI.
     - medium
     - The locked usecap.limits.toml holds the four slow and fast corners and the dcalc, playback and path rows, which hold at all six pad Liberty corners. signoff/usecap.toml adds only each corner's `lib` (the driver Liberty and the receiver Liberty of that corner), and no row or corner of its own.
     - signoff's lock check in every CI run, and the spec check of both configurations at every corner.
   * - R22
     - A case that passes on the fitted load would fail CI once it left the pending list, because the dcalc and playback figures were still taken on its capacitor (sg13g2_inv_8 into sg13g2_IOPadOut30mA/c2p, 96.6 ps rise, typ 1.2 V, at 2.88 and 2.91).
     - high
     - A case whose rows miss on the capacitor is gated on its fitted load, C1 of each edge at the ring's ramps, in OpenSTA on the project driver Liberty and in ngspice in place of the pin, and the rows give both loads. The written form is the per-edge load that the probe showed report_dcalc honours (datasheet section 10.2).
     - tests/load_probe.test (each load input, two values an edge), tests/waveform.test (C1 and C2 of a capacitor and of an RC against the hand formula, the fitted load of a pad case against its four-ramp run), tests/playback.test (a capacitor row just past 1 in either set gates its case, in either order), and the dcalc and playback rows of the audit bench at every corner, with the six rows that still miss at fast 1.65 V on the pending list with both figures.
   * - R23
     - The delay shift took the charge value on its measured side, 37.4 fF for sg13g2_IOPadOut30mA/c2p, where the load that reproduces the netlist for sg13g2_inv_8 is 26.5 fF.
     - medium
     - A case of the class takes its measured side per driver and edge from its fitted load where that driver's rows of the edge pass, else from the load that meets dcalc_check's netlist column at the worst row, and the findings report names the load of each driver's shift. The release audit of a pad Liberty corner reads the dcalc rows of its dcalc release run.
     - tests/audit.test (the charge value outside the class, the fitted load, the netlist load by hand, a playback row just past 1, both orders, missing rows), tests/findings.test (a class case's load in text, csv and json, a garbled load), and the release reports of the six pad Liberty corners.


7. Review of the release-3 plan
===============================

Release 2 was complete at every corner when the plan added the seven pad pins in the iovdd domain (section 8.1 of the datasheet) and the receiver path by stage. The review read the requirements, the plan and the project, and ran three short ngspice probes at typ 1.2 V on the tt=0 copy of the kit's pad netlist. The rows below give each fault with what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The pad pin is not one capacitor. The ESD diodes hold most of its junction charge behind the diode cards' series resistance, so sg13g2_IOPadIn draws 28.6 fF over a 50 ps ramp and 111.5 fF settled, and a ring sized for a fast edge would miss the methods bound by about 6.5 times.
     - high
     - The hv ring's loaded stage is sized so that the pad node's transition lies within the range of the kit's output pads at their first load index, and the ring dwells long enough for the 1% settle check. C1 and C2 are given at the ring's ramp and at each output pad's ramp, and the shift takes C1 at each pad's ramp.
     - tests/pad.test (C1 of a pad case against a capacitor of that value on the same ramp, the hv ring on a known capacitor against the ladder), the hv settings study and its report, bench/pad_sizing.tcl and its report, and the methods row at every corner, where each pad case that misses stands under its own left_out row with its figures.
   * - R27
     - The shift's load leaves the kit's tables. sg13g2_IOPadOut30mA's load index starts at 2 pF, so 1 pF of board load and the pin would be extrapolated, and sg13g2_IOPadOut4mA's max_capacitance lies below its first load index and the pin at typ 1.2 V and slow 1.08 V.
     - medium
     - Each output pad takes its own first load index beside the pin and its first slew index at c2p. A load outside a pad's table fails by name, and a load above its max_capacitance is named in a note of the findings report.
     - tests/pad_shift.test (every shift against the slope of its pad's first load interval by hand at three corners, both edge orders, a load outside the table, a load above max_capacitance, a garbled result, a corner without a shipped Liberty).
   * - R28
     - The release-3 budget did not close at the core-side rate of about 1,600 CPU-seconds over six corners.
     - medium
     - The pad line is 100 CPU-seconds a corner, to be met by the settings of the hv decks, never by dropping a pin or a corner.
     - Not met. The seven pad cases cost about 500 CPU-seconds a corner at the settings that the hv study requires (ring step 0.25 t_d, window step a 32nd of the ramp). The audit bench measures only the 15 of 56 pad cases that pass the methods row, and the rest stand as left_out rows. Covered by the audit bench's pad_cpu_seconds figure, bench/pad_cost.tcl at every corner, and the design:time:pad row of signoff/pending.
   * - R29
     - A split at output pins alone would book the p2c slew that OpenSTA hands on (scaled by 0.75, 0.631 for an exponential edge) to sg13g2_buf_2.
     - medium
     - The hand-on term is measured at every load pin of p2c.
     - The stage split of every path at the six pad Liberty corners in reports/path_CORNER.txt, and tests/path.test (the stage errors of a path add up to its error, the hand-on term of a straight ramp and of an RC edge by hand, a deck without a node of the path, a report line that does not parse). The term is negative on nearly every path (-20.47 ps to 2.30 ps over the six corners), because the gates on p2c slow its edge, and not 0.631 against 0.75. The fix of the receiver stage is not found, and stands in signoff/pending as design:path:stage_fix (datasheet section 10.3).
   * - R30
     - There is no shipped Liberty and no output pad arc at sf_1p2V_3p3V_25C and fs_1p2V_3p3V_25C, so a shipped median or a shift cannot be given there.
     - low
     - At those corners the pad pins join the methods row only, with no shift.
     - The corners.toml bench at sf and fs with the pad cases in its methods set, and tests/pad_shift.test (a corner without a shipped Liberty fails by name).


8. Faults found after the reviews
=================================

Each row below is a fault found in built work after the reviews, with its fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Receiver cell_rise at 1.5 ns and 72 fF missed 1.40 times (slow corners).
     - high
     - Slews 0.6 ns to 2.4 ns split in four.
     - bench/receiver_probe.tcl at six corners, and tests/receiver.test at both slow corners.
   * - F2
     - The documents gave netlist figures as facts about the pads, whose layout wiring the netlists lack.
     - medium
     - The documents say every figure is pre-layout.
     - README, datasheet sections 1, 10.2 and 12.
