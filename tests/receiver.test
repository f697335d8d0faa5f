# ------------------------------------------------------------------
# receiver.test    sg13g2_IOPadIn receiver arc and its Liberty
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

file mkdir $usecap::build

set cell          sg13g2_IOPadIn
set corner_name   typ_1p2V_3p3V_25C
set corners       {typ_1p2V_3p3V_25C typ_1p5V_3p3V_25C}
set outer_corners {slow_1p08V_3p0V_125C fast_1p65V_3p6V_m40C}

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc corner {{name ""}} {
    if {$name eq ""} {
        set name $::corner_name
    }
    if {![info exists ::corner_cache($name)]} {
        set ::corner_cache($name) [usecap::corner_of -corner $name]
    }
    return $::corner_cache($name)
}

proc with_netlist {name} {
    set corner [corner]
    dict set corner files io_netlist [case_file $name]
    return $corner
}

proc sample {name} {
    return [file join $::project_root liberty generated [usecap::libwrite::io_library_name sg13g2_io_$name].lib]
}

proc ps {value} {
    return [format %.2f [expr {$value * 1e12}]]
}

# One slew and two loads, on either side of the slew where cell_rise
# changes sign, kept for the tests that read it.
proc short {} {
    if {![info exists ::short_cache]} {
        set ::short_cache [usecap::receiver::cell [corner] -slews {1.2e-9} -loads {24e-15 240e-15}]
    }
    return $::short_cache
}

proc short_liberty {} {
    set corner [corner]
    set path [file join $usecap::build short_receiver.lib]
    usecap::deck::write $path [usecap::libwrite::receiver_library [dict get $corner library header] \
                                   [dict get $corner liberty] [short]]
    return $path
}

proc opensta {lib slew load} {
    return [report_arc $lib [file join $usecap::build opensta] $::cell pad p2c $slew $load]
}

proc second_run {name slew load} {
    set corner [corner $name]
    set vdd [dict get $corner rails vdd]
    set iovdd [dict get $corner rails iovdd]
    set arc [dict create lib [sample $name] cell $::cell title "receiver second run" \
        netlist [dict get $corner files io_netlist] \
        lines [list ".global sub!" "vsub sub! 0 0" "vvdd vdd 0 $vdd" "viovdd iovdd 0 $iovdd" \
                   "xdut 0 vdd 0 iovdd p2c pad $::cell"] \
        input pad output p2c swing $iovdd vdd $vdd]
    return [second_arc [file join $usecap::build second_$name] $corner $arc $slew $load 4e-9]
}

proc against_second {name slew load} {
    set label [format "%s at %s, %.1f ps, %.1f fF" $::cell $name [expr {$slew * 1e12}] [expr {$load * 1e15}]]
    return [against $label [opensta [sample $name] $slew $load] [second_run $name $slew $load]]
}

# The typ 1.2 V sample with its first cell_rise entry garbled
proc garbled_sample {name} {
    set text [usecap::deck::read_text [sample $::corner_name]]
    set path [file join $usecap::build $name.lib]
    usecap::deck::write $path [regsub {"0\.073[0-9]*, } $text {"0.07x3, }]
    return $path
}

# A table whose corners all differ, and which no plane fits
proc made_table {} {
    return {{1.0 2.0 4.0} {10.0 20.0 50.0} {{1 2 4} {3 7 5} {11 6 13}}}
}

# ------------------------------------------------------------------
# Axes and kit inputs
# ------------------------------------------------------------------

test receiver-axes "the shipped index with 0.6 ns to 2.4 ns split in four, the rest in two" -body {
    lassign [usecap::receiver::axes [corner]] slews loads
    list [lmap slew $slews {ps $slew}] [lmap load $loads {format %.4g [expr {$load * 1e15}]}]
} -result {{120.00 180.00 240.00 360.00 480.00 540.00 600.00 750.00 900.00 1050.00 1200.00 1500.00 1800.00 2100.00 2400.00 2950.00 3500.00} {24 48 96 144 192 240}}

test receiver-axes-splits "a split count short of the shipped intervals fails" -setup {
    set saved_splits $usecap::receiver::slew_splits
} -body {
    set usecap::receiver::slew_splits {1 1}
    usecap::receiver::axes [corner]
} -cleanup {
    set usecap::receiver::slew_splits $saved_splits
} -returnCodes error -result {receiver: 2 slew splits for the 6 intervals of the shipped slew index of sg13g2_IOPadIn}

test receiver-kit-view "pins, ports, rails, function and area of the kit's cell" -body {
    set kit [usecap::receiver::kit_view [corner]]
    list [dict get $kit ports] [dict get $kit rails] [dict get $kit function] [dict get $kit sense] \
        [format %.6g [dict get $kit area]]
} -result {{vss vdd iovss iovdd p2c pad} {iovdd 3.3 iovss 0.0 vdd 1.2 vss 0.0} pad positive_unate 14400}

test receiver-nokit "a kit that is not on the machine fails" -body {
    usecap::corner_of -kit nokit -corner $corner_name
} -returnCodes error -match glob -result {*unknown kit nokit*}

test receiver-no-arc "a pad library without the arc fails" -body {
    set corner [corner]
    dict set corner library cells $cell pins p2c timing {}
    usecap::receiver::axes $corner
} -returnCodes error -match glob -result {receiver: */sg13g2_io_typ_1p2V_3p3V_25C.lib has no cell_rise of sg13g2_IOPadIn from pad to p2c*}

test receiver-no-netlist "a missing pad netlist fails and names it" -body {
    set corner [corner]
    dict set corner files io_netlist [file join [pwd] missing sg13g2_io.spi]
    usecap::receiver::cell $corner
} -returnCodes error -match glob -result {*missing/sg13g2_io.spi is missing*}

test receiver-netlist-lacks-cell "a netlist without the cell fails and names both" -body {
    usecap::receiver::cell [with_netlist stdcell_buffer_only.spice]
} -returnCodes error -match glob -result {*stdcell_buffer_only.spice has no .subckt sg13g2_IOPadIn*}

# ------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------

test receiver-ngspice-error "a netlist that ngspice cannot read fails and names cell, slew and corner" -body {
    usecap::receiver::cell [with_netlist io_nomodel.spi] -slews {0.12e-9} -loads {24e-15}
} -returnCodes error -match glob -result {receiver: sg13g2_IOPadIn, arc pad to p2c at typ_1p2V_3p3V_25C, slew 120 ps,*nomodel*(cell sg13g2_IOPadIn, corner typ_1p2V_3p3V_25C)}

test receiver-unsettled "a p2c that never settles fails naming the slew, load and corner" -body {
    set usecap::receiver::doublings 1
    usecap::receiver::cell [with_netlist io_stuck.spi] -slews {0.12e-9} -loads {24e-15}
} -cleanup {
    set usecap::receiver::doublings 6
} -returnCodes error -match glob -result {receiver: sg13g2_IOPadIn, arc pad to p2c at typ_1p2V_3p3V_25C, slew 120 ps, load 24 fF has not settled*}

# ------------------------------------------------------------------
# A short characterisation
# ------------------------------------------------------------------

# The 24 fF rise is negative, and ngspice's measure gives it so.
test receiver-short "one slew, two loads: function, sense and the sign of each delay" -body {
    set result [short]
    set tables [dict get $result tables]
    list [dict get $result function] [dict get $result sense] \
        [expr {[lindex [dict get $tables cell_rise] 0 0] < 0}] [expr {[lindex [dict get $tables cell_rise] 0 1] > 0}] \
        [expr {[lindex [dict get $tables cell_fall] 0 0] > 0}] [dict get $result runs]
} -result {pad positive_unate 1 1 1 1}

test receiver-short-opensta "the written Liberty reads in OpenSTA with no warning" -body {
    read_in_opensta [short_liberty]
} -result read

test receiver-short-read-back "the written entries are the measured ones, on the pad header's axes" -body {
    set path [short_liberty]
    set library [usecap::liberty::read $path -cells [list $cell]]
    set timing [lindex [dict get [usecap::liberty::pin $library $cell p2c] timing] 0]
    set table [dict get $timing tables cell_rise]
    set measured [lindex [dict get [short] tables cell_rise] 0]
    list [dict get $library library] [dict get $timing related_pin] [dict get $timing timing_sense] \
        [dict get $table index_1] [dict get $table index_2] \
        [expr {abs([lindex [dict get $table values] 0 0] * 1e-9 - [lindex $measured 0]) < 1e-5 * abs([lindex $measured 0])}] \
        [expr {abs([lindex [dict get $table values] 0 1] * 1e-9 - [lindex $measured 1]) < 1e-5 * abs([lindex $measured 1])}] \
        [dict get $library header voltage_map]
} -result {usecap_io_in_typ_1p2V_3p3V_25C pad positive_unate 1.2 {0.024 0.24} 1 1 {iovdd 3.3 iovss 0.0 vdd 1.2 vss 0.0}}

test receiver-short-domains "each pin names its own rails" -body {
    set text [usecap::deck::read_text [short_liberty]]
    list [regexp {pin \(pad\) \{\s+direction : input;\s+is_pad : true;\s+related_power_pin : iovdd;\s+related_ground_pin : iovss;} $text] \
        [regexp {pin \(p2c\) \{\s+direction : output;\s+function : "pad";\s+related_power_pin : vdd;\s+related_ground_pin : vss;} $text] \
        [llength [regexp -all -inline {pg_pin \(} $text]]
} -result {1 1 4}

# ------------------------------------------------------------------
# The committed samples against a second simulation
# ------------------------------------------------------------------

foreach name $usecap::receiver::corners {
    test receiver-sample-opensta-$name "the $name sample reads in OpenSTA with no warning" -body {
        read_in_opensta [sample $name]
    } -result read
}

# A grid point where cell_rise is negative, and a point between grid
# points in both axes, beside the one point of each that signoff's arcs
# check takes
foreach name $corners {
    test receiver-second-grid-$name "each table at 1.2 ns and 96 fF against a second run" -body {
        against_second $name 1.2e-9 96e-15
    } -result {ok ok ok ok}

    test receiver-second-between-$name "each table at 0.675 ns and 120 fF against a second run" -body {
        against_second $name 0.675e-9 120e-15
    } -result {ok ok ok ok}
}

# At the slow and the fast corner, the middle of the last interval of
# both axes, where the slowest ramp meets the largest load
foreach name $outer_corners {
    test receiver-second-last-$name "each table in the last slew and load interval against a second run" -body {
        lassign [last_middle [sample $name] $cell pad p2c] slew load
        against_second $name $slew $load
    } -result {ok ok ok ok}
}

# At both slow corners cell_rise crosses zero between 1.2 ns and 1.8 ns,
# and the point lies between grid points in both axes there
foreach name {slow_1p08V_3p0V_125C slow_1p35V_3p0V_125C} {
    test receiver-second-zero-$name "each table at 1.5 ns and 72 fF against a second run" -body {
        against_second $name 1.5e-9 72e-15
    } -result {ok ok ok ok}
}

# OpenSTA 3.1.0 keeps a negative table value: report_dcalc prints it,
# and a path's arrival time goes back by it.
test receiver-negative-opensta "a negative cell_rise is timed as it stands" -body {
    set table [opensta [sample $corner_name] 1.2e-9 24e-15]
    set values [lindex [dict get [usecap::receiver::liberty_table [sample $corner_name] cell_rise] values] 10]
    list [regexp -nocase {warning|error} [dict get $table output]] \
        [expr {abs([dict get $table cell_rise] - [lindex $values 0]) < 1e-15}] \
        [expr {[dict get $table cell_rise] < 0}]
} -result {0 1 1}

test receiver-negative-arrival "report_checks sets p2c ahead of the pad" -body {
    set folder [file join $usecap::build opensta]
    set script [file join $folder arrival.tcl]
    usecap::deck::write $script [join [list \
        [list read_liberty [sample $corner_name]] \
        [list read_verilog [arc_verilog $folder $cell pad p2c]] \
        "link_design arc_$cell" \
        "set_input_transition 1.2 \[get_ports pad\]" \
        "set_load -pin_load 0.024 \[get_ports p2c\]" \
        "set_input_delay 1 \[get_ports pad\]" \
        "report_checks -unconstrained -rise_from pad -path_delay min -digits 4" ""] \n]
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    regexp -line {^\s*(\S+)\s+(\S+) \^ dut/p2c} $output -> delay time
    list $delay $time
} -result {-0.1416 0.8584}

# ------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------

test receiver-interpolate-first "off the grid in both axes, first interval" -body {
    lassign [made_table] index_1 index_2 rows
    format %.6g [usecap::receiver::interpolate $index_1 $index_2 $rows 1.5 12.0]
} -result 2.5

test receiver-interpolate-last "off the grid in both axes, last interval" -body {
    lassign [made_table] index_1 index_2 rows
    format %.6g [usecap::receiver::interpolate $index_1 $index_2 $rows 3.0 40.0]
} -result 8.16667

test receiver-interpolate-corner "the last grid point is its own entry" -body {
    lassign [made_table] index_1 index_2 rows
    format %.6g [usecap::receiver::interpolate $index_1 $index_2 $rows 4.0 50.0]
} -result 13

test receiver-interpolate-outside "a point off the axis fails" -body {
    lassign [made_table] index_1 index_2 rows
    usecap::receiver::interpolate $index_1 $index_2 $rows 4.5 20.0
} -returnCodes error -result {receiver: 4.5 lies outside the axis 1 to 4}

# ------------------------------------------------------------------
# Probe between grid points
# ------------------------------------------------------------------

test receiver-between "a quarter, a half and three quarters of each interval" -body {
    usecap::receiver::between {1.0 2.0 4.0} {0.25 0.5 0.75}
} -result {1.25 1.5 1.75 2.5 3.0 3.5}

test receiver-sign-changes "each load's slew intervals where a table changes sign, either way" -body {
    usecap::receiver::sign_changes {1 2 4} {10 20} {{3 -5} {-1 2} {-4 -2}}
} -result {{10 1 2} {20 1 2} {20 2 4}}

# The 2 by 2 grid around 1.5 ns and 72 fF at slow 1.35 V, without the
# 1.5 ns row, misses there
test receiver-probe-second "the probe's point against the mean of its grid and a second run" -body {
    set corner [corner slow_1p35V_3p0V_125C]
    set grid [usecap::receiver::cell $corner -slews {1.2e-9 1.8e-9} -loads {48e-15 96e-15}]
    set path [file join $usecap::build probe_grid.lib]
    usecap::deck::write $path [usecap::libwrite::receiver_library [dict get $corner library header] \
                                   [dict get $corner liberty] $grid]
    set rows [usecap::receiver::probe $corner $path 0.5]
    set rise [lsearch -inline -index 0 $rows cell_rise]
    lassign $rise table slew load guess value ratio
    set entries [concat {*}[dict get [usecap::receiver::liberty_table $path cell_rise] values]]
    set mean [expr {([lindex $entries 0] + [lindex $entries 1] + [lindex $entries 2] + [lindex $entries 3]) / 4.0}]
    set second [dict get [second_run slow_1p35V_3p0V_125C 1.5e-9 72e-15] cell_rise]
    puts [format "probe at 1.5 ns and 72 fF: table %.2f ps, mean of the grid %.2f ps, probe run %.2f ps, second run %.2f ps, ratio %.3f" \
              [expr {$guess * 1e12}] [expr {$mean * 1e12}] [expr {$value * 1e12}] [expr {$second * 1e12}] $ratio]
    list [llength $rows] [ps $slew] [format %.0f [expr {$load * 1e15}]] [expr {abs($guess - $mean) < 1e-16}] \
        [expr {abs($value - $second) < 0.3e-12}] [expr {$ratio > 1}]
} -result {4 1500.00 72 1 1 1}

test receiver-probe-worst "the worst row of each table, with the rows in either order" -body {
    set rows {{cell_rise 1 1 0 0 0.4} {cell_rise 2 1 0 0 0.9} {cell_fall 1 1 0 0 0.2} {cell_fall 2 2 0 0 0.1}}
    list [usecap::receiver::probe_worst $rows] [usecap::receiver::probe_worst [lreverse $rows]]
} -result {{{cell_rise 2 1 0 0 0.9} {cell_fall 1 1 0 0 0.2}} {{cell_rise 2 1 0 0 0.9} {cell_fall 1 1 0 0 0.2}}}

# Rows {table slew load interpolated simulated ratio}, two cell_rise
# rows inside the interval 1 to 2, one outside it with the greatest
# ratio, and a cell_fall row inside it
proc sign_change_rows {} {
    return {{cell_rise 1.5 10 0 0 0.3} {cell_rise 1.25 20 0 0 0.6} {cell_rise 3.0 10 0 0 0.9} {cell_fall 1.5 10 0 0 0.8}}
}

test receiver-sign-change-worst "the worst cell_rise row inside an interval, with the rows in either order" -body {
    set changes {{10 1 2} {20 1 2}}
    list [usecap::receiver::worst_at_sign_change [sign_change_rows] $changes] \
        [usecap::receiver::worst_at_sign_change [lreverse [sign_change_rows]] $changes]
} -result {{cell_rise 1.25 20 0 0 0.6} {cell_rise 1.25 20 0 0 0.6}}

test receiver-sign-change-none "no cell_rise row inside any interval fails" -body {
    usecap::receiver::worst_at_sign_change [sign_change_rows] {{10 4 5}}
} -returnCodes error -result {receiver: no cell_rise row of the probe lies where cell_rise changes sign}

test receiver-probe-no-rows "a probe without rows fails" -body {
    usecap::receiver::probe_worst {}
} -returnCodes error -result {receiver: the probe has no rows}

test receiver-probe-one-slew "a Liberty with one slew has no interval to probe" -body {
    usecap::receiver::probe [corner] [short_liberty]
} -returnCodes error -match glob -result {receiver: an axis of */short_receiver.lib has no interval}

test receiver-probe-garbled "a garbled table fails at its line before any run" -body {
    usecap::receiver::probe [corner] [garbled_sample probe_garbled]
} -returnCodes error -match glob -result {liberty: */probe_garbled.lib:*: values is not a number: '0.07x3'}

test receiver-probe-missing "a missing Liberty fails and names it" -body {
    usecap::receiver::probe [corner] [file join [pwd] missing receiver.lib]
} -returnCodes error -match glob -result {liberty: cannot read */missing/receiver.lib*}

# ------------------------------------------------------------------
# The shipped table's error
# ------------------------------------------------------------------

test receiver-shipped-error "rows at every project grid point, off the shipped grid interpolated" -body {
    set rows [usecap::receiver::shipped_error [pad_lib $corner_name] [sample $corner_name]]
    set first [lindex $rows 0]
    set between [lindex $rows 6]
    list [llength $rows] [lindex $first 0] [ps [lindex $first 1]] [ps [lindex $first 3]] \
        [ps [lindex $between 1]] [format %.4g [expr {[lindex $between 2] * 1e15}]] [ps [lindex $between 3]] \
        [expr {abs([lindex $first 5] - ([lindex $first 3] - [lindex $first 4]) / abs([lindex $first 4])) < 1e-12}]
} -result {204 rise 120.00 82.93 180.00 24 82.93 1}

test receiver-shipped-kind "an unknown kind of table fails" -body {
    usecap::receiver::shipped_error [pad_lib $corner_name] [sample $corner_name] power
} -returnCodes error -result {receiver: kind power is neither delay nor transition}

# ------------------------------------------------------------------
# Against the kit's tables (kit_check stands in for signoff's reference
# check, which compares no table of the cell)
# ------------------------------------------------------------------

# The short Liberty with its entries scaled: each entry by all, less the
# entries {table row column factor} of some, which take their own.
proc scaled_liberty {name all {some {}}} {
    set result [short]
    set tables [dict get $result tables]
    dict for {table rows} $tables {
        set scaled {}
        set i 0
        foreach row $rows {
            set j 0
            set new {}
            foreach value $row {
                set factor $all
                foreach item $some {
                    lassign $item at_table at_i at_j at_factor
                    if {$at_table eq $table && $at_i == $i && $at_j == $j} {
                        set factor $at_factor
                    }
                }
                lappend new [expr {$value * $factor}]
                incr j
            }
            lappend scaled $new
            incr i
        }
        dict set tables $table $scaled
    }
    dict set result tables $tables
    set corner [corner]
    set path [file join $usecap::build $name.lib]
    usecap::deck::write $path [usecap::libwrite::receiver_library [dict get $corner library header] \
                                   [dict get $corner liberty] $result]
    return $path
}

proc kit_figures {result} {
    lassign [dict get $result furthest] table slew load kit project error
    return [list [format %.4f [dict get $result median]] [dict get $result entries] $table \
                [ps $slew] [format %.0f [expr {$load * 1e15}]] [format %.4f $error]]
}

# By hand: a kit entry of 0.8 times the project's is off by 0.2 / 0.8 =
# 0.25 of it, and one of 0.5 times by 1.0; 7 of the 8 entries at 0.25.
# The written Liberty keeps six digits, so the figures are given to four.
test receiver-kit-median-hand "the median and furthest of 8 entries against a hand calculation" -body {
    kit_figures [usecap::receiver::kit_median [scaled_liberty kit_hand 0.8 {{cell_fall 0 1 0.5}}] [short_liberty]]
} -result {0.2500 8 cell_fall 1200.00 240 1.0000}

test receiver-kit-check-past "a median of 25.016%, just past the bar, fails" -body {
    usecap::receiver::kit_check [scaled_liberty kit_past 0.7999] [short_liberty]
} -returnCodes error -match glob -result {receiver: the median error of */short_receiver.lib against the kit's tables of */kit_past.lib is 25.016%, above 25%}

test receiver-kit-check-within "a median of 24.984%, just within the bar, passes" -body {
    format %.2f [expr {100 * [dict get [usecap::receiver::kit_check [scaled_liberty kit_within 0.8001] [short_liberty]] median]}]
} -result 24.98

test receiver-kit-furthest-one "of two unequal errors the greater is named" -body {
    kit_figures [usecap::receiver::kit_median \
                     [scaled_liberty kit_one 0.9 {{cell_fall 0 0 0.5} {rise_transition 0 1 0.4}}] [short_liberty]]
} -result {0.1111 8 rise_transition 1200.00 240 1.5000}

test receiver-kit-furthest-other "the same errors the other way round" -body {
    kit_figures [usecap::receiver::kit_median \
                     [scaled_liberty kit_other 0.9 {{cell_fall 0 0 0.4} {rise_transition 0 1 0.5}}] [short_liberty]]
} -result {0.1111 8 cell_fall 1200.00 24 1.5000}

test receiver-kit-zero "a kit entry of 0 fails and names it" -body {
    usecap::receiver::kit_median [scaled_liberty kit_zero 0.9 {{cell_rise 0 1 0}}] [short_liberty]
} -returnCodes error -match glob -result {receiver: the kit's cell_rise is 0 at 1200 ps and 240 fF in */kit_zero.lib, so no error is taken against it}

test receiver-kit-off-grid "a kit slew that is not on the project's grid fails and names it" -body {
    usecap::receiver::kit_median [pad_lib $corner_name] [short_liberty]
} -returnCodes error -match glob -result {receiver: the kit's cell_rise slew 120 ps is not on the grid of */short_receiver.lib}

test receiver-kit-missing "a missing kit Liberty fails and names it" -body {
    usecap::receiver::kit_median [file join [pwd] missing kit.lib] [short_liberty]
} -returnCodes error -match glob -result {liberty: cannot read */missing/kit.lib*}

test receiver-kit-garbled "a garbled project table fails at its line" -body {
    usecap::receiver::kit_median [pad_lib $corner_name] [garbled_sample receiver_kit_garbled]
} -returnCodes error -match glob -result {liberty: */receiver_kit_garbled.lib:*: values is not a number: '0.07x3'}

# The stand-in itself: every committed sample against the kit's pad
# Liberty of its corner, every kit grid point of the four tables.
test receiver-kit-corners "each corner's receiver Liberty within the bar against the kit's tables" -body {
    set figures {}
    foreach name $usecap::receiver::corners {
        set result [usecap::receiver::kit_check [pad_lib $name] [sample $name]]
        lassign [dict get $result furthest] table slew load kit project error
        puts [format "receiver against the kit at %s: median %.2f%% of %d entries, furthest %s at %.0f ps and %.0f fF (kit %.2f ps, project %.2f ps)" \
                  $name [expr {100 * [dict get $result median]}] [dict get $result entries] $table \
                  [expr {$slew * 1e12}] [expr {$load * 1e15}] [expr {$kit * 1e12}] [expr {$project * 1e12}]]
        lappend figures $name [dict get $result entries]
    }
    set figures
} -result {typ_1p2V_3p3V_25C 168 typ_1p5V_3p3V_25C 168 slow_1p08V_3p0V_125C 168 slow_1p35V_3p0V_125C 168 fast_1p32V_3p6V_m40C 168 fast_1p65V_3p6V_m40C 168}

# ------------------------------------------------------------------
# Garbled and missing Liberty
# ------------------------------------------------------------------

test receiver-cut-liberty "a written Liberty cut inside a table fails at its end" -body {
    set text [usecap::deck::read_text [sample $corner_name]]
    set path [file join $usecap::build receiver_cut.lib]
    set values [string first "values" $text [string first "cell_fall" $text]]
    set first_row [string first \n $text [string first \n $text $values]+1]
    usecap::deck::write $path [string range $text 0 $first_row]
    usecap::receiver::shipped_error [pad_lib $corner_name] $path
} -returnCodes error -match glob -result {liberty: */receiver_cut.lib:*: end of file inside*}

test receiver-garbled-value "a garbled table value fails at its line" -body {
    usecap::receiver::shipped_error [pad_lib $corner_name] [garbled_sample receiver_garbled]
} -returnCodes error -match glob -result {liberty: */receiver_garbled.lib:*: values is not a number: '0.07x3'}

test receiver-missing-liberty "a missing Liberty fails and names it" -body {
    usecap::receiver::shipped_error [pad_lib $corner_name] [file join [pwd] missing receiver.lib]
} -returnCodes error -match glob -result {liberty: cannot read */missing/receiver.lib*}

test receiver-other-vdd "a result characterised at another vdd is not written" -body {
    set other [short]
    dict set other vdd 1.5
    set corner [corner]
    usecap::libwrite::receiver_library [dict get $corner library header] [dict get $corner liberty] $other
} -returnCodes error -match glob -result {libwrite: sg13g2_IOPadIn was characterised at vdd 1.5 V, not at the 1.2 V of sg13g2_io_typ_1p2V_3p3V_25C}

test receiver-other-name "a pad library of another name fails" -body {
    usecap::libwrite::io_library_name nokit_io_typ
} -returnCodes error -result {libwrite: pad library nokit_io_typ does not start with sg13g2_io_}

cleanupTests
