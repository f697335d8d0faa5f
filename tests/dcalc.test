# ------------------------------------------------------------------
# dcalc.test    Delay shift as timed and in ngspice
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $project_root tcl dcalc.tcl]

# Run folders go under one folder made ahead of the first test, so
# tcltest does not report it as left behind.
file mkdir $usecap::build

set cell sg13g2_IOPadOut30mA
set pin  c2p

# Test loads, not measurements. Rise lies below the range minimum and
# fall above the range maximum, so the edges shift in opposite
# directions and a swapped edge changes a sign.
set measured {rise 30e-15 fall 50e-15}

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc corner {} {
    if {![info exists ::corner_cache]} {
        set ::corner_cache [usecap::corner_of -corner typ_1p2V_3p3V_25C]
    }
    return $::corner_cache
}

proc session {} {
    return [usecap::dcalc::session [corner]]
}

proc timed_of {driver loads {library ""}} {
    set key [list $driver $loads $library]
    if {![info exists ::timed_cache($key)]} {
        set ::timed_cache($key) [usecap::dcalc::timed [corner] $driver $::cell $::pin $loads $library]
    }
    return $::timed_cache($key)
}

# The step of a shift deck comes from the output slews of the kit's
# tables, as usecap::dcalc::shift takes them.
proc kit_slews {driver loads} {
    return [usecap::dcalc::output_slews [timed_of $driver $loads]]
}

proc physical_of {driver slew shipped measured} {
    set key [list $driver $slew $shipped $measured]
    if {![info exists ::physical_cache($key)]} {
        set ::physical_cache($key) [usecap::dcalc::physical_shift [session] [corner] $driver $slew $shipped $measured \
                                        [kit_slews $driver $measured]]
    }
    return $::physical_cache($key)
}

proc project_lib {} {
    return [usecap::driver_library [corner]]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc fF {value} {
    return [format %.2f [expr {$value * 1e15}]]
}

proc ps {value} {
    return [format %.3f [expr {$value * 1e12}]]
}

proc note {text} {
    puts "dcalc: $text"
}

# ------------------------------------------------------------------
# Hand interpolation of the kit tables
# ------------------------------------------------------------------

proc stdcell {} {
    if {![info exists ::stdcell_cache]} {
        set ::stdcell_cache [usecap::liberty::read [dict get [corner] stdcell_lib] \
                                 -cells {sg13g2_buf_2 sg13g2_inv_8}]
    }
    return $::stdcell_cache
}

proc kit_table {driver output name} {
    foreach timing [dict get [stdcell] cells $driver pins $output timing] {
        if {[dict exists $timing tables $name]} {
            set table [dict get $timing tables $name]
            if {[dict get $table variable_1] ne "input_net_transition"
                || [dict get $table variable_2] ne "total_output_net_capacitance"} {
                error "$driver $name is not indexed by slew, then load"
            }
            return $table
        }
    }
    error "$driver/$output has no $name"
}

# interval of an axis, the end intervals also taking values beyond
proc interval {axis value} {
    set last [expr {[llength $axis] - 2}]
    for {set k 0} {$k < $last} {incr k} {
        if {$value <= [lindex $axis $k+1]} break
    }
    return $k
}

# bilinear, in Liberty units
proc lookup {table slew load} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set rows [dict get $table values]
    set i [interval $slews $slew]
    set j [interval $loads $load]
    set x0 [lindex $slews $i]
    set x1 [lindex $slews $i+1]
    set y0 [lindex $loads $j]
    set y1 [lindex $loads $j+1]
    set tx [expr {($slew - $x0) / ($x1 - $x0)}]
    set ty [expr {($load - $y0) / ($y1 - $y0)}]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]
    set v11 [lindex $rows $i+1 $j+1]
    return [expr {(1 - $tx) * (1 - $ty) * $v00 + (1 - $tx) * $ty * $v01
                  + $tx * (1 - $ty) * $v10 + $tx * $ty * $v11}]
}

# shift from the table of one edge, between the loads OpenSTA used
proc hand_shift {timed table_edge edge check} {
    set header [dict get [stdcell] header]
    set time_scale [dict get $header time_scale]
    set cap_scale [dict get $header cap_scale]
    set driver [dict get $timed driver]
    set output [dict get {sg13g2_buf_2 X sg13g2_inv_8 Y} $driver]
    set table [kit_table $driver $output cell_$table_edge]
    set slew [expr {[dict get $timed slew] / $time_scale}]
    set from [lookup $table $slew [expr {[dict get $timed $edge ${check}_shipped_load] / $cap_scale}]]
    set to [lookup $table $slew [expr {[dict get $timed $edge ${check}_measured_load] / $cap_scale}]]
    return [expr {($to - $from) * $time_scale}]
}

# 1% or 0.05 ps
proc hand_tolerance {hand} {
    return [expr {max(0.01 * abs($hand), 0.05e-12)}]
}

proc hand_check {timed edge check} {
    set hand [hand_shift $timed $edge $edge $check]
    set sta [dict get $timed $edge ${check}_shift]
    note "[dict get $timed driver] $edge $check shift: OpenSTA [ps $sta] ps, hand [ps $hand] ps"
    if {abs($sta - $hand) <= [hand_tolerance $hand]} {
        return ok
    }
    return "OpenSTA [ps $sta] ps, hand [ps $hand] ps"
}

proc check_hand {driver edge check} {
    return [hand_check [timed_of $driver $::measured] $edge $check]
}

# ------------------------------------------------------------------
# Shipped side as OpenSTA loads it
# ------------------------------------------------------------------

test dcalc-slew "middle of the seven slews of each delay table" -body {
    list [ps [usecap::dcalc::slew [corner] sg13g2_buf_2]] [ps [usecap::dcalc::slew [corner] sg13g2_inv_8]]
} -result {329.400 329.400}

test dcalc-setup-loads "setup loads the range maximum of each edge" -body {
    set timed [timed_of sg13g2_buf_2 $measured]
    list [fF [dict get $timed rise setup_shipped_load]] [fF [dict get $timed fall setup_shipped_load]]
} -result {40.59 43.07}

test dcalc-hold-loads "hold loads the range minimum of each edge" -body {
    set timed [timed_of sg13g2_buf_2 $measured]
    list [fF [dict get $timed rise hold_shipped_load]] [fF [dict get $timed fall hold_shipped_load]]
} -result {34.17 36.08}

test dcalc-measured-loads "the port carries each edge's measured value" -body {
    set timed [timed_of sg13g2_buf_2 $measured]
    list [fF [dict get $timed rise setup_measured_load]] [fF [dict get $timed fall setup_measured_load]] \
        [fF [dict get $timed rise hold_measured_load]] [fF [dict get $timed fall hold_measured_load]]
} -result {30.00 50.00 30.00 50.00}

test dcalc-inverter-loads "an inverter sees the same pin loads" -body {
    set timed [timed_of sg13g2_inv_8 $measured]
    list [fF [dict get $timed rise setup_shipped_load]] [fF [dict get $timed fall setup_shipped_load]] \
        [fF [dict get $timed rise hold_shipped_load]] [fF [dict get $timed fall hold_shipped_load]]
} -result {40.59 43.07 34.17 36.08}

# ------------------------------------------------------------------
# Shift as timed against a hand interpolation
# ------------------------------------------------------------------

test dcalc-hand-setup-rise "buf_2 rise, setup" -body {
    check_hand sg13g2_buf_2 rise setup
} -result ok

test dcalc-hand-setup-fall "buf_2 fall, setup" -body {
    check_hand sg13g2_buf_2 fall setup
} -result ok

test dcalc-hand-hold-rise "buf_2 rise, hold" -body {
    check_hand sg13g2_buf_2 rise hold
} -result ok

test dcalc-hand-hold-fall "buf_2 fall, hold" -body {
    check_hand sg13g2_buf_2 fall hold
} -result ok

test dcalc-hand-inverter-rise "inv_8 rise, setup" -body {
    check_hand sg13g2_inv_8 rise setup
} -result ok

test dcalc-hand-inverter-fall "inv_8 fall, setup" -body {
    check_hand sg13g2_inv_8 fall setup
} -result ok

# The tolerance must be tight enough to tell the two tables apart.
test dcalc-hand-other-table "the fall table misses the rise shift" -body {
    set timed [timed_of sg13g2_buf_2 $measured]
    set other [hand_shift $timed fall rise setup]
    set sta [dict get $timed rise setup_shift]
    note "buf_2 rise setup shift from the fall table [ps $other] ps, OpenSTA [ps $sta] ps"
    expr {abs($sta - $other) > [hand_tolerance $other]}
} -result 1

test dcalc-below-range "a value below the range gives a negative shift" -body {
    set timed [timed_of sg13g2_buf_2 $measured]
    set shift [dict get $timed rise setup_shift]
    list [expr {$shift < -0.05e-12}] [fF [dict get $timed rise setup_measured_load]]
} -result {1 30.00}

test dcalc-timed-key-order "fall given ahead of rise" -body {
    set first [timed_of sg13g2_buf_2 $measured]
    set second [timed_of sg13g2_buf_2 {fall 50e-15 rise 30e-15}]
    list [ps [expr {[dict get $second rise setup_shift] - [dict get $first rise setup_shift]}]] \
        [ps [expr {[dict get $second fall setup_shift] - [dict get $first fall setup_shift]}]]
} -result {0.000 0.000}

test dcalc-timed-swapped "edge values given the other way round" -body {
    set timed [timed_of sg13g2_buf_2 {rise 50e-15 fall 30e-15}]
    note "buf_2 setup shift with rise 50 fF, fall 30 fF: rise [ps [dict get $timed rise setup_shift]] ps,\
        fall [ps [dict get $timed fall setup_shift]] ps"
    list [fF [dict get $timed rise setup_measured_load]] [fF [dict get $timed fall setup_measured_load]] \
        [expr {[dict get $timed rise setup_shift] > 0}] [expr {[dict get $timed fall setup_shift] < 0}] \
        [hand_check $timed rise setup] [hand_check $timed fall setup]
} -result {50.00 30.00 1 1 ok ok}

# ------------------------------------------------------------------
# Physical shift in ngspice
# ------------------------------------------------------------------

# The shift between two loads against the slope from two further
# points 3 fF apart around their middle, within 10%.
test dcalc-physical-slope "inv_8 fall shift against the local slope" -body {
    set slew [usecap::dcalc::slew [corner] sg13g2_inv_8]
    set delays [usecap::dcalc::physical [session] [corner] sg13g2_inv_8 $slew \
                    {34e-15 42e-15 36.5e-15 39.5e-15} [kit_slews sg13g2_inv_8 {rise 34e-15 fall 42e-15}]]
    set shift [expr {[dict get $delays 42e-15 fall] - [dict get $delays 34e-15 fall]}]
    set slope [expr {([dict get $delays 39.5e-15 fall] - [dict get $delays 36.5e-15 fall]) / 3e-15}]
    set expected [expr {$slope * 8e-15}]
    note "inv_8 fall 34 to 42 fF: shift [ps $shift] ps, slope [format %.4f [expr {$slope * 1e-3}]] ps/fF,\
        slope times 8 fF [ps $expected] ps"
    expr {abs($shift - $expected) <= 0.10 * abs($expected) ? "ok" : "shift [ps $shift] ps, expected [ps $expected] ps"}
} -result ok

test dcalc-physical-order "capacitors given in both orders" -body {
    set slew [usecap::dcalc::slew [corner] sg13g2_buf_2]
    set slews [kit_slews sg13g2_buf_2 $measured]
    set ab [usecap::dcalc::physical [session] [corner] sg13g2_buf_2 $slew {30e-15 50e-15} $slews]
    set ba [usecap::dcalc::physical [session] [corner] sg13g2_buf_2 $slew {50e-15 30e-15} $slews]
    set ::physical_30_50 $ab
    set result {}
    foreach capacitance {30e-15 50e-15} {
        foreach edge {rise fall} {
            lappend result [ps [expr {[dict get $ab $capacitance $edge] - [dict get $ba $capacitance $edge]}]]
        }
    }
    foreach edge {rise fall} {
        note "buf_2 $edge into 30 and 50 fF: [ps [dict get $ab 30e-15 $edge]] and [ps [dict get $ab 50e-15 $edge]] ps"
        lappend result [expr {[dict get $ab 50e-15 $edge] > [dict get $ab 30e-15 $edge]}]
    }
    set result
} -result {0.000 0.000 0.000 0.000 1 1}

# Each edge's shift takes its own loads and its own delay, with the
# measured values given in both orders.
test dcalc-physical-columns "rise and fall shifts each in their own column" -body {
    set slew [usecap::dcalc::slew [corner] sg13g2_buf_2]
    set nominal [usecap::dcalc::nominal [corner] $cell $pin]
    set slews [kit_slews sg13g2_buf_2 $measured]
    set first [usecap::dcalc::physical_shift [session] [corner] sg13g2_buf_2 $slew $nominal {rise 30e-15 fall 50e-15} $slews]
    set second [usecap::dcalc::physical_shift [session] [corner] sg13g2_buf_2 $slew $nominal {rise 50e-15 fall 30e-15} $slews]
    foreach name {first second} {
        note "buf_2 physical shift, $name order: rise [ps [dict get [set $name] rise shift]] ps,\
            fall [ps [dict get [set $name] fall shift]] ps"
    }
    set delays $::physical_30_50
    list [fF [dict get $first rise shipped_load]] [fF [dict get $first fall shipped_load]] \
        [expr {[dict get $first rise shift] < 0}] [expr {[dict get $first fall shift] > 0}] \
        [expr {[dict get $second rise shift] > 0}] [expr {[dict get $second fall shift] < 0}] \
        [ps [expr {[dict get $first rise measured] - [dict get $delays 30e-15 rise]}]] \
        [ps [expr {[dict get $first fall measured] - [dict get $delays 50e-15 fall]}]] \
        [ps [expr {[dict get $second rise measured] - [dict get $delays 50e-15 rise]}]] \
        [ps [expr {[dict get $second fall measured] - [dict get $delays 30e-15 fall]}]]
} -result {38.07 40.37 1 1 1 1 0.000 0.000 0.000 0.000}

# ------------------------------------------------------------------
# Run settings of the shift decks
# ------------------------------------------------------------------

# The step is shift_step's share of the fastest slew, whichever place
# it takes in the list; 0.1 of 40 ps is 4 ps.
test dcalc-settings-fastest "the step from the fastest of two unequal slews, in both orders" -setup {
    set saved $usecap::playback::settings
    set usecap::playback::settings {playback_step {0.05 slew} path_step {0.1 slew} shift_step {0.1 slew} reltol 1e-3}
} -body {
    lmap slews {{300e-12 40e-12} {40e-12 300e-12}} {
        set settings [usecap::dcalc::run_settings sg13g2_buf_2 $slews 5e-9]
        format "%.3f %.3f %.3f %s" [expr {[dict get $settings step] * 1e12}] [expr {[dict get $settings tstep] * 1e12}] \
            [expr {[dict get $settings stop] * 1e9}] [dict get $settings options]
    }
} -cleanup {
    set usecap::playback::settings $saved
} -result {{4.000 4.000 5.000 reltol=1e-3} {4.000 4.000 5.000 reltol=1e-3}}

test dcalc-settings-no-slew "a shift deck with no slew fails" -body {
    usecap::dcalc::run_settings sg13g2_buf_2 {} 5e-9
} -returnCodes error -result "dcalc: the shift deck of sg13g2_buf_2 has no slew to take its step from"

test dcalc-physical-no-slew "a shift deck without its output slews fails" -body {
    usecap::dcalc::physical [session] [corner] sg13g2_buf_2 329.4e-12 {30e-15} {}
} -returnCodes error -result "dcalc: the shift deck of sg13g2_buf_2 has no output slew to take its step from"

test dcalc-settings-bad-slew "a slew of 0 among the deck's slews fails" -body {
    usecap::dcalc::run_settings sg13g2_inv_8 {40e-12 0} 5e-9
} -returnCodes error -result "dcalc: slew '0' of the shift deck of sg13g2_inv_8 is not a positive number"

# 1 nF holds buf_2's output far below half of vdd for the whole window,
# so the deck's last crossing is never found, at any attempt, and the
# run fails with the driver, the load and the deck.
test dcalc-missing-crossing "a shift whose crossing is missing fails by name" -body {
    usecap::dcalc::physical [session] [corner] sg13g2_buf_2 [usecap::dcalc::slew [corner] sg13g2_buf_2] {1e-9} \
        [kit_slews sg13g2_buf_2 $measured]
} -returnCodes error -match glob -result "*run failed after 4 attempts (cell sg13g2_buf_2, pin X into 1e+06 fF,\
    corner typ_1p2V_3p3V_25C, deck *driver_sg13g2_buf_2_*fs.sp): ngspice: Error: measure*last_crossing*out of interval*"

# ------------------------------------------------------------------
# Shifts on workers
# ------------------------------------------------------------------

# Three pins with made-up charge values, both drivers: six shifts, each
# timed by OpenSTA twice and by ngspice into four loads. Every figure of
# every shift must be the same on one worker and on three.
test dcalc-workers "a shift set on one worker and on three gives every shift alike" -body {
    set rows {}
    foreach {one_cell one_pin one_case rise fall} {
        sg13g2_IOPadOut30mA   c2p    switching 30e-15 50e-15
        sg13g2_IOPadInOut30mA c2p_en c2p=0     25e-15 26e-15
        sg13g2_IOPadTriOut4mA c2p    c2p_en=0  33e-15 31e-15
    } {
        foreach attribute {rise_capacitance fall_capacitance} value [list $rise $fall] {
            lappend rows [dict create cell $one_cell pin $one_pin case $one_case attribute $attribute charge $value]
        }
    }
    file delete -force {*}[glob -nocomplain [usecap::run_folder [corner] dcalc_w*]]
    set one [usecap::add_shifts [corner] $rows {sg13g2_buf_2 sg13g2_inv_8} {} 1]
    set folders_one [llength [glob -nocomplain [usecap::run_folder [corner] dcalc_w*]]]
    set three [usecap::add_shifts [corner] $rows {sg13g2_buf_2 sg13g2_inv_8} {} 3]
    set folders_three [llength [glob -nocomplain [usecap::run_folder [corner] dcalc_w*]]]
    set compared 0
    set differ {}
    foreach a $one b $three {
        foreach driver {sg13g2_buf_2 sg13g2_inv_8} {
            foreach kind {setup hold kit_setup kit_hold physical} {
                set x [dict get $a shift $driver $kind]
                set y [dict get $b shift $driver $kind]
                if {$x != $y} {
                    lappend differ "[dict get $a cell]/[dict get $a pin] [dict get $a attribute] $driver $kind: $x, $y"
                }
                incr compared
            }
        }
        note [format "%s/%s %s: physical buf_2 %s ps, inv_8 %s ps" [dict get $a cell] [dict get $a pin] \
                  [dict get $a attribute] [ps [dict get $a shift sg13g2_buf_2 physical]] \
                  [ps [dict get $a shift sg13g2_inv_8 physical]]]
    }
    list $folders_one $folders_three $compared $differ
} -result {1 3 60 {}}

# ------------------------------------------------------------------
# Timed against physical at one point
# ------------------------------------------------------------------

# buf_2 rise, from the range maximum to 30 fF, timed on the project's
# driver Liberty. The band 0.45 to 1.0 was fixed before the first run,
# when the design put the kit slope 25% to 47% below ngspice's, and it
# leaves out a factor of 2 either way. A swapped edge turns the sign
# (fall goes to 50 fF).
test dcalc-timed-physical "setup shift against ngspice from the range maximum" -body {
    set timed [timed_of sg13g2_buf_2 $measured [project_lib]]
    set shipped [dict create rise [dict get $timed rise setup_shipped_load] \
                     fall [dict get $timed fall setup_shipped_load]]
    set physical [physical_of sg13g2_buf_2 [dict get $timed slew] $shipped $measured]
    set sta [dict get $timed rise setup_shift]
    set spice [dict get $physical rise shift]
    set ratio [expr {$sta / $spice}]
    note [format "buf_2 rise %s to 30 fF: OpenSTA %s ps, ngspice %s ps (%s to %s ps), ratio %.3f" \
              [fF [dict get $shipped rise]] [ps $sta] [ps $spice] \
              [ps [dict get $physical rise shipped]] [ps [dict get $physical rise measured]] $ratio]
    note [format "buf_2 fall %s to 50 fF: OpenSTA %s ps, ngspice %s ps, ratio %.3f" \
              [fF [dict get $shipped fall]] [ps [dict get $timed fall setup_shift]] \
              [ps [dict get $physical fall shift]] \
              [expr {[dict get $timed fall setup_shift] / [dict get $physical fall shift]}]]
    expr {$ratio >= 0.45 && $ratio <= 1.0 ? "ok" : [format "ratio %.3f" $ratio]}
} -result ok

# The same setup held to the dcalc rows' tolerance, 5% of the ngspice
# shift or 2 ps, on both edges.
test dcalc-timed-physical-tolerance "setup shift within 5% or 2 ps of ngspice, rise and fall" -body {
    set timed [timed_of sg13g2_buf_2 $measured [project_lib]]
    set shipped [dict create rise [dict get $timed rise setup_shipped_load] \
                     fall [dict get $timed fall setup_shipped_load]]
    set physical [physical_of sg13g2_buf_2 [dict get $timed slew] $shipped $measured]
    set result {}
    foreach edge {rise fall} {
        set sta [dict get $timed $edge setup_shift]
        set spice [dict get $physical $edge shift]
        set apart [expr {abs($sta - $spice)}]
        set bound [expr {max(0.05 * abs($spice), 2e-12)}]
        note [format "buf_2 %s %s to %s fF: OpenSTA %s ps, ngspice %s ps, apart %s ps, bound %s ps" $edge \
                  [fF [dict get $shipped $edge]] [fF [dict get $measured $edge]] [ps $sta] [ps $spice] \
                  [ps $apart] [ps $bound]]
        lappend result [expr {$apart <= $bound ? "ok" : "$edge apart [ps $apart] ps"}]
    }
    set result
} -result {ok ok}

# ------------------------------------------------------------------
# One pin, one driver
# ------------------------------------------------------------------

test dcalc-shift "timed and physical shifts of inv_8 into c2p" -body {
    set result [usecap::dcalc::shift [corner] sg13g2_inv_8 $cell $pin $measured [project_lib]]
    foreach edge {rise fall} {
        note [format "inv_8 %s: setup %s ps, hold %s ps, kit setup %s ps, physical %s ps" $edge \
                  [ps [dict get $result timed $edge setup_shift]] \
                  [ps [dict get $result timed $edge hold_shift]] \
                  [ps [dict get $result kit $edge setup_shift]] \
                  [ps [dict get $result physical $edge shift]]]
    }
    list [ps [dict get $result slew]] \
        [fF [dict get $result physical rise shipped_load]] [fF [dict get $result physical fall shipped_load]] \
        [fF [dict get $result physical rise measured_load]] [fF [dict get $result physical fall measured_load]] \
        [expr {[dict get $result physical rise shift] < 0}] [expr {[dict get $result physical fall shift] > 0}] \
        [expr {[dict get $result timed rise setup_shift] < 0}] [expr {[dict get $result timed fall setup_shift] > 0}] \
        [file tail [dict get $result timed library]] [file tail [dict get $result kit library]]
} -result {329.400 38.07 40.37 30.00 50.00 1 1 1 1 usecap_drivers_typ_1p20V_25C.lib sg13g2_stdcell_typ_1p20V_25C.lib}

# ------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------

test dcalc-error-driver "an unknown driver fails" -body {
    usecap::dcalc::timed [corner] sg13g2_buf_8 $cell $pin $measured
} -returnCodes error -match glob -result "*unknown driver sg13g2_buf_8 (known: sg13g2_buf_2, sg13g2_inv_8)*"

test dcalc-error-driver-physical "an unknown driver fails in ngspice too" -body {
    usecap::dcalc::physical [session] [corner] sg13g2_buf_8 329.4e-12 {30e-15} {80e-12}
} -returnCodes error -match glob -result "*unknown driver sg13g2_buf_8*"

test dcalc-error-pin "a pin the pad Liberty lacks fails" -body {
    usecap::dcalc::timed [corner] sg13g2_buf_2 $cell c2p_en $measured
} -returnCodes error -match glob -result "*cell sg13g2_IOPadOut30mA in *sg13g2_io_typ_1p2V_3p3V_25C.lib has no pin c2p_en*"

test dcalc-error-corner "a corner without its stdcell Liberty fails" -body {
    set corner [corner]
    dict unset corner stdcell_lib
    usecap::dcalc::timed $corner sg13g2_buf_2 $cell $pin $measured
} -returnCodes error -match glob -result "*the corner has no key stdcell_lib*"

test dcalc-error-load "a measured value without its fall edge fails" -body {
    usecap::dcalc::timed [corner] sg13g2_buf_2 $cell $pin {rise 30e-15}
} -returnCodes error -match glob -result "*measured load of sg13g2_IOPadOut30mA/c2p has no fall value*"

test dcalc-error-run "a failed ngspice run names cell, pin, corner and deck" -setup {
    set hold $usecap::dcalc::hold
    set usecap::dcalc::hold 0.1
} -body {
    usecap::dcalc::physical [session] [corner] sg13g2_buf_2 100e-12 {30e-15} {80e-12}
} -cleanup {
    set usecap::dcalc::hold $hold
} -returnCodes error -match glob -result "*run failed after 4 attempts (cell sg13g2_buf_2,\
    pin X into 30 fF, corner typ_1p2V_3p3V_25C, deck *driver_sg13g2_buf_2_100000fs.sp)*"

test dcalc-error-sta "sta missing from PATH fails" -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join [pwd] nowhere]
    unset -nocomplain ::auto_execs(sta)
} -body {
    usecap::dcalc::timed [corner] sg13g2_buf_2 $cell $pin $measured
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(sta)
} -returnCodes error -match glob -result "*sta is not on PATH*"

# ------------------------------------------------------------------
# Output slews of the timed shift, which set the shift deck's step
# ------------------------------------------------------------------

# OpenSTA stands in as the captured report of buf_2 into 30 fF (rise)
# and 50 fF (fall) at typ 1.2 V on the kit's tables.
proc fake_run_sta {text body} {
    rename usecap::dcalc::run_sta usecap::dcalc::real_run_sta
    proc usecap::dcalc::run_sta {script} [list return $text]
    set status [catch {uplevel 1 $body} result options]
    rename usecap::dcalc::run_sta {}
    rename usecap::dcalc::real_run_sta usecap::dcalc::run_sta
    return -options $options $result
}

# The slews by hand from the captured report: 0.07924324 ns and
# 0.09239266 ns into the measured loads, 0.09727484 ns and 0.08316737 ns
# into the shipped range maximum of rise and fall.
test dcalc-timed-slews "each arc's slew is taken from the report, edge by edge" -body {
    fake_run_sta [slurp [case_file dcalc_report.txt]] {
        set timed [usecap::dcalc::timed [corner] sg13g2_buf_2 $cell $pin $measured]
    }
    lmap {edge key} {rise setup_measured_slew fall setup_measured_slew rise setup_shipped_slew fall setup_shipped_slew} {
        ps [dict get $timed $edge $key]
    }
} -result {79.243 92.393 97.275 83.167}

test dcalc-timed-no-slew "a report whose arc gives no slew fails" -body {
    fake_run_sta [string map [list "Slew = 0.09239266\n" ""] [slurp [case_file dcalc_report.txt]]] {
        usecap::dcalc::timed [corner] sg13g2_buf_2 $cell $pin $measured
    }
} -returnCodes error -match glob -result "dcalc: report measured max of *.tcl gives no slew of the fall arc"

# ------------------------------------------------------------------
# report_dcalc parser
# ------------------------------------------------------------------

test dcalc-parse-clean "a captured report parses" -body {
    set sections [usecap::dcalc::parse_output [slurp [case_file dcalc_report.txt]] dcalc_report.txt]
    set arc [lindex [dict get $sections "shipped max"] 0]
    list [lsort [dict keys $sections]] [dict get $arc to_edge] [dict get $arc delay] [dict get $arc load] \
        [dict get $arc transition]
} -result {{{measured max} {measured min} {shipped max} {shipped min}} rise 0.21928777 0.04059060 0.32940000}

test dcalc-parse-garbled "an unknown line fails and is named" -body {
    usecap::dcalc::parse_output [slurp [case_file dcalc_garbled.txt]] dcalc_garbled.txt
} -returnCodes error -match glob \
  -result "*dcalc_garbled.txt line 34 is not understood: '|       total_output_net_capacitance = 0.04306730 pF'*"

test dcalc-parse-nodelay "an arc without its delay fails" -body {
    usecap::dcalc::parse_output [slurp [case_file dcalc_nodelay.txt]] dcalc_nodelay.txt
} -returnCodes error -match glob -result "*dcalc_nodelay.txt arc of line 196 has no Delay line*"

test dcalc-parse-warning "a link warning ahead of the reports fails" -body {
    usecap::dcalc::parse_output [slurp [case_file dcalc_warning.txt]] dcalc_warning.txt
} -returnCodes error -match glob -result "*dcalc_warning.txt line 1 lies outside a report: 'Warning 201:*"

test dcalc-parse-truncated "output that stops early fails" -body {
    set text [slurp [case_file dcalc_report.txt]]
    usecap::dcalc::parse_output [string range $text 0 [string first "@@usecap measured min" $text]-1] cut
} -returnCodes error -match glob -result "*cut ends before its end marker*"

# ------------------------------------------------------------------
# Cleanup
# ------------------------------------------------------------------

usecap::dcalc::close_session [corner]

cleanupTests
