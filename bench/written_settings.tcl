# ------------------------------------------------------------------
# written_settings.tcl    Solver settings study of the written decks
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. usecap.tcl]
source [file join $here sets.tcl]

# ------------------------------------------------------------------
# Corners, rows and settings
# ------------------------------------------------------------------

set corners {typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C}

# the dcalc rows of three cases, both drivers, every listed slew and
# both edges, and four receiver paths of the project column: the pad
# output's c2p, the InOut pad's c2p with its driver off, and the c2p_en
# of that pad with c2p low
set cases {
    {sg13g2_IOPadOut30mA   c2p    switching}
    {sg13g2_IOPadInOut30mA c2p    c2p_en=0}
    {sg13g2_IOPadInOut30mA c2p_en c2p=0}
}
set path_slews {0.12e-9 3.5e-9}
set path_loads {light 1}

# the corner whose whole dcalc set and path row are timed side by side
# with the fixed steps and the chosen settings, and whose whole shift
# set (the audit's delay shifts of every pin and case of the set, both
# drivers) is run at every settings
set cost_corner slow_1p08V_3p0V_125C

# The shift decks' reference: the fixed 1 ps step of release 2 at
# reltol 1e-5. Only shift_step, reltol and abstol reach a shift deck.
set shift_reference {shift_step {1e-12 s} reltol 1e-5}

# A quarter of the fixed steps, at reltol 1e-5. With the default abstol
# of 1 pA the path deck of the 0.12 ns pad fall at typ 1.2 V stops with
# a time step too small at 5 fs on the supply branch of sg13g2_inv_8,
# through every retry, so the reference takes 0.1 nA.
set reference {playback_step {0.25e-12 s} path_step {0.5e-12 s} reltol 1e-5 abstol 1e-10}

# maximum step as a share of the fastest slew in the deck, and reltol
set candidates [dict create fixed $usecap::playback::fixed_steps]
foreach {name share reltol} {
    s20    0.05  1e-3
    s10    0.1   1e-3
    s5     0.2   1e-3
    s3     0.33  1e-3
    s2     0.5   1e-3
    s10_t4 0.1   1e-4
    s5_t4  0.2   1e-4
    s3_t4  0.33  1e-4
    s2_t4  0.5   1e-4
} {
    dict set candidates $name [dict create playback_step [list $share slew] path_step [list $share slew] \
                                   shift_step [list $share slew] reltol $reltol]
}

set folder [file join [pwd] build written_settings]
set script [file normalize [info script]]

proc fail {message} {
    puts stderr "written_settings: $message"
    exit 1
}

proc result_path {corner name} {
    return [file join $::folder $corner $name.txt]
}

proc measured_path {corner what} {
    return [file join $::folder $corner measured_$what.txt]
}

proc read_dict {path} {
    if {[catch {usecap::deck::read_text $path} text] || [catch {dict size $text}]} {
        fail "$path is missing or garbled"
    }
    return $text
}

proc write_dict {path value} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f $value
    close $f
}

# ------------------------------------------------------------------
# Work of one child process
# ------------------------------------------------------------------

# The pins once a corner, by both methods, without the held runs,
# which no written deck uses.
proc measure_pins {corner_name what items} {
    set usecap::build [file join $::folder $corner_name measure_$what usecap]
    set usecap::store::folder [file join $::folder $corner_name measure rungs]
    set corner [usecap::corner_of -corner $corner_name]
    set outcome [usecap::measure_set $corner $items 1 both {ring charge} 0]
    if {[llength [dict get $outcome errors]]} {
        error [join [dict get $outcome errors] \n]
    }
    write_dict [measured_path $corner_name $what] [list results [dict get $outcome results]]
}

proc row_prefix {row} {
    format "%s %s/%s %s %.4gps %s" [dict get $row driver] [dict get $row cell] [dict get $row pin] \
        [dict get $row case] [expr {[dict get $row slew] * 1e12}] [dict get $row edge]
}

# Every delay and slew of the rows that the settings can move.
proc row_figures {rows paths} {
    set figures [dict create]
    foreach row $rows {
        set prefix [row_prefix $row]
        foreach key {netlist_delay netlist_slew netlist_slew_other capacitor_delay capacitor_slew capacitor_slew_other ring_delay} {
            if {[dict exists $row $key]} {
                dict set figures "$prefix $key" [dict get $row $key]
            }
        }
    }
    foreach path $paths {
        set prefix [format "path %.4gps %s %s" [expr {[dict get $path slew] * 1e12}] [dict get $path load] [dict get $path edge]]
        dict set figures "$prefix delay" [dict get $path ngspice]
        dict set figures "$prefix p2c" [dict get $path ngspice_p2c]
    }
    return $figures
}

# The dcalc rows of the measured results and the receiver paths at the
# settings given, with the CPU time of the written decks' work.
proc time_rows {corner_name name settings what slews loads} {
    set usecap::build [file join $::folder $corner_name $name usecap]
    file delete -force $usecap::build
    set usecap::playback::settings $settings
    set usecap::path::loads $loads
    set corner [usecap::corner_of -corner $corner_name]
    set measured [dict get [read_dict [measured_path $corner_name $what]] results]
    set driver_lib [usecap::driver_library $corner]
    set receiver_lib [usecap::receiver::library_path $corner]

    set started [usecap::study::cpu_seconds]
    set rows [usecap::playback::rows $corner $driver_lib $measured $::drivers $::slews 1]
    set dcalc_cpu [expr {[usecap::study::cpu_seconds] - $started}]
    set paths [usecap::path::check $corner [dict create project $receiver_lib] $driver_lib $slews]
    set cpu [expr {[usecap::study::cpu_seconds] - $started}]

    # the whole set's rows, which set the measured side of the shifts
    if {$what eq "set"} {
        write_dict [result_path $corner_name ${name}_rows] [list rows $rows]
    }
    set worst_delay [dict get [usecap::playback::worst $rows delay_ratio] delay_ratio]
    set worst_playback [dict get [usecap::playback::worst $rows playback_ratio] playback_ratio]
    write_dict [result_path $corner_name $name] [list corner $corner_name name $name settings $settings \
        cpu $cpu dcalc_cpu $dcalc_cpu path_cpu [expr {$cpu - $dcalc_cpu}] rows [llength $rows] paths [llength $paths] \
        commit [usecap::commit_of] worst_delay $worst_delay worst_playback $worst_playback \
        figures [row_figures $rows $paths]]
    puts [format "%s %s: %.1f CPU-seconds, %d rows, %d paths" $corner_name $name $cpu [llength $rows] [llength $paths]]
}

# Every delay of the shift decks, by driver, load and edge, as each
# physical shift returns them.
proc record_delays {command code result op} {
    if {$code != 0} return
    set driver [lindex $command 3]
    foreach edge {rise fall} {
        foreach side {shipped measured} {
            dict set ::shift_delays [format "delay %s %.6g fF %s" $driver \
                                         [expr {[dict get $result $edge ${side}_load] * 1e15}] $edge] \
                [dict get $result $edge $side]
        }
    }
}

# The audit's delay shifts of the whole set at the settings given, on
# one worker, with their CPU time: the measured side from the set's
# charge values and, for a case of the class, from the dcalc rows of the
# whole set at the chosen settings, as a release run takes them.
proc time_shifts {corner_name name settings} {
    set usecap::build [file join $::folder $corner_name shift_$name usecap]
    file delete -force $usecap::build
    set usecap::playback::settings $settings
    set corner [usecap::corner_of -corner $corner_name]
    set library [dict get $corner library]
    set rows {}
    foreach result [dict get [read_dict [measured_path $corner_name set]] results] {
        lappend rows {*}[usecap::compare $corner $library $result]
    }
    set dcalc_rows [dict get [read_dict [result_path $corner_name set_chosen_rows]] rows]

    set ::shift_delays [dict create]
    trace add execution usecap::dcalc::physical_shift leave record_delays
    set runs $usecap::ngspice::runs
    set started [usecap::study::cpu_seconds]
    set shifted [usecap::add_shifts $corner $rows $::drivers $dcalc_rows 1]
    set cpu [expr {[usecap::study::cpu_seconds] - $started}]
    set runs [expr {$usecap::ngspice::runs - $runs}]

    set figures $::shift_delays
    set count 0
    foreach row $shifted {
        set edge [dict get {capacitance "" rise_capacitance rise fall_capacitance fall} [dict get $row attribute]]
        if {$edge eq ""} continue
        foreach driver $::drivers {
            dict set figures [format "shift %s %s/%s %s %s" $driver [dict get $row cell] [dict get $row pin] \
                                  [dict get $row case] $edge] [dict get $row shift $driver physical]
            incr count
        }
    }
    write_dict [result_path $corner_name shift_$name] [list corner $corner_name name $name settings $settings \
        cpu $cpu runs $runs shifts $count commit [usecap::commit_of] figures $figures]
    puts [format "%s shift %s: %.1f CPU-seconds, %d shifts, %d runs" $corner_name $name $cpu $count $runs]
}

if {[info exists ::env(USECAP_STUDY_RUN)]} {
    lassign $::env(USECAP_STUDY_RUN) kind corner name
    if {[catch {
        switch -- $kind {
            measure {
                measure_pins $corner cases $cases
            }
            measure_set {
                measure_pins $corner set $pins
            }
            rows {
                set settings [expr {$name eq "reference" ? $reference : [dict get $candidates $name]}]
                time_rows $corner $name $settings cases $path_slews $path_loads
            }
            set {
                set settings [dict get [read_dict [file join $folder chosen.txt]] $name]
                time_rows $corner set_$name $settings set $usecap::path::slews $usecap::path::loads
            }
            shift {
                set settings [expr {$name eq "reference" ? $shift_reference : [dict get $candidates $name]}]
                time_shifts $corner $name $settings
            }
            default {
                error "no work is named $kind"
            }
        }
    } message]} {
        fail "$kind $corner $name: $message"
    }
    exit 0
}

# ------------------------------------------------------------------
# Every corner and settings, one process each
# ------------------------------------------------------------------

proc child {kind corner name} {
    usecap::study::child $::script [list $kind $corner $name] [file join $::folder $corner $kind$name.log]
}

proc run_children {tasks jobs} {
    foreach outcome [usecap::jobs::run $tasks $jobs] {
        lassign $outcome status value
        if {$status ne "ok"} {
            fail $value
        }
    }
}

set reuse [usecap::study::reuse]
set jobs [usecap::study::jobs 1]
set started [clock seconds]

# the pins, once a corner
set tasks {}
foreach corner $corners {
    if {!$reuse || ![file exists [measured_path $corner cases]]} {
        lappend tasks [list child measure $corner ""]
    }
}
if {!$reuse || ![file exists [measured_path $cost_corner set]]} {
    lappend tasks [list child measure_set $cost_corner ""]
}
run_children $tasks $jobs

# the references take longest, so they start first
set tasks {}
foreach name [list reference {*}[dict keys $candidates]] {
    foreach corner $corners {
        if {$reuse && [file exists [result_path $corner $name]]} continue
        lappend tasks [list child rows $corner $name]
    }
}
run_children $tasks $jobs

# ------------------------------------------------------------------
# Comparison and choice
# ------------------------------------------------------------------

# The figures of one kind of deck: the path decks' or the others'.
proc of_kind {figures kind} {
    set found [dict create]
    dict for {name value} $figures {
        if {[string match "path *" $name] == ($kind eq "path")} {
            dict set found $name $value
        }
    }
    return $found
}

# Each kind of deck takes the cheapest candidate whose figures of that
# kind stay within the bound at both corners, by its own CPU time.
set lines {}
set totals [dict create playback {} path {}]
foreach corner $corners {
    set base [read_dict [result_path $corner reference]]
    lappend lines "" [format "%s: reference %.0f CPU-seconds, %d dcalc rows, %d paths" $corner \
                          [dict get $base cpu] [dict get $base rows] [dict get $base paths]]
    lappend lines [format "  %-8s %7s %7s  %s" settings "CPU-s" worst "figure (reference, candidate ps)"]
    dict for {name settings} $candidates {
        set result [read_dict [result_path $corner $name]]
        foreach kind {playback path} cpu_key {dcalc_cpu path_cpu} {
            set worst [usecap::study::compare [of_kind [dict get $base figures] $kind] \
                           [of_kind [dict get $result figures] $kind] written]
            lappend lines [format "  %-8s %-8s %7.1f %7.3f  %s (%.3f, %.3f)" $name $kind [dict get $result $cpu_key] \
                               [dict get $worst ratio] [dict get $worst figure] \
                               [expr {[dict get $worst reference] * 1e12}] [expr {[dict get $worst candidate] * 1e12}]]
            set cpu [expr {[dict exists $totals $kind $name cpu] ? [dict get $totals $kind $name cpu] : 0.0}]
            set most [expr {[dict exists $totals $kind $name worst] ? [dict get $totals $kind $name worst] : 0.0}]
            dict set totals $kind $name cpu [expr {$cpu + [dict get $result $cpu_key]}]
            dict set totals $kind $name worst [expr {max($most, [dict get $worst ratio])}]
        }
    }
}
set picks [dict create]
foreach kind {playback path} {
    if {[catch {usecap::study::cheapest [dict get $totals $kind]} pick]} {
        fail "$kind decks: $pick"
    }
    dict set picks $kind $pick
}
set playback_pick [dict get $candidates [dict get $picks playback]]
set path_pick [dict get $candidates [dict get $picks path]]
if {[dict get $playback_pick reltol] != [dict get $path_pick reltol]} {
    fail "the playback decks take [dict get $picks playback] and the path decks [dict get $picks path], whose reltol differ"
}
set chosen_settings [dict create playback_step [dict get $playback_pick playback_step] \
                         path_step [dict get $path_pick path_step] reltol [dict get $playback_pick reltol]]
write_dict [file join $folder chosen.txt] [list fixed [dict get $candidates fixed] chosen $chosen_settings]

# ------------------------------------------------------------------
# One corner's dcalc set and path row, side by side
# ------------------------------------------------------------------

set tasks {}
foreach name {fixed chosen} {
    if {$reuse && [file exists [result_path $cost_corner set_$name]]} continue
    lappend tasks [list child set $cost_corner $name]
}
run_children $tasks 2
set fixed [read_dict [result_path $cost_corner set_fixed]]
set best [read_dict [result_path $cost_corner set_chosen]]
set moved [usecap::study::compare [dict get $fixed figures] [dict get $best figures] written]

# ------------------------------------------------------------------
# The shift decks: one corner's whole shift set at every settings
# ------------------------------------------------------------------

set tasks {}
foreach name [list reference {*}[dict keys $candidates]] {
    if {$reuse && [file exists [result_path $cost_corner shift_$name]]} continue
    lappend tasks [list child shift $cost_corner $name]
}
run_children $tasks $jobs

set shift_base [read_dict [result_path $cost_corner shift_reference]]
set shift_lines {}
set shift_totals [dict create]
dict for {name settings} $candidates {
    set result [read_dict [result_path $cost_corner shift_$name]]
    if {[dict get $result shifts] != [dict get $shift_base shifts]} {
        fail "the shift set at $name holds [dict get $result shifts] shifts, the reference [dict get $shift_base shifts]"
    }
    set worst [usecap::study::compare [dict get $shift_base figures] [dict get $result figures] written]
    lappend shift_lines [format "  %-8s %7.1f %5d %7.3f  %s (%.3f, %.3f)" $name [dict get $result cpu] [dict get $result runs] \
                             [dict get $worst ratio] [dict get $worst figure] \
                             [expr {[dict get $worst reference] * 1e12}] [expr {[dict get $worst candidate] * 1e12}]]
    # the shift decks share reltol with the written decks
    if {[dict get $settings reltol] == [dict get $chosen_settings reltol]} {
        dict set shift_totals $name [dict create cpu [dict get $result cpu] worst [dict get $worst ratio]]
    }
}
if {[catch {usecap::study::cheapest $shift_totals} shift_pick]} {
    fail "shift decks: $shift_pick"
}
set shift_chosen [dict get $candidates $shift_pick shift_step]
set shift_fixed [read_dict [result_path $cost_corner shift_fixed]]
set shift_best [read_dict [result_path $cost_corner shift_$shift_pick]]

# results kept from an earlier run name their own commit
set commits {}
foreach corner $corners {
    foreach name [list reference {*}[dict keys $candidates]] {
        set commit [dict get [read_dict [result_path $corner $name]] commit]
        if {$commit ni $commits} {
            lappend commits $commit
        }
    }
}
foreach result [list $fixed $best $shift_base {*}[lmap name [dict keys $candidates] {read_dict [result_path $cost_corner shift_$name]}]] {
    if {[dict get $result commit] ni $commits} {
        lappend commits [dict get $result commit]
    }
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

set report {}
lappend report "Made by `sta -no_init -no_splash -exit bench/written_settings.tcl` at commit [usecap::commit_of],\
    [expr {([clock seconds] - $started) / 60}] minutes with $jobs processes of one worker;\
    the runs were made at commit [join $commits {, }]."
lappend report "" "Every delay and slew of the dcalc rows of [join [lmap case $cases {join $case { }}] { and }]\
    (both drivers, slews [join [lmap slew $slews {format %.4g [expr {$slew * 1e12}]}] { and }] ps, both edges: netlist,\
    capacitor and ring decks) and of the receiver paths at [join [lmap slew $path_slews {format %.4g [expr {$slew * 1e12}]}] { and }] ps\
    into the light load, both edges, is compared with the reference run; worst is the largest\
    abs(candidate - reference) / max(0.1 ps, 0.2% of the reference). CPU-s is the process's own and its\
    OpenSTA and ngspice children's time over those rows, with the pins measured beforehand."
lappend report "" "reference: $reference"
dict for {name settings} $candidates {
    lappend report "$name: $settings"
}
lappend report {*}$lines
lappend report "" "cheapest within the bound at both corners: [dict get $picks playback] for the playback decks,\
    [dict get $picks path] for the path decks, so the chosen settings are $chosen_settings"
lappend report "" [format "%s, the whole dcalc set (%d rows) and path row (%d paths), side by side:" $cost_corner \
                       [dict get $fixed rows] [dict get $fixed paths]]
lappend report [format "  fixed   %7.1f CPU-seconds (dcalc set %.1f, path row %.1f), worst dcalc row %.3f, playback row %.3f" \
                    [dict get $fixed cpu] [dict get $fixed dcalc_cpu] [dict get $fixed path_cpu] \
                    [dict get $fixed worst_delay] [dict get $fixed worst_playback]]
lappend report [format "  %-7s %7.1f CPU-seconds (dcalc set %.1f, path row %.1f), worst dcalc row %.3f, playback row %.3f" \
                    chosen [dict get $best cpu] [dict get $best dcalc_cpu] [dict get $best path_cpu] \
                    [dict get $best worst_delay] [dict get $best worst_playback]]
lappend report [format "  ratio %.3f (dcalc set %.3f, path row %.3f); largest move from the fixed steps %.3f times the bound, %s (%.3f ps, %.3f ps)" \
                    [expr {[dict get $best cpu] / [dict get $fixed cpu]}] \
                    [expr {[dict get $best dcalc_cpu] / [dict get $fixed dcalc_cpu]}] \
                    [expr {[dict get $best path_cpu] / [dict get $fixed path_cpu]}] \
                    [dict get $moved ratio] [dict get $moved figure] \
                    [expr {[dict get $moved reference] * 1e12}] [expr {[dict get $moved candidate] * 1e12}]]
lappend report "" "The shift decks (spice/driver.sp) at $cost_corner: the audit's delay shifts of every pin and case of the\
    dcalc set, into each driver, both edges, with the measured side of a case of the class from the dcalc rows of the\
    whole set at the chosen settings, on one worker. Every delay into the shipped and the measured load and every\
    physical shift is compared with the reference run, by the same bound. The runs end at the last crossing\
    (autostop) at every settings, the reference too. CPU-s is the process's own and its OpenSTA and ngspice\
    children's time over the shifts, OpenSTA's timed shifts included."
lappend report [format "reference: %s, %.0f CPU-seconds, %d shifts, %d ngspice runs" $shift_reference \
                    [dict get $shift_base cpu] [dict get $shift_base shifts] [dict get $shift_base runs]]
lappend report [format "  %-8s %7s %5s %7s  %s" settings "CPU-s" runs worst "figure (reference, candidate ps)"]
lappend report {*}$shift_lines
lappend report "" "cheapest within the bound at the written decks' reltol: $shift_pick, so the shift decks take shift_step\
    [list $shift_chosen] at reltol [dict get $chosen_settings reltol]"
lappend report [format "  fixed %.1f CPU-seconds, chosen %.1f, ratio %.3f" [dict get $shift_fixed cpu] \
                    [dict get $shift_best cpu] [expr {[dict get $shift_best cpu] / [dict get $shift_fixed cpu]}]]
set text [join $report \n]
puts $text
write_dict [file join $folder written_settings.txt] $text
