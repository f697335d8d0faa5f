# ------------------------------------------------------------------
# pad_sizing.tcl    Loaded stage and stage count of the hv ring
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. usecap.tcl]
source [file join $here common.tcl]

set corners {
    typ_1p2V_3p3V_25C    typ_1p5V_3p3V_25C
    slow_1p08V_3p0V_125C slow_1p35V_3p0V_125C
    fast_1p32V_3p6V_m40C fast_1p65V_3p6V_m40C
    sf_1p2V_3p3V_25C     fs_1p2V_3p3V_25C
}

# the lightest and the heaviest pad pin of the kit's netlist
set cases {
    {sg13g2_IOPadIn        p2c_open}
    {sg13g2_IOPadInOut30mA c2p_en=0}
}

# loaded stage's nmos width, the pmos at three times it, and stages
set candidates {
    {1.6e-6 41}
    {1.5e-6 41}
    {1.5e-6 45}
}
set output [file join $usecap::root reports pad_sizing.txt]
set command "sta -no_init -no_splash -exit bench/pad_sizing.tcl"

# ------------------------------------------------------------------
# One pin run a case, after the corner's calibration
# ------------------------------------------------------------------

# n5's slews with the pin between the pad library's thresholds, as
# full-swing ramps, and the settle ratio. Returns {rise S fall S settle R}.
proc pin_run {corner cell case} {
    set sessionVar [usecap::open_session $corner $cell]
    set folder [usecap::run_folder $corner $cell]
    set status [catch {
        set corner [usecap::calibrate $sessionVar $corner $folder]
        set bias [usecap::bias_case [dict get $corner library] $cell pad $case]
        set deck [usecap::deck::ring $folder $corner [usecap::case_device $cell pad $bias] "$cell/pad $case"]
        usecap::ngspice::load $sessionVar ring:$cell $deck
        usecap::ngspice::select $sessionVar ring:$cell
        set values [dict get [usecap::ring::run $sessionVar $corner 1] values]
        set ramps [usecap::charge::ramps $corner [dict create rise [dict get $values slew_rise] fall [dict get $values slew_fall]]]
        dict set ramps settle [dict get $values settle ratio]
        set ramps
    } result options]
    usecap::close_session $sessionVar
    if {$status} {
        return -options $options $result
    }
    return $result
}

# ------------------------------------------------------------------
# Runs, one process a corner and candidate
# ------------------------------------------------------------------

if {[info exists ::env(USECAP_SIZING)]} {
    lassign $::env(USECAP_SIZING) corner_name width stages
    set usecap::build [file join [pwd] build pad_sizing "${corner_name}_${width}_$stages"]
    set usecap::store::folder [file join $usecap::build rungs]
    dict set usecap::pad_ring loaded [list $width [expr {3 * $width}]]
    dict set usecap::pad_ring stages $stages
    set corner [usecap::pad_corner [usecap::corner_of -corner $corner_name]]
    set pads [usecap::output_pads [dict get $corner library]]
    set ramps [concat {*}[lmap {driver entry} $pads {dict values [dict get $entry ramps]}]]
    puts [list range [tcl::mathfunc::min {*}$ramps] [tcl::mathfunc::max {*}$ramps]]
    foreach item $cases {
        lassign $item cell case
        if {[catch {pin_run $corner $cell $case} found]} {
            fail $found
        }
        puts [list case $cell $found]
    }
    exit 0
}

set tasks {}
foreach corner_name $corners {
    foreach candidate $candidates {
        lappend tasks [list usecap::jobs::child [list env USECAP_SIZING=[list $corner_name {*}$candidate] \
                                                    sta -no_init -no_splash -exit [file normalize [info script]]] \
                           [file join [pwd] build pad_sizing "${corner_name}_[join $candidate _].log"]]
    }
}
file mkdir [file join [pwd] build pad_sizing]
set started [clock seconds]
set outcomes [usecap::jobs::run $tasks [bench_jobs]]

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

set lines [list "Made by `$command` at commit [usecap::commit_of], [expr {([clock seconds] - $started) / 60}] minutes." "" \
               "Each row is one pin run of the hv ring at its corner. The ramps are n5's 10% to 90% slews over 0.8, against the" \
               "range of the output pads' first-index ramps, and settle is the current left before the next edge as a share of" \
               "its peak (at most 1%)." ""]
lappend lines [format "%-22s %-6s %-6s %-22s %-9s %-9s %-8s %s" corner "wn um" stages cell "rise ps" "fall ps" settle "output pads' ramps"]
set index 0
foreach corner_name $corners {
    foreach candidate $candidates {
        lassign [lindex $outcomes $index] status value
        incr index
        if {$status ne "ok"} {
            lappend lines [format "%-22s %-6s %-6s failed: %s" $corner_name [expr {[lindex $candidate 0] * 1e6}] \
                               [lindex $candidate 1] [lindex [split $value \n] end]]
            continue
        }
        set range ""
        foreach line [split [usecap::deck::read_text $value] \n] {
            switch -- [lindex $line 0] {
                range {
                    set range [lrange $line 1 2]
                }
                case {
                    lassign $line -> cell found
                    set inside [expr {min([dict get $found rise], [dict get $found fall]) >= [lindex $range 0]
                                      && max([dict get $found rise], [dict get $found fall]) <= [lindex $range 1]}]
                    lappend lines [format "%-22s %-6.2f %-6d %-22s %-9.0f %-9.0f %-8s %.0f to %.0f ps, %s" \
                                       $corner_name [expr {[lindex $candidate 0] * 1e6}] [lindex $candidate 1] $cell \
                                       [expr {[dict get $found rise] * 1e12}] [expr {[dict get $found fall] * 1e12}] \
                                       [format %.2f%% [expr {100 * [dict get $found settle]}]] \
                                       [expr {[lindex $range 0] * 1e12}] [expr {[lindex $range 1] * 1e12}] \
                                       [expr {$inside ? "within" : "outside"}]]
                }
            }
        }
    }
}
set f [open $output w]
puts $f [join $lines \n]
close $f
puts [join $lines \n]
