# ------------------------------------------------------------------
# drivers.tcl    Project driver Liberty of each corner
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. usecap.tcl]

set corners {typ_1p2V_3p3V_25C typ_1p5V_3p3V_25C}
set output [file join [pwd] build liberty]
set jobs [usecap::jobs::cores]
foreach {variable name} {USECAP_DRIVER_CORNERS corners USECAP_LIBERTY_DIR output USECAP_JOBS jobs} {
    if {[info exists ::env($variable)] && $::env($variable) ne ""} {
        set $name $::env($variable)
    }
}

proc fail {message} {
    puts stderr "drivers: $message"
    exit 1
}

# ------------------------------------------------------------------
# Characterisation, one worker a cell and corner
# ------------------------------------------------------------------

# Results are kept beside the Liberty, so that USECAP_DRIVERS_SAVED=1
# writes the files again from them without ngspice.
proc saved_path {output name cell} {
    return [file join $output data $name $cell.dict]
}

set started [clock milliseconds]
set saved [expr {[info exists ::env(USECAP_DRIVERS_SAVED)] && $::env(USECAP_DRIVERS_SAVED) eq "1"}]
set tasks {}
set keys {}
foreach name $corners {
    if {[catch {usecap::corner_of -corner $name} corner]} {
        fail $corner
    }
    set corner_of($name) $corner
    foreach cell $usecap::characterise::cells {
        if {$saved} {
            lappend tasks [list usecap::deck::read_text [saved_path $output $name $cell]]
        } else {
            lappend tasks [list usecap::characterise::cell $corner $cell]
        }
        lappend keys [list $name $cell]
    }
}
set failed 0
foreach outcome [usecap::jobs::run $tasks $jobs] key $keys {
    lassign $outcome status value
    lassign $key name cell
    if {$status ne "ok"} {
        puts stderr "drivers: $value"
        incr failed
        continue
    }
    lappend results($name) $value
    if {!$saved} {
        file mkdir [file dirname [saved_path $output $name $cell]]
        usecap::deck::write [saved_path $output $name $cell] $value
    }
    puts [format "drivers: %s %s, %d slews by %d loads, %d ngspice runs, %.1f s" $name $cell \
              [llength [dict get $value slews]] [llength [dict get $value loads]] \
              [dict get $value runs] [dict get $value seconds]]
}
if {$failed} {
    fail "$failed of [llength $tasks] cells failed, so no Liberty is written"
}

# ------------------------------------------------------------------
# Liberty, one file a corner
# ------------------------------------------------------------------

file mkdir $output
foreach name $corners {
    set corner $corner_of($name)
    set kit_name [file rootname [file tail [dict get $corner stdcell_lib]]]
    if {[catch {usecap::libwrite::library [dict get $corner stdcell] $kit_name $results($name)} text]} {
        fail $text
    }
    set path [file join $output [usecap::libwrite::library_name $kit_name].lib]
    usecap::deck::write $path $text
    puts "drivers: wrote $path"
}
puts [format "drivers: %d cells at %d corners characterised in %.1f s with %d workers" \
          [llength $usecap::characterise::cells] [llength $corners] \
          [expr {([clock milliseconds] - $started) / 1000.0}] $jobs]
