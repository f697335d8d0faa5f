# ------------------------------------------------------------------
# merge.test    One measurement for cells with equal core sides
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set corner [usecap::corner::resolve -corner typ_1p2V_3p3V_25C]

# a result whose every figure is base plus its offset in fF
proc result {cell pin case base {offsets {}}} {
    set figures [dict create]
    foreach name {ring_capacitance ring_rise ring_fall charge_capacitance charge_rise charge_fall
                  settled_rise settled_fall miller_rise miller_fall} {
        set offset [expr {[dict exists $offsets $name] ? [dict get $offsets $name] : 0.0}]
        dict set figures $name [expr {($base + $offset) * 1e-15}]
    }
    set result [dict create cell $cell pin $pin case $case runs 1]
    foreach attribute {capacitance rise_capacitance fall_capacitance} key {capacitance rise fall} {
        dict set result ring matches $attribute capacitance [dict get $figures ring_$key]
        dict set result charge $key [dict get $figures charge_$key]
    }
    foreach edge {rise fall} {
        dict set result charge settled_$edge [dict get $figures settled_$edge]
        dict set result miller charge $edge [dict get $figures miller_$edge]
    }
    return $result
}

# measure_cell stands in for the ngspice runs and records its calls
proc fake_cells {} {
    set ::measured_cells {}
    rename usecap::measure_cell ::real_measure_cell
    proc usecap::measure_cell {corner cell items edge methods {miller 1}} {
        lappend ::measured_cells [list $cell $items]
        set base [dict get {sg13g2_IOPadOut4mA 37.0 sg13g2_IOPadOut30mA 37.01
                            sg13g2_IOPadInOut16mA 25.0 sg13g2_IOPadInOut30mA 25.01} $cell]
        return [lmap item $items {result $cell {*}$item $base}]
    }
}

proc real_cells {} {
    rename usecap::measure_cell {}
    rename ::real_measure_cell usecap::measure_cell
}

proc summary {results} {
    lmap result $results {
        list [dict get $result cell] [dict get $result case] [format %.2f [expr {[usecap::value $result ring capacitance] * 1e15}]] \
            [expr {[dict exists $result measured_as] ? [dict get $result measured_as] : "-"}]
    }
}

set items {
    {sg13g2_IOPadOut4mA    c2p switching}
    {sg13g2_IOPadInOut16mA c2p c2p_en=0}
    {sg13g2_IOPadOut30mA   c2p switching}
    {sg13g2_IOPadInOut30mA c2p c2p_en=0}
    {sg13g2_IOPadInOut30mA c2p c2p_en=1}
}

# ------------------------------------------------------------------
# Sets with merged cells
# ------------------------------------------------------------------

test merge-set "merged cells take their representative's result in the order of the items" -setup fake_cells -body {
    set outcome [usecap::measure_set $corner $items 1]
    list $::measured_cells [summary [dict get $outcome results]]
} -cleanup real_cells -result {{{sg13g2_IOPadOut4mA {{c2p switching}}} {sg13g2_IOPadInOut16mA {{c2p c2p_en=0}}} {sg13g2_IOPadInOut30mA {{c2p c2p_en=1}}}}\
    {{sg13g2_IOPadOut4mA switching 37.00 -} {sg13g2_IOPadInOut16mA c2p_en=0 25.00 -}\
     {sg13g2_IOPadOut30mA switching 37.00 sg13g2_IOPadOut4mA} {sg13g2_IOPadInOut30mA c2p_en=0 25.00 sg13g2_IOPadInOut16mA}\
     {sg13g2_IOPadInOut30mA c2p_en=1 25.01 -}}}

test merge-set-order "the first cell of the list is measured, in either order" -setup fake_cells -body {
    set outcome [usecap::measure_set $corner [lreverse $items] 1]
    list [lmap call $::measured_cells {lindex $call 0}] [lindex [summary [dict get $outcome results]] end]
} -cleanup real_cells -result {{sg13g2_IOPadInOut30mA sg13g2_IOPadOut30mA} {sg13g2_IOPadOut4mA switching 37.01 sg13g2_IOPadOut30mA}}

test merge-set-off "with merge 0 every cell is measured" -setup fake_cells -body {
    set outcome [usecap::measure_set $corner $items 1 both {ring charge} 0 0]
    list [llength $::measured_cells] [lsort -unique [lmap row [summary [dict get $outcome results]] {lindex $row 3}]]
} -cleanup real_cells -result {4 -}

# a netlist copy in which one core-side device of sg13g2_IOPadOut30mA
# differs keeps that cell apart
test merge-set-edited "a core-side device edited in one cell measures both" -setup {
    fake_cells
    set text [usecap::deck::read_text [dict get $corner files io_netlist]]
    set text [string map {"Xgatelu vdd vss iovdd c2p ngate pgate sg13g2_GateLevelUpInv\n.ends sg13g2_IOPadOut30mA"
                          "Xgatelu vdd vss iovdd c2p ngate pgate sg13g2_GateLevelUpInv_edited\n.ends sg13g2_IOPadOut30mA"} $text]
    set start [string first ".subckt sg13g2_GateLevelUpInv " $text]
    set stop [expr {[string first ".ends sg13g2_GateLevelUpInv" $text $start] + [string length ".ends sg13g2_GateLevelUpInv"]}]
    set copy [string map {sg13g2_GateLevelUpInv sg13g2_GateLevelUpInv_edited sg13g2_LevelUpInv sg13g2_LevelUpInv_edited} \
                  [string range $text $start $stop]]
    set start [string first ".subckt sg13g2_LevelUpInv " $text]
    set stop [expr {[string first ".ends sg13g2_LevelUpInv" $text $start] + [string length ".ends sg13g2_LevelUpInv"]}]
    set level [string map {sg13g2_LevelUpInv sg13g2_LevelUpInv_edited "w=2.75um" "w=2.8um"} [string range $text $start $stop]]
    set path [file join [pwd] edited.spi]
    usecap::deck::write $path "$text\n$level\n$copy\n"
    set usecap::deck::netlist $path
} -body {
    set outcome [usecap::measure_set $corner [lrange $items 0 2] 1]
    list [lmap call $::measured_cells {lindex $call 0}] [lindex [summary [dict get $outcome results]] 2]
} -cleanup {
    set usecap::deck::netlist ""
    real_cells
} -result {{sg13g2_IOPadOut4mA sg13g2_IOPadInOut16mA sg13g2_IOPadOut30mA} {sg13g2_IOPadOut30mA switching 37.01 -}}

# ------------------------------------------------------------------
# Merged cells measured in full
# ------------------------------------------------------------------

test merge-full-within "figures within 0.05 fF pass, with the largest named" -body {
    set compared [usecap::merge_differences [result sg13g2_IOPadOut4mA c2p switching 37.0] \
                      [result sg13g2_IOPadOut30mA c2p switching 37.0 {ring_fall 0.049 charge_rise -0.02}]]
    list [format %.2f [dict get $compared worst]] [dict get $compared figure] [dict get $compared lines]
} -result {0.98 {ring fall_capacitance} {}}

test merge-full-within-other "the largest is named in the other order too" -body {
    set compared [usecap::merge_differences [result sg13g2_IOPadOut4mA c2p switching 37.0] \
                      [result sg13g2_IOPadOut30mA c2p switching 37.0 {ring_fall 0.02 charge_rise -0.049}]]
    list [format %.2f [dict get $compared worst]] [dict get $compared figure]
} -result {0.98 {charge rise_capacitance}}

test merge-full-beyond "a figure just past 0.05 fF fails by name, either sign" -body {
    lmap offset {0.051 -0.051} {
        llength [dict get [usecap::merge_differences [result sg13g2_IOPadOut4mA c2p switching 37.0] \
                               [result sg13g2_IOPadOut30mA c2p switching 37.0 [list settled_rise $offset]]] lines]
    }
} -result {1 1}

test merge-full-line "the line names the cell, the figure and the difference" -body {
    dict get [usecap::merge_differences [result sg13g2_IOPadInOut16mA c2p c2p_en=0 25.0] \
                  [result sg13g2_IOPadInOut30mA c2p c2p_en=0 25.0 {miller_fall 0.2}]] lines
} -result {{sg13g2_IOPadInOut30mA/c2p c2p_en=0 against sg13g2_IOPadInOut16mA: Miller charge fall differs by 0.2000 fF, beyond 0.05 fF}}

test merge-full-one-side "a figure measured on one side only fails" -body {
    set member [result sg13g2_IOPadOut30mA c2p switching 37.0]
    dict unset member miller
    dict get [usecap::merge_differences [result sg13g2_IOPadOut4mA c2p switching 37.0] $member] lines
} -result {{sg13g2_IOPadOut30mA/c2p switching against sg13g2_IOPadOut4mA: Miller charge fall is measured on one side only}\
    {sg13g2_IOPadOut30mA/c2p switching against sg13g2_IOPadOut4mA: Miller charge rise is measured on one side only}}

cleanupTests
