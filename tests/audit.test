# ------------------------------------------------------------------
# audit.test    Method gap figure over a pin set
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

cleanupTests
