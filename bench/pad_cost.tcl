# ------------------------------------------------------------------
# pad_cost.tcl    CPU of one corner's seven pad cases
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. usecap.tcl]
source [file join $here common.tcl]
source [file join $here sets.tcl]
set bench_name pad_cost

# The pad cases on one worker with an empty rung store, as the audit
# bench measures them, with their C1 and C2 runs.
set corner_name [environment USECAP_CORNER]
set usecap::build [file join [pwd] build pad_cost $corner_name]
file delete -force $usecap::build
set usecap::store::folder [file join $usecap::build rungs]
if {[catch {usecap::corner_of -corner $corner_name} corner]} {
    fail $corner
}
set started [clock milliseconds]
set outcome [usecap::measure_set $corner $pad_pins 1]
if {[llength [dict get $outcome errors]]} {
    fail [join [dict get $outcome errors] \n]
}
puts [usecap::table [dict get $outcome results]]
foreach result [dict get $outcome results] {
    puts "[usecap::result_name $result]: [usecap::pad_note $result]"
}
puts [format "pad_cost: %s, %.1f s, %.1f CPU-seconds" $corner_name \
          [expr {([clock milliseconds] - $started) / 1000.0}] [usecap::study::cpu_seconds]]
