# ------------------------------------------------------------------
# release.tcl    Release audit, reports and clean baseline
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. usecap.tcl]

set cells {
    sg13g2_IOPadIn sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA
    sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadTriOut30mA sg13g2_IOPadInOut4mA
}

# sta takes no script arguments, so the corner comes by environment
if {![info exists ::env(USECAP_CORNER)]} {
    puts stderr "usage: USECAP_CORNER=NAME sta -no_init -no_splash -exit bench/release.tcl"
    exit 2
}
set corner_name $::env(USECAP_CORNER)

set command "USECAP_CORNER=$corner_name sta -no_init -no_splash -exit bench/release.tcl"
set jobs [expr {[info exists ::env(USECAP_JOBS)] ? $::env(USECAP_JOBS) : [usecap::jobs::cores]}]

if {[catch {
    set commit [usecap::commit_of]
    set started [clock seconds]
    set all [usecap::audit -corner $corner_name -cells $cells -jobs $jobs]
    set reports [file join $usecap::root reports]

    # Each cell that shares its representative's core-side netlist is
    # measured once more in full here, and every figure must agree.
    set audit [set usecap::audits($corner_name)]
    set corner [usecap::corner_of -corner $corner_name]
    set members {}
    foreach result [dict get $audit results] {
        if {[dict exists $result measured_as]} {
            lappend members [list [dict get $result cell] [dict get $result pin] [dict get $result case]]
        }
    }
    set full {}
    if {[llength $members]} {
        set outcome [usecap::measure_set $corner $members $jobs both {ring charge} 1 0]
        if {[llength [dict get $outcome errors]]} {
            error [join [dict get $outcome errors] \n]
        }
        set full [dict get $outcome results]
    }
    set checked [usecap::merge_check [dict get $audit results] $full]
    set merge_rows [dict get $checked rows]
    set merge_notes [dict get $checked notes]
    puts [join [concat $merge_notes [usecap::findings::merge_lines $merge_rows]] \n]
    if {[llength [dict get $checked failures]]} {
        error "the merge check failed at $corner_name (a case that must stay apart\
               goes on the list in tcl/measured_apart.tcl):\n[join [dict get $checked failures] \n]"
    }
    set minutes [expr {([clock seconds] - $started) / 60.0}]

    # cases left out of the reports, printed here for the pending list
    set rows {}
    foreach row $all {
        set key [usecap::left_out::methods_key $corner_name [dict get $row cell] [dict get $row pin] [dict get $row case]]
        if {$key ne ""} {
            puts [format "%s, %s: ring %.3f fF, charge %.3f fF, gap ratio %.2f" \
                      $key [dict get $row attribute] \
                      [expr {[dict get $row ring] * 1e15}] [expr {[dict get $row charge] * 1e15}] \
                      [usecap::gap_ratio [dict get $row ring] [dict get $row charge]]]
        } else {
            lappend rows $row
        }
    }
    lassign [usecap::findings::load [file join $usecap::build $corner_name audit.json]] header
    set left_out [lmap entry [usecap::left_out::methods_at $corner_name] {lrange $entry 1 3}]
    if {[llength $left_out]} {
        dict lappend header notes "Left out of this report by bench/left_out.tcl, and listed in signoff/pending: [join $left_out {, }]"
    }
    foreach note $merge_notes {
        dict lappend header notes $note
    }
    dict set header merge_check $merge_rows
    set file [file join $usecap::build $corner_name report.json]
    usecap::findings::save $file $header $rows

    # findings, text and histograms
    set text [usecap::findings -file $file -format text]
    set f [open [file join $reports findings_$corner_name.txt] w]
    puts $f "Made by `$command` at commit [expr {$commit eq "" ? "(none)" : $commit}], [format %.1f $minutes] minutes with $jobs workers."
    puts $f ""
    puts $f $text
    close $f
    usecap::findings -file $file -format text -histogram [file join $reports findings_$corner_name.svg]

    # clean baseline of the planted faults
    usecap::baseline::write [usecap::baseline::path $corner_name] $rows "$command at commit $commit"
} message]} {
    puts stderr "release: $message"
    exit 1
}
