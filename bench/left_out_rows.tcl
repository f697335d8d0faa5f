# ------------------------------------------------------------------
# left_out_rows.tcl    Entries and pending rows of missed rows
# ------------------------------------------------------------------

# Prints, for the corners named in USECAP_CORNERS, the entries of
# bench/dcalc_left_out.tcl and bench/path_left_out.tcl and the rows of
# signoff/pending for every dcalc, playback and path row that misses its
# limit in the rows that the release reports last saved under
# build/usecap. Nothing is written: the lists change only by an edit.

source [file join [file dirname [file normalize [info script]]] .. usecap.tcl]

if {![info exists ::env(USECAP_CORNERS)] || $::env(USECAP_CORNERS) eq ""} {
    puts stderr "usage: USECAP_CORNERS='NAME ...' sta -no_init -no_splash -exit bench/left_out_rows.tcl"
    exit 2
}

proc slew_ps {slew} {
    return [format %.1f [expr {$slew * 1e12}]]
}

if {[catch {
    set entries {}
    set pending {}
    set paths {}
    set path_pending {}
    foreach corner $::env(USECAP_CORNERS) {
        set rows [usecap::findings::load_dcalc [usecap::findings::dcalc_file $corner]]

        # dcalc and playback rows, each missed slew and edge an entry
        foreach {row_set key words} {dcalc delay_ratio "project against netlist" playback playback_ratio "capacitor against netlist"} {
            set groups [dict create]
            foreach row [lsort -command {apply {{a b} {
                foreach field {driver cell pin case} {
                    set order [string compare [dict get $a $field] [dict get $b $field]]
                    if {$order} { return $order }
                }
                if {[dict get $a slew] != [dict get $b slew]} {
                    return [expr {[dict get $a slew] < [dict get $b slew] ? -1 : 1}]
                }
                return [string compare [dict get $a edge] [dict get $b edge]]
            }}} $rows] {
                if {!([dict get $row $key] > 1)} continue
                lappend entries [format "    {%-8s %-20s %-12s %-22s %-6s %-9s %-9s %-4s %.3f}" $row_set $corner \
                                     [dict get $row driver] [dict get $row cell] [dict get $row pin] [dict get $row case] \
                                     [format %.4g [dict get $row slew]] [dict get $row edge] [dict get $row $key]]
                set group "left_out:$row_set:$corner/[dict get $row driver]/[dict get $row cell]/[dict get $row pin]/[dict get $row case]"
                dict lappend groups $group [format "%s ps %s %.2f" [slew_ps [dict get $row slew]] [dict get $row edge] \
                                                [dict get $row $key]]
            }
            dict for {group items} $groups {
                lappend pending [format "%-90s %s ratio by slew and edge: %s" $group $words [join $items {, }]]
            }
        }

        # receiver paths of the project column
        set path_file [usecap::findings::path_file $corner]
        foreach row [usecap::findings::load_path $path_file] {
            if {[dict get $row column] ne "project" || !([dict get $row error_ratio] > 1)} continue
            lappend paths [format "    {%-20s %-7s %-5s %-4s %.3f}" $corner [format %.4g [dict get $row slew]] \
                               [dict get $row load] [dict get $row edge] [dict get $row error_ratio]]
            lappend path_pending [format "%-50s OpenSTA %.2f ps, ngspice %.2f ps, ratio %.3f" \
                                      [format "left_out:path:%s/%.0fps/%s/%s" $corner [expr {[dict get $row slew] * 1e12}] \
                                           [dict get $row load] [dict get $row edge]] \
                                      [expr {[dict get $row opensta] * 1e12}] [expr {[dict get $row ngspice] * 1e12}] \
                                      [dict get $row error_ratio]]
        }
    }
    puts "# bench/dcalc_left_out.tcl"
    puts [join $entries \n]
    puts "# bench/path_left_out.tcl"
    puts [join $paths \n]
    puts "# signoff/pending"
    puts [join [concat $pending $path_pending] \n]
} message]} {
    puts stderr "left_out_rows: $message"
    exit 1
}
