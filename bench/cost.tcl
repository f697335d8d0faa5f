# ------------------------------------------------------------------
# cost.tcl    CPU time per pin case, release 1 against now
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. usecap.tcl]

# the five distinct cases of the release-1 cells, the switching one
# with its held runs
set corner_name slow_1p08V_3p0V_125C
set cases {
    {sg13g2_IOPadOut30mA   c2p    switching}
    {sg13g2_IOPadInOut30mA c2p    c2p_en=0}
    {sg13g2_IOPadInOut30mA c2p    c2p_en=1}
    {sg13g2_IOPadInOut30mA c2p_en c2p=0}
    {sg13g2_IOPadInOut30mA c2p_en c2p=1}
}
set folder [file join [pwd] build cost]
set script [file normalize [info script]]

proc fail {message} {
    puts stderr "cost: $message"
    exit 1
}

# ------------------------------------------------------------------
# One set of settings, one worker, an empty rung store
# ------------------------------------------------------------------

if {[info exists ::env(USECAP_COST_RUN)]} {
    set name $::env(USECAP_COST_RUN)
    switch -- $name {
        release_1 { set settings $usecap::release_1 }
        now       { set settings $usecap::settings }
        default   { fail "no settings are named $name" }
    }
    if {[catch {usecap::study::measure_cold $corner_name $cases $settings [file join $folder $name] 1} run]} {
        fail $run
    }
    puts [format "cost: %s %.1f CPU-seconds %d runs %d cases" $name [dict get $run cpu] [dict get $run runs] \
              [llength $cases]]
    exit 0
}

# ------------------------------------------------------------------
# Both settings side by side
# ------------------------------------------------------------------

set tasks {}
foreach name {release_1 now} {
    lappend tasks [list usecap::jobs::child [list env USECAP_COST_RUN=$name sta -no_init -no_splash -exit $script] \
                       [file join $folder $name.log]]
}
set figures [dict create]
foreach outcome [usecap::jobs::run $tasks 2] name {release_1 now} {
    lassign $outcome status value
    if {$status ne "ok"} {
        fail $value
    }
    set line [lsearch -inline -regexp [split [usecap::deck::read_text $value] \n] "^cost: $name "]
    if {![regexp {^cost: \S+ ([0-9.]+) CPU-seconds (\d+) runs (\d+) cases$} $line -> cpu runs count]} {
        fail "$value has no cost line"
    }
    dict set figures $name [dict create cpu $cpu runs $runs per_case [expr {$cpu / $count}]]
}

puts "CPU-seconds per distinct pin case at $corner_name, one worker each, side by side, empty rung stores:"
foreach name {release_1 now} {
    puts [format "  %-10s %8.1f s per case (%.1f s, %d ngspice runs, %d cases)" $name \
              [dict get $figures $name per_case] [dict get $figures $name cpu] [dict get $figures $name runs] [llength $cases]]
}
puts [format "  ratio now / release_1: %.3f" [expr {[dict get $figures now cpu] / [dict get $figures release_1 cpu]}]]
puts "  settings now: $usecap::settings"
