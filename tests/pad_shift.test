# ------------------------------------------------------------------
# pad_shift.test    Delay shift of the output pads into a pad pin
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

file mkdir $usecap::build

set cell sg13g2_IOPadIn

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc corner {name} {
    if {![info exists ::corner_cache($name)]} {
        set ::corner_cache($name) [usecap::corner::resolve -corner $name]
    }
    return $::corner_cache($name)
}

# A result of the pad pin as usecap::measure gives it, with C1 of each
# edge at every output pad's ramps. These are test loads, not
# measurements, and rise differs from fall so a swapped edge shows.
proc hand_result {name rise fall} {
    set drivers [dict create]
    dict for {driver entry} [usecap::output_pads [dict get [corner $name] library]] {
        dict set drivers $driver [dict create ramps [dict get $entry ramps] \
            rise [dict create c1 $rise c2 [expr {1.1 * $rise}]] \
            fall [dict create c1 $fall c2 [expr {1.1 * $fall}]]]
    }
    return [dict create cell $::cell pin pad case p2c_open corner $name \
                ring {} charge {} drivers $drivers]
}

proc shifts_of {name rise fall} {
    set key [list $name $rise $fall]
    if {![info exists ::shift_cache($key)]} {
        set ::shift_cache($key) [usecap::pad_shifts [corner $name] [hand_result $name $rise $fall]]
    }
    return $::shift_cache($key)
}

proc row_of {rows driver edge} {
    foreach row $rows {
        if {[dict get $row driver] eq $driver && [dict get $row edge] eq $edge} {
            return $row
        }
    }
    error "no row of $driver $edge"
}

proc ps {value} {
    return [format %.3f [expr {$value * 1e12}]]
}

proc fF {value} {
    return [format %.2f [expr {$value * 1e15}]]
}

# ------------------------------------------------------------------
# Hand figures from the pad Liberty
# ------------------------------------------------------------------

proc pad_library {name} {
    if {![info exists ::library_cache($name)]} {
        set ::library_cache($name) [usecap::liberty::read [pad_lib $name]]
    }
    return $::library_cache($name)
}

# The pin as OpenSTA loads it for setup: the range maximum of the edge
proc shipped_pin {name edge} {
    set pin [usecap::liberty::pin [pad_library $name] $::cell pad]
    return [lindex [dict get $pin ${edge}_capacitance_range] 1]
}

# Delay of the edge at the first slew, on the line through the first
# two load points, in seconds. Loads in farads.
proc first_interval {name driver edge} {
    set library [pad_library $name]
    set header [dict get $library header]
    foreach timing [dict get [usecap::liberty::pin $library $driver pad] timing] {
        if {[dict get $timing related_pin] eq "c2p" && [dict exists $timing tables cell_$edge]} {
            set table [dict get $timing tables cell_$edge]
            set loads [dict get $table index_2]
            set first [lindex [dict get $table values] 0]
            set time [dict get $header time_scale]
            set cap [dict get $header cap_scale]
            set x0 [expr {[lindex $loads 0] * $cap}]
            set x1 [expr {[lindex $loads 1] * $cap}]
            set y0 [expr {[lindex $first 0] * $time}]
            set y1 [expr {[lindex $first 1] * $time}]
            return [dict create load $x0 delay $y0 slope [expr {($y1 - $y0) / ($x1 - $x0)}] \
                        slew [expr {[lindex [dict get $table index_1] 0] * $time}]]
        }
    }
    error "$driver has no cell_$edge from c2p"
}

# Every row against the hand figures: "ok" or what differs. 0.01 ps
# lies far below a swapped edge or a factor of 2, which move a shift
# of sg13g2_IOPadOut4mA by several picoseconds.
proc hand_check {name rows c1} {
    set found {}
    foreach row $rows {
        set driver [dict get $row driver]
        set edge [dict get $row edge]
        set line [first_interval $name $driver $edge]
        set wire [dict get $line load]
        set shipped [shipped_pin $name $edge]
        set measured [dict get $c1 $edge]
        set expected [dict create \
            slew           [dict get $line slew] \
            load           $wire \
            shipped        $shipped \
            measured       $measured \
            shipped_delay  [expr {[dict get $line delay] + [dict get $line slope] * $shipped}] \
            measured_delay [expr {[dict get $line delay] + [dict get $line slope] * $measured}] \
            shift          [expr {[dict get $line slope] * ($measured - $shipped)}]]
        dict for {key value} $expected {
            set limit [expr {$key in {slew shipped_delay measured_delay shift} ? 1e-14 : 1e-18}]
            if {abs([dict get $row $key] - $value) > $limit} {
                lappend found "$driver $edge $key [dict get $row $key] against $value"
            }
        }
        puts [format "pad_shift: %s %s %s, slope %.5f ps/fF, shipped %s fF, measured %s fF, shift %s ps by hand, %s ps in OpenSTA" \
                  $name $driver $edge [expr {[dict get $line slope] * 1e-3}] [fF $shipped] [fF $measured] \
                  [ps [dict get $expected shift]] [ps [dict get $row shift]]]
    }
    return [expr {[llength $found] ? $found : "ok"}]
}

# ------------------------------------------------------------------
# Shift against the first load interval
# ------------------------------------------------------------------

test pad_shift-rows "a row a driver and edge, in order" -body {
    lmap row [shifts_of typ_1p2V_3p3V_25C 200e-15 180e-15] {
        list [dict get $row driver] [dict get $row edge]
    }
} -result {{sg13g2_IOPadOut4mA rise} {sg13g2_IOPadOut4mA fall} {sg13g2_IOPadOut16mA rise}\
    {sg13g2_IOPadOut16mA fall} {sg13g2_IOPadOut30mA rise} {sg13g2_IOPadOut30mA fall}}

test pad_shift-hand "every shift on the line of the driver's first load interval" -body {
    hand_check typ_1p2V_3p3V_25C [shifts_of typ_1p2V_3p3V_25C 200e-15 180e-15] {rise 200e-15 fall 180e-15}
} -result ok

test pad_shift-hand-figures "sg13g2_IOPadOut4mA by hand, from its table" -body {
    set row [row_of [shifts_of typ_1p2V_3p3V_25C 200e-15 180e-15] sg13g2_IOPadOut4mA rise]
    # (1.92055 - 1.48454) ns/pF times (200 - 241.5589) fF
    list [ps [dict get $row shift]] [fF [dict get $row shipped]]
} -result {-18.120 241.56}

test pad_shift-edges-swapped "unequal edges in the other order follow their edges" -body {
    set rows [shifts_of typ_1p2V_3p3V_25C 180e-15 200e-15]
    list [hand_check typ_1p2V_3p3V_25C $rows {rise 180e-15 fall 200e-15}] \
        [lmap row $rows {fF [dict get $row measured]}]
} -result {ok {180.00 200.00 180.00 200.00 180.00 200.00}}

test pad_shift-edges-differ "the two orders give other shifts" -body {
    set first [row_of [shifts_of typ_1p2V_3p3V_25C 200e-15 180e-15] sg13g2_IOPadOut4mA rise]
    set second [row_of [shifts_of typ_1p2V_3p3V_25C 180e-15 200e-15] sg13g2_IOPadOut4mA rise]
    expr {abs([dict get $first shift] - [dict get $second shift]) > 5e-12}
} -result 1

test pad_shift-slow "slow 1.08 V on its own table" -body {
    hand_check slow_1p08V_3p0V_125C [shifts_of slow_1p08V_3p0V_125C 200e-15 180e-15] {rise 200e-15 fall 180e-15}
} -result ok

# ------------------------------------------------------------------
# Loads beyond the driver
# ------------------------------------------------------------------

test pad_shift-over-max "sg13g2_IOPadOut4mA above its max_capacitance is kept and flagged" -body {
    set found {}
    foreach name {typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C} {
        foreach row [shifts_of $name 200e-15 180e-15] {
            set driver [dict get $row driver]
            set limit [dict get [usecap::liberty::pin [pad_library $name] $driver pad] max_capacitance]
            if {[dict get $row max_capacitance] != $limit} {
                lappend found "$name $driver: max_capacitance [dict get $row max_capacitance], not $limit"
            }
            if {[dict get $row over_max]} {
                lappend found [list $name $driver [dict get $row edge] [fF $limit]]
            }
        }
    }
    join $found \n
} -result [join {
    {typ_1p2V_3p3V_25C sg13g2_IOPadOut4mA rise 1111.46}
    {typ_1p2V_3p3V_25C sg13g2_IOPadOut4mA fall 1111.46}
    {slow_1p08V_3p0V_125C sg13g2_IOPadOut4mA rise 661.25}
    {slow_1p08V_3p0V_125C sg13g2_IOPadOut4mA fall 661.25}
} \n]

test pad_shift-above-table "a load past the last index fails by name before OpenSTA runs" -body {
    set name fast_1p32V_3p6V_m40C
    set result [hand_result $name 200e-15 180e-15]
    dict set result drivers sg13g2_IOPadOut4mA fall c1 9.5e-12
    set status [catch {usecap::pad_shifts [corner $name] $result} message]
    set scripts [glob -nocomplain -directory [file join $usecap::build $name pad_shift] *.tcl]
    list $status $message [llength $scripts]
} -result {1 {pad_shift: sg13g2_IOPadOut4mA into sg13g2_IOPadIn/pad, fall edge: the measured load of 10500.00 fF lies outside the cell_fall table of 1000.00 fF to 10000.00 fF} 0}

test pad_shift-below-table "a load under the first index fails by name" -body {
    set library [dict get [corner typ_1p2V_3p3V_25C] library]
    set reference [usecap::pad_reference $library sg13g2_IOPadOut30mA]
    usecap::pad_table_check $reference $cell rise shipped 1.5e-12
} -returnCodes error -result {pad_shift: sg13g2_IOPadOut30mA into sg13g2_IOPadIn/pad, rise edge: the shipped load of 1500.00 fF lies outside the cell_rise table of 2000.00 fF to 30000.00 fF}

# ------------------------------------------------------------------
# Results that cannot be shifted
# ------------------------------------------------------------------

test pad_shift-no-drivers "a result without drivers fails by name" -body {
    usecap::pad_shifts [corner typ_1p2V_3p3V_25C] [dict remove [hand_result typ_1p2V_3p3V_25C 200e-15 180e-15] drivers]
} -returnCodes error -result {pad_shift: the result has no key drivers (needed: cell, pin, drivers)}

test pad_shift-missing-driver "a result without one driver fails by name" -body {
    set result [hand_result typ_1p2V_3p3V_25C 200e-15 180e-15]
    dict unset result drivers sg13g2_IOPadOut16mA
    usecap::pad_shifts [corner typ_1p2V_3p3V_25C] $result
} -returnCodes error -result {pad_shift: sg13g2_IOPadIn/pad holds no C1 at the ramps of sg13g2_IOPadOut16mA}

test pad_shift-garbled-drivers "drivers that are not a dict fail by name" -body {
    set result [hand_result typ_1p2V_3p3V_25C 200e-15 180e-15]
    dict set result drivers {sg13g2_IOPadOut4mA stray words}
    usecap::pad_shifts [corner typ_1p2V_3p3V_25C] $result
} -returnCodes error -result {pad_shift: the drivers of sg13g2_IOPadIn/pad are not a dict}

test pad_shift-garbled-c1 "a C1 that is not a number fails by name" -body {
    set result [hand_result typ_1p2V_3p3V_25C 200e-15 180e-15]
    dict set result drivers sg13g2_IOPadOut30mA rise c1 0.2pF
    usecap::pad_shifts [corner typ_1p2V_3p3V_25C] $result
} -returnCodes error -result {pad_shift: sg13g2_IOPadIn/pad gives no positive rise C1 at the ramps of sg13g2_IOPadOut30mA}

test pad_shift-garbled-edge "a driver without a fall edge fails by name" -body {
    set result [hand_result typ_1p2V_3p3V_25C 200e-15 180e-15]
    dict unset result drivers sg13g2_IOPadOut4mA fall
    usecap::pad_shifts [corner typ_1p2V_3p3V_25C] $result
} -returnCodes error -result {pad_shift: sg13g2_IOPadIn/pad gives no positive fall C1 at the ramps of sg13g2_IOPadOut4mA}

test pad_shift-other-ramp "C1 at another corner's ramps fails by name" -body {
    set result [hand_result slow_1p08V_3p0V_125C 200e-15 180e-15]
    dict set result corner typ_1p2V_3p3V_25C
    catch {usecap::pad_shifts [corner typ_1p2V_3p3V_25C] $result} message
    string match "pad_shift: sg13g2_IOPadIn/pad was measured at a rise ramp of * ps for sg13g2_IOPadOut4mA, not at its 1376 ps" $message
} -result 1

test pad_shift-other-corner "a result of another corner fails by name" -body {
    usecap::pad_shifts [corner typ_1p2V_3p3V_25C] [hand_result slow_1p08V_3p0V_125C 200e-15 180e-15]
} -returnCodes error -result {pad_shift: sg13g2_IOPadIn/pad was measured at slow_1p08V_3p0V_125C, not at typ_1p2V_3p3V_25C}

test pad_shift-core-pin "a core-side pin fails by name" -body {
    set result [hand_result typ_1p2V_3p3V_25C 200e-15 180e-15]
    dict set result pin p2c
    usecap::pad_shifts [corner typ_1p2V_3p3V_25C] $result
} -returnCodes error -result {pad_shift: sg13g2_IOPadIn/p2c is not a pad pin}

test pad_shift-output-pad "the pad of an output pad is no load" -body {
    set result [hand_result typ_1p2V_3p3V_25C 200e-15 180e-15]
    dict set result cell sg13g2_IOPadOut16mA
    catch {usecap::pad_shifts [corner typ_1p2V_3p3V_25C] $result} message
    string match "pad_shift: the pad of sg13g2_IOPadOut16mA in * is not a load" $message
} -result 1

# ------------------------------------------------------------------
# Corners without a shipped Liberty
# ------------------------------------------------------------------

test pad_shift-skewed "sf and fs fail by name" -body {
    set found {}
    foreach name {sf_1p2V_3p3V_25C fs_1p2V_3p3V_25C} {
        catch {usecap::pad_shifts $name [hand_result typ_1p2V_3p3V_25C 200e-15 180e-15]} message
        lappend found $message
    }
    join $found \n
} -result [join {
    {pad_shift: sf_1p2V_3p3V_25C has no shipped Liberty, so a pad pin has no shipped load to shift from}
    {pad_shift: fs_1p2V_3p3V_25C has no shipped Liberty, so a pad pin has no shipped load to shift from}
} \n]

test pad_shift-by-name "a corner given by name is resolved" -body {
    set rows [usecap::pad_shifts typ_1p5V_3p3V_25C [hand_result typ_1p5V_3p3V_25C 200e-15 180e-15]]
    hand_check typ_1p5V_3p3V_25C $rows {rise 200e-15 fall 180e-15}
} -result ok

# ------------------------------------------------------------------
# Report lines
# ------------------------------------------------------------------

test pad_shift-text "a line a driver and edge in ps and fF, over max_capacitance named" -body {
    set lines [split [usecap::findings::pad_shift_text [shifts_of typ_1p2V_3p3V_25C 200e-15 180e-15]] \n]
    list [llength $lines] [regexp -inline -all {\S+} [lindex $lines 2]] [regexp -inline -all {\S+} [lindex $lines 4]]
} -result {8 {sg13g2_IOPadOut4mA rise 20.0 1000.00 241.56 200.00 1589.86 1571.74 -18.12 1111.46 The load with the pin (1241.56 fF) is above the max_capacitance of sg13g2_IOPadOut4mA.} {sg13g2_IOPadOut16mA rise 20.0 1000.00 241.56 200.00 1517.69 1511.58 -6.11 4213.05 -}}

test pad_shift-text-row "a row without a key fails by name" -body {
    set row [lindex [shifts_of typ_1p2V_3p3V_25C 200e-15 180e-15] 0]
    usecap::findings::pad_shift_text [list [dict remove $row over_max]]
} -returnCodes error -result {findings: a pad shift row has no over_max}

cleanupTests
