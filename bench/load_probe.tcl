# ------------------------------------------------------------------
# load_probe.tcl    Committed table of the OpenSTA load probe
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. usecap.tcl]
source [file join $here .. tcl load_probe.tcl]

set command "sta -no_init -no_splash -exit bench/load_probe.tcl"

if {[catch {
    set commit [usecap::commit_of]
    set reference [usecap::load_probe::reference]
    set started [clock milliseconds]
    set table [usecap::load_probe::table]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set lines [list "Made by `$command` at commit [expr {$commit eq "" ? "(none)" : $commit}],\
                     OpenSTA [sta::version], [format %.1f $seconds] s." ""]
    lappend lines \
        [format "Driver: %s %s to %s of %s at an input slew of %.1f ps, each edge named at its output." \
             $usecap::load_probe::driver [dict get $reference input] [dict get $reference output] \
             [usecap::report_path [usecap::load_probe::driver_library]] [expr {[dict get $reference slew] * 1e12}]] \
        "Load: one pin of a cell in [usecap::report_path [file join [usecap::load_probe::case_folder] $usecap::load_probe::loads]],\
             SPEF from tests/cases/load_probe_*.spef." \
        "Each row times report_dcalc -max at the input's values A and B. moves: either edge changed beyond\
             the last printed digit. per edge: the input changed the edge it names and left the other." ""
    lappend lines {*}$table

    set f [open [file join $usecap::root reports load_probe.txt] w]
    puts $f [join $lines \n]
    close $f
    puts [join $lines \n]
} message]} {
    puts stderr "load_probe: $message"
    exit 1
}
