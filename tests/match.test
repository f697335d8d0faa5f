# ------------------------------------------------------------------
# match.test    Pin runs matched against rungs of equal settings
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# The ladder and the pin run are replaced by stand-ins that log the
# settings each rung is asked at. Rung k's pair delays grow by 1 ps a
# rung, and the stand-in fails every rung at the attempts in failing.
set corner [dict create name test dC 0.5e-15 top 64 t_d 27e-12 period0 2.2e-9 \
                settings $usecap::settings ring_step 10e-12]
set session [dict create context {cell test pin test corner test}]
set pin_figures {period 2.3e-9 rise 120.5e-12 fall 110.5e-12
                 settle {ratio 0.001 edge rise current 1e-7}}
set rerun_figures $pin_figures

rename usecap::ring::rung real_rung
rename usecap::ring::run real_run
rename usecap::ngspice::select real_select

proc usecap::ring::rung {sessionVar corner rung attempt} {
    lappend ::asked $attempt
    if {$attempt in $::failing} {
        error "ngspice: Timestep too small (rung $rung at attempt $attempt)"
    }
    return [dict create period [expr {2.2e-9 + 2e-12 * $rung}] \
                rise [expr {100e-12 + 1e-12 * $rung}] fall [expr {90e-12 + 1e-12 * $rung}]]
}

proc usecap::ring::run {sessionVar corner settle {first 0} {last end}} {
    lappend ::reruns $first
    return [dict create values $::rerun_figures settings [dict create step 5e-12 method trap attempt $first]]
}

proc usecap::ngspice::select {sessionVar name} {}

proc match_at {attempt failing} {
    set ::asked {}
    set ::reruns {}
    set ::failing $failing
    set settings [dict create step 10e-12 method trap attempt $attempt]
    return [usecap::ring_match ::session $::corner test $::pin_figures $settings both]
}

# ------------------------------------------------------------------
# Equal settings
# ------------------------------------------------------------------

test match-same-attempt "rungs are asked at the pin run's own settings" -body {
    set result [match_at 2 {}]
    list [lsort -unique $::asked] $::reruns [dict get $result settings attempt]
} -result {2 {} 2}

test match-rung-fails "a rung failing at the pin's settings moves both on" -body {
    set result [match_at 0 {0}]
    list [lsort -unique $::asked] $::reruns [dict get $result settings attempt]
} -result {{0 1} 1 1}

test match-values "the match after a move uses the new settings' rungs" -body {
    set result [match_at 0 {0}]
    set rise [dict get $result matches rise_capacitance capacitance]
    within $rise [expr {20.5 * 0.5e-15}] 1e-21
} -result 1

test match-rerun-settle "a pin run redone at new settings must settle too" -body {
    set ::rerun_figures [dict replace $::pin_figures settle {ratio 0.02 edge fall current -4e-6}]
    set status [catch {match_at 0 {0}} message]
    set ::rerun_figures $::pin_figures
    list $status $message
} -match glob -result {1 {*test has not settled before the next edge of n5: -4e-06 A left on the fall edge (2.0% of its peak)*}}

test match-exhausted "rungs failing at every settings fail the pin" -body {
    match_at 0 {0 1 2 3}
} -returnCodes error -match glob -result "ngspice: Timestep too small*"

# ------------------------------------------------------------------
# Rungs shared between the figures of one pin
# ------------------------------------------------------------------

proc asked_rungs {figures} {
    set ::asked_rungs {}
    set ::failing {}
    set settings [dict create step 10e-12 method trap attempt 0]
    usecap::ring_match ::session $::corner test $figures $settings both
    return $::asked_rungs
}

test match-pin-shares "a pin's later figures search among the rungs of its earlier ones" -setup {
    rename usecap::ring::rung counted_rung
    proc usecap::ring::rung {sessionVar corner rung attempt} {
        lappend ::asked_rungs $rung
        counted_rung $sessionVar $corner $rung $attempt
    }
} -body {
    lsort -integer -unique [asked_rungs $::pin_figures]
} -cleanup {
    rename usecap::ring::rung {}
    rename counted_rung usecap::ring::rung
} -result {0 20 21 50 51 64}

test match-pin-alone "a pin's search does not depend on the pins matched before it" -setup {
    rename usecap::ring::rung counted_rung
    proc usecap::ring::rung {sessionVar corner rung attempt} {
        lappend ::asked_rungs $rung
        counted_rung $sessionVar $corner $rung $attempt
    }
} -body {
    set other {period 2.31e-9 rise 131.5e-12 fall 104.5e-12 settle {ratio 0.001 edge rise current 1e-7}}
    set alone [asked_rungs $::pin_figures]
    asked_rungs $other
    set after [asked_rungs $::pin_figures]
    expr {$alone eq $after}
} -cleanup {
    rename usecap::ring::rung {}
    rename counted_rung usecap::ring::rung
} -result 1

rename usecap::ring::rung {}
rename usecap::ring::run {}
rename usecap::ngspice::select {}
rename real_rung usecap::ring::rung
rename real_run usecap::ring::run
rename real_select usecap::ngspice::select

cleanupTests
