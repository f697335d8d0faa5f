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
    set corner [usecap::corner_of -corner $corner_name]
    usecap::left_out::entries $corner

    # At a corner with a dcalc set, the dcalc rows that its release run
    # saved set the measured side of each shift of the class.
    # The path is given from the working folder, so that the report's
    # command names no folder of this machine.
    set rows_option {}
    if {[dict get $corner audit]} {
        set rows_path [usecap::findings::dcalc_file $corner_name]
        set here "[pwd]/"
        if {[string first $here $rows_path] == 0} {
            set rows_path [string range $rows_path [string length $here] end]
        }
        usecap::findings::load_dcalc $rows_path
        set rows_option [list -rows $rows_path]
    }
    set started [clock seconds]
    set all [usecap::audit -corner $corner_name -cells $cells -jobs $jobs {*}$rows_option]
    set reports [file join $usecap::root reports]

    # Each cell that shares its representative's core-side netlist is
    # measured once more in full here, and every figure must agree.
    set audit [set usecap::audits($corner_name)]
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

    # Cases that signoff/pending leaves out stay out of the reports. Their
    # rows are printed as the pending file gives them, with this run's gaps.
    set items {}
    foreach row $all {
        set item [list [dict get $row cell] [dict get $row pin] [dict get $row case]]
        if {$item ni $items} {
            lappend items $item
        }
    }
    set left [lmap pair [dict get [usecap::left_out::split_methods $corner $items] left] {lindex $pair 1}]
    set apart [lmap entry [usecap::netlist::apart $corner] {lrange $entry 1 3}]
    set rows {}
    set gaps [dict create]
    foreach row $all {
        set item [list [dict get $row cell] [dict get $row pin] [dict get $row case]]
        if {$item ni $left} {
            lappend rows $row
            continue
        }
        dict set gaps $item [dict get $row attribute] [list [dict get $row ring] [dict get $row charge] \
                                                           [usecap::gap_ratio [dict get $row ring] [dict get $row charge]]]
    }
    puts "# left out at $corner_name, from `$command` at commit $commit"
    foreach item $left {
        lassign [dict get $gaps $item capacitance] ring charge ratio
        puts [usecap::left_out::methods_row $corner {*}$item $ring $charge $ratio \
                  [lindex [dict get $gaps $item rise_capacitance] 2] [lindex [dict get $gaps $item fall_capacitance] 2] \
                  [expr {$item in $apart}]]
    }
    lassign [usecap::findings::load [file join $usecap::build $corner_name audit.json]] header
    if {[llength $left]} {
        dict lappend header notes "Left out of this report, and listed in signoff/pending: [join [lmap item $left {join $item}] {, }]"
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
