# ------------------------------------------------------------------
# store.test    Rung store: keys, files and two writers
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set usecap::store::folder [file join [pwd] build store]
file delete -force $usecap::store::folder

proc write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# two run folders with equal decks and includes
foreach run {one two} {
    write_file [file join [pwd] build decks $run diode_cards.lib] "* cards\n.model darea d (is=1e-15 tt=0)\n"
    write_file [file join [pwd] build decks $run header.spice] "* header\n.temp 25\n"
    write_file [file join [pwd] build decks $run ladder.sp] \
        "* usecapcheck ladder test\n.include diode_cards.lib\n.include \"[file join [pwd] build decks $run header.spice]\"\ncrung n5 0 0\n.end\n"
}
proc deck {run} {
    return [file join [pwd] build decks $run ladder.sp]
}

set commands {{alter crung = 1e-15} {option method=trapezoidal} {tran 1e-12 1e-8 0 5e-12}}

# ------------------------------------------------------------------
# Keys
# ------------------------------------------------------------------

test store-key-folders "equal decks in two run folders have one key" -body {
    expr {[usecap::store::key [deck one] $commands {}] eq [usecap::store::key [deck two] $commands {}]}
} -result 1

test store-key-include "an included file outside the kit is part of the key" -body {
    set before [usecap::store::key [deck two] $commands {}]
    write_file [file join [pwd] build decks two header.spice] "* header\n.temp 125\n"
    set after [usecap::store::key [deck two] $commands {}]
    expr {$before ne $after}
} -result 1

test store-key-commands "a changed step or capacitance is another key" -body {
    set base [usecap::store::key [deck one] $commands {}]
    set step [usecap::store::key [deck one] [lreplace $commands 2 2 {tran 1e-12 1e-8 0 2.5e-12}] {}]
    set rung [usecap::store::key [deck one] [lreplace $commands 0 0 {alter crung = 2e-15}] {}]
    list [expr {$base ne $step}] [expr {$base ne $rung}] [expr {$step ne $rung}]
} -result {1 1 1}

# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

set key_one [usecap::store::key [deck one] $commands {}]
set values {period 2.18e-09 rise 5.3e-11 fall 5.34e-11 settings {step 5e-12 method trap attempt 0}}

test store-round-trip "values are read back under their key" -body {
    set path [usecap::store::path test rung_3 $key_one]
    usecap::store::put $path $key_one $values
    set read [usecap::store::get $path $key_one]
    list [dict get $read rise] [dict get $read settings method] [llength [glob -directory [file dirname $path] *]]
} -result {5.3e-11 trap 1}

test store-missing "a missing file is no value" -body {
    usecap::store::get [usecap::store::path test rung_4 $key_one] $key_one
} -result {}

test store-other-key "a file that holds another key is not used" -body {
    set path [usecap::store::path test rung_5 $key_one]
    usecap::store::put $path [string repeat a 64] $values
    usecap::store::get $path $key_one
} -result {}

test store-garbled-header "a file without its header fails by name" -body {
    set path [write_file [usecap::store::path test rung_6 $key_one] "period 2.18e-09\n"]
    usecap::store::get $path $key_one
} -returnCodes error -match glob -result "store: */test/rung_6_*.txt is garbled: its first lines are not a store header"

test store-garbled-values "a file whose values were changed fails by name" -body {
    set path [usecap::store::path test rung_7 $key_one]
    usecap::store::put $path $key_one $values
    set text [string map {5.3e-11 5.4e-11} [usecap::deck::read_text $path]]
    write_file $path $text
    usecap::store::get $path $key_one
} -returnCodes error -match glob -result "store: */test/rung_7_*.txt is garbled: its values do not match their checksum"

test store-garbled-cut "a file cut short fails by name" -body {
    set path [usecap::store::path test rung_8 $key_one]
    usecap::store::put $path $key_one $values
    set text [usecap::deck::read_text $path]
    write_file $path [string range $text 0 end-20]
    usecap::store::get $path $key_one
} -returnCodes error -match glob -result "store: */test/rung_8_*.txt is garbled: *"

# ------------------------------------------------------------------
# Rungs of the ladder
# ------------------------------------------------------------------

# One rung of the typical 1.2 V ladder in a process of its own, with
# the store of this test. Prints the rung's period, and how many runs
# and store hits it took.
set child_script [write_file [file join [pwd] build rung_child.tcl] [string map [list @ROOT@ $project_root] {
    source [file join @ROOT@ usecap.tcl]
    set usecap::build [file join [pwd] build usecap_$::env(USECAP_CHILD)]
    set usecap::store::folder [file join [pwd] build store]
    set corner [usecap::corner_of -corner typ_1p2V_3p3V_25C]
    dict set corner dC 0.36e-15
    set session [usecap::open_session $corner child]

    # both writers ask the store at once
    close [open [file join [pwd] build ready_$::env(USECAP_CHILD)] w]
    while {[llength [glob -nocomplain -directory [file join [pwd] build] ready_*]] < $::env(USECAP_CHILDREN)} {
        after 50
    }
    set rung [usecap::ring::rung $session $corner 3 0]
    puts [format "period %.6e runs %d hits %d" [dict get $rung period] \
              [dict get [set $session] ladder_runs] $usecap::store::hits]
    usecap::close_session $session
}]]

proc start_child {name count} {
    return [open "|env USECAP_CHILD=$name USECAP_CHILDREN=$count sta -no_init -no_splash -exit [list $::child_script] 2>@1" r]
}

proc finish_child {chan} {
    set text [read $chan]
    if {[catch {close $chan} message]} {
        return "failed: $text $message"
    }
    return [lindex [split [string trim $text] \n] end]
}

test store-two-writers "two processes that write the same rung both succeed" -body {
    set first [start_child first 2]
    set second [start_child second 2]
    set outputs [list [finish_child $first] [finish_child $second]]
    set files [glob -nocomplain -directory [file join $usecap::store::folder typ_1p2V_3p3V_25C] rung_3_*]
    set periods {}
    foreach output $outputs {
        lappend periods [lindex $output 1]
    }
    list [lmap output $outputs {lrange $output 2 end}] [llength [lsort -unique $periods]] [llength $files]
} -result {{{runs 1 hits 0} {runs 1 hits 0}} 1 1}

test store-later-process "a later process reads the rung and runs nothing" -body {
    file delete {*}[glob -directory [file join [pwd] build] ready_*]
    set output [finish_child [start_child third 1]]
    lrange $output 2 end
} -result {runs 0 hits 1}

# ------------------------------------------------------------------
# Kept measurements of dcalc_check
# ------------------------------------------------------------------

set typical [usecap::corner_of -corner typ_1p2V_3p3V_25C]
set kept_result {cell sg13g2_IOPadOut30mA pin c2p case switching ring {matches {rise_capacitance {capacitance 3.47e-14}}}}

test store-kept-none "a pin never measured has no kept measurement" -body {
    usecap::kept_measurement $typical sg13g2_IOPadOut30mA c2p switching
} -result {}

test store-kept-used "a kept measurement of the same decks is used" -body {
    set case [usecap::bias_case [dict get $typical library] sg13g2_IOPadOut30mA c2p switching]
    lassign [usecap::measurement_place $typical sg13g2_IOPadOut30mA c2p $case] path key
    usecap::store::put $path $key $kept_result
    dict get [usecap::kept_measurement $typical sg13g2_IOPadOut30mA c2p switching] ring
} -result {matches {rise_capacitance {capacitance 3.47e-14}}}

test store-kept-other-settings "a kept measurement under other settings is not used" -body {
    set saved $usecap::settings
    dict set usecap::settings averaged 4
    set found [usecap::kept_measurement [usecap::corner_of -corner typ_1p2V_3p3V_25C] sg13g2_IOPadOut30mA c2p switching]
    set usecap::settings $saved
    set found
} -result {}

test store-kept-other-case "another bias case does not take the kept one" -body {
    set case [usecap::bias_case [dict get $typical library] sg13g2_IOPadInOut30mA c2p c2p_en=0]
    lassign [usecap::measurement_place $typical sg13g2_IOPadInOut30mA c2p $case] path key
    usecap::store::put $path $key $kept_result
    usecap::kept_measurement $typical sg13g2_IOPadInOut30mA c2p c2p_en=1
} -result {}

test store-kept-garbled "a garbled kept measurement fails by name" -body {
    set case [usecap::bias_case [dict get $typical library] sg13g2_IOPadOut30mA c2p switching]
    lassign [usecap::measurement_place $typical sg13g2_IOPadOut30mA c2p $case] path key
    write_file $path "garbage\n"
    usecap::kept_measurement $typical sg13g2_IOPadOut30mA c2p switching
} -returnCodes error -match glob -result "store: */measured/sg13g2_IOPadOut30mA_c2p_switching.txt is garbled: *"

cleanupTests
