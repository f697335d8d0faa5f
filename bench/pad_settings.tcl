# ------------------------------------------------------------------
# pad_settings.tcl    Solver settings study of the hv decks
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. usecap.tcl]
source [file join $here common.tcl]
set bench_name pad_settings

# ------------------------------------------------------------------
# Corners, cases and settings
# ------------------------------------------------------------------

set corners {typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C}

set cases {
    {sg13g2_IOPadIn        pad p2c_open}
    {sg13g2_IOPadInOut30mA pad c2p_en=0}
}

# a quarter of the steps of r3_1_1_c80_w16 (the settings of da3bf94),
# the window at the ramp step, at reltol 1e-5
set reference {
    ring_step {0.0825 t_d} ring_reltol 1e-5 startup 3 averaged 5
    charge_step {0.003125 ramp} charge_window_step {0.003125 ramp} charge_reltol 1e-5 charge_lead 20
}

# Ring and ladder step as a share of t_d, periods of start-up and
# averaged, reltol; charge ramp pieces and maximum step in the window
# as shares of the ramp, reltol, the start before the first edge in
# ramps; stages of the hv ring, where ring is usecap::pad_ring's own.
set ring_stages [dict get $usecap::pad_ring stages]
set candidates [dict create]
set stage_counts [dict create]
foreach {name ring_step startup averaged ring_reltol charge_step window_step charge_reltol charge_lead stages} {
    r3_1_1_c80_w16        0.33 1 1 1e-3 0.0125  0.0625  1e-3 20 ring
    r4_1_1_c80_w16        0.25 1 1 1e-3 0.0125  0.0625  1e-3 20 ring
    r2_1_1_c80_w16        0.5  1 1 1e-3 0.0125  0.0625  1e-3 20 ring
    r3_1_2_c80_w16        0.33 1 2 1e-3 0.0125  0.0625  1e-3 20 ring
    r3_1_1_c40_w8         0.33 1 1 1e-3 0.025   0.125   1e-3 20 ring
    r3_1_1_c160_w32       0.33 1 1 1e-3 0.00625 0.03125 1e-3 20 ring
    r3_1_1_c80_w16_l10    0.33 1 1 1e-3 0.0125  0.0625  1e-3 10 ring
    r3_1_1_c80_w16_l5     0.33 1 1 1e-3 0.0125  0.0625  1e-3 5  ring
    r3_1_1_c80_w16_l2     0.33 1 1 1e-3 0.0125  0.0625  1e-3 2  ring
    r3_1_1_c80_w16_t3     0.33 1 1 3e-3 0.0125  0.0625  3e-3 20 ring
    r3_1_1_c40_w8_l5_t3   0.33 1 1 3e-3 0.025   0.125   3e-3 5  ring
    r3_1_1_c80_w16_s35    0.33 1 1 1e-3 0.0125  0.0625  1e-3 20 35
    r4_1_1_c160_w32       0.25 1 1 1e-3 0.00625 0.03125 1e-3 20 ring
    r4_1_1_c160_w16       0.25 1 1 1e-3 0.00625 0.0625  1e-3 20 ring
    r4_1_1_c80_w32        0.25 1 1 1e-3 0.0125  0.03125 1e-3 20 ring
    r4_1_1_c160_w32_l5    0.25 1 1 1e-3 0.00625 0.03125 1e-3 5  ring
    r4_1_1_c160_w32_l2    0.25 1 1 1e-3 0.00625 0.03125 1e-3 2  ring
} {
    dict set candidates $name [dict create \
        ring_step [list $ring_step t_d] ring_reltol $ring_reltol startup $startup averaged $averaged \
        charge_step [list $charge_step ramp] charge_window_step [list $window_step ramp] \
        charge_reltol $charge_reltol charge_lead $charge_lead]
    dict set stage_counts $name [expr {$stages eq "ring" ? $ring_stages : $stages}]
}
dict set stage_counts reference $ring_stages

# USECAP_STUDY_NAMES, when set, keeps only the candidates it names
if {[info exists ::env(USECAP_STUDY_NAMES)] && [string trim $::env(USECAP_STUDY_NAMES)] ne ""} {
    foreach name $::env(USECAP_STUDY_NAMES) {
        if {![dict exists $candidates $name]} {
            fail "USECAP_STUDY_NAMES: no candidate is named $name"
        }
    }
    set candidates [dict filter $candidates script {name settings} {
        expr {$name in $::env(USECAP_STUDY_NAMES)}
    }]
}

set folder [file join [pwd] build pad_settings]
set script [file normalize [info script]]

proc result_path {corner name} {
    return [file join $::folder $corner $name.txt]
}

# ------------------------------------------------------------------
# One corner and one set of settings, in a process of its own
# ------------------------------------------------------------------

# The largest settle ratio of the pin runs is kept, because a candidate
# with fewer stages must still leave 1% or less before the next edge.
proc measure_one {corner name settings} {
    dict set usecap::pad_ring stages [dict get $::stage_counts $name]
    set run [usecap::study::measure_cold $corner $::cases $settings [file join $::folder $corner $name] 2 pad_settings]
    set figures [dict create]
    set settle 0.0
    foreach result [dict get $run results] {
        set figures [dict merge $figures [usecap::study::figures $result]]
        set settle [expr {max($settle, [dict get $result ring figures settle ratio])}]
    }
    set f [open [result_path $corner $name] w]
    puts $f [list corner $corner name $name settings $settings stages [dict get $usecap::pad_ring stages] \
                 cpu [dict get $run cpu] runs [dict get $run runs] settle $settle \
                 commit [usecap::commit_of] figures $figures]
    close $f
    puts [format "%s %s: %.1f CPU-seconds, %d runs" $corner $name [dict get $run cpu] [dict get $run runs]]
}

if {[info exists ::env(USECAP_STUDY_RUN)]} {
    lassign $::env(USECAP_STUDY_RUN) corner name
    if {[catch {usecap::study::named $name $reference $candidates} settings]} {
        fail $settings
    }
    # a failure is kept as the run's result, so that a reused study
    # reports it without running it again
    if {[catch {measure_one $corner $name $settings} message]} {
        set f [open [result_path $corner $name] w]
        puts $f [list corner $corner name $name failed $message commit [usecap::commit_of]]
        close $f
        fail "$corner $name: $message"
    }
    exit 0
}

# ------------------------------------------------------------------
# Every corner and settings, two workers a process
# ------------------------------------------------------------------

set jobs [usecap::study::jobs 2]
set started [clock seconds]

# A candidate that fails, such as a ring too short to settle, is
# reported and left out of the choice. A failed reference ends the study.
set tasks [usecap::study::tasks $script $folder $corners [list reference {*}[dict keys $candidates]]]
foreach outcome [usecap::jobs::run [dict values $tasks] $jobs] pair [dict keys $tasks] {
    lassign $outcome status value
    if {$status ne "ok" && [lindex $pair 1] eq "reference"} {
        fail $value
    }
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

proc read_result {corner name} {
    set path [result_path $corner $name]
    if {[catch {usecap::deck::read_text $path} text] || [catch {dict size $text}]
        || !([dict exists $text failed] || ([dict exists $text figures] && [dict exists $text cpu]))} {
        fail "$path is missing or garbled"
    }
    return $text
}

proc fF {value} {
    return [format %.3f [expr {$value * 1e15}]]
}

set lines {}
set totals [dict create]
set commits {}
foreach corner $corners {
    set base [read_result $corner reference]
    lappend commits [dict get $base commit]
    lappend lines "" "$corner: reference [format %.0f [dict get $base cpu]] CPU-seconds, settle [format %.2f%% [expr {100 * [dict get $base settle]}]]"
    lappend lines [format "  %-20s %7s %5s %7s %7s  %s" settings CPU-s runs settle worst "figure (reference, candidate fF)"]
    dict for {name settings} $candidates {
        set result [read_result $corner $name]
        lappend commits [dict get $result commit]
        if {[dict exists $result failed]} {
            set why [dict get $result failed]
            if {[regexp {(\S+)/pad \S+ has not settled.* on the (\S+) edge \(([0-9.]+%) of its peak\)} $why -> cell edge left]} {
                set why "settle above 1% ($cell, $edge edge, $left as printed)"
            }
            lappend lines [format "  %-20s failed: %s" $name $why]
            dict set totals $name worst Inf
            dict set totals $name cpu Inf
            continue
        }
        set worst [usecap::study::compare [dict get $base figures] [dict get $result figures]]
        lappend lines [format "  %-20s %7.1f %5d %6.2f%% %7.3f  %s (%s, %s)" $name [dict get $result cpu] \
                           [dict get $result runs] [expr {100 * [dict get $result settle]}] [dict get $worst ratio] \
                           [dict get $worst figure] [fF [dict get $worst reference]] [fF [dict get $worst candidate]]]
        foreach {key value} [list cpu [dict get $result cpu] worst [dict get $worst ratio]] {
            set before [expr {[dict exists $totals $name $key] ? [dict get $totals $name $key] : 0.0}]
            dict set totals $name $key [expr {$key eq "cpu" ? $before + $value : max($before, $value)}]
        }
    }
}
set chosen [usecap::study::cheapest [dict filter $totals script {name entry} {
    expr {[dict get $entry worst] ne "Inf"}
}]]

set report {}
lappend report "Made by `sta -no_init -no_splash -exit bench/pad_settings.tcl` at commit [usecap::commit_of]\
    ([dict size $tasks] runs in [expr {([clock seconds] - $started) / 60}] minutes with $jobs processes of two workers,\
    the others reused); the runs were made at commit [join [lsort -unique $commits] {, }]."
lappend report "" "Each figure of the pad pins is compared with the reference run; worst is the largest\
    abs(candidate - reference) / max(0.05 fF, 0.2% of the reference). CPU-s is the process's own\
    and its ngspice sessions' time with an empty rung store, for both pins. settle is the largest\
    current left before the next edge, as a share of its peak (at most 1%)."
lappend report "" "reference ([dict get $stage_counts reference] stages): $reference"
dict for {name settings} $candidates {
    lappend report "$name ([dict get $stage_counts $name] stages): $settings"
}
lappend report {*}$lines
lappend report "" "cheapest within the bound at both corners: $chosen, [format %.0f [dict get $totals $chosen cpu]] CPU-seconds in all\
    ([dict get $candidates $chosen])"
set text [join $report \n]
puts $text
set f [open [file join $folder pad_settings.txt] w]
puts $f $text
close $f
