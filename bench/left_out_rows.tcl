# ------------------------------------------------------------------
# left_out_rows.tcl    Pending rows of missed timing rows
# ------------------------------------------------------------------

# Prints, for the corners named in USECAP_CORNERS, the signoff/pending
# row of every dcalc, playback and path row that misses its limit in
# the rows that the release reports last saved under build/usecap.
# Nothing is written: the pending file changes only by an edit.

source [file join [file dirname [file normalize [info script]]] .. usecap.tcl]

if {![info exists ::env(USECAP_CORNERS)] || $::env(USECAP_CORNERS) eq ""} {
    puts stderr "usage: USECAP_CORNERS='NAME ...' sta -no_init -no_splash -exit bench/left_out_rows.tcl"
    exit 2
}

proc by_slew_and_edge {a b} {
    if {[lindex $a 0] != [lindex $b 0]} {
        return [expr {[lindex $a 0] < [lindex $b 0] ? -1 : 1}]
    }
    return [string compare [lindex $a 1] [lindex $b 1]]
}

if {[catch {
    set lines {}
    foreach corner $::env(USECAP_CORNERS) {
        set rows [usecap::findings::load_dcalc [usecap::findings::dcalc_file $corner]]

        # dcalc and playback rows, a pending row a driver, pin and case
        foreach {row_set key} {dcalc delay_ratio playback playback_ratio} {
            set groups [dict create]
            foreach row $rows {
                if {!([dict get $row gated_$key] > 1)} continue
                set group "left_out:$row_set:$corner/[dict get $row driver]/[dict get $row cell]/[dict get $row pin]/[dict get $row case]"
                set point [list [expr {[dict get $row slew] * 1e12}] [dict get $row edge] [dict get $row gated_$key]]
                if {[dict get $row load_model] eq "fitted"} {
                    lappend point [dict get $row $key]
                }
                dict lappend groups $group $point
            }
            foreach group [lsort [dict keys $groups]] {
                lappend lines [usecap::left_out::rows_row $row_set $group [lsort -command by_slew_and_edge [dict get $groups $group]]]
            }
        }

        # receiver paths of the project column
        foreach row [usecap::findings::load_path [usecap::findings::path_file $corner]] {
            if {[dict get $row column] eq "project" && [dict get $row error_ratio] > 1} {
                lappend lines [usecap::left_out::path_row $row]
            }
        }
    }
    puts [join $lines \n]
} message]} {
    puts stderr "left_out_rows: $message"
    exit 1
}
