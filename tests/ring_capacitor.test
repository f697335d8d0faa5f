# ------------------------------------------------------------------
# ring_capacitor.test    Ring method on a capacitor between rungs
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Run folders go under one folder made ahead of the first test, so
# tcltest does not report it as left behind.
file mkdir $usecap::build

# ------------------------------------------------------------------
# Pin run
# ------------------------------------------------------------------

# 20.13 fF lies between rungs at the dC of typ 1.2 V (about 0.36 fF)
set value 20.13e-15
set device [dict create kind capacitor value $value]

# one calibration, one pin run and the shared rungs, done once
proc ring_result {} {
    if {![info exists ::result_cache]} {
        set corner [usecap::corner_of -corner typ_1p2V_3p3V_25C]
        set sessionVar [usecap::open_session $corner capacitor]
        set folder [usecap::run_folder $corner capacitor]
        set status [catch {
            usecap::measure_device $sessionVar $corner $folder $::device cap20.13 both ring
        } result options]
        usecap::close_session $sessionVar
        if {$status} {
            return -options $options $result
        }
        set ::result_cache $result
        puts [format "ring_capacitor: %d ngspice runs, %.1f s" \
                  [dict get $result runs] [dict get $result seconds]]
    }
    return $::result_cache
}

# "ok", or the match against the capacitor in fF
proc check_match {attribute} {
    set result [ring_result]
    set dC [dict get $result dC]
    set match [dict get $result ring matches $attribute]
    set found [dict get $match capacitance]
    if {abs($found - $::value) <= $dC} {
        return ok
    }
    return [format "%.4f fF between rungs %d and %d, expected %.4f fF within dC %.4f fF" \
                [expr {$found * 1e15}] [dict get $match lo] [dict get $match hi] \
                [expr {$::value * 1e15}] [expr {$dC * 1e15}]]
}

# ------------------------------------------------------------------
# Matches within one rung step
# ------------------------------------------------------------------

# A figure matched against the other edge's rungs lands 4 fF to 5 fF
# away, far outside dC.
test ring-capacitor-period "period match gives the capacitance" -body {
    check_match capacitance
} -result ok

test ring-capacitor-rise "rise pair delay gives rise_capacitance" -body {
    check_match rise_capacitance
} -result ok

test ring-capacitor-fall "fall pair delay gives fall_capacitance" -body {
    check_match fall_capacitance
} -result ok

# The step is a share of the t_d of a first rung-0 run, so it is held
# to the share of the final t_d within 1%.
test ring-capacitor-settings "the pin run names its settings" -body {
    set result [ring_result]
    set settings [dict get $result ring settings]
    set expected [usecap::step_of [dict get $usecap::settings ring_step] [dict get $result t_d]]
    list [expr {abs([dict get $settings step] / $expected - 1) < 0.01}] [dict get $settings method] \
        [dict get $settings options]
} -result [list 1 trap "reltol=[dict get $usecap::settings ring_reltol]"]

# ------------------------------------------------------------------
# A pin that has not settled
# ------------------------------------------------------------------

# 20 fF behind 200 kOhm has a time constant of 4 ns, over three times
# the 1.2 ns that n5 holds each level, so the current is still well
# above 1% of its peak when the next edge starts.
test ring-capacitor-unsettled "a slow pin fails with its residual current" -body {
    set corner [usecap::corner_of -corner typ_1p2V_3p3V_25C]
    set sessionVar [usecap::open_session $corner slow_pin]
    set folder [usecap::run_folder $corner slow_pin]
    set status [catch {
        usecap::measure_device $sessionVar $corner $folder \
            {kind rc value 20e-15 resistance 200e3} slow_pin both ring
    } message]
    usecap::close_session $sessionVar
    list $status $message
} -match regexp -result {^1 \{measure: slow_pin has not settled before the next edge of n5: -?[0-9.e-]+ A left on the (rise|fall) edge \([0-9.]+% of its peak\) at typ_1p2V_3p3V_25C\}$}

cleanupTests
