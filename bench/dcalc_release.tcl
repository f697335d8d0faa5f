# ------------------------------------------------------------------
# dcalc_release.tcl    Committed dcalc and playback report of a corner
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. usecap.tcl]
source [file join $here sets.tcl]

# sta takes no script arguments, so the corner comes by environment
if {![info exists ::env(USECAP_CORNER)]} {
    puts stderr "usage: USECAP_CORNER=NAME sta -no_init -no_splash -exit bench/dcalc_release.tcl"
    exit 2
}
set corner_name $::env(USECAP_CORNER)
set command "USECAP_CORNER=$corner_name sta -no_init -no_splash -exit bench/dcalc_release.tcl"
set jobs [expr {[info exists ::env(USECAP_JOBS)] ? $::env(USECAP_JOBS) : [usecap::jobs::cores]}]

if {[catch {
    if {$corner_name ni $liberty_corners} {
        error "the dcalc and playback sets hold at the corners with a shipped Liberty ([join $liberty_corners {, }]), not at $corner_name"
    }
    set commit [usecap::commit_of]
    set started [clock seconds]
    set corner [usecap::corner_of -corner $corner_name]
    set library [usecap::driver_library $corner]

    # the pins as the audit bench measures them, without held runs
    set outcome [usecap::measure_set $corner $pins $jobs both {ring charge} 0]
    if {[llength [dict get $outcome errors]]} {
        error [join [dict get $outcome errors] \n]
    }
    set rows [usecap::playback::rows $corner $library [dict get $outcome results] $drivers $slews $jobs]
    set minutes [expr {([clock seconds] - $started) / 60.0}]
    usecap::findings::save_dcalc $rows

    # figures of each set less its left-out rows, as the audit bench gives them
    set lines [list "Made by `$command` at commit [expr {$commit eq "" ? "(none)" : $commit}],\
                     [format %.1f $minutes] minutes with $jobs workers." ""]
    lappend lines "Driver Liberty: [usecap::report_path $library]" \
        "Pad Liberty: [usecap::report_path [dict get $corner lib]]" ""
    foreach {row_set key figure} {dcalc gated_delay_ratio audit.delay_ratio playback gated_playback_ratio audit.playback_ratio} {
        set split [usecap::left_out::split_rows $corner $row_set $rows]
        set worst [usecap::playback::worst [dict get $split kept] $key]
        lappend lines [format "%s = %.3f, worst of %d kept rows of %d, %d left out: %s into %s/%s %s, slew %.1f ps, %s, %s load" \
                           $figure [dict get $worst $key] [llength [dict get $split kept]] [llength $rows] \
                           [llength [dict get $split left]] [dict get $worst driver] [dict get $worst cell] \
                           [dict get $worst pin] [dict get $worst case] [expr {[dict get $worst slew] * 1e12}] \
                           [dict get $worst edge] [dict get $worst load_model]]
    }
    set fitted [lsort -unique [lmap row $rows {
        if {[dict get $row load_model] ne "fitted"} continue
        format "%s/%s %s" [dict get $row cell] [dict get $row pin] [dict get $row case]
    }]]
    lappend lines "Gated on the fitted load: [llength $fitted] cases ([join $fitted {, }]); every other case on its capacitor."
    lappend lines [format "audit.kit_ratio = %.3f, worst of every row, reported" \
                       [dict get [usecap::playback::worst $rows kit_ratio] kit_ratio]]
    lappend lines "" [usecap::findings::dcalc_text $rows]

    set f [open [file join $usecap::root reports dcalc_$corner_name.txt] w]
    puts $f [join $lines \n]
    close $f
} message]} {
    puts stderr "dcalc_release: $message"
    exit 1
}
