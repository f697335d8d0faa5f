# ------------------------------------------------------------------
# common.tcl    Signoff environment and pin runs of the benches
# ------------------------------------------------------------------

# bench_name: the word that starts each error line of the bench
proc fail {message} {
    puts stderr "$::bench_name: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set, so the bench must run under signoff"
    }
    return $::env($name)
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# The corner that signoff names, checked against its Liberty header,
# with signoff's models after the project's diode cards.
proc signoff_corner {} {
    set name [environment SIGNOFF_CORNER]
    if {[catch {usecap::corner_of -corner $name} corner]} {
        fail $corner
    }
    foreach {variable key} {SIGNOFF_VDD vdd SIGNOFF_IOVDD iovdd SIGNOFF_TEMP temperature} {
        set value [environment $variable]
        if {abs($value - [dict get $corner $key]) > 1e-9} {
            fail "$variable is $value but the Liberty of $name gives $key [dict get $corner $key]"
        }
    }
    set header [environment SIGNOFF_HEADER]
    check_sections $corner $header
    set usecap::deck::header $header
    set usecap::build [file join [environment SIGNOFF_DIR] usecap]
    return $corner
}

# signoff's model header must take the sections that the corner's own
# decks would, or the bench and the release run measure different models
proc check_sections {corner header} {
    if {[catch {usecap::deck::read_text $header} text]} {
        fail $text
    }
    set found [dict create]
    foreach {line file section} [regexp -all -inline -line -nocase {^\s*\.lib\s+"?([^\s"]+)"?\s+(\S+)\s*$} $text] {
        dict set found [file tail $file] [string tolower $section]
    }
    foreach {file kind} {cornerMOSlv.lib mos cornerMOShv.lib mos cornerRES.lib res cornerCAP.lib cap cornerDIO.lib dio} {
        set wanted [dict get $corner sections $kind]
        if {![dict exists $found $file]} {
            fail "the signoff header $header takes no section of $file"
        }
        if {[dict get $found $file] ne $wanted} {
            fail "the signoff header takes [dict get $found $file] from $file, but corner [dict get $corner name] needs $wanted"
        }
    }
}

proc bench_jobs {} {
    if {[info exists ::env(USECAP_JOBS)]} {
        return $::env(USECAP_JOBS)
    }
    return [usecap::jobs::cores]
}

# Every pin and bias case of the set by both methods, one worker a
# cell. The rows need no held runs, so the Miller part is left to the
# release audit.
proc measure_pins {corner items} {
    if {[catch {usecap::measure_set $corner $items [bench_jobs] both {ring charge} 0} outcome]} {
        fail $outcome
    }
    foreach message [dict get $outcome errors] {
        puts stderr "$::bench_name: $message"
    }
    if {[llength [dict get $outcome errors]]} {
        fail "[llength [dict get $outcome errors]] cells of the [dict get $corner name] set failed"
    }
    set results [dict get $outcome results]
    if {[llength $results] != [llength $items]} {
        fail "[llength $results] results for [llength $items] pins of the [dict get $corner name] set"
    }
    return $results
}
