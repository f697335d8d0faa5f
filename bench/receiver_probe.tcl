# ------------------------------------------------------------------
# receiver_probe.tcl    Receiver Liberty between its grid points
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. usecap.tcl]

set command "sta -no_init -no_splash -exit bench/receiver_probe.tcl"
set report [file join $usecap::root reports receiver_probe.txt]
set corners $usecap::receiver::corners
if {[info exists ::env(USECAP_CORNERS)] && $::env(USECAP_CORNERS) ne ""} {
    set corners $::env(USECAP_CORNERS)
    set report [file join [pwd] build receiver_probe.txt]
}
set jobs [usecap::jobs::cores]
if {[info exists ::env(USECAP_JOBS)] && $::env(USECAP_JOBS) ne ""} {
    set jobs $::env(USECAP_JOBS)
}

proc ps {value} {
    return [format %.1f [expr {$value * 1e12}]]
}

proc ff {value} {
    return [format %.0f [expr {$value * 1e15}]]
}

if {[catch {
    set commit [usecap::commit_of]
    set started [clock seconds]

    # one worker a corner
    set tasks {}
    foreach name $corners {
        set corner [usecap::corner_of -corner $name]
        set library($name) [usecap::receiver::library_path $corner]
        lappend tasks [list usecap::receiver::probe $corner $library($name)]
    }
    set errors {}
    foreach outcome [usecap::jobs::run $tasks $jobs] name $corners {
        lassign $outcome status value
        if {$status ne "ok"} {
            lappend errors "$name: $value"
            continue
        }
        set rows($name) $value
        usecap::progress [format "%s: %d points, worst ratio %.3f" $name [llength $value] [lindex $value 0 5]]
    }
    if {[llength $errors]} {
        error "the probe failed at [llength $errors] of [llength $corners] corners:\n[join $errors \n]"
    }
    set minutes [expr {([clock seconds] - $started) / 60.0}]

    # worst point of each table
    set lines [list "Made by `$command` at commit [expr {$commit eq "" ? "(none)" : $commit}], [format %.1f $minutes] minutes." ""]
    lappend lines "Each project receiver Liberty against sg13g2_IOPadIn run again in ngspice at a quarter, a half and three" \
        "quarters of every slew and load interval, on the tables' bilinear interpolation. ratio is" \
        "abs(table - ngspice) / max(5% of abs(ngspice), 2 ps)." ""
    lappend lines [format "%-22s %-16s %9s %8s %10s %10s %7s" corner table "slew ps" "load fF" "table ps" "ngspice ps" ratio]
    foreach name $corners {
        foreach row [usecap::receiver::probe_worst $rows($name)] {
            lassign $row table slew load guess value ratio
            lappend lines [format "%-22s %-16s %9s %8.1f %10.2f %10.2f %7.3f" $name $table [ps $slew] \
                               [expr {$load * 1e15}] [expr {$guess * 1e12}] [expr {$value * 1e12}] $ratio]
        }
    }

    # the slew intervals where cell_rise changes sign, and the worst
    # cell_rise point of the probe inside them
    lappend lines "" "Slew intervals where cell_rise changes sign (load fF: from ps to ps), and the worst cell_rise point inside them:"
    foreach name $corners {
        set grid [usecap::receiver::library_tables $library($name)]
        set changes [usecap::receiver::sign_changes [dict get $grid slews] [dict get $grid loads] \
                         [dict get $grid tables cell_rise]]
        if {![llength $changes]} {
            error "cell_rise of $library($name) changes sign nowhere"
        }
        set worst [usecap::receiver::worst_at_sign_change $rows($name) $changes]
        lappend lines "  $name: [join [lmap change $changes {format "%s: %s-%s" [ff [lindex $change 0]] [ps [lindex $change 1]] [ps [lindex $change 2]]}] {, }]"
        lappend lines [format "    worst %.3f at %s ps and %.1f fF (table %.2f ps, ngspice %.2f ps)" [lindex $worst 5] \
                           [ps [lindex $worst 1]] [expr {[lindex $worst 2] * 1e15}] \
                           [expr {[lindex $worst 3] * 1e12}] [expr {[lindex $worst 4] * 1e12}]]
    }

    file mkdir [file dirname $report]
    usecap::deck::write $report [join $lines \n]\n
    usecap::progress "wrote $report"
} message]} {
    puts stderr "receiver_probe: $message"
    exit 1
}
