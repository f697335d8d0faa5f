# ------------------------------------------------------------------
# path_release.tcl    Committed receiver path report of a corner
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. usecap.tcl]

# sta takes no script arguments, so the corner comes by environment
if {![info exists ::env(USECAP_CORNER)]} {
    puts stderr "usage: USECAP_CORNER=NAME sta -no_init -no_splash -exit bench/path_release.tcl"
    exit 2
}
set corner_name $::env(USECAP_CORNER)
set command "USECAP_CORNER=$corner_name sta -no_init -no_splash -exit bench/path_release.tcl"

if {[catch {
    set commit [usecap::commit_of]
    set corner [usecap::corner_of -corner $corner_name]
    set driver_lib [usecap::driver_library $corner]
    set project [usecap::receiver::library_path $corner]
    set columns [dict create shipped [dict get $corner lib] project $project]
    set started [clock seconds]
    set rows [usecap::path::check $corner $columns $driver_lib]
    set minutes [expr {([clock seconds] - $started) / 60.0}]
    usecap::findings::save_path $corner_name $rows

    set lines [list "Made by `$command` at commit [expr {$commit eq "" ? "(none)" : $commit}], [format %.1f $minutes] minutes." ""]
    lappend lines "Shipped column: [dict get $corner lib]" "Project column: $project" "Drivers: $driver_lib" ""
    lappend lines [usecap::findings::path_text $rows]
    foreach column {shipped project} {
        set kept [lmap row $rows {expr {[dict get $row column] eq $column ? $row : [continue]}}]
        lappend lines "" "worst of the $column column: [usecap::path::row_text [usecap::path::worst $kept]]"
    }
    set f [open [file join $usecap::root reports path_$corner_name.txt] w]
    puts $f [join $lines \n]
    close $f
} message]} {
    puts stderr "path_release: $message"
    exit 1
}
