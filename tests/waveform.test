# ------------------------------------------------------------------
# waveform.test    Charge waveforms and their C1 and C2 split
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

file mkdir $usecap::build

set shares {0.125 0.25 0.375 0.5 0.625 0.75 0.875 1 1.25 1.5 2 3 5 10 20}

proc corner {} {
    if {![info exists ::corner_cache]} {
        set ::corner_cache [usecap::corner_of -corner typ_1p2V_3p3V_25C]
    }
    return $::corner_cache
}

# one run a device and ramps, in a session of its own
proc waveforms_of {name device ramps} {
    if {![info exists ::runs($name)]} {
        set corner [corner]
        set sessionVar [usecap::open_session $corner waveform_test]
        set folder [usecap::run_folder $corner waveform_test]
        set status [catch {usecap::waveform::run $sessionVar $corner $folder $device $name $ramps} result options]
        usecap::close_session $sessionVar
        if {$status} {
            return -options $options $result
        }
        set ::runs($name) $result
    }
    return $::runs($name)
}

proc split_of {name device ramps edge} {
    foreach waveform [waveforms_of $name $device $ramps] {
        if {[dict get $waveform edge] eq $edge} {
            return [usecap::waveform::split $waveform]
        }
    }
    error "no $edge waveform in $name"
}

# A 10 fF capacitor behind a ramp at 1.2 V, sampled by hand
proc hand_waveform {} {
    set charge [lmap share $::shares {expr {10e-15 * 1.2 * min($share, 1.0)}}]
    return [dict create edge rise ramp 40e-12 swing 1.2 shares $::shares charge $charge]
}

# ------------------------------------------------------------------
# Form
# ------------------------------------------------------------------

test waveform-check-good "a whole waveform passes" -body {
    dict get [usecap::waveform::check sample [hand_waveform]] edge
} -result rise

test waveform-check-shares-as-numbers "shares written 1.0 for 1 pass" -body {
    set waveform [hand_waveform]
    dict set waveform shares [lreplace $::shares 7 7 1.0]
    dict get [usecap::waveform::check sample $waveform] edge
} -result rise

test waveform-check-missing-key "a missing key fails by name" -body {
    usecap::waveform::check sample [dict remove [hand_waveform] swing]
} -returnCodes error -result "waveform: sample has no swing"

test waveform-check-unknown-key "an unknown key fails by name" -body {
    usecap::waveform::check sample [dict merge [hand_waveform] {vdd 1.2}]
} -returnCodes error -result "waveform: sample has an unknown key vdd"

test waveform-check-short-charge "a short charge list fails by name" -body {
    set waveform [hand_waveform]
    dict set waveform charge [lrange [dict get $waveform charge] 0 end-1]
    usecap::waveform::check sample $waveform
} -returnCodes error -result "waveform: sample gives 14 charges for 15 shares"

test waveform-check-wrong-shares "a wrong share list fails by name" -body {
    set waveform [hand_waveform]
    dict set waveform shares [lreplace $::shares end end 21]
    usecap::waveform::check sample $waveform
} -returnCodes error -match glob -result "waveform: sample gives the shares '* 10 21', not *"

test waveform-check-short-shares "a short share list fails by name" -body {
    set waveform [hand_waveform]
    dict set waveform shares [lrange $::shares 0 end-1]
    usecap::waveform::check sample $waveform
} -returnCodes error -match glob -result "waveform: sample gives the shares *"

test waveform-check-not-number "a charge that is no number fails by name" -body {
    set waveform [hand_waveform]
    dict set waveform charge [lreplace [dict get $waveform charge] 3 3 6e-15x]
    usecap::waveform::check sample $waveform
} -returnCodes error -result "waveform: sample gives the charge '6e-15x' at share 0.5, which is not a number"

test waveform-check-nan "a charge of NaN fails by name" -body {
    set waveform [hand_waveform]
    dict set waveform charge [lreplace [dict get $waveform charge] 0 0 NaN]
    usecap::waveform::check sample $waveform
} -returnCodes error -result "waveform: sample gives the charge 'NaN' at share 0.125, which is not a number"

test waveform-check-edge "an edge other than rise or fall fails by name" -body {
    usecap::waveform::check sample [dict merge [hand_waveform] {edge up}]
} -returnCodes error -result "waveform: sample gives the edge 'up', not rise or fall"

test waveform-check-ramp "a ramp of zero fails by name" -body {
    usecap::waveform::check sample [dict merge [hand_waveform] {ramp 0}]
} -returnCodes error -result "waveform: sample gives the ramp '0', which is not a positive number"

test waveform-check-garbled "a truncated dict fails by name" -body {
    usecap::waveform::check sample [lrange [hand_waveform] 0 end-1]
} -returnCodes error -result "waveform: sample is not a dict"

# ------------------------------------------------------------------
# Split by hand
# ------------------------------------------------------------------

# 6 fC at the 50% point and 12 fC settled, over 0.6 V
test waveform-split-capacitor "split of the hand waveform" -body {
    set split [usecap::waveform::split [hand_waveform]]
    list [check_fF [dict get $split c1] 10e-15 1e-9] [check_fF [dict get $split c2] 10e-15 1e-9]
} -result {ok ok}

# 3 fC at the 50% point and 15 fC settled, over 0.6 V
test waveform-split-late "charge after the 50% point goes to C2" -body {
    set waveform [hand_waveform]
    dict set waveform charge [lmap share $::shares {expr {$share < 0.5 ? 6e-15 * $share : ($share < 1 ? 3e-15 + 24e-15 * ($share - 0.5) : 15e-15)}}]
    set split [usecap::waveform::split $waveform]
    list [check_fF [dict get $split c1] 5e-15 1e-9] [check_fF [dict get $split c2] 20e-15 1e-9]
} -result {ok ok}

test waveform-split-checks "split fails by name on a short waveform" -body {
    set waveform [hand_waveform]
    dict set waveform charge [lrange [dict get $waveform charge] 0 3]
    usecap::waveform::split $waveform pin
} -returnCodes error -result "waveform: pin gives 4 charges for 15 shares"

# ------------------------------------------------------------------
# Capacitor and RC in ngspice
# ------------------------------------------------------------------

set capacitor {kind capacitor value 30e-15}
set capacitor_ramps {rise 40e-12 fall 30e-12}

test waveform-run-form "a run gives a rise and a fall waveform of the form" -body {
    set waveforms [waveforms_of cap30 $capacitor $capacitor_ramps]
    lmap waveform $waveforms {
        usecap::waveform::check run $waveform
        list [dict get $waveform edge] [expr {[dict get $waveform ramp] * 1e12}] [dict get $waveform swing]
    }
} -result {{rise 40.0 1.2} {fall 30.0 1.2}}

foreach edge {rise fall} {
    test waveform-capacitor-$edge "30 fF gives C1 and C2 of 30 fF on the $edge" -body {
        set split [split_of cap30 $capacitor $capacitor_ramps $edge]
        list [check_fF [dict get $split c1] 30e-15 0.01] [check_fF [dict get $split c2] 30e-15 0.01]
    } -result {ok ok}
}

# A ramp of duration T into R and C, tau = RC: the capacitor is at
# (V/T)(T/2 - tau (1 - exp(-T / (2 tau)))) at T/2, so C1 = C (1 - (2 tau /
# T)(1 - exp(-T / (2 tau)))), and C2 = 2C - C1 once settled. With 2 kOhm
# and 30 fF, tau is 60 ps, and 20 ramps settle it fully.
set rc {kind rc value 30e-15 resistance 2e3}
set rc_ramps {rise 100e-12 fall 80e-12}

proc hand_c1 {capacitance resistance ramp} {
    set tau [expr {$resistance * $capacitance}]
    return [expr {$capacitance * (1 - (2 * $tau / $ramp) * (1 - exp(-$ramp / (2 * $tau))))}]
}

foreach edge {rise fall} {
    test waveform-rc-$edge "C1 and C2 behind 2 kOhm by hand on the $edge" -body {
        set split [split_of rc $rc $rc_ramps $edge]
        set c1 [hand_c1 30e-15 2e3 [dict get $rc_ramps $edge]]
        list [check_fF [dict get $split c1] $c1 0.01] [check_fF [dict get $split c2] [expr {60e-15 - $c1}] 0.01]
    } -result {ok ok}
}

test waveform-run-no-ramp "a run without a fall ramp fails" -body {
    usecap::waveform::run session [corner] $usecap::build $capacitor nofall {rise 40e-12}
} -returnCodes error -result "waveform: nofall has no fall ramp ()"

# ------------------------------------------------------------------
# Class of cases
# ------------------------------------------------------------------

# Hand-made dcalc rows: one row of each case, its capacitor ratios
proc class_row {corner cell pin case delay playback} {
    return [dict create corner $corner cell $cell pin $pin case $case delay_ratio $delay playback_ratio $playback]
}

# A capacitor row just past 1, in dcalc or in playback, puts its case in
# the class, and the cells that share a core side are measured as one.
test waveform-class-rows "class from the rows that miss on the capacitor, in either order" -body {
    set typ typ_1p2V_3p3V_25C
    set rows [list [class_row $typ sg13g2_IOPadInOut30mA c2p c2p_en=1 1.001 0.2] \
                  [class_row $typ sg13g2_IOPadInOut16mA c2p c2p_en=1 0.3 0.3] \
                  [class_row $typ sg13g2_IOPadInOut16mA c2p c2p_en=0 1.0 0.999] \
                  [class_row $typ sg13g2_IOPadOut4mA c2p switching 0.1 1.001]]
    set found {}
    foreach order [list $rows [lreverse $rows]] {
        lappend found [join [lmap item [usecap::waveform::class [corner] $order] {join $item " "}] \n]
    }
    list [lindex $found 0] [expr {[lindex $found 0] eq [lindex $found 1]}]
} -result [list [join {
    {sg13g2_IOPadInOut30mA c2p c2p_en=1 sg13g2_IOPadInOut30mA}
    {sg13g2_IOPadOut4mA c2p switching sg13g2_IOPadOut4mA}
} \n] 1]

test waveform-class-merged "the cells of one core side in the class are measured as the first" -body {
    set typ typ_1p2V_3p3V_25C
    set rows [list [class_row $typ sg13g2_IOPadTriOut4mA c2p_en c2p=1 2.0 2.0] \
                  [class_row $typ sg13g2_IOPadInOut16mA c2p_en c2p=1 2.0 2.0] \
                  [class_row $typ sg13g2_IOPadOut30mA c2p switching 2.0 2.0] \
                  [class_row $typ sg13g2_IOPadOut16mA c2p switching 2.0 2.0]]
    join [lmap item [usecap::waveform::class [corner] $rows] {join $item " "}] \n
} -result [join {
    {sg13g2_IOPadInOut16mA c2p_en c2p=1 sg13g2_IOPadInOut16mA}
    {sg13g2_IOPadOut16mA c2p switching sg13g2_IOPadOut16mA}
    {sg13g2_IOPadOut30mA c2p switching sg13g2_IOPadOut16mA}
    {sg13g2_IOPadTriOut4mA c2p_en c2p=1 sg13g2_IOPadInOut16mA}
} \n]

test waveform-class-corner "a row of another corner fails" -body {
    usecap::waveform::class [corner] [list [class_row typ_1p5V_3p3V_25C sg13g2_IOPadOut4mA c2p switching 2.0 2.0]]
} -returnCodes error -result {waveform: a dcalc row of typ_1p5V_3p3V_25C is given at typ_1p2V_3p3V_25C}

# tcl/measured_apart.tcl lists both Out cells and c2p c2p_en=1 of the
# 30 mA InOut and TriOut cells at slow_1p08V_3p0V_125C
test waveform-class-apart "cases measured apart are their own representatives" -body {
    set corner [usecap::corner_of -corner slow_1p08V_3p0V_125C]
    set rows {}
    foreach cell {sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA sg13g2_IOPadTriOut30mA sg13g2_IOPadTriOut4mA} {
        lappend rows [class_row slow_1p08V_3p0V_125C $cell c2p c2p_en=1 2.0 2.0]
    }
    foreach cell {sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA} {
        lappend rows [class_row slow_1p08V_3p0V_125C $cell c2p switching 2.0 2.0]
    }
    set found {}
    foreach item [usecap::waveform::class $corner $rows] {
        lassign $item cell pin case measured_as
        if {$cell eq $measured_as} {
            lappend found "$cell $case"
        }
    }
    set found
} -result {{sg13g2_IOPadInOut16mA c2p_en=1} {sg13g2_IOPadInOut30mA c2p_en=1} {sg13g2_IOPadOut16mA switching} {sg13g2_IOPadOut30mA switching} {sg13g2_IOPadOut4mA switching} {sg13g2_IOPadTriOut30mA c2p_en=1}}

# ------------------------------------------------------------------
# One pad case
# ------------------------------------------------------------------

proc pad_case {} {
    if {![info exists ::pad_cache]} {
        set ::pad_cache [usecap::waveform::case [corner] sg13g2_IOPadOut30mA c2p switching]
        foreach edge {rise fall} {
            dict for {factor split} [dict get $::pad_cache split $edge] {
                puts [format "waveform: sg13g2_IOPadOut30mA/c2p switching %s x%s: C1 %.3f fF, C2 %.3f fF" $edge $factor \
                          [expr {[dict get $split c1] * 1e15}] [expr {[dict get $split c2] * 1e15}]]
            }
            puts [format "waveform: charge method %s %.3f fF" $edge [expr {[dict get $::pad_cache charge $edge] * 1e15}]]
        }
        puts [format "waveform: four runs %.1f s" [dict get $::pad_cache seconds]]
    }
    return $::pad_cache
}

proc pad_waveform {factor edge} {
    foreach waveform [dict get [pad_case] waveforms] {
        if {[dict get $waveform edge] eq $edge
            && abs([dict get $waveform ramp] - $factor * [dict get [pad_case] ramps $edge]) <= 1e-6 * [dict get $waveform ramp]} {
            return $waveform
        }
    }
    error "no $edge waveform at x$factor"
}

test waveform-pad-form "a pad case holds a waveform of the form for each factor and edge" -body {
    set case [pad_case]
    set edges {}
    foreach waveform [dict get $case waveforms] {
        usecap::waveform::check pad $waveform
        lappend edges [dict get $waveform edge]
    }
    list $edges [dict keys [dict get $case split rise]] [dict keys [dict get $case split fall]]
} -result {{rise fall rise fall rise fall rise fall} {0.25 0.5 1 2} {0.25 0.5 1 2}}

# The charge method's edge value is the charge over the ramp alone, that
# is share 1, from a run of its own at the same ramps.
foreach edge {rise fall} {
    test waveform-pad-ramp-$edge "share 1 at x1 matches the charge method on the $edge" -body {
        set waveform [pad_waveform 1 $edge]
        set charge [lindex [dict get $waveform charge] [lsearch -exact -real $::shares 1]]
        check_fF [expr {$charge / [dict get $waveform swing]}] [dict get [pad_case] charge $edge] 0.005
    } -result ok
}

# The fitted load of the rows is C1 at the ring's ramps, from a run of
# its own that the store then keeps for every later reader.
test waveform-pad-fitted "the fitted load is C1 at x1 of the pad case, and a second read is kept" -body {
    set case [pad_case]
    set first [usecap::waveform::fitted [corner] sg13g2_IOPadOut30mA c2p switching [dict get $case ramps]]
    set hits $usecap::store::hits
    set second [usecap::waveform::fitted [corner] sg13g2_IOPadOut30mA c2p switching [dict get $case ramps]]
    list [check_fF [dict get $first rise c1] [dict get $case split rise 1 c1] 1e-6] \
        [check_fF [dict get $first fall c1] [dict get $case split fall 1 c1] 1e-6] \
        [expr {$usecap::store::hits - $hits}] \
        [check_fF [dict get $second rise c1] [dict get $first rise c1] 1e-9] [check_fF [dict get $second fall c1] [dict get $first fall c1] 1e-9]
} -result {ok ok 1 ok ok}

# At the quarter ramp the gates behind the pin switch after its 50%
# point, so C1 falls below the charge value.
test waveform-pad-fast-c1 "C1 at x0.25 is below the charge method's rise value" -body {
    expr {[dict get [pad_case] split rise 0.25 c1] < [dict get [pad_case] charge rise]}
} -result 1

cleanupTests
