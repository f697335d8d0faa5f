# ------------------------------------------------------------------
# shift_cost.tcl    CPU time of one corner's delay shifts
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. usecap.tcl]

if {![info exists ::env(USECAP_CORNER)]} {
    puts stderr "usage: USECAP_CORNER=NAME sta -no_init -no_splash -exit bench/shift_cost.tcl"
    exit 2
}
set corner_name $::env(USECAP_CORNER)

if {[catch {
    set corner [usecap::corner_of -corner $corner_name]
    if {![dict get $corner audit]} {
        error "$corner_name has no shipped Liberty, so its audit gives no shift"
    }
    lassign [usecap::findings::load [file join $usecap::build $corner_name audit.json]] header rows
    set rows [lmap row $rows {dict set row shift ""; set row}]
    set dcalc_path [usecap::findings::dcalc_file $corner_name]
    set dcalc_rows [usecap::findings::load_dcalc $dcalc_path]

    # The shifts run again on one worker from the rows of the corner's
    # release run, in a build folder of their own. Only add_shifts with
    # its first four arguments is called, so the script also times a
    # checkout from before the shift decks' settings study.
    set usecap::build [file join $usecap::build shift_cost]
    set started [usecap::study::cpu_seconds]
    set clock [clock milliseconds]
    set shifted [usecap::add_shifts $corner $rows {sg13g2_buf_2 sg13g2_inv_8} $dcalc_rows]
    set cpu [expr {[usecap::study::cpu_seconds] - $started}]
    set wall [expr {([clock milliseconds] - $clock) / 1000.0}]

    set count 0
    foreach row $shifted {
        if {[dict get $row shift] ne ""} {
            incr count
        }
    }
    puts [format "shift_cost: %s at commit %s: %.1f CPU-seconds, %.1f s, %d ngspice runs, %d rows with a shift" \
              $corner_name [usecap::commit_of] $cpu $wall $usecap::ngspice::runs $count]
} message]} {
    puts stderr "shift_cost: $message"
    exit 1
}
