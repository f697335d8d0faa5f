# ------------------------------------------------------------------
# waveform.tcl    Charge waveforms of a pin and their split
# ------------------------------------------------------------------

namespace eval usecap::waveform {
    # sample times in ramps after the ramp start; the last is settled
    variable shares {0.125 0.25 0.375 0.5 0.625 0.75 0.875 1 1.25 1.5 2 3 5 10 20}
    variable keys   {edge ramp swing shares charge}
}

proc usecap::waveform::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} below] && $below}]
}

# ------------------------------------------------------------------
# Form
# ------------------------------------------------------------------

# A waveform: edge (rise or fall), ramp (0-100% duration, s), swing
# (V), shares and charge, the charge (C) delivered into the pin from the
# ramp start to each share of the ramp, positive on both edges.
proc usecap::waveform::check {name waveform} {
    variable shares
    variable keys
    if {![string is list $waveform] || [llength $waveform] % 2} {
        error "waveform: $name is not a dict"
    }
    if {[llength $waveform] != 2 * [dict size $waveform]} {
        error "waveform: $name gives a key twice"
    }
    foreach key $keys {
        if {![dict exists $waveform $key]} {
            error "waveform: $name has no $key"
        }
    }
    foreach key [dict keys $waveform] {
        if {$key ni $keys} {
            error "waveform: $name has an unknown key $key"
        }
    }

    set edge [dict get $waveform edge]
    if {$edge ni {rise fall}} {
        error "waveform: $name gives the edge '$edge', not rise or fall"
    }
    foreach key {ramp swing} {
        set value [dict get $waveform $key]
        if {!([finite $value] && $value > 0)} {
            error "waveform: $name gives the $key '$value', which is not a positive number"
        }
    }

    # shares as numbers, so that 1.0 stands for 1
    set given [dict get $waveform shares]
    set same [expr {[string is list $given] && [llength $given] == [llength $shares]}]
    if {$same} {
        foreach value $given share $shares {
            if {![finite $value] || $value != $share} {
                set same 0
                break
            }
        }
    }
    if {!$same} {
        error "waveform: $name gives the shares '$given', not {$shares}"
    }

    set charge [dict get $waveform charge]
    if {![string is list $charge] || [llength $charge] != [llength $shares]} {
        error "waveform: $name gives [expr {[string is list $charge] ? [llength $charge] : "no list of"}]\
               charges for [llength $shares] shares"
    }
    foreach value $charge share $shares {
        if {![finite $value]} {
            error "waveform: $name gives the charge '$value' at share $share, which is not a number"
        }
    }
    return $waveform
}

# C1 and C2 as Liberty's receiver_capacitance1 and 2: the charge to the
# pin's 50% crossing and from there to the settled point, each over half
# the swing. The source is an ideal ramp, so the crossing is share 0.5.
proc usecap::waveform::split {waveform {name waveform}} {
    variable shares
    check $name $waveform
    set charge [dict get $waveform charge]
    set half [expr {[dict get $waveform swing] / 2.0}]
    set middle [lindex $charge [lsearch -exact -real $shares 0.5]]
    set settled [lindex $charge end]
    return [dict create c1 [expr {$middle / $half}] c2 [expr {($settled - $middle) / $half}]]
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

# Measure callback: the charge of each share on both edges, the fall's
# taken out of the pin.
proc usecap::waveform::charges {windows sessionVar} {
    upvar 1 $sessionVar session
    variable shares
    set found [dict create]
    foreach edge {rise fall} start {t0 t1} end {t0_end t1_end} sign {1 -1} {
        set from [dict get $windows $start]
        set ramp [expr {[dict get $windows $end] - $from}]
        set values {}
        set index 0
        foreach share $shares {
            set spec [format "integ i(vsense) from=%.9g to=%.9g" $from [expr {$from + $share * $ramp}]]
            set charge [usecap::ngspice::meas session w$edge[incr index] $spec]
            lappend values [expr {$sign * $charge}]
        }
        dict set found $edge $values
    }
    return $found
}

# One charge deck run of a device at ramps {rise S fall S}. Returns the
# rise and fall waveforms.
proc usecap::waveform::run {sessionVar corner folder device name ramps} {
    upvar 1 $sessionVar session
    variable shares
    foreach edge {rise fall} {
        set ramp [expr {[dict exists $ramps $edge] ? [dict get $ramps $edge] : ""}]
        if {!([finite $ramp] && $ramp > 0)} {
            error "waveform: $name has no $edge ramp ($ramp)"
        }
    }
    set prepared [usecap::charge::prepare $corner $folder $device $name $ramps]
    usecap::ngspice::load session waveform:$name [dict get $prepared windows deck]
    usecap::ngspice::select session waveform:$name
    set outcome [usecap::ngspice::run session [dict get $prepared base] \
                     [list usecap::waveform::charges [dict get $prepared windows]]]

    set waveforms {}
    foreach edge {rise fall} {
        set waveform [dict create edge $edge ramp [dict get $ramps $edge] swing [usecap::deck::swing $corner] \
                          shares $shares charge [dict get $outcome values $edge]]
        lappend waveforms [check "$name $edge" $waveform]
    }
    return $waveforms
}

# ------------------------------------------------------------------
# Pad pins
# ------------------------------------------------------------------

# One pin and bias case, with the charge deck run at the ring's ramps
# times each factor. The case is measured by both methods as in the
# audit, without the held runs, unless the build keeps its measurement.
# Returns {cell pin case corner ramps charge factors waveforms split
# seconds}: ramps and charge are the measurement's, waveforms holds the
# rise and fall of each factor in turn, and split holds {c1 c2} by edge
# and factor.
proc usecap::waveform::case {corner cell pin name {factors {0.25 0.5 1 2}}} {
    foreach factor $factors {
        if {!([finite $factor] && $factor > 0)} {
            error "waveform: the ramp factor '$factor' is not a positive number"
        }
    }
    if {[llength [lsort -unique -real $factors]] != [llength $factors]} {
        error "waveform: the ramp factors {$factors} give one twice"
    }
    set case [usecap::bias_case [dict get $corner library] $cell $pin $name]
    set device [usecap::case_device $cell $pin $case]
    set label "$cell/$pin $name"

    set sessionVar [usecap::open_session $corner $cell]
    set folder [usecap::run_folder $corner $cell]
    set status [catch {
        set measured [usecap::kept_measurement $corner $cell $pin $name]
        if {$measured eq ""} {
            set measured [usecap::measure_case $sessionVar $corner $folder $cell $pin $case both {ring charge} 0]
        } else {
            usecap::progress "$label: measurement kept in $usecap::build is used"
        }
        set ramps [dict get $measured charge ramps]

        set started [clock milliseconds]
        set waveforms {}
        set split [dict create rise {} fall {}]
        foreach factor $factors {
            set scaled [dict create]
            foreach edge {rise fall} {
                dict set scaled $edge [expr {[dict get $ramps $edge] * $factor}]
            }
            foreach waveform [run $sessionVar $corner $folder $device "$label, ramps x$factor" $scaled] {
                dict set split [dict get $waveform edge] $factor [split $waveform]
                lappend waveforms $waveform
            }
        }
        dict create cell $cell pin $pin case $name corner [dict get $corner name] ramps $ramps \
            charge [dict create rise [dict get $measured charge rise] fall [dict get $measured charge fall]] \
            factors $factors waveforms $waveforms split $split \
            seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    } result options]
    usecap::close_session $sessionVar
    if {$status} {
        return -options $options $result
    }
    return $result
}

# Cases {cell pin case measured_as} of the corner whose dcalc or
# playback rows miss on the measured capacitor, sorted: the class of
# pins that are not one capacitor. rows: the dcalc rows of the corner.
# Cells that share a core side are measured as the first of them, as
# the audit merges them, so only the cases whose cell is its own
# measured_as need a run.
proc usecap::waveform::class {corner rows} {
    foreach row $rows {
        if {[dict get $row corner] ne [dict get $corner name]} {
            error "waveform: a dcalc row of [dict get $row corner] is given at [dict get $corner name]"
        }
    }
    set items [lmap key [usecap::playback::class_of $rows] {lrange $key 1 3}]

    set apart [lmap entry [usecap::netlist::apart $corner] {lrange $entry 1 3}]
    set found {}
    foreach group [usecap::netlist::groups [usecap::deck::io_netlist $corner] $items $apart] {
        set representative [lindex [dict get $group representative] 0]
        foreach member [dict get $group members] {
            lappend found [list {*}$member $representative]
        }
    }
    return [lsort $found]
}

# ------------------------------------------------------------------
# Fitted load of a pin
# ------------------------------------------------------------------

# The fitted load of a pad case: a capacitor of C1 on each edge, from
# one charge run at the ring's ramps of its measurement. C1 is the
# charge that the pin takes up to its 50% crossing, which is what a
# driver sees up to its own 50% point. The run is kept in the build's
# store, so that the cells that share a core side and both drivers read
# one run. cell: the cell that the case is measured as.
# Returns {rise {c1 F c2 F} fall {c1 F c2 F} ramps {rise S fall S}}.
proc usecap::waveform::fitted {corner cell pin name ramps} {
    set case [usecap::bias_case [dict get $corner library] $cell $pin $name]
    set device [usecap::case_device $cell $pin $case]
    set label "$cell/$pin $name, fitted"
    set folder [usecap::run_folder $corner $cell]
    usecap::deck::prepare $folder $corner
    set prepared [usecap::charge::prepare $corner $folder $device $label $ramps]
    set commands [usecap::ngspice::commands [dict merge [dict get $prepared base] {method trap}]]
    set key [usecap::store::key [dict get $prepared windows deck] $commands [list ramps $ramps shares $usecap::waveform::shares]]
    set path [usecap::store::path [dict get $corner name] [usecap::deck::file_name "fitted_$cell/$pin $name"] $key]
    set kept [usecap::store::get $path $key]
    if {$kept ne ""} {
        return $kept
    }

    # a session of its own, because jobs run as coroutines of one process
    set session [usecap::ngspice::start $folder [dict create kit [dict get $corner kit] cell $cell \
                     pin "$pin $name" corner [dict get $corner name]]]
    set status [catch {run session $corner $folder $device $label $ramps} waveforms options]
    usecap::ngspice::stop session
    if {$status} {
        return -options $options $waveforms
    }
    set result [dict create ramps $ramps]
    foreach waveform $waveforms {
        dict set result [dict get $waveform edge] [split $waveform "$label [dict get $waveform edge]"]
    }
    usecap::store::put $path $key $result
    return $result
}
