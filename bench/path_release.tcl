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
    lappend lines "Shipped column: [usecap::report_path [dict get $corner lib]]" \
        "Project column: [usecap::report_path $project]" "Drivers: [usecap::report_path $driver_lib]" ""

    # the project column less the paths that signoff/pending leaves out
    foreach column {shipped project} {
        set of_column [usecap::path::of_column $rows $column]
        if {$column eq "project"} {
            set split [usecap::left_out::split_paths $corner $of_column]
            set worst [usecap::path::worst [dict get $split kept]]
            lappend lines [format "path.error_ratio = %.3f, worst of %d kept paths of %d, %d left out: %.1f ps, %s, %s" \
                               [dict get $worst error_ratio] [llength [dict get $split kept]] [llength $of_column] \
                               [llength [dict get $split left]] [expr {[dict get $worst slew] * 1e12}] \
                               [dict get $worst load] [dict get $worst edge]]
            foreach pair [dict get $split left] {
                lassign $pair pending row
                lappend lines [format "  left out as %s: ratio %.3f" $pending [dict get $row error_ratio]]
            }
        } else {
            set worst [usecap::path::worst $of_column]
            lappend lines [format "path.shipped_error_ratio = %.3f, worst of %d paths, reported: %.1f ps, %s, %s" \
                               [dict get $worst error_ratio] [llength $of_column] [expr {[dict get $worst slew] * 1e12}] \
                               [dict get $worst load] [dict get $worst edge]]
        }
    }
    lappend lines "" [usecap::findings::path_text $rows] ""

    # the project column by stage
    set of_project [usecap::path::of_column $rows project]
    set summary [usecap::path::stage_summary $of_project]
    lappend lines "Project column by stage: OpenSTA's delay of each stage less the written deck's, in ps, with the p2c" \
        "slew of both tools (10% to 90%) and the hand-on term at buf_2's input (OpenSTA's slew there less the" \
        "deck's, both 20% to 80%). The stages add up to the path error." ""
    lappend lines [format "hand-on term from %.2f ps to %.2f ps at every load pin of p2c" \
                       {*}[lmap value [dict get $summary hand_on] {expr {$value * 1e12}}]]
    dict for {key error} [dict get $summary worst] {
        lassign $key stage edge
        lappend lines [format "  worst %-4s %-14s %8.2f ps" $edge $stage [expr {$error * 1e12}]]
    }
    lappend lines "" [usecap::path::stage_text $of_project] ""

    # the shipped arc against the project's, a finding about the kit
    lappend lines "Shipped pad-to-p2c tables against the project's at its grid points (error = (shipped - project) / abs(project)):" ""
    lappend lines [format "  %-5s %-10s %8s %8s %12s %12s %9s" edge table "slew ps" "load fF" "shipped ps" "project ps" "error %"]
    foreach kind {delay transition} {
        foreach entry [usecap::receiver::shipped_error [dict get $corner lib] $project $kind] {
            lassign $entry edge slew load shipped value error
            lappend lines [format "  %-5s %-10s %8.1f %8.1f %12.2f %12.2f %+9.1f" $edge $kind \
                               [expr {$slew * 1e12}] [expr {$load * 1e15}] [expr {$shipped * 1e12}] \
                               [expr {$value * 1e12}] [expr {100.0 * $error}]]
        }
    }
    set f [open [file join $usecap::root reports path_$corner_name.txt] w]
    puts $f [join $lines \n]
    close $f
} message]} {
    puts stderr "path_release: $message"
    exit 1
}
