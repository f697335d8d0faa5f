# usecapcheck

usecapcheck tells a pad-ring integrator whether the core-side pin capacitances in the IHP SG13G2 pad library (sg13g2_io) are right, and what an error costs in delay. It is a Tcl package sourced in OpenSTA (`sta`). Every pin is measured in ngspice on the kit's own netlists by two methods: a 41-stage inverter ring whose loaded node is matched against a ladder of known capacitors, and charge integration over the edge of an ideal ramp. These netlists are pre-layout. They hold no wiring of the pads' layouts and no bond pad, so every value, finding, fitted load and delay shift is that of the netlist, and a laid-out pin can take more. The pad pin of sg13g2_IOPadIn and of the three-state and bidirectional cells swings to iovdd, so it is measured the same way on a ring of the kit's hv devices (doc/datasheet.rst, section 8.1). The design is described in doc/datasheet.rst and the review findings in doc/design_review.rst.

## Set-up on a fresh machine

The machine must have `sta`, `ngspice` (ngspice-45), `yosys`, `signoff` and the ihp-sg13g2 kit in `$PDK_ROOT`. `.ci/install` adds the Debian packages that the project uses (tcl, tcllib) and checks the rest.

Main job, which measures sg13g2_IOPadOut30mA/c2p at the typical 1.2 V corner by both methods and prints the table, with the held runs of its Miller part (about a minute on one core with an empty rung store; the run is named in doc/datasheet.rst, section 13):

    .ci/install && echo 'source usecap.tcl; usecap::measure -cell sg13g2_IOPadOut30mA -pin c2p -corner typ_1p2V_3p3V_25C' | sta -no_init -no_splash -exit /dev/stdin

Tests:

    .ci/install && tests/run

Run folders and logs go to `build/`. Ladder rungs are kept in build/usecap/rungs and read by every later run of the same build.

The solver settings of the ring and charge decks come from a study, and a benchmark compares their cost with the release-1 settings. The hv decks of the pad pins have settings of their own (`usecap::pad_settings`), chosen by the same kind of study on the pads of sg13g2_IOPadIn and sg13g2_IOPadInOut30mA, whose report is reports/pad_settings.txt. The hv ring's loaded stage and stage count are checked at every corner by bench/pad_sizing.tcl (reports/pad_sizing.txt). The settings of the decks that write_path_spice writes (dcalc, playback and the receiver path) come from a study of their own. None of these is a test, and CI runs none:

    sta -no_init -no_splash -exit bench/settings.tcl
    sta -no_init -no_splash -exit bench/pad_settings.tcl
    sta -no_init -no_splash -exit bench/pad_sizing.tcl
    sta -no_init -no_splash -exit bench/cost.tcl
    sta -no_init -no_splash -exit bench/written_settings.tcl

The last also checks the settings of the audit's delay-shift decks on one corner's whole shift set. The CPU time of one corner's shifts on one worker, from the rows that its release run saved in the build, is printed by

    USECAP_CORNER=slow_1p08V_3p0V_125C sta -no_init -no_splash -exit bench/shift_cost.tcl

## Commands

The commands are typed at the `sta` prompt after `source usecap.tcl`.

| Command | Purpose |
|---|---|
| `usecap::measure -cell C -pin P ?-edge rise\|fall\|both? ?-method ring\|charge\|both? ?-corner NAME\|mos_tt? ?-lib FILE? ?-driver_off\|-driver_on?` | one pin at one corner |
| `usecap::audit -lib FILE\|-corner NAME -cells {...} ?-jobs N? ?-rows DCALC_JSON?` | every core-side pin and bias case of the cells and every pad pin with a capacitance, in parallel, with findings and delay shifts; with the corner's saved dcalc rows a pin that is not one capacitor shifts from its fitted load |
| `usecap::findings ?-corner NAME\|-file F? ?-table audit\|dcalc? -format text\|csv\|json ?-output F? ?-histogram F.svg?` | the report of the last audit or of the dcalc rows, read from build/usecap/CORNER/audit.json or dcalc.json |
| `usecap::dcalc_check -driver sg13g2_inv_8\|sg13g2_buf_2 -load CELL/PIN ?-case NAME? ?-corner NAME? ?-slew {SECONDS ...}? ?-driver_lib FILE?` | OpenSTA's delay and slew of the driver into the pad pin, with the kit's and the project's tables, against ngspice on the deck that write_path_spice writes, on the measured capacitor and on the pin's fitted load side by side |
| `usecap::characterise ?-corners {...}? ?-cells {...}? ?-output DIR? ?-jobs N? ?-saved?` | the project driver Liberty of each corner, characterised in ngspice |
| `usecap::pad_shifts CORNER RESULT` | the change of each output pad's c2p to pad delay (first slew, first load index beside the pin) as a pad pin goes from its shipped load to the C1 of a pad measurement, at a corner with a shipped Liberty |
| `usecap::load_model -cell C -pin P ?-case NAME? ?-corner NAME? -output FILE` | the fitted load of the pin at every released corner (or one), as a file that OpenSTA sources |
| `usecap::receiver ?-corners {...}? ?-output DIR? ?-jobs N? ?-saved?` | the project receiver Liberty of sg13g2_IOPadIn (pad to p2c) at each corner, characterised in ngspice |

`help usecap::*` at the `sta` prompt lists the commands with their arguments.

A corner is the pad Liberty's name without its prefix (typ_1p2V_3p3V_25C, slow_1p08V_3p0V_125C and so on), a Liberty path given with `-lib`, or a MOS model section (`mos_tt` selects the typical 1.2 V file). The kit ships no Liberty of mos_sf and mos_fs, so `sf_1p2V_3p3V_25C` and `fs_1p2V_3p3V_25C` (or `mos_sf`, `mos_fs`) borrow the typical 1.2 V headers and are reported without an audit column. Cells whose core-side netlists are identical are measured once a corner and case (doc/datasheet.rst, section 2.1), except a case that tcl/measured_apart.tcl lists at that corner, which is measured on its own there. c2p of a bidirectional cell needs `-driver_off`, which is the Liberty convention, or `-driver_on`, whose value is marked as not the convention. `-pin pad` measures a pad pin on the hv ring with its driver off, and fails on an Out cell, whose pad has no capacitance attribute.

The project driver Liberty of sg13g2_inv_8 and sg13g2_buf_2 at each of the six pad Liberty corners is characterised in ngspice and written to build/liberty/ by `usecap::characterise`, which CI runs as

    sta -no_init -no_splash -exit bench/drivers.tcl

The committed copies in liberty/generated/ are samples of those files.

The pad to p2c arc of sg13g2_IOPadIn is characterised the same way from the kit's pad netlist, because the shipped cell_rise is flat over pad slew while the receiver switches well before the pad reaches half of iovdd. Its library takes the pad library's name with `sg13g2_io_` replaced by `usecap_io_in_` (usecap_io_in_typ_1p2V_3p3V_25C.lib), and its header follows the pad library. CI writes it to build/liberty/ beside the driver Liberty with

    sta -no_init -no_splash -exit bench/receiver.tcl

cell_rise is negative at slow pad slews and is written as measured. OpenSTA keeps such a value, in report_dcalc and in a path's arrival time.

Its tables are checked between grid points at all six corners by running the cell again at a quarter, a half and three quarters of every slew and load interval (reports/receiver_probe.txt):

    sta -no_init -no_splash -exit bench/receiver_probe.tcl

The dcalc and playback reports (reports/dcalc_CORNER.txt) and the receiver path reports (reports/path_CORNER.txt) are made at each of the six pad Liberty corners by

    USECAP_CORNER=typ_1p2V_3p3V_25C sta -no_init -no_splash -exit bench/dcalc_release.tcl
    USECAP_CORNER=typ_1p2V_3p3V_25C sta -no_init -no_splash -exit bench/path_release.tcl

Each path report also splits every path of the project column by stage (doc/datasheet.rst, section 10.3). The fitted p2c load that was tried at the receiver stage, and the same stage with the side inverters as capacitors, are run by

    USECAP_CORNER=typ_1p2V_3p3V_25C sta -no_init -no_splash -exit bench/path_candidate.tcl > reports/path_candidate_typ_1p2V_3p3V_25C.txt

The committed reports and baselines in reports/ are made by the release audit, one corner a run, for each of the eight corners, and the datasheet's cross-corner table (doc/cross_corner.rst) is written from the baselines. At a pad Liberty corner the release audit reads the dcalc rows that bench/dcalc_release.tcl saved there (build/usecap/CORNER/dcalc.json), which set the measured side of the delay shifts of the pins that are not one capacitor, so it runs after it:

    USECAP_CORNER=typ_1p2V_3p3V_25C sta -no_init -no_splash -exit bench/release.tcl
    sta -no_init -no_splash -exit bench/cross_corner.tcl

Which load inputs OpenSTA's report_dcalc honours (pi models, SPEF, pin capacitance of each edge beside parasitics and receiver capacitance) is probed on the typical driver Liberty and hand-written load cells, and the table is written to reports/load_probe.txt. tests/load_probe.test holds the same verdicts:

    sta -no_init -no_splash -exit bench/load_probe.tcl

A pin whose gates switch with it takes part of its charge after the driver's 50% point, so its dcalc and playback rows are gated on a fitted load, C1 of each edge at the ring's ramps (doc/datasheet.rst, section 10.2). The study that chose it against a pi model reads the saved dcalc rows of each corner and writes reports/load_fit.txt:

    sta -no_init -no_splash -exit bench/load_fit.tcl

An integrator who times the core with each pad pin as a load on the core's output port writes the fitted loads once and sources them in OpenSTA before timing:

    echo 'source usecap.tcl; usecap::load_model -cell sg13g2_IOPadOut30mA -pin c2p -output build/fitted_Out30mA.tcl' | sta -no_init -no_splash -exit /dev/stdin

and then, in the core's own OpenSTA session after link_design,

    source build/fitted_Out30mA.tcl
    usecap_fitted_load sg13g2_IOPadOut30mA/c2p switching typ_1p2V_3p3V_25C [get_ports pad_c2p]

which sets the rise and fall load of the port to the pin's fitted load of each edge at that corner. The fitted loads are those of the pre-layout netlist and leave out the wiring of the pad's layout on the pin.

## Sign-off

`signoff` is a tool that the project needs. Two configurations are run. signoff/usecap.toml judges the driver Liberty and the receiver Liberty as model libraries at the six pad Liberty corners, simulating their cells again, and runs the audit bench (bench/audit.tcl) and the receiver path bench (bench/path.tcl) at each of them. signoff/corners.toml runs the same bench at sf_1p2V_3p3V_25C and fs_1p2V_3p3V_25C. The bench measures each pin and bias case once and prints the figures of every row, which signoff judges against the limits in signoff/usecap.limits.toml and signoff/corners.limits.toml:

    signoff run signoff/usecap.toml
    signoff run signoff/corners.toml

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists all that is not met or not built yet. `.ci/run` writes the driver Liberty, runs the tests and both signoff configurations, prints signoff/pending, and fails when any of them fails.
