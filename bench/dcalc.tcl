# ------------------------------------------------------------------
# dcalc.tcl    Signoff bench of the dcalc and playback rows
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. usecap.tcl]
source [file join $here common.tcl]
set bench_name dcalc

# ------------------------------------------------------------------
# Fixed sets by corner
# ------------------------------------------------------------------

# Every release-1 pin and bias case, the cases that bench/left_out.tcl
# keeps out of the methods set among them, both drivers, both edges,
# and two input slews that the pin measurement never uses (its ramps
# come from the ring's slews at n5, near 20 ps).
set cases {
    {sg13g2_IOPadOut4mA    c2p    switching}
    {sg13g2_IOPadOut30mA   c2p    switching}
    {sg13g2_IOPadInOut16mA c2p    c2p_en=0}
    {sg13g2_IOPadInOut16mA c2p    c2p_en=1}
    {sg13g2_IOPadInOut16mA c2p_en c2p=0}
    {sg13g2_IOPadInOut16mA c2p_en c2p=1}
    {sg13g2_IOPadInOut30mA c2p    c2p_en=0}
    {sg13g2_IOPadInOut30mA c2p    c2p_en=1}
    {sg13g2_IOPadInOut30mA c2p_en c2p=0}
    {sg13g2_IOPadInOut30mA c2p_en c2p=1}
}
set drivers {sg13g2_inv_8 sg13g2_buf_2}
set slews {96.6e-12 640.8e-12}
set sets [dict create \
    typ_1p2V_3p3V_25C [list $cases $drivers $slews] \
    typ_1p5V_3p3V_25C [list $cases $drivers $slews]]

# rows that a committed edit has taken out of a set (bench/dcalc_left_out.tcl)
if {[catch {usecap::left_out::rows} message]} {
    fail $message
}

# ------------------------------------------------------------------
# Corner against signoff's, the pins, then each driver into each pin
# ------------------------------------------------------------------

set corner [signoff_corner]
set corner_name [dict get $corner name]
if {![dict exists $sets $corner_name]} {
    fail "no set is written for corner $corner_name"
}
lassign [dict get $sets $corner_name] items drivers slews
if {![llength $items] || ![llength $drivers] || ![llength $slews]} {
    fail "the set of $corner_name is empty"
}

# the driver Liberty that CI has just written for signoff to judge
if {[catch {usecap::driver_library $corner [file join [pwd] build liberty]} library]} {
    fail $library
}
set results [measure_pins $corner $items]

set tasks {}
foreach result $results {
    foreach driver $drivers {
        lappend tasks [list usecap::playback::check $corner $driver $library $result $slews]
    }
}
set rows {}
foreach outcome [usecap::jobs::run $tasks [bench_jobs]] {
    lassign $outcome status value
    if {$status ne "ok"} {
        fail $value
    }
    lappend rows {*}$value
}
if {[llength $rows] != 2 * [llength $results] * [llength $drivers] * [llength $slews]} {
    fail "[llength $rows] rows for [llength $results] pins, [llength $drivers] drivers and [llength $slews] slews"
}
usecap::findings::save_dcalc $rows
puts [usecap::findings::dcalc_text $rows]

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

proc row_name {row} {
    return [format "%s into %s/%s %s, slew %.4g ps, %s" [dict get $row driver] [dict get $row cell] \
                [dict get $row pin] [dict get $row case] [expr {[dict get $row slew] * 1e12}] [dict get $row edge]]
}

foreach {row_set key figure_name} {dcalc delay_ratio delay_ratio playback playback_ratio playback_ratio} {
    set kept {}
    foreach row $rows {
        set pending [usecap::left_out::row_key $row_set $row]
        if {$pending ne ""} {
            puts "dcalc: [row_name $row] is left out of the $row_set set as $pending, [format %.3f [dict get $row $key]]"
        } else {
            lappend kept $row
        }
    }
    if {[catch {usecap::playback::worst $kept $key} worst]} {
        fail $worst
    }
    puts "dcalc: worst of the $row_set set is [row_name $worst]"
    figure $figure_name [dict get $worst $key]
}

# reported, not gated
figure kit_ratio [dict get [usecap::playback::worst $rows kit_ratio] kit_ratio]
figure slew_ratio [dict get [usecap::playback::worst $rows slew_ratio] slew_ratio]
foreach row $rows {
    if {[dict exists $row nearer]} {
        puts [format "dcalc: %s: netlist %.2f ps, charge capacitor %.2f ps, ring capacitor %.2f ps, %s nearer" \
                  [row_name $row] [expr {[dict get $row netlist_delay] * 1e12}] \
                  [expr {[dict get $row capacitor_delay] * 1e12}] [expr {[dict get $row ring_delay] * 1e12}] \
                  [dict get $row nearer]]
    }
}
