# ------------------------------------------------------------------
# charge.test    Charge method on a linear capacitor
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# ------------------------------------------------------------------
# Session and runs
# ------------------------------------------------------------------

# Run folders go under one folder made ahead of the first test, so
# tcltest does not report it as left behind.
file mkdir $usecap::build

# slews at n5 of rung 0 at typ 1.2 V, between 20% and 80%
set rung0_slews {rise 22.23e-12 fall 19.21e-12}
set capacitor {kind capacitor value 20e-15}

proc corner {} {
    if {![info exists ::corner_cache]} {
        set ::corner_cache [usecap::corner_of -corner typ_1p2V_3p3V_25C]
    }
    return $::corner_cache
}

proc session {} {
    if {![info exists ::session_cache]} {
        set ::session_cache [usecap::open_session [corner] capacitor]
    }
    return $::session_cache
}

# one charge run a slew order, kept for the tests that read it
proc charge_of {name slews} {
    if {![info exists ::runs($name)]} {
        set folder [usecap::run_folder [corner] capacitor]
        set ::runs($name) [usecap::charge::run [session] [corner] $folder $::capacitor $name $slews]
    }
    return $::runs($name)
}

proc ps {seconds} {
    return [format %.3f [expr {$seconds * 1e12}]]
}

# ------------------------------------------------------------------
# Ramps from slews
# ------------------------------------------------------------------

# The stdcell thresholds are 20% and 80%, so a ramp is the slew over 0.6.
test charge-ramps-rise-slower "rise slower than fall" -body {
    set ramps [usecap::charge::ramps [corner] {rise 60e-12 fall 48e-12}]
    list [ps [dict get $ramps rise]] [ps [dict get $ramps fall]]
} -result {100.000 80.000}

test charge-ramps-fall-slower "fall slower than rise" -body {
    set ramps [usecap::charge::ramps [corner] {rise 48e-12 fall 60e-12}]
    list [ps [dict get $ramps rise]] [ps [dict get $ramps fall]]
} -result {80.000 100.000}

test charge-ramps-key-order "fall given ahead of rise" -body {
    set ramps [usecap::charge::ramps [corner] {fall 48e-12 rise 60e-12}]
    list [ps [dict get $ramps rise]] [ps [dict get $ramps fall]]
} -result {100.000 80.000}

test charge-ramps-edge-thresholds "each edge uses its own thresholds" -body {
    set corner [corner]
    dict set corner stdcell thresholds slew_lower_threshold_pct_fall 10.0
    dict set corner stdcell thresholds slew_upper_threshold_pct_fall 90.0
    set ramps [usecap::charge::ramps $corner {rise 60e-12 fall 60e-12}]
    list [ps [dict get $ramps rise]] [ps [dict get $ramps fall]]
} -result {100.000 75.000}

test charge-ramps-zero-rise "a zero rise slew fails" -body {
    usecap::charge::ramps [corner] {rise 0 fall 48e-12}
} -returnCodes error -match glob -result "*no rise slew*"

test charge-ramps-zero-fall "a zero fall slew fails" -body {
    usecap::charge::ramps [corner] {rise 48e-12 fall 0.0}
} -returnCodes error -match glob -result "*no fall slew*"

test charge-ramps-missing-fall "a missing fall slew fails" -body {
    usecap::charge::ramps [corner] {rise 48e-12}
} -returnCodes error -match glob -result "*fall*"

test charge-ramps-missing-rise "a missing rise slew fails" -body {
    usecap::charge::ramps [corner] {fall 48e-12}
} -returnCodes error -match glob -result "*rise*"

# ------------------------------------------------------------------
# Linear capacitor, Q = C * V
# ------------------------------------------------------------------

# The rise ramp is 16% longer than the fall ramp, so a window taken
# from the other edge loses that share of the charge.
test charge-capacitor-rise "rise charge of 20 fF" -body {
    check_fF [dict get [charge_of cap20 $rung0_slews] rise] 20e-15 0.01
} -result ok

test charge-capacitor-fall "fall charge of 20 fF" -body {
    check_fF [dict get [charge_of cap20 $rung0_slews] fall] 20e-15 0.01
} -result ok

test charge-capacitor-mean "capacitance is the mean of both edges" -body {
    check_fF [dict get [charge_of cap20 $rung0_slews] capacitance] 20e-15 0.01
} -result ok

test charge-capacitor-settled-rise "settled rise charge of 20 fF" -body {
    check_fF [dict get [charge_of cap20 $rung0_slews] settled_rise] 20e-15 0.01
} -result ok

test charge-capacitor-settled-fall "settled fall charge of 20 fF" -body {
    check_fF [dict get [charge_of cap20 $rung0_slews] settled_fall] 20e-15 0.01
} -result ok

test charge-capacitor-windows "each window spans the ramp of its own edge" -body {
    set result [charge_of cap20 $rung0_slews]
    set windows [dict get $result windows]
    list [ps [expr {[dict get $windows t0_end] - [dict get $windows t0]}]] \
        [ps [expr {[dict get $windows t1_end] - [dict get $windows t1]}]]
} -result {37.050 32.017}

test charge-capacitor-swapped "slews given the other way round" -body {
    set result [charge_of cap20_swapped {rise 19.21e-12 fall 22.23e-12}]
    list [check_fF [dict get $result rise] 20e-15 0.01] [check_fF [dict get $result fall] 20e-15 0.01]
} -result {ok ok}

test charge-capacitor-settings "a result names the settings that made it" -body {
    set result [charge_of cap20 $rung0_slews]
    set settings [dict get $result settings]
    set ramp [expr {min([dict get $result ramps rise], [dict get $result ramps fall])}]
    set expected [usecap::step_of [dict get $usecap::settings charge_window_step] $ramp]
    list [within [dict get $settings step] $expected 1e-18] [dict get $settings method] [dict get $settings attempt] \
        [dict get $settings options]
} -result [list 1 trap 0 "reltol=[dict get $usecap::settings charge_reltol]"]

# ------------------------------------------------------------------
# Cleanup
# ------------------------------------------------------------------

if {[info exists session_cache]} {
    usecap::close_session $session_cache
}

cleanupTests
