# ------------------------------------------------------------------
# drivers.tcl    Project driver Liberty of each corner
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. usecap.tcl]

set options {}
foreach {variable option} {USECAP_DRIVER_CORNERS -corners USECAP_LIBERTY_DIR -output USECAP_JOBS -jobs} {
    if {[info exists ::env($variable)] && $::env($variable) ne ""} {
        lappend options $option $::env($variable)
    }
}
if {[info exists ::env(USECAP_DRIVERS_SAVED)] && $::env(USECAP_DRIVERS_SAVED) eq "1"} {
    lappend options -saved
}

if {[catch {usecap::characterise {*}$options} message]} {
    puts stderr $message
    exit 1
}
