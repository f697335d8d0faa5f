# ------------------------------------------------------------------
# charge.tcl    Charge integration over the ramp of each edge
# ------------------------------------------------------------------

namespace eval usecap::charge {
    # settled window and hold between edges, in ramp durations
    variable settle 20
}

# Full-swing ramp durations from the ring's slews at n5, so that both
# methods see the same edge rate.
proc usecap::charge::ramps {corner slews} {
    set thresholds [usecap::deck::thresholds $corner]
    set ramps [dict create]
    foreach edge {rise fall} {
        set lower [dict get $thresholds slew_lower_threshold_pct_$edge]
        set upper [dict get $thresholds slew_upper_threshold_pct_$edge]
        set share [expr {($upper - $lower) / 100.0}]
        if {$share <= 0} {
            error "charge: slew thresholds $lower and $upper leave no swing for $edge"
        }
        set slew [expr {[dict exists $slews $edge] ? [dict get $slews $edge] : ""}]
        if {!([string is double -strict $slew] && $slew > 0)} {
            error "charge: no $edge slew at n5 to set the ramp ($slew)"
        }
        dict set ramps $edge [expr {$slew / $share}]
    }
    return $ramps
}

proc usecap::charge::figures {windows vdd pad split sessionVar} {
    upvar 1 $sessionVar session
    variable settle
    set t0 [dict get $windows t0]
    set t0_end [dict get $windows t0_end]
    set t1 [dict get $windows t1]
    set t1_end [dict get $windows t1_end]
    set rise_settled [expr {$t0_end + $settle * ($t0_end - $t0)}]
    set fall_settled [expr {$t1_end + $settle * ($t1_end - $t1)}]

    set q_rise [usecap::ngspice::meas session qr [format "integ i(vsense) from=%.9g to=%.9g" $t0 $t0_end]]
    set q_fall [usecap::ngspice::meas session qf [format "integ i(vsense) from=%.9g to=%.9g" $t1 $t1_end]]
    set s_rise [usecap::ngspice::meas session qrs [format "integ i(vsense) from=%.9g to=%.9g" $t0 $rise_settled]]
    set s_fall [usecap::ngspice::meas session qfs [format "integ i(vsense) from=%.9g to=%.9g" $t1 $fall_settled]]

    set rise [expr {$q_rise / $vdd}]
    set fall [expr {-$q_fall / $vdd}]
    set result [dict create \
        rise         $rise \
        fall         $fall \
        capacitance  [expr {($rise + $fall) / 2.0}] \
        settled_rise [expr {$s_rise / $vdd}] \
        settled_fall [expr {-$s_fall / $vdd}]]
    if {$pad ne ""} {
        dict set result pad [pad_figures session $windows $pad $rise_settled $fall_settled]
    }

    # C1 and C2 at this ramp, split at the pin's 50% crossing
    if {$split} {
        set half [expr {$vdd / 2.0}]
        set h_rise [usecap::ngspice::meas session qrh [format "integ i(vsense) from=%.9g to=%.9g" $t0 [expr {($t0 + $t0_end) / 2.0}]]]
        set h_fall [usecap::ngspice::meas session qfh [format "integ i(vsense) from=%.9g to=%.9g" $t1 [expr {($t1 + $t1_end) / 2.0}]]]
        dict set result split [dict create \
            rise [dict create c1 [expr {$h_rise / $half}] c2 [expr {($s_rise - $h_rise) / $half}]] \
            fall [dict create c1 [expr {-$h_fall / $half}] c2 [expr {-($s_fall - $h_fall) / $half}]]]
    }
    return $result
}

# The pad follows c2p. Its delay is taken from c2p's threshold on the
# ramp to the pad's, and its transition ends at the far slew threshold.
proc usecap::charge::pad_figures {sessionVar windows pad rise_settled fall_settled} {
    upvar 1 $sessionVar session
    set iovdd [dict get $pad iovdd]
    set result [dict create]
    foreach edge {rise fall} start {t0 t1} end {t0_end t1_end} settled [list $rise_settled $fall_settled] {
        set from [dict get $windows $start]
        set ramp [expr {[dict get $windows $end] - $from}]
        set input [expr {$from + [dict get $pad input_$edge] * $ramp}]
        set td [format %.9g $from]
        set middle [format %.6g [expr {[dict get $pad output_$edge] * $iovdd}]]
        set far [format %.6g [expr {[dict get $pad far_$edge] * $iovdd}]]
        set cross [usecap::ngspice::meas session pm$edge "when v(pad)=$middle $edge=1 td=$td"]
        set done [usecap::ngspice::meas session pe$edge "when v(pad)=$far $edge=1 td=$td"]
        dict set result ${edge}_delay [expr {$cross - $input}]
        dict set result ${edge}_end [expr {$done - $from}]
        dict set result ${edge}_window [expr {$settled - $from}]
    }
    return $result
}

# Thresholds of the pad's own move, from the stdcell (c2p) and pad
# (pad) libraries.
proc usecap::charge::pad_thresholds {corner} {
    set core [dict get $corner stdcell thresholds]
    set pad [dict get $corner library header thresholds]
    return [dict create \
        iovdd       [dict get $corner iovdd] \
        input_rise  [expr {[dict get $core input_threshold_pct_rise] / 100.0}] \
        input_fall  [expr {1.0 - [dict get $core input_threshold_pct_fall] / 100.0}] \
        output_rise [expr {[dict get $pad output_threshold_pct_rise] / 100.0}] \
        output_fall [expr {[dict get $pad output_threshold_pct_fall] / 100.0}] \
        far_rise    [expr {[dict get $pad slew_upper_threshold_pct_rise] / 100.0}] \
        far_fall    [expr {[dict get $pad slew_lower_threshold_pct_fall] / 100.0}]]
}

# The charge deck of a device at the given ramps, written to the run
# folder, with the first attempt's solver settings. Returns {windows
# WINDOWS base SETTINGS}.
proc usecap::charge::prepare {corner folder device name ramps} {
    variable settle
    # A step given as a share of the ramp draws each ramp in pieces of
    # that length, whose corners hold the run to it on the ramp, and the
    # window takes the longer maximum step.
    set settings [dict get $corner settings]
    set shorter [expr {min([dict get $ramps rise], [dict get $ramps fall])}]
    set segments 1
    if {[lindex [dict get $settings charge_step] 1] eq "ramp"} {
        set segments [expr {int(ceil(1.0 / [lindex [dict get $settings charge_step] 0] - 1e-9))}]
    }
    set windows [usecap::deck::charge $folder $corner $device $name $ramps $settle \
                     [dict get $settings charge_lead] $segments]
    set step [usecap::step_of [dict get $settings charge_window_step] $shorter]
    set tstep [usecap::step_of [dict get $settings charge_step] $shorter]
    set base [dict create step $step stop [dict get $windows stop] tstep $tstep \
                  options "reltol=[dict get $settings charge_reltol]"]
    return [dict create windows $windows base $base]
}

# One charge run for a device at the pin node. Returns the values with
# the ramps, windows and solver settings that produced them. With keep
# set, the run is kept in the build's rung store (the calibration).
proc usecap::charge::run {sessionVar corner folder device name slews {keep 0}} {
    upvar 1 $sessionVar session
    set ramps [ramps $corner $slews]
    set pad ""
    if {[dict exists $device pad_moves] && [dict get $device pad_moves]} {
        set pad [pad_thresholds $corner]
    }
    set prepared [prepare $corner $folder $device $name $ramps]
    set windows [dict get $prepared windows]
    set base [dict get $prepared base]
    set measure [list usecap::charge::figures $windows [usecap::deck::swing $corner] $pad [usecap::deck::hv $corner]]

    if {$keep} {
        set commands [usecap::ngspice::commands [dict merge $base {method trap}]]
        set extra [list vdd [usecap::deck::swing $corner] windows $windows pad $pad]
        set key [usecap::store::key [dict get $windows deck] $commands $extra]
        set path [usecap::store::path [dict get $corner name] [usecap::deck::file_name charge_$name] $key]
        set result [usecap::store::get $path $key]
        if {$result ne ""} {
            return $result
        }
    }

    usecap::ngspice::load session charge:$name [dict get $windows deck]
    usecap::ngspice::select session charge:$name
    set outcome [usecap::ngspice::run session $base $measure]
    set result [dict get $outcome values]
    dict set result settings [dict get $outcome settings]
    dict set result ramps $ramps
    dict set result windows $windows
    if {$keep} {
        usecap::store::put $path $key $result
    }
    return $result
}
