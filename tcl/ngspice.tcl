# ------------------------------------------------------------------
# ngspice.tcl    ngspice sessions in pipes, with retries
# ------------------------------------------------------------------

namespace eval usecap::ngspice {
    # lines a command may print before the session is judged stuck
    variable line_limit 200000

    # retry sequence: step halved twice, then gear
    variable sequence {
        {scale 1.0  method trap}
        {scale 0.5  method trap}
        {scale 0.25 method trap}
        {scale 0.25 method gear}
    }

    variable fatal_patterns {
        {^\s*Error}
        {[Ee]rror:}
        {Timestep too small}
        {simulation\(s\) aborted}
        {failed!}
        {no such command}
        {no such vector}
        {[Ss]ingular matrix}
        {[Cc]ould not find}
        {[Uu]nknown subckt}
        {[Uu]nable to find definition}
        {[Cc]ommand '[^']*' failed}
    }

    variable serial 0
    variable runs 0
}

# ------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------

proc usecap::ngspice::start {folder context} {
    variable serial
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: ngspice is not on PATH ([usecap::ngspice::where $context])"
    }
    # the kit's .spiceinit finds its OSDI models through PDK
    if {[dict exists $context kit]} {
        set ::env(PDK) [dict get $context kit]
    }
    set here [pwd]
    cd $folder
    set status [catch {open "|ngspice -p 2>@1" r+} chan]
    cd $here
    if {$status} {
        error "ngspice: cannot start a session in $folder: $chan ([usecap::ngspice::where $context])"
    }
    fconfigure $chan -buffering line -blocking 0
    set log [open [file join $folder session.log] w]
    fconfigure $log -buffering line
    set session [dict create chan $chan folder $folder context $context log $log \
                     circuits {} deck ""]
    if {[catch {
        usecap::ngspice::command session {set num_threads=1}
        usecap::ngspice::command session {set norefvalue}
    } message options]} {
        stop session
        return -options $options $message
    }
    return $session
}

proc usecap::ngspice::stop {sessionVar} {
    upvar 1 $sessionVar session
    set chan [dict get $session chan]
    catch {puts $chan quit; flush $chan}
    catch {fconfigure $chan -blocking 1}
    catch {close $chan}
    catch {close [dict get $session log]}
}

proc usecap::ngspice::where {context} {
    set parts {}
    foreach key {cell pin corner deck} {
        if {[dict exists $context $key] && [dict get $context $key] ne ""} {
            lappend parts "$key [dict get $context $key]"
        }
    }
    return [join $parts ", "]
}

# Waits for the pipe inside a coroutine when there is one, so that
# several sessions share one event loop.
proc usecap::ngspice::wait_readable {chan} {
    if {[info coroutine] ne ""} {
        fileevent $chan readable [list [info coroutine]]
        yield
        fileevent $chan readable {}
    } else {
        variable ready
        set ready($chan) 0
        fileevent $chan readable [list set ::usecap::ngspice::ready($chan) 1]
        vwait ::usecap::ngspice::ready($chan)
        fileevent $chan readable {}
        unset ready($chan)
    }
}

# Sends one command and returns its output lines. The end is found by
# an echoed marker, and the wait is bounded by a count of lines.
proc usecap::ngspice::command {sessionVar text} {
    upvar 1 $sessionVar session
    variable serial
    variable line_limit
    set chan [dict get $session chan]
    set log [dict get $session log]
    set marker "@@usecap-[incr serial]"
    if {[catch {puts $chan $text; puts $chan "echo $marker"; flush $chan} message]} {
        error "ngspice: session closed before '$text': $message ([where [dict get $session context]])"
    }
    puts $log "> $text"
    set lines {}
    set count 0
    while 1 {
        set n [gets $chan line]
        if {$n < 0} {
            if {[eof $chan]} {
                if {$count == 0} {
                    error "ngspice: session printed nothing during '$text' ([where [dict get $session context]])"
                }
                set tail [join [lrange $lines end-3 end] " | "]
                error "ngspice: session ended during '$text': $tail ([where [dict get $session context]])"
            }
            wait_readable $chan
            continue
        }
        # After a failed command ngspice stops echoing input, and the
        # output then follows one or more prompts on the same line.
        regsub {^(?:ngspice \d+ -> )+} $line {} line
        if {[string trim $line] eq $marker} break
        puts $log $line
        lappend lines $line
        if {[incr count] > $line_limit} {
            error "ngspice: '$text' printed more than $line_limit lines ([where [dict get $session context]])"
        }
    }
    return $lines
}

proc usecap::ngspice::fatal_lines {lines} {
    variable fatal_patterns
    set found {}
    foreach line $lines {
        # the echoed title of a circuit is no error
        if {[regexp {^\s*Circuit:} $line]} continue
        foreach pattern $fatal_patterns {
            if {[regexp -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# Sends a command and fails on any error line in its output.
proc usecap::ngspice::checked {sessionVar text} {
    upvar 1 $sessionVar session
    set lines [command session $text]
    set bad [fatal_lines $lines]
    if {[llength $bad]} {
        error "ngspice: [lindex $bad 0] (after '$text'; [where [dict get $session context]])"
    }
    return $lines
}

# ------------------------------------------------------------------
# Circuits
# ------------------------------------------------------------------

proc usecap::ngspice::load {sessionVar name deck} {
    upvar 1 $sessionVar session
    if {![file readable $deck]} {
        error "ngspice: deck $deck is missing ([where [dict get $session context]])"
    }
    set text [usecap::deck::read_text $deck]
    set title [string trim [lindex [split $text \n] 0]]
    set context [dict get $session context]
    dict set context deck $deck
    dict set session context $context
    dict for {other circuit} [dict get $session circuits] {
        if {[string equal -nocase [dict get $circuit title] $title]} {
            error "ngspice: a circuit titled '$title' is loaded already as $other ([where $context])"
        }
    }
    checked session "source [file normalize $deck]"
    dict set session circuits $name [list title $title deck $deck]
    dict set session deck $deck
    return $title
}

proc usecap::ngspice::select {sessionVar name} {
    upvar 1 $sessionVar session
    if {![dict exists $session circuits $name]} {
        error "ngspice: circuit $name was never loaded ([where [dict get $session context]])"
    }
    set title [dict get $session circuits $name title]
    set deck [dict get $session circuits $name deck]
    set context [dict get $session context]
    dict set context deck $deck
    dict set session context $context

    # setcirc numbers follow the load order, so find the circuit by title
    set index ""
    foreach line [checked session setcirc] {
        if {[regexp {^\s*(?:Current)?\s*(\d+)\s+(.*)$} $line -> number text]
            && [string equal -nocase [string trim $text] $title]} {
            set index $number
        }
    }
    if {$index eq ""} {
        error "ngspice: circuit '$title' is not loaded ([where $context])"
    }
    checked session "setcirc $index"
}

# ------------------------------------------------------------------
# Transient runs
# ------------------------------------------------------------------

# One measure of the current plot, by name.
proc usecap::ngspice::meas {sessionVar name spec} {
    upvar 1 $sessionVar session
    set lines [checked session "meas tran $name $spec"]
    foreach line $lines {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)} $line -> found value]
            && $found eq $name && [string is double -strict $value]} {
            return $value
        }
    }
    error "ngspice: measure $name printed no value ([where [dict get $session context]])"
}

# Commands of one transient. settings: step (max step, s), method (trap
# or gear), stop (s), tstep (s), options (more option words, optional)
proc usecap::ngspice::commands {settings} {
    set method [expr {[dict get $settings method] eq "gear" ? "gear" : "trapezoidal"}]
    set lines [list "option method=$method"]
    if {[dict exists $settings options] && [dict get $settings options] ne ""} {
        lappend lines "option [dict get $settings options]"
    }
    set tstep [expr {[dict exists $settings tstep] ? [dict get $settings tstep] : 1e-12}]
    lappend lines [format "tran %.6g %.12g 0 %.6g" $tstep [dict get $settings stop] [dict get $settings step]]
    return $lines
}

# Runs one transient, then the measure callback, which is called with
# the session variable's name and returns a dict of figures.
proc usecap::ngspice::transient {sessionVar settings measure} {
    upvar 1 $sessionVar session
    variable runs
    incr runs
    dict incr session runs
    set started [clock milliseconds]
    foreach line [commands $settings] {
        checked session $line
    }
    set values [{*}$measure session]
    command session "destroy all"
    puts [dict get $session log] [format "* run took %.2f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $values
}

# Settings of attempt index of the retry sequence, from the base.
proc usecap::ngspice::attempt_settings {base index} {
    variable sequence
    set attempt [lindex $sequence $index]
    if {$attempt eq ""} {
        error "ngspice: the retry sequence has no attempt $index"
    }
    set settings $base
    dict set settings step [expr {[dict get $base step] * [dict get $attempt scale]}]
    dict set settings method [dict get $attempt method]
    dict set settings attempt $index
    return $settings
}

# Runs a transient through the retry sequence. A run that fails after
# the sequence is an error naming the cell, pin, corner and deck.
# base: settings for the first attempt; first: index into the sequence
# to start from (a match that needs equal settings starts late).
proc usecap::ngspice::run {sessionVar base measure {first 0} {last end}} {
    upvar 1 $sessionVar session
    variable sequence
    set errors {}
    if {$last eq "end"} {
        set last [expr {[llength $sequence] - 1}]
    }
    for {set index $first} {$index <= $last} {incr index} {
        set settings [attempt_settings $base $index]
        if {[catch {transient session $settings $measure} result]} {
            lappend errors $result
            usecap::ngspice::command session "destroy all"

            # A ring that reaches its stop bound short of its periods has
            # stopped oscillating, and a smaller step cannot restart it.
            if {[regexp {measure\s+stop\s+when\S*\s*:\s*out of interval} $result]} {
                set context [dict get $session context]
                error "ngspice: the ring stopped short of its periods within the stop bound of\
                       [format %.4g [dict get $settings stop]] s, so no smaller step is tried ([where $context]): $result"
            }
            continue
        }
        return [list settings $settings values $result]
    }
    set context [dict get $session context]
    error "ngspice: run failed after [llength $errors] attempts ([where $context]): [lindex $errors end]"
}

proc usecap::ngspice::attempts {} {
    variable sequence
    return [llength $sequence]
}
