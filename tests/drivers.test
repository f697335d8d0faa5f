# ------------------------------------------------------------------
# drivers.test    Driver characterisation and its inputs
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Run folders go under one folder made ahead of the first test, so
# tcltest does not report it as left behind.
file mkdir $usecap::build

set cell          sg13g2_inv_8
set corner_name   typ_1p2V_3p3V_25C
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

proc kit {name cell} {
    if {![info exists ::kit_cache($name,$cell)]} {
        set ::kit_cache($name,$cell) [usecap::characterise::kit_cell [corner $name] $cell]
    }
    return $::kit_cache($name,$cell)
}

# committed driver Liberty of a pad corner
proc sample {name} {
    set kit_name [file rootname [file tail [dict get [corner $name] stdcell_lib]]]
    return [file join $::project_root liberty generated [usecap::libwrite::library_name $kit_name].lib]
}

# One load at the first slew of the kit's index, kept for the tests
# that read it.
proc one_point {} {
    if {![info exists ::point_cache]} {
        set kit [usecap::characterise::kit_cell [corner] $::cell]
        set slew [lindex [dict get $kit kit_slews] 0]
        set ::point_cache [usecap::characterise::cell [corner] $::cell \
                               -slews [list $slew] -loads {8e-15}]
    }
    return $::point_cache
}

proc with_netlist {name} {
    set corner [corner]
    dict set corner files std_netlist [case_file $name]
    return $corner
}

proc with_stdcell {name} {
    set corner [corner]
    dict set corner stdcell_lib [case_file $name]
    return $corner
}

proc fF {value} {
    return [format %.3f [expr {$value * 1e15}]]
}

# ------------------------------------------------------------------
# Axes
# ------------------------------------------------------------------

test drivers-loads-buf "loads every 8 fF to 64 fF, then steps of 1.5 and 4/3 to the limit" -body {
    lmap load [usecap::characterise::loads 0.6e-12] {format %.4g [expr {$load * 1e15}]}
} -result {8 16 24 32 40 48 56 64 96 128 192 256 384 512 600}

test drivers-loads-inv "the last load is max_capacitance itself" -body {
    set loads [usecap::characterise::loads 2.4e-12]
    list [llength $loads] [format %.4g [expr {[lindex $loads end] * 1e15}]] \
        [format %.4g [expr {[lindex $loads end-1] * 1e15}]]
} -result {19 2400 2048}

test drivers-loads-low "a max_capacitance inside the fine axis fails" -body {
    usecap::characterise::loads 60e-15
} -returnCodes error -match glob -result {*max_capacitance 60 fF does not reach the fine load axis*}

test drivers-slews-split "each interval of the kit's slews is split in two" -body {
    lmap slew [usecap::characterise::slews {0.0186e-9 0.0966e-9 0.174e-9}] {format %.4g [expr {$slew * 1e12}]}
} -result {18.6 57.6 96.6 135.3 174}

test drivers-slews-falling "a slew index that does not rise fails" -body {
    usecap::characterise::slews {0.0966e-9 0.0186e-9}
} -returnCodes error -match glob -result {*slew index does not rise*}

# ------------------------------------------------------------------
# Kit inputs
# ------------------------------------------------------------------

test drivers-nokit "a kit that is not on the machine fails" -body {
    usecap::corner_of -kit nokit -corner $corner_name
} -returnCodes error -match glob -result {*unknown kit nokit*}

test drivers-kit-cell "the kit view of sg13g2_inv_8" -body {
    set kit [usecap::characterise::kit_cell [corner] $cell]
    list [dict get $kit input] [dict get $kit output] [dict get $kit ports] \
        [dict get $kit function] [fF [dict get $kit max_capacitance]] \
        [format %.4g [dict get $kit area]] [llength [dict get $kit kit_slews]]
} -result {A Y {Y A VDD VSS} !(A) 2400.000 18.14 7}

test drivers-no-cell "a cell that the stdcell Liberty lacks fails" -body {
    usecap::characterise::cell [corner] sg13g2_nocell_1
} -returnCodes error -match glob -result {*no cell sg13g2_nocell_1*}

test drivers-no-netlist "a missing stdcell netlist fails and names it" -body {
    set corner [corner]
    dict set corner files std_netlist [file join [pwd] missing sg13g2_stdcell.spice]
    usecap::characterise::cell $corner $cell
} -returnCodes error -match glob -result {*missing/sg13g2_stdcell.spice is missing*}

test drivers-netlist-lacks-cell "a netlist without the cell fails and names both" -body {
    usecap::characterise::cell [with_netlist stdcell_buffer_only.spice] $cell
} -returnCodes error -match glob -result {*stdcell_buffer_only.spice has no .subckt sg13g2_inv_8*}

test drivers-garbled-header "a garbled stdcell header fails at its line" -body {
    usecap::characterise::cell [with_stdcell stdcell_garbled.lib] $cell
} -returnCodes error -match glob -result {liberty: */stdcell_garbled.lib:14: missing ';' after attribute time_unit*}

test drivers-truncated-header "a stdcell header cut off inside a group fails" -body {
    usecap::characterise::cell [with_stdcell stdcell_truncated.lib] $cell
} -returnCodes error -match glob -result {liberty: */stdcell_truncated.lib:*: end of file inside operating_conditions*}

test drivers-truth "a Liberty function read at both levels" -body {
    list [usecap::characterise::truth "!(A)" A 0] [usecap::characterise::truth "!(A)" A 1] \
        [usecap::characterise::truth A A 0] [usecap::characterise::truth A A 1]
} -result {1 0 0 1}

test drivers-truth-other-pin "a function of another pin fails" -body {
    usecap::characterise::truth "A*B" A 1
} -returnCodes error -match glob -result {*names pins other than A*}

# ------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------

test drivers-ngspice-error "a netlist that ngspice cannot read fails and names cell and corner" -body {
    usecap::characterise::cell [with_netlist stdcell_nomodel.spice] $cell
} -returnCodes error -match glob -result {*nomodel*cell sg13g2_inv_8*corner typ_1p2V_3p3V_25C*}

test drivers-unsettled-point "an output that never settles fails naming cell, arc, slew, load and corner" -body {
    set usecap::characterise::doublings 2
    usecap::characterise::cell [with_netlist stdcell_stuck.spice] $cell -slews {18.6e-12} -loads {8e-15}
} -cleanup {
    set usecap::characterise::doublings 6
} -returnCodes error -match glob -result {characterise: sg13g2_inv_8, arc A to Y at typ_1p2V_3p3V_25C, slew 18.6 ps, load 8 fF has not settled*}

# ------------------------------------------------------------------
# Second simulation of the figures that signoff compares roughly
# ------------------------------------------------------------------

# One instance driven by a periodic input with the characterisation's
# ramps, in a deck of its own: supply energy and input charge over each
# half period, and the mean currents over the last quarter of each
# half, because the trapezoidal rule leaves a ringing that one point
# would read. Leakage with the input high counts the input's gate
# current, as the operating point does. At the default reltol this deck
# stops at the third pulse edge with a time step too small on the
# supply branch.
proc second_run {point} {
    set corner [corner]
    set conditions [usecap::characterise::conditions $corner]
    set vdd [dict get $conditions vdd]
    set slew [lindex [dict get $point slews] 0]
    set rise [usecap::characterise::ramp $conditions $slew rise]
    set fall [usecap::characterise::ramp $conditions $slew fall]
    set half 2e-9
    set period [expr {2 * $half}]
    set load [lindex [dict get $point loads] 0]

    set folder [file join $usecap::build second]
    usecap::deck::prepare $folder $corner
    set start [expr {2 * $period}]
    set lines [list "* second run of $::cell" \
        [usecap::deck::models $corner] \
        ".include \"[dict get $corner files std_netlist]\"" \
        ".temp [dict get $conditions temperature]" \
        ".option reltol=1e-5" \
        "vdd0   vdd0 0 $vdd" \
        [format "vpulse in 0 pulse(0 %s %.9g %.9g %.9g %.9g %.9g)" $vdd $half $rise $fall \
             [expr {$half - $rise}] $period] \
        "vsense in in0 0" \
        "xdut y0 in0 vdd0 0 $::cell" \
        [format "cload y0 0 %.9g" $load] \
        ".control" \
        "set num_threads=1" \
        [format "tran 1p %.9g 0 2p" [expr {$start + $period}]] \
        [format "meas tran einfall integ i(vdd0) from=%.9g to=%.9g" $start [expr {$start + $half}]] \
        [format "meas tran einrise integ i(vdd0) from=%.9g to=%.9g" [expr {$start + $half}] [expr {$start + $period}]] \
        [format "meas tran qrise integ i(vsense) from=%.9g to=%.9g" [expr {$start - $half}] $start] \
        [format "meas tran qfall integ i(vsense) from=%.9g to=%.9g" $start [expr {$start + $half}]] \
        [format "meas tran ihigh avg i(vdd0) from=%.9g to=%.9g" [expr {$start - $half / 4}] $start] \
        [format "meas tran iinput avg i(vsense) from=%.9g to=%.9g" [expr {$start - $half / 4}] $start] \
        [format "meas tran ilow avg i(vdd0) from=%.9g to=%.9g" [expr {$start + 3 * $half / 4}] [expr {$start + $half}]] \
        "quit" ".endc" ".end"]
    set deck [file join $folder second.sp]
    usecap::deck::write $deck [join $lines \n]\n
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b second.sp 2>@1} output]
    cd $here
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(einrise|einfall|qrise|qfall|ihigh|iinput|ilow)\s*=\s*(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    if {[dict size $values] != 7} {
        error "second run printed [dict keys $values] of seven measures (exit $status)"
    }
    # The pulse rises at half + k * period and falls at k * period, so
    # from start the input falls, and rises again half a period later.
    return [dict create vdd $vdd half $half load $load \
                supply_in_rise [expr {-$vdd * [dict get $values einrise]}] \
                supply_in_fall [expr {-$vdd * [dict get $values einfall]}] \
                charge_rise [dict get $values qrise] \
                charge_fall [expr {-[dict get $values qfall]}] \
                leak_high_in [expr {$vdd * ([dict get $values iinput] - [dict get $values ihigh])}] \
                leak_low_in [expr {-$vdd * [dict get $values ilow]}]]
}

proc second {} {
    if {![info exists ::second_cache]} {
        set ::second_cache [second_run [one_point]]
    }
    return $::second_cache
}

# "ok", or both values
proc agree {what table second share floor} {
    if {abs($table - $second) <= max($share * abs($second), $floor)} {
        return ok
    }
    return [format "%s: table %.5g, second run %.5g" $what $table $second]
}

test drivers-energy-second "each edge's energy agrees with a second run over a half period" -body {
    set point [one_point]
    set run [second]
    set vdd [dict get $run vdd]
    set load [dict get $run load]
    set half [dict get $run half]
    set leakage [dict get $point leakage]
    set rise [lindex [dict get $point tables rise_power] 0 0]
    set fall [lindex [dict get $point tables fall_power] 0 0]

    # the inverter's output rises on the input fall, when its input is low
    set rise_second [expr {[dict get $run supply_in_fall] - $load * $vdd * $vdd - [dict get $leakage 0] * $half}]
    set fall_second [expr {[dict get $run supply_in_rise] - [dict get $leakage 1] * $half}]
    list [agree rise_power $rise $rise_second 0.03 0.3e-15] [agree fall_power $fall $fall_second 0.03 0.3e-15]
} -result {ok ok}

test drivers-capacitance-second "input charge over swing agrees with the second run" -body {
    set point [one_point]
    set run [second]
    set vdd [dict get $run vdd]
    list [agree rise_capacitance [dict get $point capacitance rise] [expr {[dict get $run charge_rise] / $vdd}] 0.02 0] \
        [agree fall_capacitance [dict get $point capacitance fall] [expr {[dict get $run charge_fall] / $vdd}] 0.02 0]
} -result {ok ok}

test drivers-leakage-second "leakage at DC agrees with the settled supply current of the second run" -body {
    set point [one_point]
    set run [second]
    list [agree "leakage, input low" [dict get $point leakage 0] [dict get $run leak_low_in] 0.05 0] \
        [agree "leakage, input high" [dict get $point leakage 1] [dict get $run leak_high_in] 0.05 0]
} -result {ok ok}

test drivers-function "function and sense come from the operating points" -body {
    set point [one_point]
    list [dict get $point function] [dict get $point sense]
} -result {!A negative_unate}

# ------------------------------------------------------------------
# Committed samples
# ------------------------------------------------------------------

foreach name $usecap::characterise::corners {
    test drivers-sample-opensta-$name "the driver sample of $name reads in OpenSTA with no warning" -body {
        read_in_opensta [sample $name]
    } -result read
}

# ------------------------------------------------------------------
# Timing against a second simulation
# ------------------------------------------------------------------

proc opensta {name cell slew load} {
    set kit [kit $name $cell]
    return [report_arc [sample $name] [file join $usecap::build opensta_$name] $cell \
                [dict get $kit input] [dict get $kit output] $slew $load]
}

# The cell's pins name their nodes. The hold of 10 ns after each ramp
# covers the slowest edge of either cell at the slow corner, about
# 2.5 ns of delay and 2 ns of slew, and second_arc checks the rail.
proc second_timing {name cell slew load} {
    set corner [corner $name]
    set kit [kit $name $cell]
    set vdd [dict get $corner rails vdd]
    set nodes [lmap port [dict get $kit ports] {
        switch -- [string toupper $port] {
            VDD     { string cat vdd }
            VSS     { string cat 0 }
            default { string cat $port }
        }
    }]
    set arc [dict create lib [sample $name] cell $cell title "$cell second run" \
        netlist [dict get $corner files std_netlist] \
        lines [list "vvdd vdd 0 $vdd" "xdut [join $nodes] $cell"] \
        input [dict get $kit input] output [dict get $kit output] swing $vdd vdd $vdd]
    return [second_arc [file join $usecap::build second_${name}_$cell] $corner $arc $slew $load 10e-9]
}

proc against_second {name cell slew load} {
    set label [format "%s at %s, %.1f ps, %.1f fF" $cell $name [expr {$slew * 1e12}] [expr {$load * 1e15}]]
    return [against $label [opensta $name $cell $slew $load] [second_timing $name $cell $slew $load]]
}

# the middle of the last interval of both axes, at the slow and the
# fast corner
foreach name $outer_corners {
    foreach driver $usecap::characterise::cells {
        test drivers-second-last-$name-$driver "each table of $driver in the last slew and load interval against a second run" -body {
            set kit [kit $name $driver]
            lassign [last_middle [sample $name] $driver [dict get $kit input] [dict get $kit output]] slew load
            against_second $name $driver $slew $load
        } -result {ok ok ok ok}
    }
}

cleanupTests
