# ------------------------------------------------------------------
# ngspice.test    Sessions, retries and circuit selection
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set context {kit ihp-sg13g2 cell sg13g2_IOPadOut30mA pin c2p corner typ_1p2V_3p3V_25C}
set where   "cell sg13g2_IOPadOut30mA, pin c2p, corner typ_1p2V_3p3V_25C"
set base    {step 10e-12 stop 5e-9 tstep 1e-12}

# Run folders go in one folder made ahead of the first test, which
# tcltest then takes as already there and does not report.
set runs [file join [pwd] runs]
file mkdir $runs

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Starts ::session in a fresh folder holding copies of the case decks.
proc open_rc {name args} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    foreach deck $args {
        file copy [case_file $deck] $folder
    }
    set ::session [usecap::ngspice::start $folder $::context]
    return $folder
}

proc close_rc {} {
    if {[info exists ::session]} {
        usecap::ngspice::stop ::session
        unset ::session
    }
}

# 50% crossing of the RC output after a 0-1 V ramp from 1 ns to 1.1 ns
proc rc_delay {tau} {
    set ramp 0.1e-9
    set share [expr {$tau / $ramp * (1 - exp(-$ramp / $tau))}]
    return [expr {1.1e-9 + $tau * log(2 * $share)}]
}

proc rc_crossing {level sessionVar} {
    upvar 1 $sessionVar session
    return [usecap::ngspice::meas session t50 "when v(out)=$level rise=1"]
}

# The callback is given only the session variable's name, so the
# settings are read from the frame of usecap::ngspice::transient.
proc rc_refusing {rule sessionVar} {
    upvar 1 $sessionVar session
    upvar 1 settings settings
    set step [dict get $settings step]
    set method [dict get $settings method]
    lappend ::seen [format %.3g $step] $method
    if {[expr $rule]} {
        error "refused at step $step, method $method"
    }
    return [rc_crossing 0.5 session]
}

# After a failed source, ngspice-45 prints each marker behind its
# prompt and a session can wait for good. The guard quits ngspice
# after a few seconds to turn that hang into a failure.
proc guarded {seconds script} {
    set chan [dict get $::session chan]
    set timer [after [expr {$seconds * 1000}] \
                   [list catch [list apply {{chan} {puts $chan quit; flush $chan}} $chan]]]
    catch {uplevel 1 $script} result options
    after cancel $timer
    return -options $options $result
}

# ------------------------------------------------------------------
# Transient run
# ------------------------------------------------------------------

test ngspice-run-value "an RC deck gives its 50% delay" -setup {
    open_rc run rc_low.sp
} -body {
    usecap::ngspice::load ::session low [file join [dict get $::session folder] rc_low.sp]
    set outcome [usecap::ngspice::run ::session $base {rc_crossing 0.5}]
    set settings [dict get $outcome settings]
    list [within [dict get $outcome values] [rc_delay 1e-9] 1e-12] \
        [within [dict get $settings step] 10e-12 1e-18] \
        [dict get $settings method] [dict get $settings attempt] [dict get $::session runs]
} -cleanup {
    close_rc
} -result {1 1 trap 0 1}

test ngspice-run-log "the session log holds the settings sent" -setup {
    open_rc log rc_low.sp
} -body {
    usecap::ngspice::load ::session low [file join [dict get $::session folder] rc_low.sp]
    usecap::ngspice::run ::session $base {rc_crossing 0.5}
    close_rc
    set log [slurp [file join $runs log session.log]]
    list [regexp -line {^> set num_threads=1$} $log] \
        [regexp -line {^> option method=trapezoidal$} $log] \
        [regexp -line {^> tran 1e-12 5e-09 0 1e-11$} $log]
} -cleanup {
    close_rc
} -result {1 1 1}

# ------------------------------------------------------------------
# ngspice errors
# ------------------------------------------------------------------

test ngspice-error-subckt "a deck with an unknown subckt fails with its context" -setup {
    open_rc subckt rc_nosubckt.sp
} -body {
    usecap::ngspice::load ::session bad [file join [dict get $::session folder] rc_nosubckt.sp]
} -cleanup {
    close_rc
} -returnCodes error -match glob \
  -result "ngspice: *unknown subckt*usecap_nosuch*; $where, deck */subckt/rc_nosubckt.sp)"

test ngspice-error-command "a bogus command fails with its context" -setup {
    open_rc command rc_low.sp
} -body {
    usecap::ngspice::load ::session low [file join [dict get $::session folder] rc_low.sp]
    usecap::ngspice::checked ::session usecap_bogus
} -cleanup {
    close_rc
} -returnCodes error -match glob \
  -result "ngspice: *usecap_bogus*no such command*; $where, deck */command/rc_low.sp)"

# The stand-in may exit before or after the first command is written,
# so either message is accepted.
test ngspice-silent "a session that prints nothing fails" -setup {
    set saved_path $::env(PATH)
    set stand_in [file join $test_root cases silent_ngspice]
    if {![file executable [file join $stand_in ngspice]]} {
        error "$stand_in/ngspice is not executable"
    }
    set ::env(PATH) "$stand_in:$saved_path"
    set folder [file join $runs silent]
    file mkdir $folder
} -body {
    usecap::ngspice::start $folder $context
} -cleanup {
    set ::env(PATH) $saved_path
} -returnCodes error -match regexp \
  -result "^ngspice: session (printed nothing during|closed before) 'set num_threads=1'.*\\($where\\)$"

# ------------------------------------------------------------------
# Retry sequence
# ------------------------------------------------------------------

test ngspice-retry-fails "a meas that never crosses fails after every attempt" -setup {
    open_rc never rc_low.sp
} -body {
    usecap::ngspice::load ::session low [file join [dict get $::session folder] rc_low.sp]
    set status [catch {usecap::ngspice::run ::session $base {rc_crossing 5}} message]
    list $status [dict get $::session runs] $message
} -cleanup {
    close_rc
} -match glob -result [list 1 [usecap::ngspice::attempts] \
    "ngspice: run failed after [usecap::ngspice::attempts] attempts ($where, deck */never/rc_low.sp): *"]

# A ring stopped by its pin never makes its periods, whatever the step.
test ngspice-retry-stopped "a run that reaches its stop short of the stop measure is not retried" -setup {
    open_rc stopped rc_stop.sp
} -body {
    usecap::ngspice::load ::session stop [file join [dict get $::session folder] rc_stop.sp]
    set status [catch {usecap::ngspice::run ::session $base {rc_crossing 0.5}} message]
    list $status [dict get $::session runs] $message
} -cleanup {
    close_rc
} -match glob -result [list 1 1 \
    "ngspice: the ring stopped short of its periods within the stop bound of 5e-09 s, so no smaller step is tried ($where, deck */stopped/rc_stop.sp): *measure*stop*out of interval*"]

test ngspice-retry-half "a run refused at the base step passes at half the step" -setup {
    open_rc half rc_low.sp
    set ::seen {}
} -body {
    usecap::ngspice::load ::session low [file join [dict get $::session folder] rc_low.sp]
    set outcome [usecap::ngspice::run ::session $base \
                     {rc_refusing {abs($step - 10e-12) < 1e-18}}]
    set settings [dict get $outcome settings]
    list [dict get $settings attempt] [format %.3g [dict get $settings step]] \
        [dict get $settings method] [within [dict get $outcome values] [rc_delay 1e-9] 1e-12] $::seen
} -cleanup {
    close_rc
} -result {1 5e-12 trap 1 {1e-11 trap 5e-12 trap}}

test ngspice-retry-gear "halved twice, then gear" -setup {
    open_rc gear rc_low.sp
    set ::seen {}
} -body {
    usecap::ngspice::load ::session low [file join [dict get $::session folder] rc_low.sp]
    set outcome [usecap::ngspice::run ::session $base {rc_refusing {$method ne "gear"}}]
    set settings [dict get $outcome settings]
    list [dict get $settings attempt] [format %.3g [dict get $settings step]] \
        [dict get $settings method] [within [dict get $outcome values] [rc_delay 1e-9] 1e-12] $::seen
} -cleanup {
    close_rc
} -result {3 2.5e-12 gear 1 {1e-11 trap 5e-12 trap 2.5e-12 trap 2.5e-12 gear}}

test ngspice-retry-gear-sent "gear and the quarter step reach ngspice" -setup {
    open_rc gear_log rc_low.sp
    set ::seen {}
} -body {
    usecap::ngspice::load ::session low [file join [dict get $::session folder] rc_low.sp]
    usecap::ngspice::run ::session $base {rc_refusing {$method ne "gear"}}
    close_rc
    set log [slurp [file join $runs gear_log session.log]]
    regexp -line {^> option method=gear\n(?:[^>].*\n)*> tran 1e-12 5e-09 0 2.5e-12$} $log
} -cleanup {
    close_rc
} -result 1

# ------------------------------------------------------------------
# Circuits by title
# ------------------------------------------------------------------

test ngspice-select "two decks, each selected by its title" -setup {
    open_rc select rc_low.sp rc_high.sp
} -body {
    set folder [dict get $::session folder]
    set titles [list [usecap::ngspice::load ::session low [file join $folder rc_low.sp]] \
                    [usecap::ngspice::load ::session high [file join $folder rc_high.sp]]]
    set result [list $titles]
    foreach {name tau} {low 1e-9 high 2e-9 low 1e-9} {
        usecap::ngspice::select ::session $name
        set outcome [usecap::ngspice::run ::session $base {rc_crossing 0.5}]
        lappend result $name [within [dict get $outcome values] [rc_delay $tau] 1e-12]
    }
    set result
} -cleanup {
    close_rc
} -result {{{* usecap test RC Low} {* usecap test RC High}} low 1 high 1 low 1}

test ngspice-select-unknown "a circuit never loaded cannot be selected" -setup {
    open_rc select_unknown rc_low.sp
} -body {
    usecap::ngspice::load ::session low [file join [dict get $::session folder] rc_low.sp]
    usecap::ngspice::select ::session medium
} -cleanup {
    close_rc
} -returnCodes error -match glob -result "ngspice: circuit medium was never loaded ($where, deck *)"

test ngspice-title-twice "a second deck with a loaded title fails naming that deck" -setup {
    set folder [open_rc title rc_low.sp rc_high.sp]
    file copy [case_file rc_low.sp] [file join $folder rc_again.sp]
} -body {
    usecap::ngspice::load ::session low [file join $folder rc_low.sp]
    usecap::ngspice::load ::session high [file join $folder rc_high.sp]
    usecap::ngspice::load ::session again [file join $folder rc_again.sp]
} -cleanup {
    close_rc
} -returnCodes error -match glob \
  -result "ngspice: a circuit titled '* usecap test RC Low' is loaded already as low (*deck */title/rc_again.sp)"

# ------------------------------------------------------------------
# Decks outside the session folder
# ------------------------------------------------------------------

test ngspice-deck-elsewhere "a deck is loaded by its own path" -setup {
    open_rc elsewhere
} -body {
    guarded 5 {
        usecap::ngspice::load ::session low [case_file rc_low.sp]
        set outcome [usecap::ngspice::run ::session $base {rc_crossing 0.5}]
    }
    within [dict get $outcome values] [rc_delay 1e-9] 1e-12
} -cleanup {
    close_rc
} -result 1

test ngspice-source-missing "a failed source is an error and the session goes on" -setup {
    open_rc missing rc_low.sp
} -body {
    guarded 5 {
        set status [catch {usecap::ngspice::checked ::session "source usecap_missing.sp"} message]
        usecap::ngspice::load ::session low [file join [dict get $::session folder] rc_low.sp]
        set outcome [usecap::ngspice::run ::session $base {rc_crossing 0.5}]
    }
    list $status [string match "ngspice: *usecap_missing.sp*; $where)" $message] \
        [within [dict get $outcome values] [rc_delay 1e-9] 1e-12]
} -cleanup {
    close_rc
} -result {1 1 1}

# ------------------------------------------------------------------
# usecap::measure arguments
# ------------------------------------------------------------------

# Runs usecap::measure, which must fail before any session starts.
proc refused {args} {
    set serial $usecap::ngspice::serial
    set runs $usecap::ngspice::runs
    set status [catch {usecap::measure {*}$args} message]
    set started [expr {$usecap::ngspice::serial != $serial || $usecap::ngspice::runs != $runs
                       || [array size usecap::session] > 0}]
    return [list $status $started $message]
}

test ngspice-measure-option "an unknown option" -body {
    refused -cell sg13g2_IOPadOut30mA -pin c2p -step 1e-12
} -match glob -result {1 0 {*usecap::measure -step is not a known keyword or flag.}}

test ngspice-measure-cell "no -cell" -body {
    refused -pin c2p
} -result {1 0 {usecap::measure: -cell is required}}

test ngspice-measure-method "a -method other than ring, charge or both" -body {
    refused -cell sg13g2_IOPadOut30mA -pin c2p -method transient
} -result {1 0 {usecap::measure: -method must be ring, charge or both, not transient}}

test ngspice-measure-edge "an -edge other than rise, fall or both" -body {
    refused -cell sg13g2_IOPadOut30mA -pin c2p -edge high
} -result {1 0 {measure: -edge must be rise, fall or both, not high}}

test ngspice-measure-driver "-driver_off with -driver_on" -body {
    refused -cell sg13g2_IOPadInOut30mA -pin c2p -driver_off -driver_on
} -result {1 0 {usecap::measure: -driver_off and -driver_on exclude each other}}

cleanupTests
