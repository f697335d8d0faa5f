# ------------------------------------------------------------------
# pad_shift.tcl    Delay shift of the output pads into a pad pin
# ------------------------------------------------------------------

namespace eval usecap {
    # share by which a measured ramp may differ from the corner's own
    variable pad_ramp_tolerance 1e-6
}

# ------------------------------------------------------------------
# Output pad as a driver
# ------------------------------------------------------------------

# An output pad in the form of usecap::dcalc::reference_of, at the
# first slew of its delay tables, with the load axis of each edge:
# loads {rise {FIRST LAST} fall {FIRST LAST}} in farads.
proc usecap::pad_reference {library driver} {
    set arc [pad_arc $library $driver {cell_rise cell_fall}]
    set path [dict get $library file]
    set sense [dict get $arc timing_sense]
    if {$sense ne "positive_unate"} {
        error "pad_shift: the c2p to pad arc of $driver in $path is '$sense', not positive_unate"
    }
    set slews [dict get $arc tables cell_rise index_1]
    if {$slews ne [dict get $arc tables cell_fall index_1]} {
        error "pad_shift: $driver in $path has unequal slew axes in cell_rise and cell_fall"
    }

    set header [dict get $library header]
    set time [dict get $header time_scale]
    set cap [dict get $header cap_scale]
    set value [lindex $slews 0]
    set reference [dict create \
        name       $driver \
        sense      $sense \
        input      c2p \
        output     pad \
        slew_value $value \
        slew       [expr {$value * $time}] \
        time_scale $time \
        cap_scale  $cap]
    foreach edge {rise fall} {
        set loads [dict get $arc tables cell_$edge index_2]
        dict set reference loads $edge [list [expr {[lindex $loads 0] * $cap}] [expr {[lindex $loads end] * $cap}]]
    }
    return $reference
}

# OpenSTA would extrapolate past either end of the table, so such a
# load fails before it is timed.
proc usecap::pad_table_check {reference cell edge what load} {
    lassign [dict get $reference loads $edge] first last
    if {$load < $first || $load > $last} {
        error [format "pad_shift: %s into %s/pad, %s edge: the %s load of %.2f fF lies outside the cell_%s table of %.2f fF to %.2f fF" \
                   [dict get $reference name] $cell $edge $what [expr {$load * 1e15}] $edge \
                   [expr {$first * 1e15}] [expr {$last * 1e15}]]
    }
}

# ------------------------------------------------------------------
# Measured side
# ------------------------------------------------------------------

# The pad pin of a result and C1 of every output pad of the corner at
# that pad's ramps. Returns {cell CELL c1 {DRIVER {rise F fall F} ...}}.
proc usecap::pad_measured {corner pads result} {
    variable pad_ramp_tolerance
    if {[catch {dict size $result}]} {
        error "pad_shift: the result is not a dict"
    }
    foreach key {cell pin drivers} {
        if {![dict exists $result $key]} {
            error "pad_shift: the result has no key $key (needed: cell, pin, drivers)"
        }
    }
    set cell [dict get $result cell]
    set pin [dict get $result pin]
    set name "$cell/$pin"
    if {$pin ne "pad"} {
        error "pad_shift: $name is not a pad pin"
    }
    set library [dict get $corner library]
    if {[cell_kind $library $cell] ni {In TriOut InOut}} {
        error "pad_shift: the pad of $cell in [dict get $library file] is not a load"
    }
    if {[dict exists $result corner] && [dict get $result corner] ne [dict get $corner name]} {
        error "pad_shift: $name was measured at [dict get $result corner], not at [dict get $corner name]"
    }

    set drivers [dict get $result drivers]
    if {[catch {dict size $drivers}]} {
        error "pad_shift: the drivers of $name are not a dict"
    }
    foreach driver [dict keys $drivers] {
        if {![dict exists $pads $driver]} {
            error "pad_shift: $name holds driver $driver, which is not an output pad of [dict get $library file]"
        }
    }
    set found [dict create]
    dict for {driver entry} $pads {
        if {![dict exists $drivers $driver]} {
            error "pad_shift: $name holds no C1 at the ramps of $driver"
        }
        set split [dict get $drivers $driver]
        foreach edge {rise fall} {
            if {[catch {dict get $split ramps $edge} ramp] || ![string is double -strict $ramp]} {
                error "pad_shift: $name gives no $edge ramp of $driver"
            }
            set own [dict get $entry ramps $edge]
            if {abs($ramp - $own) > $pad_ramp_tolerance * $own} {
                error [format "pad_shift: %s was measured at a %s ramp of %.4g ps for %s, not at its %.4g ps" \
                           $name $edge [expr {$ramp * 1e12}] $driver [expr {$own * 1e12}]]
            }
            if {[catch {dict get $split $edge c1} c1] || !([string is double -strict $c1] && $c1 > 0)} {
                error "pad_shift: $name gives no positive $edge C1 at the ramps of $driver"
            }
            dict set found $driver $edge $c1
        }
    }
    return [dict create cell $cell c1 $found]
}

# ------------------------------------------------------------------
# usecap::pad_shifts
# ------------------------------------------------------------------

# Each output pad drives the net of the pad pin from its first slew,
# beside a wire load of its first load index. The shipped side loads
# the pin as OpenSTA does for setup, and the measured side puts C1 of
# each edge on an output port beside the same wire load.
proc usecap::pad_shifts {corner result} {
    if {[llength $corner] == 1} {
        set corner [usecap::corner::resolve -corner $corner]
    }
    usecap::dcalc::require $corner
    set name [dict get $corner name]
    if {![dict get $corner audit]} {
        error "pad_shift: $name has no shipped Liberty, so a pad pin has no shipped load to shift from"
    }
    set library [dict get $corner library]
    set pads [output_pads $library]
    set measured [pad_measured $corner $pads $result]
    set cell [dict get $measured cell]
    set folder [usecap::run_folder $corner pad_shift]

    set rows {}
    dict for {driver entry} $pads {
        set reference [pad_reference $library $driver]
        set wire [dict get $entry load]
        set maximum [dict get $entry max_capacitance]

        # measured totals
        set loads [dict create]
        foreach edge {rise fall} {
            set c1 [dict get $measured c1 $driver $edge]
            set total [expr {$wire + $c1}]
            pad_table_check $reference $cell $edge measured $total
            dict set loads $edge $total
        }

        set timed [usecap::dcalc::timed_with $corner $reference $cell pad $loads [dict get $corner lib] \
                       $folder $wire]
        foreach edge {rise fall} {
            set values [dict get $timed $edge]
            set total [dict get $values setup_shipped_load]
            pad_table_check $reference $cell $edge shipped $total
            set shipped [expr {$total - $wire}]
            if {!($shipped > 0)} {
                error [format "pad_shift: OpenSTA loads %s with %.2f fF beside %s/pad, the wire load alone" \
                           $driver [expr {$total * 1e15}] $cell]
            }
            set heaviest [expr {max($total, [dict get $loads $edge])}]
            lappend rows [dict create \
                driver          $driver \
                edge            $edge \
                slew            [dict get $reference slew] \
                load            $wire \
                shipped         $shipped \
                measured        [dict get $measured c1 $driver $edge] \
                shipped_delay   [dict get $values setup_shipped] \
                measured_delay  [dict get $values setup_measured] \
                shift           [dict get $values setup_shift] \
                hold_shift      [dict get $values hold_shift] \
                max_capacitance $maximum \
                over_max        [expr {$heaviest > $maximum ? 1 : 0}]]
        }
    }
    return $rows
}
