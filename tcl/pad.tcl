# ------------------------------------------------------------------
# pad.tcl    Pad pins in the iovdd domain
# ------------------------------------------------------------------

namespace eval usecap {
    # Solver settings of the hv ring, ladder and charge decks, from the
    # pad settings study. The charge window is finer than the core's,
    # because at a sixteenth of the ramp C2 at the 4 mA pad's ramp left
    # the study's bound.
    variable pad_settings {
        ring_step          {0.25 t_d}
        ring_reltol        1e-3
        startup            1
        averaged           1
        charge_step        {0.00625 ramp}
        charge_window_step {0.03125 ramp}
        charge_reltol      1e-3
        charge_lead        20
    }

    # The loaded stage drives n5 with every pad pin at a transition
    # within the output pads' first-index range, and 45 stages leave the
    # pad's tail its 1% settle before the next edge at every corner
    # (bench/pad_sizing.tcl). Widths and length in metres, span in farads.
    variable pad_ring {
        stages  45
        length  0.45e-6
        stage   {2e-6 4e-6}
        loaded  {1.5e-6 4.5e-6}
        span    1e-12
    }

    variable pad_calibration_keys {dC t_d top period0 rung0 inverter}

}

# ------------------------------------------------------------------
# Output pads of the corner's Liberty
# ------------------------------------------------------------------

# The first c2p to pad timing group of an output pad that holds every
# listed table.
proc usecap::pad_arc {library cell tables} {
    foreach timing [dict get $library cells $cell pins pad timing] {
        if {[dict get $timing related_pin] ne "c2p"} continue
        set missing 0
        foreach table $tables {
            if {![dict exists $timing tables $table]} {
                set missing 1
            }
        }
        if {!$missing} {
            return $timing
        }
    }
    error "pad: [dict get $library file] has no c2p to pad arc of $cell with [join $tables { and }]"
}

# The cells whose pad is a plain output, with the first point of their
# c2p to pad arc: {CELL {slew S load F max_capacitance F transition
# {rise S fall S} ramps {rise S fall S}}}. A ramp is the full-swing
# duration of the transition between the pad library's slew
# thresholds.
proc usecap::output_pads {library} {
    set header [dict get $library header]
    set time [dict get $header time_scale]
    set cap [dict get $header cap_scale]
    set thresholds [dict get $header thresholds]
    set found [dict create]
    foreach cell [lsort -dictionary [dict keys [dict get $library cells]]] {
        if {[cell_kind $library $cell] ne "Out"} continue
        set pad [dict get $library cells $cell pins pad]
        set arc [pad_arc $library $cell {rise_transition fall_transition}]
        if {![dict exists $pad max_capacitance]} {
            error "pad: [dict get $library file] gives no max_capacitance on $cell/pad"
        }
        set entry [dict create \
            slew [expr {[lindex [dict get $arc tables rise_transition index_1] 0] * $time}] \
            load [expr {[lindex [dict get $arc tables rise_transition index_2] 0] * $cap}] \
            max_capacitance [dict get $pad max_capacitance]]
        foreach edge {rise fall} {
            set share [expr {([dict get $thresholds slew_upper_threshold_pct_$edge]
                              - [dict get $thresholds slew_lower_threshold_pct_$edge]) / 100.0}]
            set transition [expr {[lindex [dict get $arc tables ${edge}_transition values] 0 0] * $time}]
            if {!($transition > 0 && $share > 0)} {
                error "pad: $cell gives no positive $edge transition at its first table point"
            }
            dict set entry transition $edge $transition
            dict set entry ramps $edge [expr {$transition / $share}]
        }
        dict set found $cell $entry
    }
    if {![dict size $found]} {
        error "pad: [dict get $library file] has no output pad"
    }
    return $found
}

# ------------------------------------------------------------------
# Corner of the hv decks
# ------------------------------------------------------------------

# The stop guard of the first hv run: a ring whose every stage took the
# fastest output pad's first transition. It decides no figure.
proc usecap::pad_period_estimate {corner} {
    set least ""
    dict for {cell entry} [output_pads [dict get $corner library]] {
        foreach edge {rise fall} {
            set transition [dict get $entry transition $edge]
            if {$least eq "" || $transition < $least} {
                set least $transition
            }
        }
    }
    return [expr {2 * [dict get $corner pad_ring stages] * $least}]
}

# The corner of a core-side measurement, turned to the hv ring and its
# settings. Calibration runs again in this domain.
proc usecap::pad_corner {corner} {
    variable pad_settings
    variable pad_ring
    variable pad_calibration_keys
    foreach key $pad_calibration_keys {
        dict unset corner $key
    }
    dict set corner settings [check_settings $pad_settings]
    dict set corner pad_ring $pad_ring
    set guard [pad_period_estimate $corner]
    dict set corner guard $guard
    dict set corner ring_step [step_of [dict get $corner settings ring_step] \
                                   [expr {$guard / (2.0 * [usecap::deck::stage_count $corner])}]]
    return $corner
}

# ------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------

# The pad pin is under test with p2c open. A three-state or
# bidirectional cell holds its driver off with c2p_en and c2p low.
proc usecap::pad_cases {library cell kind driver} {
    set pin [usecap::liberty::pin $library $cell pad]
    if {![dict exists $pin capacitance] && ![dict exists $pin rise_capacitance]} {
        error "measure: $cell/pad has no capacitance attribute in [file tail [dict get $library file]]\
               (an $kind cell's pad is a plain output), so there is nothing to measure"
    }
    if {$driver eq "on"} {
        error "measure: the pad of $cell is measured with its driver off, so -driver_on does not apply"
    }
    switch -- $kind {
        In {
            return [list [dict create name p2c_open held {} pad {mode tested}]]
        }
        TriOut - InOut {
            return [list [dict create name c2p_en=0 held {c2p 0 c2p_en 0} pad {mode tested}]]
        }
    }
    error "measure: $cell/pad ($kind cell) has no bias case"
}

# The kit's pad netlist ends at the ESD devices, while the shipped value
# includes the bond pad, so every pad note says so.
proc usecap::pad_still {} {
    return "no held run applies, because the pad is the pin under test. The kit's netlist has no bond pad,\
            while the shipped value includes it"
}

# ------------------------------------------------------------------
# C1 and C2 at each output pad's ramp
# ------------------------------------------------------------------

# One charge deck run a driver at that output pad's ramps. Returns
# {DRIVER {ramps {rise S fall S} rise {c1 F c2 F} fall {c1 F c2 F}}}.
proc usecap::pad_drivers {sessionVar corner folder device name} {
    set found [dict create]
    dict for {driver entry} [output_pads [dict get $corner library]] {
        set ramps [dict get $entry ramps]
        set split [dict create ramps $ramps]
        foreach waveform [usecap::waveform::run $sessionVar $corner $folder $device "$name, $driver ramps" $ramps] {
            dict set split [dict get $waveform edge] \
                [usecap::waveform::split $waveform "$name [dict get $waveform edge] at the ramp of $driver"]
        }
        dict set found $driver $split
    }
    return $found
}
