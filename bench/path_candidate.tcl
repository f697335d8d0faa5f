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

    # p2c's 0-100% ramp of each load and edge, from OpenSTA's median slew
    set share [expr {([dict get [usecap::path::thresholds_of [dict get $columns project]] slew_upper_threshold_pct_rise]
                      - [dict get [usecap::path::thresholds_of [dict get $columns project]] slew_lower_threshold_pct_rise]) / 100.0}]
    set ramps [dict create]
    foreach load [dict keys $usecap::path::loads] {
        foreach edge {rise fall} {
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
