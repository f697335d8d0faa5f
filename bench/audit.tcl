# ------------------------------------------------------------------
# audit.tcl    Signoff bench of the pin capacitance audit
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. usecap.tcl]
source [file join $here common.tcl]
set bench_name audit

# ------------------------------------------------------------------
# Fixed pin sets by corner
# ------------------------------------------------------------------

# Every release-1 pin and bias case at both corners, less the cases
# that bench/left_out.tcl names.
set release_1 {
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
set pin_sets [dict create]
foreach typical {typ_1p2V_3p3V_25C typ_1p5V_3p3V_25C} {
    set kept {}
    foreach item $release_1 {
        if {[catch {usecap::left_out::methods_key $typical {*}$item} key]} {
            fail $key
        }
        if {$key eq ""} {
            lappend kept $item
        }
    }
    dict set pin_sets $typical $kept
}

proc figure_name {result what} {
    regsub -all {[^A-Za-z0-9]+} "[dict get $result cell]_[dict get $result pin]_[dict get $result case]_$what" _ name
    return $name
}

# ------------------------------------------------------------------
# Corner against signoff's, and the pins
# ------------------------------------------------------------------

set corner [signoff_corner]
set corner_name [dict get $corner name]
if {![dict exists $pin_sets $corner_name]} {
    fail "no pin set is written for corner $corner_name"
}
set items [dict get $pin_sets $corner_name]
if {![llength $items]} {
    fail "the pin set of $corner_name is empty"
}
set results [measure_pins $corner $items]

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

puts [usecap::table $results]
foreach result $results {
    foreach method {ring charge} {
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            figure [figure_name $result "${method}_${attribute}_ff"] \
                [expr {[usecap::value $result $method $attribute] * 1e15}]
        }
    }
    figure [figure_name $result gap_ratio] \
        [usecap::gap_ratio [usecap::value $result ring capacitance] [usecap::value $result charge capacitance]]
    figure [figure_name $result runs] [dict get $result runs]
}

if {[catch {usecap::worst_gap $results} worst]} {
    fail $worst
}
puts "worst methods gap: [usecap::result_name [dict get $worst result]]"
figure methods_gap_ratio [dict get $worst ratio]

# shipped nominal values against each method, Liberty convention only
set rows {}
foreach result $results {
    if {[catch {usecap::compare $corner [dict get $corner library] $result} compared]} {
        fail $compared
    }
    foreach row $compared {
        if {[dict get $row convention] eq "yes"} {
            lappend rows $row
        }
    }
}
foreach method {ring charge} {
    if {[catch {usecap::findings::median_error $rows $method} median]} {
        fail $median
    }
    figure shipped_median_${method}_pct $median
}
