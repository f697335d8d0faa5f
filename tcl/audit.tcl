# ------------------------------------------------------------------
# audit.tcl    Audit of pins against the shipped Liberty
# ------------------------------------------------------------------

namespace eval usecap {}

# Worst gap between the methods on the capacitance attribute, over a
# set of results. Returns {ratio R result RESULT}; an empty set fails.
proc usecap::worst_gap {results} {
    if {![llength $results]} {
        error "audit: the pin set is empty, so no method gap can be given"
    }
    set worst ""
    foreach result $results {
        set ring [value $result ring capacitance]
        set charge [value $result charge capacitance]
        if {$ring eq "" || $charge eq ""} {
            error "audit: [result_name $result] lacks a ring or charge capacitance"
        }
        set ratio [gap_ratio $ring $charge]
        if {$worst eq "" || $ratio > [dict get $worst ratio]} {
            set worst [dict create ratio $ratio result $result]
        }
    }
    return $worst
}

# Items {cell pin case} of several sets, each once, in the order first
# given.
proc usecap::union_of {args} {
    set union {}
    foreach items $args {
        foreach item $items {
            set item [list {*}$item]
            if {[llength $item] != 3} {
                error "audit: '$item' is not a cell, a pin and a bias case"
            }
            if {$item ni $union} {
                lappend union $item
            }
        }
    }
    return $union
}

# The result of each item, in the items' order. An item with no result
# or with two fails by name.
proc usecap::results_for {results items} {
    set found {}
    foreach item $items {
        lassign $item cell pin case
        set match {}
        foreach result $results {
            if {[dict get $result cell] eq $cell && [dict get $result pin] eq $pin
                && [dict get $result case] eq $case} {
                lappend match $result
            }
        }
        if {[llength $match] != 1} {
            error "audit: [llength $match] results for $cell/$pin $case, not 1"
        }
        lappend found [lindex $match 0]
    }
    return $found
}

proc usecap::result_name {result} {
    return "[dict get $result cell]/[dict get $result pin] [dict get $result case]"
}

# ------------------------------------------------------------------
# Bias cases of the audit
# ------------------------------------------------------------------

# c2p of a three-state cell is audited with the driver off, which is
# the Liberty convention, and with it on, the only state in which a
# core driver's edge reaches the pad.
proc usecap::audit_cases {library cell pin} {
    if {$pin eq "pad"} {
        return [lmap case [pad_cases $library $cell [cell_kind $library $cell] off] {dict get $case name}]
    }
    switch -- [cell_kind $library $cell]/$pin {
        Out/c2p                      { return {switching} }
        TriOut/c2p - InOut/c2p       { return {c2p_en=0 c2p_en=1} }
        TriOut/c2p_en - InOut/c2p_en { return {c2p=0 c2p=1} }
    }
    error "audit: $cell/$pin has no core-side capacitance to audit"
}

# Core-side pins with a capacitance, and the pad where it carries one.
proc usecap::audit_pins {library cell} {
    set pins [core_pins $library $cell]
    if {[dict exists $library cells $cell pins pad]} {
        set pad [dict get $library cells $cell pins pad]
        if {[dict exists $pad capacitance] || [dict exists $pad rise_capacitance]} {
            lappend pins pad
        }
    }
    return $pins
}

# ------------------------------------------------------------------
# Comparison with the shipped values
# ------------------------------------------------------------------

# A finding: shipped differs from the charge value by more than 5% or
# 0.5 fF, whichever is larger.
proc usecap::is_finding {shipped charge} {
    return [expr {abs($shipped - $charge) > max(0.05 * abs($charge), 0.5e-15) ? 1 : 0}]
}

proc usecap::inside {value range} {
    lassign $range low high
    return [expr {$value >= $low && $value <= $high ? 1 : 0}]
}

# One row per attribute of a measured pin and bias case. A corner that
# borrows its headers keeps the audit columns empty and never reads the
# lender's capacitances, because they are not the values of that corner.
proc usecap::compare {corner library result} {
    if {![dict exists $corner audit]} {
        error "audit: corner [dict get $corner name] does not say whether it has an audit column"
    }
    set audit [dict get $corner audit]
    set cell [dict get $result cell]
    set pin [dict get $result pin]
    set data [usecap::liberty::pin $library $cell $pin]
    set rows {}
    foreach attribute {capacitance rise_capacitance fall_capacitance} edge {"" rise fall} {
        if {$audit && ![dict exists $data $attribute]} {
            error "audit: [dict get $library file]: $cell/$pin has no $attribute"
        }
        set ring [value $result ring $attribute]
        set charge [value $result charge $attribute]
        if {$ring eq "" || $charge eq ""} {
            error "audit: [result_name $result] lacks a ring or charge $attribute"
        }
        set row [dict create \
            corner        [dict get $corner name] \
            cell          $cell \
            measured_as   [expr {[dict exists $result measured_as] ? [dict get $result measured_as] : ""}] \
            pin           $pin \
            case          [dict get $result case] \
            attribute     $attribute \
            convention    [expr {[dict exists $result convention] ? "no" : "yes"}] \
            shipped       "" \
            range_min     "" \
            range_max     "" \
            ring          $ring \
            charge        $charge \
            error_ring    "" \
            error_charge  "" \
            inside_ring   "" \
            inside_charge "" \
            finding       "" \
            gap           [expr {$ring - $charge}] \
            step_td       [dict get $result ring matches $attribute step_td] \
            settled       "" \
            miller        "" \
            shift         "" \
            shift_load    ""]
        if {$edge ne ""} {
            dict set row settled [dict get $result charge settled_$edge]
            if {[dict exists $result miller charge $edge]} {
                dict set row miller [dict get $result miller charge $edge]
            }
        }

        # audit column
        if {$audit} {
            set shipped [dict get $data $attribute]
            dict set row shipped $shipped
            dict set row error_ring [expr {($shipped - $ring) / $ring}]
            dict set row error_charge [expr {($shipped - $charge) / $charge}]
            dict set row finding [is_finding $shipped $charge]
            if {$edge ne ""} {
                if {![dict exists $data ${edge}_capacitance_range]} {
                    error "audit: [dict get $library file]: $cell/$pin has no ${edge}_capacitance_range"
                }
                set range [dict get $data ${edge}_capacitance_range]
                dict set row range_min [lindex $range 0]
                dict set row range_max [lindex $range 1]
                dict set row inside_ring [inside $ring $range]
                dict set row inside_charge [inside $charge $range]
            }
        }
        lappend rows $row
    }
    return $rows
}

# ------------------------------------------------------------------
# usecap::audit
# ------------------------------------------------------------------

usecap::define_command usecap::audit \
    {-lib liberty_file|-corner corner -cells cells [-kit kit] [-jobs count] [-shift 0|1] [-rows dcalc_json] [-quiet]}

proc usecap::audit {args} {
    variable build
    variable audits
    # the commit that the run starts from, not the one it ends at
    set commit [commit_of]
    set options [parse_options usecap::audit [list -lib "" -cells "" -corner "" -kit ihp-sg13g2 \
                                    -jobs [usecap::jobs::cores] -shift 1 -rows "" -quiet flag] $args]
    if {[dict get $options -corner] eq "" && [dict get $options -lib] eq ""} {
        error "usecap::audit: give -lib or -corner"
    }
    set cells [dict get $options -cells]
    if {![llength $cells]} {
        error "usecap::audit: -cells lists no cell"
    }
    set corner [corner_of -kit [dict get $options -kit] -corner [dict get $options -corner] \
                    -lib [dict get $options -lib]]
    set library [dict get $corner library]

    # pins and bias cases
    set items {}
    set notes {}
    foreach cell $cells {
        if {![dict exists $library cells $cell]} {
            error "usecap::audit: cell $cell is not in [dict get $library file]"
        }
        foreach pin [core_pins $library $cell] {
            foreach name [audit_cases $library $cell $pin] {
                lappend items [list $cell $pin $name]
            }
        }
        if {"pad" in [audit_pins $library $cell]} {
            foreach name [audit_cases $library $cell pad] {
                lappend items [list $cell pad $name]
            }
        } elseif {[cell_kind $library $cell] eq "Out"} {
            lappend plain $cell
        }
    }
    if {[info exists plain]} {
        lappend notes "The pad of [join $plain {, }] is a plain output with no capacitance attribute, so it has no row"
    }
    foreach note $notes {
        progress $note
    }
    if {![llength $items]} {
        error "usecap::audit: the listed cells have no pin to audit"
    }

    # measurement, one worker a cell
    set outcome [measure_set $corner $items [dict get $options -jobs]]
    if {[llength [dict get $outcome errors]]} {
        error "usecap::audit: [join [dict get $outcome errors] "\n"]"
    }
    set results [dict get $outcome results]

    # comparison and delay shifts
    set rows {}
    foreach result $results {
        lappend rows {*}[compare $corner $library $result]
    }
    lappend notes {*}[case_notes $results]
    set audit [dict get $corner audit]
    set tables ""
    if {[dict get $options -shift] && $audit} {
        set tables [dict get [shift_tables $corner] text]
        set dcalc_rows {}
        if {[dict get $options -rows] ne ""} {
            set dcalc_rows [usecap::findings::load_dcalc [dict get $options -rows]]
            foreach row $dcalc_rows {
                if {[dict get $row corner] ne [dict get $corner name]} {
                    error "usecap::audit: [dict get $options -rows] holds a dcalc row of [dict get $row corner], not of [dict get $corner name]"
                }
            }
        }
        set rows [add_shifts $corner $rows {sg13g2_buf_2 sg13g2_inv_8} $dcalc_rows [dict get $options -jobs]]
        set rows [add_pad_shifts $corner $rows $results notes]
    } elseif {[dict get $options -shift]} {
        lappend notes "No delay shift is given, because a shift starts from the shipped load and [dict get $corner name] has no shipped Liberty"
    }

    set header [dict create \
        corner      [dict get $corner name] \
        lib         [dict get $corner lib] \
        borrowed    [dict get $corner borrowed] \
        command     "usecap::audit $args" \
        commit      $commit \
        date        [clock format [clock seconds] -format %Y-%m-%d -gmt 1] \
        tables      $tables \
        merge_check {} \
        notes       $notes]
    set file [file join $build [dict get $corner name] audit.json]
    usecap::findings::save $file $header $rows
    set audits([dict get $corner name]) [dict create header $header rows $rows results $results]
    if {![dict get $options -quiet]} {
        if {$audit} {
            set findings 0
            foreach row $rows {
                incr findings [dict get $row finding]
            }
            progress "[llength $rows] rows, $findings findings, written to $file"
        } else {
            progress "[llength $rows] rows, no audit column at this corner, written to $file"
        }
    }
    return $rows
}

# The commit of the project, marked +changes where a tracked file other
# than a committed report differs from it. Reports of other corners that
# run side by side are rewritten while a run goes on, and they are not
# an input of any run.
proc usecap::commit_of {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD 2>/dev/null} commit]} {
        return ""
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no -- . :(exclude)reports 2>/dev/null} changes]
        && $changes ne ""} {
        append commit "+changes"
    }
    return $commit
}

# A file as a report names it: within the project by its own path, in
# the kit under $PDK_ROOT, and anywhere else as it stands. A relative
# name is left as given, because the folder it was relative to is not
# known here.
proc usecap::report_path {path} {
    variable root
    if {[file pathtype $path] ne "absolute"} {
        return $path
    }
    set path [file normalize $path]
    set places [list [file normalize $root] ""]
    if {[info exists ::env(PDK_ROOT)]} {
        lappend places [file normalize $::env(PDK_ROOT)] {$PDK_ROOT/}
    }
    foreach {place prefix} $places {
        if {[string first "$place/" $path] == 0} {
            return "$prefix[string range $path [string length $place]+1 end]"
        }
    }
    return $path
}

# ------------------------------------------------------------------
# Delay shifts
# ------------------------------------------------------------------

# Tables that time the shift: {project PATH text TEXT}. The project
# driver Liberty is written at every corner with a shipped Liberty, and
# a missing file fails.
proc usecap::shift_tables {corner} {
    set name [dict get $corner name]
    if {![dict get $corner audit]} {
        error "audit: $name has no shipped Liberty, so there is no shipped load to shift from"
    }
    if {$name ni $usecap::characterise::corners} {
        error "audit: no project driver Liberty is written at $name, so its shifts cannot be timed"
    }
    set project [driver_library $corner]
    return [dict create project $project text "[file tail $project], kit stdcell beside"]
}

# Both reference drivers into each pin and bias case, from the shipped
# loads to the charge method's edge values. The setup and hold columns
# stay empty where the project has no driver Liberty.
# The measured side of a driver's shift into one pin and case: the
# charge value, or for a case of the class of pins that are not one
# capacitor (its dcalc rows gated on the fitted load) the fitted load of
# each edge whose rows of that driver all pass on it. An edge with a
# row that misses takes the load that brings the project driver Liberty
# onto dcalc_check's netlist column at its worst row, found on the line
# through the capacitor and the fitted load of that row.
# rows: the dcalc rows of the corner. charge: {rise F fall F}.
# Returns {load charge|fitted|netlist rise F fall F}.
proc usecap::shift_loads {rows cell pin case driver charge} {
    set own {}
    foreach row $rows {
        if {[lmap key {cell pin case driver} {dict get $row $key}] eq [list $cell $pin $case $driver]} {
            lappend own $row
        }
    }
    if {[llength $rows] && ![llength $own]} {
        error "audit: the dcalc rows hold no row of $driver into $cell/$pin $case"
    }
    if {![llength $own] || [dict get [lindex $own 0] load_model] ne "fitted"} {
        return [dict merge $charge {load charge}]
    }
    set result [dict create load fitted]
    foreach edge {rise fall} {
        set worst ""
        foreach row $own {
            if {[dict get $row edge] ne $edge} continue
            set ratio [expr {max([dict get $row gated_delay_ratio], [dict get $row gated_playback_ratio])}]
            if {$worst eq "" || $ratio > [lindex $worst 0]} {
                set worst [list $ratio $row]
            }
        }
        if {$worst eq ""} {
            error "audit: the dcalc rows hold no $edge row of $driver into $cell/$pin $case"
        }
        lassign $worst ratio row
        if {$ratio <= 1} {
            dict set result $edge [dict get $row fitted_load]
            continue
        }
        set charge_load [dict get $row charge_load]
        set fitted_load [dict get $row fitted_load]
        if {abs($fitted_load - $charge_load) <= 1e-6 * $charge_load} {
            error "audit: the fitted load of $cell/$pin $case equals its charge value, so no line through them reaches the netlist delay of $driver"
        }
        set slope [expr {([dict get $row fitted_delay] - [dict get $row project_delay]) / ($fitted_load - $charge_load)}]
        if {$slope <= 0} {
            error "audit: the delay of $driver into $cell/$pin $case does not rise with the load, so no load reaches its netlist delay"
        }
        dict set result $edge [expr {$fitted_load + ([dict get $row netlist_delay] - [dict get $row fitted_delay]) / $slope}]
        dict set result load netlist
    }
    return $result
}

# rows: the dcalc rows of the corner, which set the measured side of a
# case of the class; empty, every shift starts from the charge value.
# jobs: workers, each with its own ngspice session and run folder. A
# shift does not depend on the worker that runs it.
proc usecap::add_shifts {corner rows {drivers {sg13g2_buf_2 sg13g2_inv_8}} {dcalc_rows {}} {jobs 1}} {
    set measured [dict create]
    foreach row $rows {
        if {[dict get $row pin] eq "pad"} continue
        set key [list [dict get $row cell] [dict get $row pin] [dict get $row case]]
        switch -- [dict get $row attribute] {
            rise_capacitance { dict set measured $key rise [dict get $row charge] }
            fall_capacitance { dict set measured $key fall [dict get $row charge] }
        }
    }

    set library [dict get [shift_tables $corner] project]
    set loads_of [dict create]
    set tasks {}
    set order {}
    dict for {key charge} $measured {
        lassign $key cell pin case
        foreach driver $drivers {
            set loads [shift_loads $dcalc_rows $cell $pin $case $driver $charge]
            dict set loads_of $key $driver [dict get $loads load]
            lappend tasks [list usecap::dcalc::worker_shift $corner $driver $cell $pin \
                               [dict remove $loads load] $library]
            lappend order [list $key $driver]
        }
    }
    set status [catch {usecap::jobs::run $tasks $jobs} outcomes options]
    usecap::dcalc::close_session $corner
    if {$status} {
        return -options $options $outcomes
    }
    set shifts [dict create]
    foreach outcome $outcomes item $order {
        lassign $outcome result value
        if {$result ne "ok"} {
            error $value
        }
        dict set shifts {*}$item $value
    }

    set shifted {}
    foreach row $rows {
        set edge [dict get {capacitance "" rise_capacitance rise fall_capacitance fall} [dict get $row attribute]]
        if {$edge ne "" && [dict get $row pin] ne "pad"} {
            set key [list [dict get $row cell] [dict get $row pin] [dict get $row case]]
            set shift [dict create]
            foreach driver $drivers {
                set result [dict get $shifts $key $driver]
                set timed [dict get $result timed]
                dict set shift $driver [dict create \
                    setup     [expr {$timed eq "" ? "" : [dict get $timed $edge setup_shift]}] \
                    hold      [expr {$timed eq "" ? "" : [dict get $timed $edge hold_shift]}] \
                    kit_setup [dict get $result kit $edge setup_shift] \
                    kit_hold  [dict get $result kit $edge hold_shift] \
                    physical  [dict get $result physical $edge shift]]
            }
            dict set row shift $shift
            dict set row shift_load [dict get $loads_of $key]
        }
        lappend shifted $row
    }
    return $shifted
}

# C1 and C2 of a pad pin at the ring's ramp and at each output pad's,
# and the gap of the ring value to C1 at the ring's ramp.
proc usecap::pad_note {result} {
    set ramp [dict get $result charge ramps]
    set split [dict get $result charge split]
    set text [format "C1 and C2 at the ring's ramps (rise %.0f ps, fall %.0f ps): rise %.1f and %.1f fF, fall %.1f and %.1f fF;\
                      ring value less C1, rise %+.1f fF, fall %+.1f fF" \
                  [expr {[dict get $ramp rise] * 1e12}] [expr {[dict get $ramp fall] * 1e12}] \
                  [expr {[dict get $split rise c1] * 1e15}] [expr {[dict get $split rise c2] * 1e15}] \
                  [expr {[dict get $split fall c1] * 1e15}] [expr {[dict get $split fall c2] * 1e15}] \
                  [expr {([value $result ring rise_capacitance] - [dict get $split rise c1]) * 1e15}] \
                  [expr {([value $result ring fall_capacitance] - [dict get $split fall c1]) * 1e15}]]
    set pad_ramps {}
    dict for {driver figures} [dict get $result drivers] {
        lappend pad_ramps {*}[dict values [dict get $figures ramps]]
    }
    set least [tcl::mathfunc::min {*}$pad_ramps]
    set most [tcl::mathfunc::max {*}$pad_ramps]
    set inside [expr {min([dict get $ramp rise], [dict get $ramp fall]) >= $least
                      && max([dict get $ramp rise], [dict get $ramp fall]) <= $most}]
    append text [format "; the ring's ramps lie %s the output pads' (%.0f ps to %.0f ps)" \
                     [expr {$inside ? "within" : "outside"}] [expr {$least * 1e12}] [expr {$most * 1e12}]]
    dict for {driver figures} [dict get $result drivers] {
        set ramps [dict get $figures ramps]
        append text [format "; at the ramps of %s (rise %.0f ps, fall %.0f ps): rise %.1f and %.1f fF, fall %.1f and %.1f fF" \
                         $driver [expr {[dict get $ramps rise] * 1e12}] [expr {[dict get $ramps fall] * 1e12}] \
                         [expr {[dict get $figures rise c1] * 1e15}] [expr {[dict get $figures rise c2] * 1e15}] \
                         [expr {[dict get $figures fall c1] * 1e15}] [expr {[dict get $figures fall c2] * 1e15}]]
    }
    return $text
}

# The kit's output pads into each pad pin, from the shipped load to C1
# at each pad's ramps: setup from the range maximum, hold from the range
# minimum. A load above a pad's max_capacitance is named in a note.
proc usecap::add_pad_shifts {corner rows results notesVar} {
    upvar 1 $notesVar notes
    set shifts [dict create]
    foreach result $results {
        if {[dict get $result pin] ne "pad"} continue
        set key [list [dict get $result cell] pad [dict get $result case]]
        dict set shifts $key [pad_shifts $corner $result]
        foreach entry [dict get $shifts $key] {
            if {[dict get $entry over_max]} {
                set heaviest [expr {[dict get $entry load] + max([dict get $entry shipped], [dict get $entry measured])}]
                lappend notes [format "%s into %s/pad %s, %s: its first load index and the pin, %.1f fF, lie above its max_capacitance of %.1f fF" \
                                   [dict get $entry driver] [dict get $result cell] [dict get $result case] [dict get $entry edge] \
                                   [expr {$heaviest * 1e15}] [expr {[dict get $entry max_capacitance] * 1e15}]]
            }
        }
    }
    set shifted {}
    foreach row $rows {
        set key [list [dict get $row cell] [dict get $row pin] [dict get $row case]]
        set edge [dict get {capacitance "" rise_capacitance rise fall_capacitance fall} [dict get $row attribute]]
        if {$edge ne "" && [dict exists $shifts $key]} {
            set shift [dict create]
            set loads [dict create]
            foreach entry [dict get $shifts $key] {
                if {[dict get $entry edge] ne $edge} continue
                dict set shift [dict get $entry driver] [dict create setup [dict get $entry shift] \
                    hold [dict get $entry hold_shift] kit_setup "" kit_hold "" physical ""]
                dict set loads [dict get $entry driver] c1
            }
            dict set row shift $shift
            dict set row shift_load $loads
        }
        lappend shifted $row
    }
    return $shifted
}

proc usecap::miller_note {result} {
    set miller [dict get $result miller]
    set text "Miller part"
    foreach method {ring charge} {
        if {[dict exists $miller $method]} {
            append text [format ", %s rise %.3f fF fall %.3f fF" $method \
                             [expr {[dict get $miller $method rise] * 1e15}] [expr {[dict get $miller $method fall] * 1e15}]]
        }
    }
    if {[dict exists $miller pad]} {
        append text "; [pad_text [dict get $miller pad]]"
    }
    return $text
}

# Notes on the pad side of each pin and bias case: why it has no Miller
# part, or its Miller part. Cells whose note reads the same share one
# note that names them all, because merged cells and cells of one kind
# repeat it word for word.
proc usecap::case_notes {results} {
    set cells [dict create]
    foreach result $results {
        set texts {}
        if {[dict exists $result still] && [dict get $result still] ne ""} {
            lappend texts [dict get $result still]
        }
        if {[dict exists $result miller]} {
            lappend texts [miller_note $result]
        }
        if {[dict get $result pin] eq "pad"} {
            lappend texts [pad_note $result]
        }
        foreach text $texts {
            dict lappend cells [list [dict get $result pin] [dict get $result case] $text] [dict get $result cell]
        }
    }
    set notes {}
    dict for {key names} $cells {
        lassign $key pin case text
        set names [lsort -unique -dictionary $names]
        if {[llength $names] > 1} {
            set names "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
        }
        lappend notes "$pin $case of $names: $text"
    }
    return $notes
}
