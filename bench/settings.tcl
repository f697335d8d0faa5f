# ------------------------------------------------------------------
# settings.tcl    Solver settings study of the ring and charge decks
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. usecap.tcl]

# ------------------------------------------------------------------
# Corners, cases and settings
# ------------------------------------------------------------------

set corners {typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C}

# the switching case brings its held runs and the Miller part
set cases {
    {sg13g2_IOPadOut30mA   c2p    switching}
    {sg13g2_IOPadInOut30mA c2p_en c2p=0}
}

# a quarter of the release-1 steps, at reltol 1e-5
set reference {
    ring_step {2.5e-12 s} ring_reltol 1e-5 startup 3 averaged 5
    charge_step {0.25e-12 s} charge_window_step {0.25e-12 s} charge_reltol 1e-5 charge_lead 20
}

# Ring and ladder step as a share of t_d, periods of start-up and
# averaged, reltol; charge ramp pieces and maximum step in the window
# as shares of the ramp, reltol, and the start before the first edge in
# ramps.
set candidates [dict create release_1 $usecap::release_1]
foreach {name ring_step startup averaged ring_reltol charge_step window_step charge_reltol charge_lead} {
    r8_3_5_c80_w80    0.125 3 5 1e-3 0.0125  0.0125  1e-3 20
    r4_3_5_c40_w40    0.25  3 5 1e-3 0.025   0.025   1e-3 20
    r4_1_1_c40_w8     0.25  1 1 1e-3 0.025   0.125   1e-3 20
    r4_1_1_c80_w16    0.25  1 1 1e-3 0.0125  0.0625  1e-3 20
    r3_3_5_c80_w16    0.33  3 5 1e-3 0.0125  0.0625  1e-3 20
    r3_1_2_c80_w16    0.33  1 2 1e-3 0.0125  0.0625  1e-3 20
    r3_1_1_c40_w8     0.33  1 1 1e-3 0.025   0.125   1e-3 20
    r3_1_1_c80_w8     0.33  1 1 1e-3 0.0125  0.125   1e-3 20
    r3_1_1_c80_w16    0.33  1 1 1e-3 0.0125  0.0625  1e-3 20
    r3_1_1_c160_w32   0.33  1 1 1e-3 0.00625 0.03125 1e-3 20
    r3_1_1_c80_w16_l5 0.33  1 1 1e-3 0.0125  0.0625  1e-3 5
    r3_1_1_c80_w16_t2 0.33  1 1 2e-3 0.0125  0.0625  2e-3 20
    r3_1_1_c80_w16_t4 0.33  1 1 1e-4 0.0125  0.0625  1e-4 20
    r2_1_1_c80_w16    0.5   1 1 1e-3 0.0125  0.0625  1e-3 20
} {
    dict set candidates $name [dict create \
        ring_step [list $ring_step t_d] ring_reltol $ring_reltol startup $startup averaged $averaged \
        charge_step [list $charge_step ramp] charge_window_step [list $window_step ramp] \
        charge_reltol $charge_reltol charge_lead $charge_lead]
}

set folder [file join [pwd] build settings]
set script [file normalize [info script]]

proc fail {message} {
    puts stderr "settings: $message"
    exit 1
}

proc result_path {corner name} {
    return [file join $::folder $corner $name.txt]
}

# ------------------------------------------------------------------
# One corner and one set of settings, in a process of its own
# ------------------------------------------------------------------

proc measure_one {corner name settings} {
    set run [usecap::study::measure_cold $corner $::cases $settings [file join $::folder $corner $name] 2]
    set figures [dict create]
    foreach result [dict get $run results] {
        set figures [dict merge $figures [usecap::study::figures $result]]
        set t_d [dict get $result t_d]
        set dC [dict get $result dC]
    }
    set f [open [result_path $corner $name] w]
    puts $f [list corner $corner name $name settings $settings cpu [dict get $run cpu] runs [dict get $run runs] \
                 t_d $t_d dC $dC commit [usecap::commit_of] figures $figures]
    close $f
    puts [format "%s %s: %.1f CPU-seconds, %d runs" $corner $name [dict get $run cpu] [dict get $run runs]]
}

if {[info exists ::env(USECAP_STUDY_RUN)]} {
    lassign $::env(USECAP_STUDY_RUN) corner name
    if {[catch {usecap::study::named $name $reference $candidates} settings]} {
        fail $settings
    }
    if {[catch {measure_one $corner $name $settings} message]} {
        fail "$corner $name: $message"
    }
    exit 0
}

# ------------------------------------------------------------------
# Every corner and settings, two workers a process
# ------------------------------------------------------------------

set jobs [usecap::study::jobs 2]
set started [clock seconds]
# the references take longest, so they start first
set tasks [usecap::study::tasks $script $folder $corners [list reference {*}[dict keys $candidates]]]
foreach outcome [usecap::jobs::run [dict values $tasks] $jobs] {
    lassign $outcome status value
    if {$status ne "ok"} {
        fail $value
    }
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

proc read_result {corner name} {
    set path [result_path $corner $name]
    if {[catch {usecap::deck::read_text $path} text] || [catch {dict size $text}]
        || ![dict exists $text figures] || ![dict exists $text cpu]} {
        fail "$path is missing or garbled"
    }
    return $text
}

set lines {}
set totals [dict create]
foreach corner $corners {
    set base [read_result $corner reference]
    lappend lines "" "$corner: reference [format %.0f [dict get $base cpu]] CPU-seconds,\
        t_d [format %.2f [expr {[dict get $base t_d] * 1e12}]] ps, dC [format %.4f [expr {[dict get $base dC] * 1e15}]] fF"
    lappend lines [format "  %-16s %8s %5s %7s  %s" settings CPU-s runs worst "figure (reference, candidate fF)"]
    dict for {name settings} $candidates {
        set result [read_result $corner $name]
        set worst [usecap::study::compare [dict get $base figures] [dict get $result figures]]
        lappend lines [format "  %-16s %8.1f %5d %7.3f  %s (%.3f, %.3f)" $name [dict get $result cpu] \
                           [dict get $result runs] [dict get $worst ratio] [dict get $worst figure] \
                           [expr {[dict get $worst reference] * 1e15}] [expr {[dict get $worst candidate] * 1e15}]]
        dict set totals $name cpu [expr {[expr {[dict exists $totals $name cpu] ? [dict get $totals $name cpu] : 0.0}] + [dict get $result cpu]}]
        dict set totals $name worst [expr {max([expr {[dict exists $totals $name worst] ? [dict get $totals $name worst] : 0.0}], [dict get $worst ratio])}]
    }
}
set chosen [usecap::study::cheapest $totals]

# the chosen settings against release 1
foreach corner $corners {
    set worst [usecap::study::compare [dict get [read_result $corner release_1] figures] \
                   [dict get [read_result $corner $chosen] figures]]
    lappend lines "" [format "%s: %s against release_1, worst %.3f on %s (%.3f fF, %.3f fF)" $corner $chosen \
                          [dict get $worst ratio] [dict get $worst figure] \
                          [expr {[dict get $worst reference] * 1e15}] [expr {[dict get $worst candidate] * 1e15}]]
}

# results kept from an earlier run name their own commit
set commits {}
foreach corner $corners {
    foreach name [list reference {*}[dict keys $candidates]] {
        set result [read_result $corner $name]
        if {[dict exists $result commit] && [dict get $result commit] ni $commits} {
            lappend commits [dict get $result commit]
        }
    }
}

set report {}
lappend report "Made by `sta -no_init -no_splash -exit bench/settings.tcl` at commit [usecap::commit_of],\
    [expr {([clock seconds] - $started) / 60}] minutes with $jobs processes of two workers;\
    the runs were made at commit [join $commits {, }]."
lappend report "" "Every figure of each case is compared with the reference run; worst is the largest\
    abs(candidate - reference) / max(0.05 fF, 0.2% of the reference). CPU-s is the process's own\
    and its ngspice sessions' time with an empty rung store."
lappend report "" "reference: $reference"
dict for {name settings} $candidates {
    lappend report "$name: $settings"
}
lappend report {*}$lines
lappend report "" "cheapest within the bound at every corner: $chosen ([dict get $candidates $chosen])"
set text [join $report \n]
puts $text
set f [open [file join $folder settings.txt] w]
puts $f $text
close $f
