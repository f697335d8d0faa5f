# ------------------------------------------------------------------
# left_out.test    Left-out lists and their pending keys
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set committed [list $usecap::left_out::methods_file $usecap::left_out::rows_file]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc use_lists {methods rows} {
    set usecap::left_out::methods_file $methods
    set usecap::left_out::rows_file $rows
}

proc use_cases {} {
    use_lists [case_file left_out_cases.tcl] [case_file dcalc_left_out_rows.tcl]
}

proc use_committed {} {
    use_lists {*}$::committed
}

# sg13g2_inv_8 into sg13g2_IOPadOut30mA/c2p at typ 1.2 V, 96.6 ps fall
proc dcalc_row {args} {
    return [dict merge [dict create corner typ_1p2V_3p3V_25C driver sg13g2_inv_8 cell sg13g2_IOPadOut30mA \
                            pin c2p case switching slew 96.6e-12 edge fall] [dict create {*}$args]]
}

# key -> text of every left_out row of signoff/pending
proc pending_rows {} {
    set rows [dict create]
    foreach line [split [usecap::deck::read_text [file join $::project_root signoff pending]] \n] {
        if {[regexp {^(left_out:\S+)\s+(.*)$} $line -> key text]} {
            dict set rows $key $text
        }
    }
    return $rows
}

# entry -> row of the dcalc table that it names
proc entry_row {entry} {
    lassign $entry row_set corner driver cell pin case slew edge
    return [dict create corner $corner driver $driver cell $cell pin $pin case $case slew $slew edge $edge]
}

# ------------------------------------------------------------------
# Keys of the hand-made lists
# ------------------------------------------------------------------

test left-out-methods-key "a case on the methods list gets its key at its own corner alone" -setup use_cases -body {
    list [usecap::left_out::methods_key typ_1p2V_3p3V_25C sg13g2_IOPadInOut30mA c2p c2p_en=1] \
        [usecap::left_out::methods_key typ_1p5V_3p3V_25C sg13g2_IOPadInOut30mA c2p_en c2p=1] \
        [usecap::left_out::methods_key slow_1p08V_3p0V_125C sg13g2_IOPadInOut30mA c2p_en c2p=1] \
        [usecap::left_out::methods_key typ_1p5V_3p3V_25C sg13g2_IOPadInOut30mA c2p c2p_en=1] \
        [usecap::left_out::methods_key typ_1p2V_3p3V_25C sg13g2_IOPadInOut30mA c2p c2p_en=0] \
        [usecap::left_out::methods_key typ_1p2V_3p3V_25C sg13g2_IOPadInOut16mA c2p c2p_en=1]
} -cleanup use_committed -result {left_out:typ_1p2V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=1 left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p_en/c2p=1 left_out:slow_1p08V_3p0V_125C/sg13g2_IOPadInOut30mA/c2p_en/c2p=1 {} {} {}}

test left-out-methods-at "the entries of one corner" -setup use_cases -body {
    list [llength [usecap::left_out::methods_at typ_1p2V_3p3V_25C]] \
        [lindex [usecap::left_out::methods_at slow_1p08V_3p0V_125C] 0 4] \
        [llength [usecap::left_out::methods_at fast_1p65V_3p6V_m40C]]
} -cleanup use_committed -result {1 1.54 0}

test left-out-row-dcalc "a row on the dcalc list alone gets the dcalc key alone" -setup use_cases -body {
    usecap::left_out::row_keys [dcalc_row edge fall]
} -cleanup use_committed -result {left_out:dcalc:typ_1p2V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching}

test left-out-row-playback "a row on the playback list alone gets the playback key alone" -setup use_cases -body {
    usecap::left_out::row_keys [dcalc_row edge rise]
} -cleanup use_committed -result {left_out:playback:typ_1p2V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching}

test left-out-row-both "a row on both lists gets both keys" -setup use_cases -body {
    usecap::left_out::row_keys [dcalc_row slew 640.8e-12 edge rise]
} -cleanup use_committed -result {left_out:dcalc:typ_1p2V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching left_out:playback:typ_1p2V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching}

test left-out-row-kept "rows that differ in slew, edge, corner, driver or cell get no key" -setup use_cases -body {
    lmap change {{slew 97.0e-12} {slew 640.8e-12 edge fall} {corner typ_1p5V_3p3V_25C}
                 {driver sg13g2_buf_2} {cell sg13g2_IOPadOut4mA}} {
        llength [usecap::left_out::row_keys [dcalc_row {*}$change]]
    }
} -cleanup use_committed -result {0 0 0 0 0}

test left-out-row-set "one set's key, and an unknown set fails" -setup use_cases -body {
    list [usecap::left_out::row_key playback [dcalc_row edge fall]] \
        [catch {usecap::left_out::row_key methods [dcalc_row]} message] $message
} -cleanup use_committed -result {{} 1 {left_out: no row set methods (sets: dcalc, playback)}}

test left-out-split-rows "listed rows leave a set with their keys, the rest stay in order" -setup use_cases -body {
    set rows [list [dcalc_row edge fall] [dcalc_row edge rise] [dcalc_row slew 640.8e-12 edge rise] [dcalc_row driver sg13g2_buf_2]]
    set split [usecap::left_out::split_rows dcalc $rows]
    list [lmap row [dict get $split kept] {list [dict get $row driver] [dict get $row edge]}] \
        [lmap pair [dict get $split left] {list [lindex $pair 0] [dict get [lindex $pair 1] slew] [dict get [lindex $pair 1] edge]}]
} -cleanup use_committed -result {{{sg13g2_inv_8 rise} {sg13g2_buf_2 fall}} {{left_out:dcalc:typ_1p2V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching 96.6e-12 fall} {left_out:dcalc:typ_1p2V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching 640.8e-12 rise}}}

test left-out-no-globals "reading the lists leaves no proc or variable in the global namespace" -body {
    usecap::left_out::methods
    usecap::left_out::rows
    list [info procs ::is_left_out] [info exists ::left_out] [info exists ::dcalc_left_out]
} -result {{} 0 0}

# ------------------------------------------------------------------
# Broken lists
# ------------------------------------------------------------------

test left-out-missing "a missing list fails naming it" -body {
    usecap::left_out::read_rows [case_file dcalc_left_out_none.tcl]
} -returnCodes error -match glob -result {left_out: */dcalc_left_out_none.tcl is missing}

test left-out-short-row "a row entry of 8 fields fails naming the entry" -body {
    usecap::left_out::read_rows [case_file dcalc_left_out_short.tcl]
} -returnCodes error -match glob \
    -result {left_out: */dcalc_left_out_short.tcl entry 2 (dcalc * 9.66e-11 2.879) does not hold the 9 fields set, corner, driver, cell, pin, case, slew, edge and ratio}

test left-out-slew "a slew that is no number fails naming the entry" -body {
    usecap::left_out::read_rows [case_file dcalc_left_out_slew.tcl]
} -returnCodes error -match glob \
    -result {left_out: */dcalc_left_out_slew.tcl entry 1 (*) gives the slew '96.6ps', which is not a slew in seconds}

test left-out-short-case "a methods entry without its ratio fails naming the entry" -body {
    usecap::left_out::read_methods [case_file left_out_cases_short.tcl]
} -returnCodes error -match glob \
    -result {left_out: */left_out_cases_short.tcl entry 2 (typ_1p2V_3p3V_25C sg13g2_IOPadInOut30mA c2p_en c2p=1) does not hold the 5 fields corner, cell, pin, case and ratio}

test left-out-met-case "a methods entry whose ratio meets the row fails" -body {
    usecap::left_out::read_methods [case_file left_out_cases_ratio.tcl]
} -returnCodes error -match glob \
    -result {left_out: */left_out_cases_ratio.tcl entry 1 (*) gives the ratio '0.10', which is no methods gap ratio above 1}

test left-out-wrong-list "a file that sets the other list fails" -body {
    usecap::left_out::read_rows [case_file left_out_cases.tcl]
} -returnCodes error -match glob -result {left_out: */left_out_cases.tcl cannot be read, because it sets no list dcalc_left_out}

test left-out-garbled-in-use "a garbled list fails when a row is marked" -setup {
    use_lists [case_file left_out_cases.tcl] [case_file dcalc_left_out_slew.tcl]
} -body {
    usecap::left_out::row_keys [dcalc_row]
} -cleanup use_committed -returnCodes error -match glob -result {left_out: */dcalc_left_out_slew.tcl entry 1 *}

# ------------------------------------------------------------------
# Committed lists against signoff/pending
# ------------------------------------------------------------------

test left-out-pending-entries "every entry of both lists has its key in signoff/pending" -body {
    set pending [pending_rows]
    set absent {}
    foreach entry [usecap::left_out::methods] {
        set key [usecap::left_out::methods_key {*}[lrange $entry 0 3]]
        if {![dict exists $pending $key]} {
            lappend absent $key
        }
    }
    foreach entry [usecap::left_out::rows] {
        set key [usecap::left_out::row_key [lindex $entry 0] [entry_row $entry]]
        if {![dict exists $pending $key]} {
            lappend absent $key
        }
    }
    lsort -unique $absent
} -result {}

test left-out-pending-rows "every methods, dcalc and playback row of signoff/pending matches an entry" -body {
    set unmatched {}
    dict for {key text} [pending_rows] {
        if {[string match left_out:path:* $key]} continue
        set parts [split [string range $key [string length left_out:] end] /]
        if {[regexp {^left_out:(dcalc|playback):([^/]+)/([^/]+)/([^/]+)/([^/]+)/([^/]+)$} $key \
                 -> row_set corner driver cell pin case]} {
            set found 0
            foreach entry [usecap::left_out::rows] {
                if {[lrange $entry 0 5] eq [list $row_set $corner $driver $cell $pin $case]} {
                    set found 1
                    break
                }
            }
        } elseif {[llength $parts] == 4} {
            set found [expr {[usecap::left_out::methods_key {*}$parts] eq $key}]
        } else {
            set found 0
        }
        if {!$found} {
            lappend unmatched $key
        }
    }
    set unmatched
} -result {}

# Each methods row of signoff/pending gives its entry's gap ratio to two
# places.
test left-out-pending-gaps "pending methods rows give the gap ratio of their entries" -body {
    set pending [pending_rows]
    set differ {}
    foreach entry [usecap::left_out::methods] {
        set key [usecap::left_out::methods_key {*}[lrange $entry 0 3]]
        if {![dict exists $pending $key]} continue
        if {![regexp {gap ratio ([0-9.]+)} [dict get $pending $key] -> given]} {
            lappend differ "$key gives no gap ratio"
        } elseif {abs($given - [lindex $entry 4]) > 0.0055} {
            lappend differ "$key: $given against [lindex $entry 4]"
        }
    }
    set differ
} -result {}

# Each dcalc and playback row of signoff/pending lists every slew and
# edge of its entries once, and their ratios to two places. The bound
# is half the last place of each.
test left-out-pending-ratios "pending rows list exactly the slews, edges and ratios of their entries" -body {
    set listed [dict create]
    foreach entry [usecap::left_out::rows] {
        lassign $entry row_set corner driver cell pin case slew edge ratio
        dict lappend listed "left_out:$row_set:$corner/$driver/$cell/$pin/$case" \
            [list [format %.1f [expr {$slew * 1e12}]] $edge $ratio]
    }
    set differ {}
    dict for {key text} [pending_rows] {
        if {![dict exists $listed $key]} continue
        if {![regexp {ratio by slew and edge: (.*)$} $text -> items]} {
            lappend differ "$key lists no ratios"
            continue
        }
        set given [dict create]
        foreach item [split $items ,] {
            if {![regexp {^\s*([0-9.]+) ps (rise|fall) ([0-9.]+)$} $item -> slew edge ratio]} {
                lappend differ "$key: '$item'"
                continue
            }
            dict set given "$slew $edge" $ratio
        }
        set entries [dict create]
        foreach item [dict get $listed $key] {
            lassign $item slew edge ratio
            dict set entries "$slew $edge" $ratio
        }
        if {[lsort [dict keys $given]] ne [lsort [dict keys $entries]]} {
            lappend differ "$key lists [lsort [dict keys $given]], the entries [lsort [dict keys $entries]]"
            continue
        }
        dict for {point ratio} $entries {
            if {abs([dict get $given $point] - $ratio) > 0.0055} {
                lappend differ "$key $point: [dict get $given $point] against $ratio"
            }
        }
    }
    set differ
} -result {}

# ------------------------------------------------------------------
# Receiver paths
# ------------------------------------------------------------------

proc path_row {args} {
    return [dict merge [dict create corner typ_1p2V_3p3V_25C slew 1.2e-9 load light edge rise] [dict create {*}$args]]
}

test left-out-path-key "a listed path gets its key, one that differs in slew, load, edge or corner none" -body {
    list [usecap::left_out::path_key [path_row]] \
        [usecap::left_out::path_key [path_row slew 1.2001e-9]] \
        [lmap change {{slew 0.9e-9} {load heavy} {edge fall} {corner typ_1p5V_3p3V_25C slew 1.5e-9}} {
            usecap::left_out::path_key [path_row {*}$change]
        }]
} -result {left_out:path:typ_1p2V_3p3V_25C/1200ps/light/rise left_out:path:typ_1p2V_3p3V_25C/1200ps/light/rise {{} {} {} {}}}

test left-out-split-paths "a listed path leaves the set with its key, the rest stay" -body {
    set split [usecap::left_out::split_paths [list [path_row] [path_row load heavy] [path_row slew 1.3e-9]]]
    list [lmap row [dict get $split kept] {list [dict get $row slew] [dict get $row load]}] \
        [lmap pair [dict get $split left] {lindex $pair 0}]
} -result {{{1.2e-9 heavy}} {left_out:path:typ_1p2V_3p3V_25C/1200ps/light/rise left_out:path:typ_1p2V_3p3V_25C/1300ps/light/rise}}

test left-out-path-ratio "a path entry whose ratio meets the row fails" -body {
    usecap::left_out::read_paths [case_file path_left_out_ratio.tcl]
} -returnCodes error -match glob \
    -result {left_out: */path_left_out_ratio.tcl entry 1 (*) gives the ratio '0.95', which is no error ratio above 1}

test left-out-path-row "a path row without its slew fails" -body {
    usecap::left_out::path_key [dict remove [path_row] slew]
} -returnCodes error -result {left_out: a path row has no slew}

test left-out-path-pending "every path entry has its pending row with its ratio, and every such row an entry" -body {
    set pending [pending_rows]
    set differ {}
    set keys {}
    foreach entry [usecap::left_out::paths] {
        lassign $entry corner slew load edge ratio
        set key [usecap::left_out::path_key [dict create corner $corner slew $slew load $load edge $edge]]
        lappend keys $key
        if {![dict exists $pending $key]} {
            lappend differ "$key is not pending"
        } elseif {![regexp {ratio ([0-9.]+)} [dict get $pending $key] -> given] || abs($given - $ratio) > 0.0005} {
            lappend differ "$key gives another ratio"
        }
    }
    foreach key [dict keys $pending] {
        if {[string match left_out:path:* $key] && $key ni $keys} {
            lappend differ "$key has no entry"
        }
    }
    set differ
} -result {}

cleanupTests
