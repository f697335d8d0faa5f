# ------------------------------------------------------------------
# measure.tcl    Pin measurement by the ring and charge methods
# ------------------------------------------------------------------

namespace eval usecap {
    variable build [file join [pwd] build usecap]

    # solver settings of the ring, ladder and charge decks, chosen by
    # bench/settings.tcl; a step is a share of t_d or of the shorter
    # charge ramp, or a time in seconds
    variable settings {
        ring_step          {0.33 t_d}
        ring_reltol        1e-3
        startup            1
        averaged           1
        charge_step        {0.0125 ramp}
        charge_window_step {0.0625 ramp}
        charge_reltol      1e-3
        charge_lead        20
    }

    # release 1, for the benchmark
    variable release_1 {
        ring_step          {10e-12 s}
        ring_reltol        1e-3
        startup            3
        averaged           5
        charge_step        {1e-12 s}
        charge_window_step {1e-12 s}
        charge_reltol      1e-3
        charge_lead        20
    }

    variable calibrated
    variable estimates
    variable session
    variable results
}

# ------------------------------------------------------------------
# Cells, pins and bias cases
# ------------------------------------------------------------------

proc usecap::cell_kind {library cell} {
    if {![dict exists $library cells $cell]} {
        error "measure: cell $cell is not in [dict get $library file]"
    }
    set pins [dict get $library cells $cell pins]
    if {![dict exists $pins pad]} {
        return other
    }
    set direction [dict get $pins pad direction]
    if {[dict get $pins pad three_state] ne ""} {
        return [expr {[dict exists $pins p2c] ? "InOut" : "TriOut"}]
    }
    switch -- $direction {
        output { return Out }
        input  { return In }
        inout  { return [expr {[dict exists $pins p2c] ? "InOut" : "TriOut"}] }
    }
    return other
}

# Core-side pins with a capacitance attribute.
proc usecap::core_pins {library cell} {
    set found {}
    dict for {pin data} [dict get $library cells $cell pins] {
        if {$pin eq "pad"} continue
        if {[dict get $data direction] ni {input inout}} continue
        if {[dict exists $data capacitance] || [dict exists $data rise_capacitance]} {
            lappend found $pin
        }
    }
    return [lsort $found]
}

# Bias cases of a pin: name, held inputs and the pad's load.
proc usecap::bias_cases {library cell pin driver} {
    set kind [cell_kind $library $cell]
    usecap::liberty::pin $library $cell $pin
    if {$pin eq "pad"} {
        return [pad_cases $library $cell $kind $driver]
    }
    if {"$kind/$pin" ni {Out/c2p TriOut/c2p InOut/c2p TriOut/c2p_en InOut/c2p_en}} {
        error "measure: $cell/$pin ($kind cell) has no core-side capacitance to measure"
    }
    set load [usecap::liberty::first_load $library $cell pad]
    set pad [dict create mode load value $load]
    switch -- $kind/$pin {
        Out/c2p {
            if {$driver eq "off"} {
                error "measure: $cell has no driver enable, so -driver_off does not apply to c2p"
            }
            return [list [dict create name switching held {} pad $pad moves 1]]
        }
        TriOut/c2p - InOut/c2p {
            set floating [dict merge $pad {initial 0}]
            switch -- $driver {
                off { return [list [dict create name c2p_en=0 held {c2p_en 0} pad $floating]] }
                on  { return [list [dict create name c2p_en=1 held {c2p_en 1} pad $pad convention no]] }
                default {
                    error "measure: $cell/c2p is three-state, so give -driver_off (the Liberty convention) or -driver_on"
                }
            }
        }
        TriOut/c2p_en - InOut/c2p_en {
            # the pad floats at c2p's level between enables
            set iovdd [dict get $library header voltage_map iovdd]
            return [list \
                [dict create name c2p=0 held {c2p 0} pad [dict merge $pad {initial 0}]] \
                [dict create name c2p=1 held {c2p 1} pad [dict merge $pad [list initial $iovdd]]]]
        }
        default {
            error "measure: $cell/$pin ($kind cell) has no core-side capacitance to measure"
        }
    }
}

proc usecap::pad_text {pad} {
    set ps {}
    foreach key {rise_delay fall_delay rise_end fall_end rise_window fall_window} {
        lappend ps [expr {[dict get $pad $key] * 1e12}]
    }
    return [format "pad delay rise %.1f ps, fall %.1f ps; pad settled %.1f ps and %.1f ps after the edges, within windows of %.1f ps and %.1f ps" {*}$ps]
}

# Why a bias case has no Miller part.
proc usecap::still_pad {case} {
    switch -glob -- $case {
        c2p_en=0 { return "the pad does not move: with c2p_en low, NOR(c2p, 1) and NAND(c2p, 0) hold the driver gates" }
        c2p=*    { return "the pad does not move: it is driven to c2p's level at the first enable and floats there between enables" }
        c2p_en=1 { return "the pad moves with c2p, and this case has no held run" }
    }
    return ""
}

# ------------------------------------------------------------------
# Miller part
# ------------------------------------------------------------------

# Held runs of a pin whose pad moves with it: the pad is tied to a
# source at the level it has before each edge, so the rise comes from a
# run with the pad low and the fall from one with it at iovdd. The
# Miller part is the switching value less the held one, per edge; the
# charge method's is taken from the settled charge, whose window must
# cover the pad's own transition.
proc usecap::measure_miller {sessionVar corner folder device name switching edge methods} {
    set levels [dict create rise 0.0 fall [dict get $corner iovdd]]
    set held [dict create]
    foreach side {rise fall} {
        set bias [dict get $device bias]
        dict set bias name held_$side
        dict set bias pad [dict create mode held value [dict get $levels $side]]
        dict unset bias moves
        set held_device $device
        dict set held_device bias $bias
        dict unset held_device pad_moves
        dict set held $side [measure_device $sessionVar $corner $folder $held_device \
                                 "[lindex $name 0] held_$side" $edge $methods]
    }
    return [miller_of $switching $held]
}

# switching: the switching result; held: {rise RESULT fall RESULT}
proc usecap::miller_of {switching held} {
    set miller [dict create held $held]
    if {[dict exists $switching ring]} {
        foreach side {rise fall} {
            set attribute ${side}_capacitance
            dict set miller ring $side [expr {[value $switching ring $attribute]
                                              - [value [dict get $held $side] ring $attribute]}]
        }
    }
    if {[dict exists $switching charge]} {
        foreach side {rise fall} {
            dict set miller charge $side [expr {[dict get $switching charge settled_$side]
                                                - [dict get $held $side charge settled_$side]}]
        }
        if {[dict exists $switching charge pad]} {
            set pad [dict get $switching charge pad]
            dict set miller pad $pad
            foreach side {rise fall} {
                if {[dict get $pad ${side}_end] > [dict get $pad ${side}_window]} {
                    error [format "measure: the settled window of the %s edge ends %.1f ps after the edge,\
                                   before the pad's transition at %.1f ps" $side \
                               [expr {[dict get $pad ${side}_window] * 1e12}] [expr {[dict get $pad ${side}_end] * 1e12}]]
                }
            }
        }
    }
    return $miller
}

# ------------------------------------------------------------------
# Corner calibration
# ------------------------------------------------------------------

# Settings with each key present and each value of its kind.
proc usecap::check_settings {settings} {
    set kinds {
        ring_step     {step t_d}
        ring_reltol   positive
        startup       count
        averaged      count
        charge_step   {step ramp}
        charge_window_step {step ramp}
        charge_reltol positive
        charge_lead   positive
    }
    if {[catch {dict size $settings}]} {
        error "measure: settings '$settings' are not a dict"
    }
    dict for {key kind} $kinds {
        if {![dict exists $settings $key]} {
            error "measure: settings have no $key"
        }
        set value [dict get $settings $key]
        switch -- [lindex $kind 0] {
            step {
                lassign $value number unit
                if {[llength $value] != 2 || !([string is double -strict $number] && $number > 0)
                    || $unit ni [list s [lindex $kind 1]]} {
                    error "measure: $key '$value' is not a positive share of [lindex $kind 1] or a time in s"
                }
            }
            positive {
                if {!([string is double -strict $value] && $value > 0)} {
                    error "measure: $key '$value' is not a positive number"
                }
            }
            count {
                if {!([string is integer -strict $value] && $value >= 1)} {
                    error "measure: $key '$value' is not a count of at least 1"
                }
            }
        }
    }
    foreach key [dict keys $settings] {
        if {![dict exists $kinds $key]} {
            error "measure: settings have an unknown key $key"
        }
    }
    return $settings
}

# A step in seconds: a time as given, or a share of the base (t_d or
# the shorter ramp).
proc usecap::step_of {spec base} {
    lassign $spec value unit
    if {$unit eq "s"} {
        return $value
    }
    return [expr {$value * $base}]
}

# Stop-time guard of every ring run of a corner, and the base of the
# first rung's step, from the stdcell Liberty's sg13g2_inv_1 delay at
# its first table point. It decides no figure.
proc usecap::period_estimate {corner} {
    variable estimates
    set path [dict get $corner stdcell_lib]
    if {[info exists estimates($path)]} {
        return $estimates($path)
    }
    set library [usecap::liberty::read $path -cells sg13g2_inv_1]
    set scale [dict get $library header time_scale]
    set sum 0.0
    foreach table {cell_rise cell_fall} {
        set found ""
        foreach timing [dict get $library cells sg13g2_inv_1 pins Y timing] {
            if {[dict exists $timing tables $table values]} {
                set found [lindex [dict get $timing tables $table values] 0 0]
                break
            }
        }
        if {$found eq ""} {
            error "measure: $path has no $table for sg13g2_inv_1"
        }
        set sum [expr {$sum + $found * $scale}]
    }
    set estimates($path) [expr {2 * $usecap::deck::stages * $sum / 2.0}]
    return $estimates($path)
}

proc usecap::calibration_key {corner} {
    return [list [dict get $corner name] [usecap::deck::hv $corner] [dict get $corner settings] $usecap::deck::header]
}

proc usecap::corner_of {args} {
    variable calibrated
    variable settings
    set corner [usecap::corner::resolve {*}$args]
    dict set corner settings [check_settings $settings]
    set key [calibration_key $corner]
    if {[info exists calibrated($key)] && [dict get $calibrated($key) state] eq "done"} {
        return [dict get $calibrated($key) corner]
    }
    set guard [period_estimate $corner]
    dict set corner guard $guard
    dict set corner ring_step [step_of [dict get $corner settings ring_step] \
                                   [expr {$guard / (2.0 * $usecap::deck::stages)}]]
    return $corner
}

# Rung 0 gives t_d and the slews at n5; the sg13g2_inv_1 input then
# sets the rung step dC. Done once a corner and settings, other workers
# wait. A step given as a share of t_d is first taken from the estimate
# and then from the t_d of that first run, and rung 0 is run again at it.
proc usecap::calibrate {sessionVar corner folder} {
    upvar 1 $sessionVar session
    variable calibrated
    set name [dict get $corner name]
    set key [calibration_key $corner]
    while {[info exists calibrated($key)] && [dict get $calibrated($key) state] eq "running"} {
        if {[info coroutine] eq ""} {
            error "measure: corner $name is being calibrated elsewhere"
        }
        dict lappend calibrated($key) waiting [info coroutine]
        yield
    }
    if {[info exists calibrated($key)]} {
        if {[dict get $calibrated($key) state] eq "failed"} {
            error [dict get $calibrated($key) error]
        }
        return [dict get $calibrated($key) corner]
    }
    set calibrated($key) [dict create state running waiting {}]

    set status [catch {
        set stages [usecap::deck::stage_count $corner]
        dict set corner dC 0.0
        set first [usecap::ring::rung session $corner 0 0]
        # Every later hv run is guarded by rung 0's own period. A ladder
        # with 4 pF at n5, the top of the doubled span, ran at 2.2 times
        # it at typ 1.2 V, within the bound factor, and a ring that a pin
        # stops then runs to 18 periods rather than to the first guard's.
        if {[usecap::deck::hv $corner]} {
            dict set corner guard [dict get $first period]
        }
        dict set corner ring_step [step_of [dict get $corner settings ring_step] \
                                       [expr {[dict get $first period] / (2.0 * $stages)}]]
        set rung0 [usecap::ring::rung session $corner 0 0]
        set period [dict get $rung0 period]
        dict set corner period0 $period
        dict set corner t_d [expr {$period / (2.0 * $stages)}]
        dict set corner rung0 $rung0

        # the rung step from the second stage of the loaded pair
        set slews [dict create rise [dict get $rung0 slew_rise] fall [dict get $rung0 slew_fall]]
        if {[usecap::deck::hv $corner]} {
            set input "hv ring stage input"
            set inverter [usecap::charge::run session $corner $folder {kind hv_inverter} $input $slews 1]
            set span [dict get $corner pad_ring span]
        } else {
            set input sg13g2_inv_1/A
            set inverter [usecap::charge::run session $corner $folder {kind inverter} $input $slews 1]
            set span ""
        }
        set dC [expr {[dict get $inverter capacitance] / 8.0}]
        if {!($dC > 0)} {
            error "measure: $input capacitance is not positive at $name"
        }
        dict set corner inverter $inverter
        dict set corner dC $dC
        dict set corner top [usecap::ring::top_rung $dC $span]
        set corner
    } result options]

    set waiting [dict get $calibrated($key) waiting]
    if {$status} {
        set calibrated($key) [dict create state failed error $result]
    } else {
        set calibrated($key) [dict create state done corner $result]
    }
    foreach coroutine $waiting {
        after idle [list $coroutine]
    }
    if {$status} {
        return -options $options $result
    }
    return $result
}

# ------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------

proc usecap::run_folder {corner cell} {
    variable build
    if {[usecap::deck::hv $corner]} {
        return [file join $build [dict get $corner name] $cell pad]
    }
    return [file join $build [dict get $corner name] $cell]
}

# One ngspice session a cell, holding the ladder deck and every pin
# deck of that cell.
proc usecap::open_session {corner cell} {
    variable session
    set folder [run_folder $corner $cell]
    usecap::deck::prepare $folder $corner
    set key "[dict get $corner name]/$cell[expr {[usecap::deck::hv $corner] ? "/pad" : ""}]"
    set session($key) [usecap::ngspice::start $folder \
                               [dict create kit [dict get $corner kit] cell $cell corner [dict get $corner name]]]
    dict set session($key) runs 0
    dict set session($key) ladder_runs 0
    set name ::usecap::session($key)
    usecap::ngspice::load $name ladder [usecap::deck::ladder $folder $corner]
    return $name
}

proc usecap::close_session {sessionVar} {
    usecap::ngspice::stop $sessionVar
}

# ------------------------------------------------------------------
# One pin in one bias case
# ------------------------------------------------------------------

proc usecap::rung_figure {sessionVar corner attempt figure rung} {
    set values [usecap::ring::rung $sessionVar $corner $rung $attempt]
    return [dict get $values $figure]
}

proc usecap::attribute_figures {edge} {
    switch -- $edge {
        rise { return {rise_capacitance rise} }
        fall { return {fall_capacitance fall} }
        both { return {capacitance period rise_capacitance rise fall_capacitance fall} }
    }
    error "measure: -edge must be rise, fall or both, not $edge"
}

proc usecap::check_settle {corner name pin} {
    set settle [dict get $pin settle]
    if {[dict get $settle ratio] > $usecap::ring::settle_ratio} {
        error [format "measure: %s has not settled before the next edge of n5: %.3g A left on the %s edge (%.1f%% of its peak) at %s" \
                   $name [dict get $settle current] [dict get $settle edge] \
                   [expr {100 * [dict get $settle ratio]}] [dict get $corner name]]
    }
}

# device: the dict for usecap::deck::device. Returns the pin result.
proc usecap::measure_device {sessionVar corner folder device name edge methods} {
    set started [clock milliseconds]
    set runs_before [dict get [set $sessionVar] runs]
    set context [dict get [set $sessionVar] context]
    dict set context pin $name
    dict set $sessionVar context $context

    set corner [calibrate $sessionVar $corner $folder]
    set ring_deck [usecap::deck::ring $folder $corner $device $name]
    usecap::ngspice::load $sessionVar ring:$name $ring_deck

    # pin run, through the retry sequence
    usecap::ngspice::select $sessionVar ring:$name
    set outcome [usecap::ring::run $sessionVar $corner 1]
    set pin [dict get $outcome values]
    set settings [dict get $outcome settings]
    check_settle $corner $name $pin

    set result [dict create name $name corner [dict get $corner name] \
                    dC [dict get $corner dC] t_d [dict get $corner t_d] top [dict get $corner top]]
    if {"ring" in $methods} {
        dict set result ring [ring_match $sessionVar $corner $name $pin $settings $edge]
        set pin [dict get $result ring figures]
    }

    if {"charge" in $methods} {
        set slews [dict create rise [dict get $pin slew_rise] fall [dict get $pin slew_fall]]
        dict set result charge [usecap::charge::run $sessionVar $corner $folder $device $name $slews]
    }

    dict set result runs [expr {[dict get [set $sessionVar] runs] - $runs_before}]
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $result
}

# A pin run is matched only against rungs run with its own maximum step
# and integration method, because the solver's timing error over 41
# stages is of the order of a rung. A rung that fails at the pin's
# settings moves the pin and its rungs on to the next settings together.
proc usecap::ring_match {sessionVar corner name pin settings edge} {
    set attempts [usecap::ngspice::attempts]
    while 1 {
        set attempt [dict get $settings attempt]
        set status [catch {match_figures $sessionVar $corner $attempt $pin $edge} matches]
        if {!$status} break
        if {![string match "ngspice:*" $matches] || $attempt + 1 >= $attempts} {
            error $matches
        }
        usecap::ngspice::select $sessionVar ring:$name
        set outcome [usecap::ring::run $sessionVar $corner 1 [expr {$attempt + 1}]]
        set pin [dict get $outcome values]
        set settings [dict get $outcome settings]
        check_settle $corner $name $pin
    }
    return [dict create figures $pin settings $settings matches $matches]
}

# The figures of a pin share the rungs that its earlier matches looked
# at, and no others. Rungs of another pin are read from the store all
# the same, but they never steer the search, so that a pin's bracket
# does not depend on the order in which the workers met the pins: on
# the hv ladder neighbouring rungs' periods can lie out of order.
proc usecap::match_figures {sessionVar corner attempt pin edge} {
    set matches [dict create]
    set t_d [dict get $corner t_d]
    set known {}
    foreach {attribute figure} [attribute_figures $edge] {
        set value [dict get $pin $figure]
        set context [dict get [set $sessionVar] context]
        set what "$figure of [dict get $context [expr {[dict exists $context pin] ? "pin" : "cell"}]]"
        set bracket [usecap::ring::match $value \
                         [list usecap::rung_figure $sessionVar $corner $attempt $figure] \
                         [dict get $corner top] [dict get $corner dC] $what $known]
        lappend known {*}[dict get $bracket rungs]
        dict unset bracket rungs
        set step [expr {[dict get $bracket high] - [dict get $bracket low]}]
        if {$figure eq "period"} {
            # pair-delay share of a period step, as d_t = (1/f2 - 1/f1)/2
            set step [expr {$step / 2.0}]
            dict set bracket d_t [expr {($value - [dict get $bracket low]) / 2.0}]
        }
        dict set bracket step_td [expr {$step / $t_d}]
        dict set bracket figure $figure
        dict set bracket value $value
        dict set matches $attribute $bracket
    }
    return $matches
}

# ------------------------------------------------------------------
# Values of a result
# ------------------------------------------------------------------

proc usecap::value {result method attribute} {
    switch -- $method {
        ring {
            if {![dict exists $result ring matches $attribute]} { return "" }
            return [dict get $result ring matches $attribute capacitance]
        }
        charge {
            set key [dict get {capacitance capacitance rise_capacitance rise fall_capacitance fall} $attribute]
            if {![dict exists $result charge $key]} { return "" }
            return [dict get $result charge $key]
        }
    }
    error "measure: unknown method $method"
}

# abs(ring - charge) / max(0.05 * charge, 0.5 fF)
proc usecap::gap_ratio {ring charge} {
    return [expr {abs($ring - $charge) / max(0.05 * abs($charge), 0.5e-15)}]
}

# ------------------------------------------------------------------
# usecap::measure
# ------------------------------------------------------------------

# The commands keep OpenSTA's conventions: their arguments are listed
# for help, and sta's own parser reads them. define_cmd_args exports
# the name from sta's namespace, which Tcl refuses for a qualified name
# once the arguments are kept, so that refusal alone is let pass.
proc usecap::define_command {command arguments} {
    if {[catch {sta::define_cmd_args $command $arguments} message]
        && ![string match "invalid export pattern*" $message]} {
        error $message
    }
}

# spec: each option with its default, or "flag". Returns the options
# with flags as 0 or 1.
proc usecap::parse_options {command spec arguments} {
    set keys {}
    set flags {}
    dict for {key value} $spec {
        if {$value eq "flag"} {
            lappend flags $key
        } else {
            lappend keys $key
        }
    }
    sta::parse_key_args $command arguments given_keys $keys given_flags $flags
    sta::check_argc_eq0 $command $arguments
    set options $spec
    foreach key $keys {
        if {[info exists given_keys($key)]} {
            dict set options $key $given_keys($key)
        }
    }
    foreach key $flags {
        dict set options $key [info exists given_flags($key)]
    }
    return $options
}

usecap::define_command usecap::measure \
    {-cell cell -pin pin [-edge rise|fall|both] [-method ring|charge|both] [-corner corner|mos_tt] [-lib liberty_file] [-kit kit] [-driver_off|-driver_on] [-quiet]}

proc usecap::measure {args} {
    variable results
    set options [parse_options usecap::measure {-cell "" -pin "" -edge both -method both -corner "" -lib ""
                                -kit ihp-sg13g2 -driver_off flag -driver_on flag -quiet flag} $args]
    foreach key {-cell -pin} {
        if {[dict get $options $key] eq ""} {
            error "usecap::measure: $key is required"
        }
    }
    if {[dict get $options -driver_off] && [dict get $options -driver_on]} {
        error "usecap::measure: -driver_off and -driver_on exclude each other"
    }
    set driver [expr {[dict get $options -driver_off] ? "off" : ([dict get $options -driver_on] ? "on" : "")}]
    set method [dict get $options -method]
    switch -- $method {
        ring   { set methods ring }
        charge { set methods charge }
        both   { set methods {ring charge} }
        default { error "usecap::measure: -method must be ring, charge or both, not $method" }
    }
    attribute_figures [dict get $options -edge]

    if {[dict get $options -corner] eq "" && [dict get $options -lib] eq ""} {
        dict set options -corner mos_tt
    }
    set corner [corner_of -kit [dict get $options -kit] -corner [dict get $options -corner] \
                    -lib [dict get $options -lib]]
    set cell [dict get $options -cell]
    set pin [dict get $options -pin]
    set library [dict get $corner library]
    set cases [bias_cases $library $cell $pin $driver]
    if {$pin eq "pad"} {
        set corner [pad_corner $corner]
    }

    set sessionVar [open_session $corner $cell]
    set folder [run_folder $corner $cell]
    set measured {}
    set status [catch {
        foreach case $cases {
            set result [measure_case $sessionVar $corner $folder $cell $pin $case \
                            [dict get $options -edge] $methods]
            set results([dict get $corner name]/$cell/$pin/[dict get $case name]) $result
            lappend measured $result
        }
    } message options_error]
    close_session $sessionVar
    if {$status} {
        return -options $options_error $message
    }
    if {![dict get $options -quiet]} {
        puts [table $measured]
    }
    return $measured
}

# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

proc usecap::fF {value} {
    if {$value eq ""} { return "-" }
    return [format %.3f [expr {$value * 1e15}]]
}

proc usecap::table {measured} {
    set lines {}
    foreach result $measured {
        lappend lines "[dict get $result cell]/[dict get $result pin], case [dict get $result case], corner [dict get $result corner]"
        if {[dict exists $result convention]} {
            lappend lines "  driver on: not the Liberty convention for this pin"
        }
        lappend lines [format "  %-17s %10s %10s %9s %9s %9s" attribute "ring fF" "charge fF" "gap fF" "gap/lim" "step t_d"]
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            set ring [value $result ring $attribute]
            set charge [value $result charge $attribute]
            if {$ring eq "" && $charge eq ""} continue
            set gap "-"
            set ratio "-"
            if {$ring ne "" && $charge ne ""} {
                set gap [fF [expr {$ring - $charge}]]
                set ratio [format %.3f [gap_ratio $ring $charge]]
            }
            set step "-"
            if {[dict exists $result ring matches $attribute step_td]} {
                set step [format %.4f [dict get $result ring matches $attribute step_td]]
            }
            lappend lines [format "  %-17s %10s %10s %9s %9s %9s" $attribute [fF $ring] [fF $charge] $gap $ratio $step]
        }
        if {[dict exists $result charge]} {
            lappend lines [format "  settled charge: rise %s fF, fall %s fF" \
                               [fF [dict get $result charge settled_rise]] [fF [dict get $result charge settled_fall]]]
        }
        if {[dict exists $result miller]} {
            set miller [dict get $result miller]
            foreach method {ring charge} {
                if {[dict exists $miller $method]} {
                    lappend lines [format "  Miller part, %s: rise %s fF, fall %s fF" $method \
                                       [fF [dict get $miller $method rise]] [fF [dict get $miller $method fall]]]
                }
            }
            if {[dict exists $miller pad]} {
                lappend lines "  [pad_text [dict get $miller pad]]"
            }
        } elseif {[dict exists $result still] && [dict get $result still] ne ""} {
            lappend lines "  no Miller part: [dict get $result still]"
        }
        lappend lines [format "  dC %s fF, t_d %.2f ps, top rung %d, ngspice runs %d, %.1f s" \
                           [fF [dict get $result dC]] [expr {[dict get $result t_d] * 1e12}] \
                           [dict get $result top] [dict get $result runs] [dict get $result seconds]]
    }
    return [join $lines \n]
}

proc usecap::case_device {cell pin case} {
    set device [dict create kind pad cell $cell pin $pin bias $case]
    if {[dict exists $case moves]} {
        dict set device pad_moves 1
    }
    return $device
}

# One pin in one bias case, with the held runs where the pad moves. A
# result by both methods on both edges is kept in the run folder for a
# later dcalc_check.
proc usecap::measure_case {sessionVar corner folder cell pin case edge methods {miller 1}} {
    set device [case_device $cell $pin $case]
    set name "$cell/$pin [dict get $case name]"
    set result [measure_device $sessionVar $corner $folder $device $name $edge $methods]
    dict set result cell $cell
    dict set result pin $pin
    dict set result case [dict get $case name]
    if {[dict exists $case convention]} {
        dict set result convention [dict get $case convention]
    }
    if {[dict exists $case moves] && $edge eq "both" && $miller} {
        dict set result miller [measure_miller $sessionVar $corner $folder $device $name $result $edge $methods]
    } elseif {$pin eq "pad"} {
        dict set result still [pad_still]
    } else {
        dict set result still [still_pad [dict get $case name]]
    }
    if {$pin eq "pad" && $edge eq "both" && "charge" in $methods} {
        dict set result drivers [pad_drivers $sessionVar $corner $folder $device $name]
    }
    if {$edge eq "both" && "ring" in $methods && "charge" in $methods} {
        lassign [measurement_place $corner $cell $pin $case] path key
        usecap::store::put $path $key $result
    }
    return $result
}

# ------------------------------------------------------------------
# Kept measurements
# ------------------------------------------------------------------

# File and key of a kept measurement: the pin's ring deck and the
# ladder deck as written, the charge template, the corner's settings
# and thresholds. The decks are written here, which costs no run.
proc usecap::measurement_place {corner cell pin case} {
    set folder [run_folder $corner $cell]
    usecap::deck::prepare $folder $corner
    set name "$cell/$pin [dict get $case name]"
    set ring [usecap::deck::ring $folder $corner [case_device $cell $pin $case] $name]
    set ladder [usecap::deck::ladder $folder $corner]
    set template [usecap::deck::read_text [file join $usecap::deck::templates [usecap::deck::template $corner charge]]]
    set extra [list ladder [usecap::store::deck_text $ladder] charge $template \
                   settings [dict get $corner settings] vdd [usecap::deck::swing $corner] \
                   thresholds [usecap::deck::thresholds $corner]]
    if {[usecap::deck::hv $corner]} {
        lappend extra output_pads [output_pads [dict get $corner library]]
    }
    set key [usecap::store::key $ring {} $extra]
    set path [file join $usecap::build [dict get $corner name] measured \
                  [usecap::deck::file_name "${cell}_${pin}_[dict get $case name]"].txt]
    return [list $path $key]
}

# The kept measurement of a pin and bias case, or "" when there is none
# or its key differs.
proc usecap::kept_measurement {corner cell pin name} {
    set case [bias_case [dict get $corner library] $cell $pin $name]
    lassign [measurement_place $corner $cell $pin $case] path key
    return [usecap::store::get $path $key]
}

# ------------------------------------------------------------------
# Sets of pins, one worker a cell
# ------------------------------------------------------------------

proc usecap::bias_case {library cell pin name} {
    set drivers {c2p_en=0 off c2p_en=1 on}
    set driver [expr {[dict exists $drivers $name] ? [dict get $drivers $name] : ""}]
    foreach case [bias_cases $library $cell $pin $driver] {
        if {[dict get $case name] eq $name} {
            return $case
        }
    }
    error "measure: $cell/$pin has no bias case $name"
}

proc usecap::progress {text} {
    puts "usecap: $text"
    flush stdout
}

# items: {pin case} pairs of one cell, measured in one session
proc usecap::measure_cell {corner cell items edge methods {miller 1}} {
    variable results
    set library [dict get $corner library]
    set sessionVar [open_session $corner $cell]
    set folder [run_folder $corner $cell]
    set measured {}
    set status [catch {
        foreach item $items {
            lassign $item pin name
            set case [bias_case $library $cell $pin $name]
            set result [measure_case $sessionVar $corner $folder $cell $pin $case $edge $methods $miller]
            set results([dict get $corner name]/$cell/$pin/$name) $result
            progress [format "%s %s/%s %s: ring %s fF, charge %s fF, %d runs, %.1f s" \
                          [dict get $corner name] $cell $pin $name \
                          [fF [value $result ring capacitance]] [fF [value $result charge capacitance]] \
                          [dict get $result runs] [dict get $result seconds]]
            lappend measured $result
        }
    } message options]
    close_session $sessionVar
    if {$status} {
        return -options $options $message
    }
    return $measured
}

# A member's result is its representative's, under its own cell name.
proc usecap::merged_result {result cell} {
    if {$cell ne [dict get $result cell]} {
        dict set result measured_as [dict get $result cell]
        dict set result cell $cell
    }
    return $result
}

# Items {cell pin case} as {CORE PADS}, the pad pins apart.
proc usecap::split_pads {items} {
    set core {}
    set pads {}
    foreach item $items {
        if {[lindex $item 1] eq "pad"} {
            lappend pads $item
        } else {
            lappend core $item
        }
    }
    return [list $core $pads]
}

# items: {cell pin case} triples. Cells whose core-side subcircuits of
# the pin are identical (usecap::netlist) are measured once a case, as
# the first of them in the list, unless merge is 0. A case on the list
# of cases measured apart at this corner is measured on its own, and its
# result carries the list entry as apart. Returns {results RESULTS
# errors ERRORS groups GROUPS}, the results in the order of the items.
proc usecap::measure_set {corner items jobs {edge both} {methods {ring charge}} {miller 1} {merge 1}} {
    # items written with aligned spaces are matched as lists
    set items [lmap item $items {list {*}$item}]
    set listed [dict create]

    # pad sides all differ, so a pad pin is never merged
    lassign [split_pads $items] core alone
    set merged {}
    if {$merge} {
        foreach entry [usecap::netlist::apart $corner] {
            dict set listed [lrange $entry 1 3] $entry
        }
        if {[llength $core]} {
            set merged [usecap::netlist::groups [usecap::deck::io_netlist $corner] $core [dict keys $listed]]
        }
    } else {
        lappend alone {*}$core
    }
    set groups [lmap item $alone {dict create representative $item members [list $item] reason "" apart 0}]
    lappend groups {*}$merged

    # one task a cell on the core ring, and one a pad pin on the hv ring
    set cells [dict create]
    foreach group $groups {
        set representative [dict get $group representative]
        lassign $representative cell pin name
        dict lappend cells [list $cell [expr {$pin eq "pad"}]] [list $pin $name]
        if {[dict get $group apart]} {
            progress "[dict get $corner name] $cell/$pin $name: measured apart, as listed for this corner"
        }
        foreach member [dict get $group members] {
            if {$member ne $representative} {
                progress "[dict get $corner name] [join [lrange $member 0 1] /] [lindex $member 2]: measured as $cell, whose core-side netlist is identical"
            }
        }
    }
    set tasks {}
    dict for {task pins} $cells {
        lassign $task cell hv
        set task_corner [expr {$hv ? [pad_corner $corner] : $corner}]
        lappend tasks [list usecap::measure_cell $task_corner $cell $pins $edge $methods $miller]
    }
    set measured [dict create]
    set errors {}
    foreach outcome [usecap::jobs::run $tasks $jobs] cell [lmap task [dict keys $cells] {lindex $task 0}] {
        lassign $outcome status value
        if {$status eq "ok"} {
            foreach result $value {
                dict set measured [list [dict get $result cell] [dict get $result pin] [dict get $result case]] $result
            }
        } else {
            lappend errors "$cell: $value"
        }
    }

    set results {}
    foreach group $groups {
        set representative [dict get $group representative]
        if {![dict exists $measured $representative]} continue
        set result [dict get $measured $representative]
        if {[dict get $group apart]} {
            dict set result apart [dict get $listed $representative]
        }
        foreach member [dict get $group members] {
            lappend results [list [lsearch -exact $items $member] [merged_result $result [lindex $member 0]]]
        }
    }
    set results [lmap pair [lsort -integer -index 0 $results] {lindex $pair 1}]
    return [dict create results $results errors $errors groups $groups]
}

# ------------------------------------------------------------------
# Merged cells measured in full
# ------------------------------------------------------------------

# Every figure name that merge_figures can give.
proc usecap::merge_figure_names {} {
    set names {}
    foreach method {ring charge} {
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            lappend names "$method $attribute"
        }
    }
    foreach edge {rise fall} {
        lappend names "settled $edge" "Miller ring $edge" "Miller charge $edge"
    }
    return $names
}

proc usecap::merge_figures {result} {
    set figures [dict create]
    foreach method {ring charge} {
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            dict set figures "$method $attribute" [value $result $method $attribute]
        }
    }
    foreach edge {rise fall} {
        dict set figures "settled $edge" [dict get $result charge settled_$edge]
        foreach method {ring charge} {
            if {[dict exists $result miller $method $edge]} {
                dict set figures "Miller $method $edge" [dict get $result miller $method $edge]
            }
        }
    }
    return $figures
}

# A member measured in full against its representative: every figure
# within bound (0.05 fF). Returns {worst RATIO figure NAME lines LINES},
# a line a figure beyond the bound or missing on one side.
proc usecap::merge_differences {representative member {bound 0.05e-15}} {
    set name "[result_name $member] against [dict get $representative cell]"
    set ours [merge_figures $member]
    set theirs [merge_figures $representative]
    set worst 0.0
    set worst_figure ""
    set lines {}
    foreach figure [lsort -unique [concat [dict keys $ours] [dict keys $theirs]]] {
        if {![dict exists $ours $figure] || ![dict exists $theirs $figure]
            || [dict get $ours $figure] eq "" || [dict get $theirs $figure] eq ""} {
            lappend lines "$name: $figure is measured on one side only"
            continue
        }
        set ratio [expr {abs([dict get $ours $figure] - [dict get $theirs $figure]) / $bound}]
        if {$ratio > $worst} {
            set worst $ratio
            set worst_figure $figure
        }
        if {$ratio > 1} {
            lappend lines [format "%s: %s differs by %.4f fF, beyond %.2f fF" $name $figure \
                               [expr {([dict get $ours $figure] - [dict get $theirs $figure]) * 1e15}] [expr {$bound * 1e15}]]
        }
    }
    return [dict create worst $worst figure $worst_figure lines $lines]
}

# Each merged result of an audit (one with measured_as) against the same
# case measured in full, as the release run does at every corner. A
# merged case with no full result, or a full result with no merged case,
# fails as well. Returns {rows ROWS notes NOTES failures LINES}: a row a
# merged case with its representative, its worst figure ("" where every
# figure is equal), that figure's difference as a ratio to the bound and
# the bound, and a note a case measured apart.
proc usecap::merge_check {results full {bound 0.05e-15}} {
    set rows {}
    set notes {}
    set failures {}

    # cases measured apart by the list
    foreach result $results {
        if {[dict exists $result apart]} {
            lassign [dict get $result apart] corner_name cell pin case figure difference
            lappend notes "[result_name $result]: measured apart at $corner_name by the list of cases\
                           measured apart, its $figure having differed by $difference fF"
        }
    }

    # full results without a merged case
    set merged [lmap result $results {
        if {![dict exists $result measured_as]} continue
        set result
    }]
    if {![llength $merged]} {
        lappend failures "no case of the set is merged, so the merge check has nothing to compare"
    }
    foreach result $full {
        set matches [case_matches $merged $result]
        if {![llength $matches]} {
            lappend failures "[result_name $result] is measured in full but was not merged"
        }
    }

    # merged cases against their full results
    foreach result $merged {
        set matches [case_matches $full $result]
        if {[llength $matches] != 1} {
            lappend failures "[result_name $result] is merged but has [llength $matches] full results, not 1"
            continue
        }
        set member [lindex $matches 0]
        set name [dict get $result measured_as]
        set representative [dict merge $result [dict create cell $name]]
        set compared [merge_differences $representative $member $bound]
        lappend failures {*}[dict get $compared lines]
        lappend rows [dict create cell [dict get $member cell] pin [dict get $member pin] \
                          case [dict get $member case] representative $name \
                          figure [dict get $compared figure] ratio [dict get $compared worst] bound $bound]
    }
    return [dict create rows $rows notes $notes failures $failures]
}

# results of the same cell, pin and case as one result
proc usecap::case_matches {results result} {
    set key [lmap field {cell pin case} {dict get $result $field}]
    set found {}
    foreach other $results {
        if {[lmap field {cell pin case} {dict get $other $field}] eq $key} {
            lappend found $other
        }
    }
    return $found
}
