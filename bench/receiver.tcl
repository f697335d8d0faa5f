# ------------------------------------------------------------------
# receiver.tcl    Project receiver Liberty of each corner
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. usecap.tcl]

set options {}
foreach {variable option} {USECAP_RECEIVER_CORNERS -corners USECAP_LIBERTY_DIR -output USECAP_JOBS -jobs} {
    if {[info exists ::env($variable)] && $::env($variable) ne ""} {
        lappend options $option $::env($variable)
    }
}
if {[info exists ::env(USECAP_RECEIVER_SAVED)] && $::env(USECAP_RECEIVER_SAVED) eq "1"} {
    lappend options -saved
}

if {[catch {usecap::receiver {*}$options} message]} {
    puts stderr $message
    exit 1
}
