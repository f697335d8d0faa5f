# ------------------------------------------------------------------
# audit.test    Method gap, comparison and shift tables
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# a result as usecap::measure_device leaves it, capacitances in farads
proc result {cell pin ring charge} {
    return [dict create cell $cell pin $pin case test \
                ring [dict create matches [dict create capacitance [dict create capacitance $ring]]] \
                charge [dict create capacitance $charge rise $charge fall $charge]]
}

# ------------------------------------------------------------------
# Gap ratio against the limit of 1
# ------------------------------------------------------------------

test audit-gap-above "5.1% apart on 30 fF lies just above 1" -body {
    expr {[usecap::gap_ratio 31.53e-15 30e-15] > 1.0}
} -result 1

test audit-gap-below "4.9% apart on 30 fF lies just below 1" -body {
    expr {[usecap::gap_ratio 31.47e-15 30e-15] < 1.0}
} -result 1

test audit-gap-floor-above "0.51 fF apart on 5 fF lies above 1 by the 0.5 fF floor" -body {
    expr {[usecap::gap_ratio 5.51e-15 5e-15] > 1.0}
} -result 1

test audit-gap-floor-below "0.49 fF apart on 5 fF lies below 1" -body {
    expr {[usecap::gap_ratio 4.51e-15 5e-15] < 1.0}
} -result 1

test audit-gap-hand "ratio by hand: 1 fF on 40 fF is 0.5" -body {
    format %.6f [usecap::gap_ratio 41e-15 40e-15]
} -result 0.500000

# ------------------------------------------------------------------
# Worst pin of a set
# ------------------------------------------------------------------

test audit-worst-ab "worst of two unequal gaps, first order" -body {
    set worst [usecap::worst_gap [list [result A c2p 25.5e-15 25.4e-15] [result B c2p 37.0e-15 35.0e-15]]]
    list [dict get $worst result cell] [format %.4f [dict get $worst ratio]]
} -result {B 1.1429}

test audit-worst-ba "worst of two unequal gaps, second order" -body {
    set worst [usecap::worst_gap [list [result B c2p 37.0e-15 35.0e-15] [result A c2p 25.5e-15 25.4e-15]]]
    list [dict get $worst result cell] [format %.4f [dict get $worst ratio]]
} -result {B 1.1429}

test audit-worst-one-miss "one pin past the limit makes the set's figure exceed 1" -body {
    set worst [usecap::worst_gap [list [result A c2p 25.5e-15 25.4e-15] [result B c2p 31.6e-15 30e-15]]]
    expr {[dict get $worst ratio] > 1.0}
} -result 1

test audit-worst-empty "an empty set fails" -body {
    usecap::worst_gap {}
} -returnCodes error -match glob -result "*pin set is empty*"

test audit-worst-missing "a result without a charge value fails" -body {
    set broken [result A c2p 25.5e-15 25.4e-15]
    dict unset broken charge
    usecap::worst_gap [list $broken]
} -returnCodes error -match glob -result "*A/c2p test lacks a ring or charge capacitance*"

# ------------------------------------------------------------------
# One measurement of the union of a bench's sets
# ------------------------------------------------------------------

# the sets as the bench writes them, with columns aligned by spaces
set methods_set {
    {sg13g2_IOPadOut30mA   c2p    switching}
    {sg13g2_IOPadInOut30mA c2p    c2p_en=0}
}
set dcalc_set {
    {sg13g2_IOPadOut30mA   c2p    switching}
    {sg13g2_IOPadInOut30mA c2p    c2p_en=0}
    {sg13g2_IOPadInOut30mA c2p    c2p_en=1}
}

proc case_result {cell pin case} {
    return [dict create cell $cell pin $pin case $case]
}

test audit-union "the union takes each case once, in the order first given" -body {
    list [usecap::union_of $methods_set $dcalc_set] [usecap::union_of $dcalc_set $methods_set]
} -result {{{sg13g2_IOPadOut30mA c2p switching} {sg13g2_IOPadInOut30mA c2p c2p_en=0} {sg13g2_IOPadInOut30mA c2p c2p_en=1}} {{sg13g2_IOPadOut30mA c2p switching} {sg13g2_IOPadInOut30mA c2p c2p_en=0} {sg13g2_IOPadInOut30mA c2p c2p_en=1}}}

test audit-union-garbled "an item that is not a cell, a pin and a case fails" -body {
    usecap::union_of {{sg13g2_IOPadOut30mA c2p}}
} -returnCodes error -result "audit: 'sg13g2_IOPadOut30mA c2p' is not a cell, a pin and a bias case"

test audit-results-spaced "results are found for items written with spaces" -body {
    set results [list [case_result sg13g2_IOPadInOut30mA c2p c2p_en=1] [case_result sg13g2_IOPadOut30mA c2p switching] \
                     [case_result sg13g2_IOPadInOut30mA c2p c2p_en=0]]
    lmap result [usecap::results_for $results $methods_set] {dict get $result case}
} -result {switching c2p_en=0}

test audit-results-missing "an item without a result fails by name" -body {
    usecap::results_for [list [case_result sg13g2_IOPadOut30mA c2p switching]] $methods_set
} -returnCodes error -result "audit: 0 results for sg13g2_IOPadInOut30mA/c2p c2p_en=0, not 1"

test audit-results-twice "an item with two results fails by name" -body {
    usecap::results_for [list [case_result sg13g2_IOPadOut30mA c2p switching] \
                             [case_result sg13g2_IOPadOut30mA c2p switching]] [lrange $methods_set 0 0]
} -returnCodes error -result "audit: 2 results for sg13g2_IOPadOut30mA/c2p switching, not 1"

# ------------------------------------------------------------------
# Comparison with and without an audit column
# ------------------------------------------------------------------

# a measured pin with both edges, its ring steps and a Miller part
proc measured {cell pin} {
    set matches [dict create]
    foreach attribute {capacitance rise_capacitance fall_capacitance} ring {37.4e-15 34.8e-15 38.9e-15} \
        step {0.041 0.048 0.036} {
        dict set matches $attribute [dict create capacitance $ring step_td $step]
    }
    return [dict create cell $cell pin $pin case switching ring [dict create matches $matches] \
                charge [dict create capacitance 37.0e-15 rise 35.2e-15 fall 38.8e-15 \
                            settled_rise 36.1e-15 settled_fall 39.0e-15] \
                miller [dict create charge [dict create rise 1.2e-15 fall 0.9e-15]]]
}

proc pad_library {pin_data} {
    return [dict create file lent.lib cells [dict create sg13g2_IOPadOut30mA \
                                                 [dict create pins [dict create c2p $pin_data]]]]
}

set shipped_pin [dict create direction input capacitance 39.218e-15 \
                     rise_capacitance 36.0e-15 fall_capacitance 38.5e-15 \
                     rise_capacitance_range {34.17e-15 43.07e-15} fall_capacitance_range {34.17e-15 43.07e-15}]
set audit_keys {shipped range_min range_max error_ring error_charge inside_ring inside_charge finding}

proc columns {rows keys} {
    lmap row $rows {lmap key $keys {dict get $row $key}}
}

test audit-compare-shipped "a shipped corner fills the audit column from the Liberty" -body {
    set rows [usecap::compare {name typ_1p2V_3p3V_25C audit 1} [pad_library $shipped_pin] \
                  [measured sg13g2_IOPadOut30mA c2p]]
    list [columns $rows {shipped finding inside_charge}] \
        [format %.4f [dict get [lindex $rows 0] error_charge]]
} -result {{{39.218e-15 1 {}} {36.0e-15 0 1} {38.5e-15 0 1}} 0.0599}

test audit-compare-borrowed "a borrowing corner reads no shipped value and keeps its measured ones" -body {
    set rows [usecap::compare {name sf_1p2V_3p3V_25C audit 0} [pad_library {direction input}] \
                  [measured sg13g2_IOPadOut30mA c2p]]
    list [lsort -unique [concat {*}[columns $rows $audit_keys]]] \
        [columns $rows {corner attribute ring charge settled miller}] \
        [lmap row $rows {format %.3f [expr {[dict get $row gap] * 1e15}]}]
} -result {{{}} {{sf_1p2V_3p3V_25C capacitance 37.4e-15 37.0e-15 {} {}} {sf_1p2V_3p3V_25C rise_capacitance 34.8e-15 35.2e-15 36.1e-15 1.2e-15} {sf_1p2V_3p3V_25C fall_capacitance 38.9e-15 38.8e-15 39.0e-15 0.9e-15}} {0.400 -0.400 0.100}}

test audit-compare-borrowed-lent "a borrowing corner leaves the lender's values unread" -body {
    set rows [usecap::compare {name sf_1p2V_3p3V_25C audit 0} [pad_library $shipped_pin] \
                  [measured sg13g2_IOPadOut30mA c2p]]
    lsort -unique [concat {*}[columns $rows $audit_keys]]
} -result {{}}

test audit-compare-no-flag "a corner that does not say whether it audits fails" -body {
    usecap::compare {name typ_1p2V_3p3V_25C} [pad_library $shipped_pin] [measured sg13g2_IOPadOut30mA c2p]
} -returnCodes error -result "audit: corner typ_1p2V_3p3V_25C does not say whether it has an audit column"

test audit-compare-shipped-missing "a shipped corner whose pin lacks a value still fails" -body {
    usecap::compare {name typ_1p2V_3p3V_25C audit 1} [pad_library {direction input}] \
        [measured sg13g2_IOPadOut30mA c2p]
} -returnCodes error -result "audit: lent.lib: sg13g2_IOPadOut30mA/c2p has no capacitance"

test audit-report-path "reports name project files by their own path and kit files under \$PDK_ROOT" -body {
    list [usecap::report_path [file join $usecap::root liberty generated usecap_drivers_typ_1p20V_25C.lib]] \
        [usecap::report_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io lib sg13g2_io_typ_1p2V_3p3V_25C.lib]] \
        [usecap::report_path /elsewhere/x.lib]
} -result {liberty/generated/usecap_drivers_typ_1p20V_25C.lib {$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib} /elsewhere/x.lib}

# ------------------------------------------------------------------
# Tables that time the delay shift
# ------------------------------------------------------------------

set slow [usecap::corner::resolve -corner slow_1p08V_3p0V_125C]
set typical [usecap::corner::resolve -corner typ_1p2V_3p3V_25C]

test audit-tables-slow "a slow corner is timed on its project driver Liberty" -body {
    set tables [usecap::shift_tables $slow]
    list [file tail [dict get $tables project]] [dict get $tables text]
} -result {usecap_drivers_slow_1p08V_125C.lib {usecap_drivers_slow_1p08V_125C.lib, kit stdcell beside}}

test audit-tables-fast "so is a fast corner" -body {
    dict get [usecap::shift_tables [usecap::corner::resolve -corner fast_1p65V_3p6V_m40C]] text
} -result {usecap_drivers_fast_1p65V_m40C.lib, kit stdcell beside}

test audit-tables-unwritten "a shipped corner outside the characterised corners fails" -body {
    set saved $usecap::characterise::corners
    set usecap::characterise::corners {typ_1p2V_3p3V_25C}
    set status [catch {usecap::shift_tables $slow} message]
    set usecap::characterise::corners $saved
    list $status $message
} -result {1 {audit: no project driver Liberty is written at slow_1p08V_3p0V_125C, so its shifts cannot be timed}}

test audit-tables-typical "a typical corner is timed on the project driver Liberty" -body {
    set tables [usecap::shift_tables $typical]
    list [file tail [dict get $tables project]] [dict get $tables text]
} -result {usecap_drivers_typ_1p20V_25C.lib {usecap_drivers_typ_1p20V_25C.lib, kit stdcell beside}}

test audit-tables-typical-missing "a typical corner without its driver Liberty fails" -body {
    set saved $usecap::root
    set usecap::root [file join [pwd] empty_root]
    set status [catch {usecap::shift_tables $typical} message]
    set usecap::root $saved
    list $status $message
} -match glob -result {1 {the project driver Liberty */empty_root/liberty/generated/usecap_drivers_typ_1p20V_25C.lib is missing, so run usecap::characterise}}

test audit-tables-borrowed "a borrowing corner has no shift" -body {
    usecap::shift_tables [dict create name sf_1p2V_3p3V_25C audit 0]
} -returnCodes error -result "audit: sf_1p2V_3p3V_25C has no shipped Liberty, so there is no shipped load to shift from"

# dcalc::shift stands in for OpenSTA and ngspice, with made-up figures
proc fake_shift {corner driver cell pin loads library {sessionVar ""}} {
    lappend ::libraries $library
    set kit [dict create rise {setup_shift 3.6e-12 hold_shift -0.7e-12} fall {setup_shift -0.9e-12 hold_shift -2.8e-12}]
    set timed [expr {$library eq "" ? "" : $kit}]
    return [dict create timed $timed kit $kit physical {rise {shift 0.8e-12} fall {shift 0.1e-12}}]
}

# shifts of one driver in ps, a dash where none is given
proc shifts_ps {row driver} {
    lmap kind {setup hold kit_setup kit_hold physical} {
        set value [dict get $row shift $driver $kind]
        if {$value eq ""} {
            string cat -
        } else {
            format %.2f [expr {$value * 1e12}]
        }
    }
}

test audit-shifts-slow "at a slow corner both pairs are filled from its project Liberty and the kit's" -setup {
    rename usecap::dcalc::shift real_shift
    rename fake_shift usecap::dcalc::shift
    set ::libraries {}
} -body {
    set rows [usecap::compare $slow [pad_library $shipped_pin] \
                  [measured sg13g2_IOPadOut30mA c2p]]
    set rows [usecap::add_shifts $slow $rows sg13g2_buf_2]
    list [lmap library $::libraries {file tail $library}] [dict get [lindex $rows 0] shift] \
        [shifts_ps [lindex $rows 1] sg13g2_buf_2]
} -cleanup {
    rename usecap::dcalc::shift fake_shift
    rename real_shift usecap::dcalc::shift
} -result {usecap_drivers_slow_1p08V_125C.lib {} {3.60 -0.70 3.60 -0.70 0.80}}

test audit-shifts-typical "at a typical corner both pairs are filled from the project Liberty and the kit's" -setup {
    rename usecap::dcalc::shift real_shift
    rename fake_shift usecap::dcalc::shift
    set ::libraries {}
} -body {
    set rows [usecap::compare $typical [pad_library $shipped_pin] [measured sg13g2_IOPadOut30mA c2p]]
    set rows [usecap::add_shifts $typical $rows sg13g2_buf_2]
    list [lmap library $::libraries {file tail $library}] [shifts_ps [lindex $rows 2] sg13g2_buf_2]
} -cleanup {
    rename usecap::dcalc::shift fake_shift
    rename real_shift usecap::dcalc::shift
} -result {usecap_drivers_typ_1p20V_25C.lib {-0.90 -2.80 -0.90 -2.80 0.10}}

test audit-shift-slow-run "at a slow corner OpenSTA times the kit's tables and ngspice the physical shift" -body {
    set result [usecap::dcalc::shift $slow sg13g2_buf_2 sg13g2_IOPadOut30mA c2p {rise 30e-15 fall 50e-15} ""]
    usecap::dcalc::close_session $slow
    list [dict get $result timed] [file tail [dict get $result kit library]] \
        [expr {[dict get $result kit rise setup_shift] < 0}] [expr {[dict get $result kit fall setup_shift] > 0}] \
        [expr {[dict get $result physical rise shift] < 0}] [expr {[dict get $result physical fall shift] > 0}]
} -result {{} sg13g2_stdcell_slow_1p08V_125C.lib 1 1 1 1}

# ------------------------------------------------------------------
# Measured side of a shift
# ------------------------------------------------------------------

set charge_loads {rise 37.36e-15 fall 36.21e-15}

# A dcalc row of sg13g2_inv_8 into sg13g2_IOPadOut30mA/c2p: capacitor
# 37.36 fF at 58.0 ps and fitted 26.5 fF at 45.9 ps, netlist 45.3 ps.
proc shift_row {edge slew model delay playback args} {
    return [dict merge [dict create corner typ_1p2V_3p3V_25C driver sg13g2_inv_8 cell sg13g2_IOPadOut30mA pin c2p \
                            case switching edge $edge slew $slew load_model $model \
                            charge_load 37.36e-15 fitted_load 26.5e-15 project_delay 58.0e-12 fitted_delay 45.9e-12 \
                            netlist_delay 45.3e-12 gated_delay_ratio $delay gated_playback_ratio $playback] \
                [dict create {*}$args]]
}

proc loads_of {rows} {
    set loads [usecap::shift_loads $rows sg13g2_IOPadOut30mA c2p switching sg13g2_inv_8 $::charge_loads]
    return [list [dict get $loads load] [format %.3f [expr {[dict get $loads rise] * 1e15}]] \
                [format %.3f [expr {[dict get $loads fall] * 1e15}]]]
}

test audit-shift-load-none "without dcalc rows the measured side is the charge value" -body {
    loads_of {}
} -result {charge 37.360 36.210}

test audit-shift-load-capacitor "a case gated on its capacitor keeps the charge value" -body {
    loads_of [list [shift_row rise 96.6e-12 capacitor 0.4 0.4] [shift_row fall 96.6e-12 capacitor 0.4 0.4]]
} -result {charge 37.360 36.210}

test audit-shift-load-fitted "a case of the class whose rows pass takes the fitted load of each edge" -body {
    loads_of [list [shift_row rise 96.6e-12 fitted 0.2 0.999] [shift_row fall 96.6e-12 fitted 0.3 0.3 fitted_load 27.5e-15]]
} -result {fitted 26.500 27.500}

# By hand: the 10.86 fF from the fitted load to the capacitor take
# 12.1 ps, so the 0.6 ps that the fitted load is late needs
# 0.6 / 12.1 * 10.86 = 0.5385 fF less, 25.961 fF.
test audit-shift-load-netlist "an edge with a row that misses takes the load of the netlist delay, in either order" -body {
    set missing [shift_row rise 640.8e-12 fitted 1.2 0.5]
    set passing [shift_row rise 96.6e-12 fitted 0.2 0.3 netlist_delay 40e-12]
    set fall [shift_row fall 96.6e-12 fitted 0.3 0.3]
    list [loads_of [list $missing $passing $fall]] [loads_of [list $fall $passing $missing]]
} -result {{netlist 25.961 26.500} {netlist 25.961 26.500}}

test audit-shift-load-playback "a playback row just past 1 also takes the netlist load" -body {
    lindex [loads_of [list [shift_row rise 96.6e-12 fitted 0.2 1.001] [shift_row fall 96.6e-12 fitted 0.3 0.3]]] 0
} -result netlist

test audit-shift-load-equal "a missed row whose fitted load equals its charge value fails by name" -body {
    loads_of [list [shift_row rise 96.6e-12 fitted 1.2 0.5 fitted_load 37.36e-15] [shift_row fall 96.6e-12 fitted 0.3 0.3]]
} -returnCodes error -result {audit: the fitted load of sg13g2_IOPadOut30mA/c2p switching equals its charge value, so no line through them reaches the netlist delay of sg13g2_inv_8}

test audit-shift-load-missing "rows that hold no row of the case or of an edge fail by name" -body {
    list [catch {usecap::shift_loads [list [shift_row rise 96.6e-12 fitted 0.2 0.2 cell sg13g2_IOPadOut4mA]] \
                     sg13g2_IOPadOut30mA c2p switching sg13g2_inv_8 $charge_loads} one] $one \
        [catch {loads_of [list [shift_row rise 96.6e-12 fitted 0.2 0.2]]} two] $two
} -result {1 {audit: the dcalc rows hold no row of sg13g2_inv_8 into sg13g2_IOPadOut30mA/c2p switching} 1 {audit: the dcalc rows hold no fall row of sg13g2_inv_8 into sg13g2_IOPadOut30mA/c2p switching}}


# ------------------------------------------------------------------
# Pad pins
# ------------------------------------------------------------------

test audit-pad-pins "the pad joins the pins where it carries a capacitance" -body {
    set library [dict get $typical library]
    lmap cell {sg13g2_IOPadIn sg13g2_IOPadInOut30mA sg13g2_IOPadTriOut4mA sg13g2_IOPadOut30mA} {
        list [usecap::audit_pins $library $cell] \
            [expr {"pad" in [usecap::audit_pins $library $cell] ? [usecap::audit_cases $library $cell pad] : "-"}]
    }
} -result {{pad p2c_open} {{c2p c2p_en pad} c2p_en=0} {{c2p c2p_en pad} c2p_en=0} {c2p -}}

test audit-pad-out "an Out cell's pad has no case, and says why" -body {
    usecap::audit_cases [dict get $typical library] sg13g2_IOPadOut30mA pad
} -returnCodes error -match glob -result {measure: sg13g2_IOPadOut30mA/pad has no capacitance attribute in sg13g2_io_typ_1p2V_3p3V_25C.lib (an Out cell's pad is a plain output)*}

# usecap::pad_shifts stands in for OpenSTA, with made-up figures that
# differ by driver and edge
proc fake_pad_shifts {corner result} {
    set rows {}
    foreach driver {sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA} setup {-60e-12 -15e-12} over {1 0} {
        foreach edge {fall rise} scale {0.5 1.0} {
            lappend rows [dict create driver $driver edge $edge load 1e-12 shipped 240e-15 measured 90e-15 \
                              shift [expr {$setup * $scale}] hold_shift [expr {$setup * $scale / 2}] \
                              max_capacitance 1.1e-12 over_max $over]
        }
    }
    return $rows
}

proc pad_result {} {
    set matches [dict create]
    foreach attribute {capacitance rise_capacitance fall_capacitance} ring {212.3e-15 203.5e-15 217.9e-15} {
        dict set matches $attribute [dict create capacitance $ring step_td 0.05]
    }
    return [dict create cell sg13g2_IOPadInOut30mA pin pad case c2p_en=0 ring [dict create matches $matches] \
                charge [dict create capacitance 223.2e-15 rise 224.3e-15 fall 222.1e-15 \
                            settled_rise 235.9e-15 settled_fall 235.9e-15]]
}

test audit-pad-shifts "each pad row takes its edge's shift of every output pad, with C1 as its load" -setup {
    rename usecap::pad_shifts real_pad_shifts
    rename fake_pad_shifts usecap::pad_shifts
} -body {
    set result [pad_result]
    set rows [usecap::compare $typical [dict get $typical library] $result]
    set notes {}
    set rows [usecap::add_pad_shifts $typical $rows [list $result] notes]
    list [dict get [lindex $rows 0] shift] \
        [lmap row [lrange $rows 1 2] {
            list [dict get $row attribute] [shifts_ps $row sg13g2_IOPadOut4mA] [shifts_ps $row sg13g2_IOPadOut30mA] \
                [dict get $row shift_load]
        }] [llength $notes] [lindex $notes 0]
} -cleanup {
    rename usecap::pad_shifts fake_pad_shifts
    rename real_pad_shifts usecap::pad_shifts
} -result {{} {{rise_capacitance {-60.00 -30.00 - - -} {-15.00 -7.50 - - -} {sg13g2_IOPadOut4mA c1 sg13g2_IOPadOut30mA c1}} {fall_capacitance {-30.00 -15.00 - - -} {-7.50 -3.75 - - -} {sg13g2_IOPadOut4mA c1 sg13g2_IOPadOut30mA c1}}} 2 {sg13g2_IOPadOut4mA into sg13g2_IOPadInOut30mA/pad c2p_en=0, fall: its first load index and the pin, 1240.0 fF, lie above its max_capacitance of 1100.0 fF}}

test audit-pad-core-shifts "the stdcell drivers' shifts leave a pad row alone" -setup {
    rename usecap::dcalc::shift real_shift
    rename fake_shift usecap::dcalc::shift
    set ::libraries {}
} -body {
    set rows [usecap::compare $typical [dict get $typical library] [pad_result]]
    set rows [usecap::add_shifts $typical $rows sg13g2_buf_2]
    list [llength $::libraries] [lmap row $rows {dict get $row shift}]
} -cleanup {
    rename usecap::dcalc::shift fake_shift
    rename real_shift usecap::dcalc::shift
} -result {0 {{} {} {}}}
cleanupTests
