# ------------------------------------------------------------------
# path_candidate.tcl    Fitted p2c load against the pins' capacitance
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. usecap.tcl]

if {![info exists ::env(USECAP_CORNER)]} {
    puts stderr "usage: USECAP_CORNER=NAME sta -no_init -no_splash -exit bench/path_candidate.tcl"
    exit 2
}
set corner_name $::env(USECAP_CORNER)
set usecap::build [file join [pwd] build path_candidate $corner_name]

# Each path of the project column twice: with p2c loaded by its pins'
# capacitance, then by the sum of their C1 at p2c's own ramp.
if {[catch {
    set corner [usecap::corner_of -corner $corner_name]
    set driver_lib [usecap::driver_library $corner]
    set columns [dict create project [usecap::receiver::library_path $corner]]
    set rows(pins) [usecap::path::check $corner $columns $driver_lib]

    # The receiver stage at the first pad slew with the side inverters
    # replaced by capacitors of their Liberty pin capacitance, beside the
    # deck with the gates and OpenSTA
    set library [usecap::liberty::read $driver_lib -cells sg13g2_inv_8]
    set first [lindex $usecap::path::slews 0]
    set diagnosis {}
    foreach row $rows(pins) {
        if {[dict get $row slew] != $first} continue
        set load [dict get $row load]
        set edge [dict get $row edge]
        set value [dict get $library cells sg13g2_inv_8 pins A ${edge}_capacitance]
        set values [usecap::path::variant $corner $row "capacitors $load $edge" \
                        [list "^xside_${load}_(\\d+) .*\$" [format "cside\\1 side_${load}_\\1/A 0 %.6g" $value]]]
        set stage [lindex [dict get $row stages] 1]
        set receiver [expr {[dict get $values points pad_$load/p2c time] - [dict get $values points pad_$load/pad time]}]
        lappend diagnosis [format "  %-5s %-4s %9.2f %9.2f %9.2f   %9.2f %9.2f %9.2f" $load $edge \
                               [expr {[dict get $stage opensta] * 1e12}] [expr {$receiver * 1e12}] \
                               [expr {[dict get $stage ngspice] * 1e12}] [expr {[dict get $stage opensta_slew] * 1e12}] \
                               [expr {[dict get $values points pad_$load/p2c slew] * 1e12}] \
                               [expr {[dict get $stage ngspice_slew] * 1e12}]]
    }

    # p2c's 0-100% ramp of each load and edge, from OpenSTA's median slew
    set thresholds [usecap::path::thresholds_of [dict get $columns project]]
    set ramps [dict create]
    foreach load [dict keys $usecap::path::loads] {
        foreach edge {rise fall} {
            set share [expr {([dict get $thresholds slew_upper_threshold_pct_$edge]
                              - [dict get $thresholds slew_lower_threshold_pct_$edge]) / 100.0}]
            set slews [lsort -real [lmap row $rows(pins) {
                if {[dict get $row load] ne $load || [dict get $row edge] ne $edge} continue
                dict get [lindex [dict get $row stages] 1] opensta_slew
            }]]
            dict set ramps $load $edge [expr {[lindex $slews [expr {[llength $slews] / 2}]] / $share}]
        }
    }

    # C1 of each load pin at those ramps; a net takes one load for both edges
    set folder [usecap::run_folder $corner path_candidate]
    file delete -force $folder
    file mkdir $folder
    usecap::deck::prepare $folder $corner
    set session [usecap::ngspice::start $folder [dict create kit [dict get $corner kit] cell "path candidate" corner $corner_name]]
    set fitted [dict create]
    set status [catch {
        dict for {load count} $usecap::path::loads {
            set total 0.0
            foreach {cell times} [list sg13g2_buf_2 1 sg13g2_inv_8 $count] {
                foreach waveform [usecap::waveform::run session $corner $folder [list kind cell name $cell pin A] \
                                      "$cell/A at p2c $load" [dict get $ramps $load]] {
                    set total [expr {$total + $times * [dict get [usecap::waveform::split $waveform] c1] / 2.0}]
                }
            }
            dict set fitted $load $total
        }
    } message options]
    usecap::ngspice::stop session
    if {$status} {
        return -options $options $message
    }
    set usecap::path::p2c_fitted $fitted
    set rows(fitted) [usecap::path::check $corner $columns $driver_lib]
    set usecap::path::p2c_fitted {}

    puts "Made by `USECAP_CORNER=$corner_name sta -no_init -no_splash -exit bench/path_candidate.tcl` at commit [usecap::commit_of]."
    puts ""
    dict for {load ramp} $ramps {
        puts [format "  p2c %s: ramps %.1f ps rise, %.1f ps fall; fitted load %.2f fF" $load \
                  [expr {[dict get $ramp rise] * 1e12}] [expr {[dict get $ramp fall] * 1e12}] \
                  [expr {[dict get $fitted $load] * 1e15}]]
    }
    puts ""
    puts [format "The receiver stage at %.0f ps (delay from the pad to p2c and p2c slew, in ps), OpenSTA and the deck" [expr {$first * 1e12}]]
    puts "with the side inverters as capacitors of their pin capacitance and as gates:"
    puts [format "  %-5s %-4s %9s %9s %9s   %9s %9s %9s" load edge "sta" "spi cap" "spi gate" "slew sta" "slew cap" "slew gate"]
    puts [join $diagnosis \n]
    puts ""
    foreach model {pins fitted} {
        set worst [usecap::path::worst $rows($model)]
        set summary [usecap::path::stage_summary $rows($model)]
        puts [format "  %s: worst ratio %.3f at %.1f ps %s %s; hand-on %.2f ps to %.2f ps" $model \
                  [dict get $worst error_ratio] [expr {[dict get $worst slew] * 1e12}] [dict get $worst load] \
                  [dict get $worst edge] {*}[lmap value [dict get $summary hand_on] {expr {$value * 1e12}}]]
        dict for {key error} [dict get $summary worst] {
            puts [format "    %-16s %-4s worst stage error %7.2f ps" {*}$key [expr {$error * 1e12}]]
        }
        puts [usecap::path::stage_text $rows($model)]
    }
} message]} {
    puts stderr "path_candidate: $message"
    exit 1
}
