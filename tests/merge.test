# ------------------------------------------------------------------
# merge.test    One measurement for cells with equal core sides
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set corner [usecap::corner::resolve -corner typ_1p2V_3p3V_25C]
set slow   [usecap::corner::resolve -corner slow_1p08V_3p0V_125C]

# List copies go under one folder made ahead of the first test, so
# tcltest does not report it as left behind.
set lists [file join [pwd] lists]
file mkdir $lists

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

proc apart_list {name text} {
    set path [file join $::lists $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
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

test merge-set-apart "a listed case is measured on its own at its corner and merged at another" -setup fake_cells -body {
    set outcome [usecap::measure_set $slow [lrange $items 0 2] 1]
    set apart [lindex [dict get $outcome results] 2]
    set calls $::measured_cells
    set ::measured_cells {}
    set typical [usecap::measure_set $corner [lrange $items 0 2] 1]
    list $calls [lindex [summary [dict get $outcome results]] 2] [dict get $apart apart] \
        [lindex [summary [dict get $typical results]] 2]
} -cleanup real_cells -result {{{sg13g2_IOPadOut4mA {{c2p switching}}} {sg13g2_IOPadInOut16mA {{c2p c2p_en=0}}} {sg13g2_IOPadOut30mA {{c2p switching}}}}\
    {sg13g2_IOPadOut30mA switching 37.01 -} {slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p switching {ring fall_capacitance} 0.051}\
    {sg13g2_IOPadOut30mA switching 37.00 sg13g2_IOPadOut4mA}}

test merge-set-apart-first "a listed case first in the list represents no other cell" -setup fake_cells -body {
    set outcome [usecap::measure_set $slow [lreverse [lrange $items 0 2]] 1]
    list [lmap call $::measured_cells {lindex $call 0}] [summary [dict get $outcome results]]
} -cleanup real_cells -result {{sg13g2_IOPadOut30mA sg13g2_IOPadInOut16mA sg13g2_IOPadOut4mA}\
    {{sg13g2_IOPadOut30mA switching 37.01 -} {sg13g2_IOPadInOut16mA c2p_en=0 25.00 -} {sg13g2_IOPadOut4mA switching 37.00 -}}}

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

# ------------------------------------------------------------------
# Merge check of the release run
# ------------------------------------------------------------------

# the audit's results of the Out pair, sg13g2_IOPadOut30mA merged
proc audit_pair {} {
    set representative [result sg13g2_IOPadOut4mA c2p switching 37.0]
    list $representative [usecap::merged_result $representative sg13g2_IOPadOut30mA]
}

test merge-check-beyond "a merged case just past 0.05 fF fails by name" -body {
    set full [result sg13g2_IOPadOut30mA c2p switching 37.0 {ring_fall 0.0501}]
    dict get [usecap::merge_check [audit_pair] [list $full]] failures
} -result {{sg13g2_IOPadOut30mA/c2p switching against sg13g2_IOPadOut4mA: ring fall_capacitance differs by 0.0501 fF, beyond 0.05 fF}}

# a row of the merge table, the ratio rounded and the bound in fF
proc merge_row {row} {
    list {*}[lmap key {cell pin case representative figure} {dict get $row $key}] \
        [format %.2f [dict get $row ratio]] [format %g [expr {[dict get $row bound] * 1e15}]]
}

test merge-check-within "a merged case just within 0.05 fF passes" -body {
    set full [result sg13g2_IOPadOut30mA c2p switching 37.0 {ring_fall 0.0499}]
    set checked [usecap::merge_check [audit_pair] [list $full]]
    list [dict get $checked failures] [dict get $checked notes] [lmap row [dict get $checked rows] {merge_row $row}]
} -result {{} {} {{sg13g2_IOPadOut30mA c2p switching sg13g2_IOPadOut4mA {ring fall_capacitance} 1.00 0.05}}}

test merge-check-largest "the larger of two differences is named in either order" -body {
    lmap offsets {{charge_rise 0.04 ring_fall -0.03} {charge_rise 0.03 ring_fall -0.04}} {
        set full [result sg13g2_IOPadOut30mA c2p switching 37.0 $offsets]
        merge_row [lindex [dict get [usecap::merge_check [audit_pair] [list $full]] rows] 0]
    }
} -result {{sg13g2_IOPadOut30mA c2p switching sg13g2_IOPadOut4mA {charge rise_capacitance} 0.80 0.05}\
    {sg13g2_IOPadOut30mA c2p switching sg13g2_IOPadOut4mA {ring fall_capacitance} 0.80 0.05}}

test merge-check-equal "a case whose figures are all equal names no figure" -body {
    set full [result sg13g2_IOPadOut30mA c2p switching 37.0]
    merge_row [lindex [dict get [usecap::merge_check [audit_pair] [list $full]] rows] 0]
} -result {sg13g2_IOPadOut30mA c2p switching sg13g2_IOPadOut4mA {} 0.00 0.05}

test merge-check-table "the merge table: columns in order, the worst figure of either order and its ratio to 0.05 fF" -body {
    set rows {}
    foreach offsets {{charge_rise 0.04 ring_fall -0.03} {charge_rise 0.01 ring_fall -0.02}} {
        set full [result sg13g2_IOPadOut30mA c2p switching 37.0 $offsets]
        lappend rows {*}[dict get [usecap::merge_check [audit_pair] [list $full]] rows]
    }
    set lines [usecap::findings::merge_lines $rows]
    set start [lsearch -regexp $lines {^\s+cell\s}]
    list [lindex $lines 0] [regexp -all -inline {\S+(?: \S+)?} [lindex $lines $start]] \
        [string trim [lindex $lines $start+1]] \
        [lmap line [lrange $lines $start+2 end] {regexp -all -inline {\S+(?: \S+)?} [string trim $line]}]
} -result {{Merge check} {cell pin case representative {worst figure} ratio} {to 0.05 fF}\
    {{sg13g2_IOPadOut30mA c2p switching sg13g2_IOPadOut4mA {charge rise_capacitance} 0.80}\
     {sg13g2_IOPadOut30mA c2p switching sg13g2_IOPadOut4mA {ring fall_capacitance} 0.40}}}

test merge-check-unmatched "a merged case without its full result, or the reverse, fails" -body {
    set stray [result sg13g2_IOPadInOut30mA c2p c2p_en=0 25.0]
    dict get [usecap::merge_check [audit_pair] [list $stray]] failures
} -result {{sg13g2_IOPadInOut30mA/c2p c2p_en=0 is measured in full but was not merged}\
    {sg13g2_IOPadOut30mA/c2p switching is merged but has 0 full results, not 1}}

test merge-check-nothing "a set with no merged case fails" -body {
    dict get [usecap::merge_check [lrange [audit_pair] 0 0] {}] failures
} -result {{no case of the set is merged, so the merge check has nothing to compare}}

test merge-check-apart "the notes name a case measured apart" -body {
    set apart [result sg13g2_IOPadOut30mA c2p switching 37.01]
    dict set apart apart {slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p switching {ring fall_capacitance} 0.051}
    set inout [result sg13g2_IOPadInOut16mA c2p c2p_en=0 25.0]
    set merged [usecap::merged_result $inout sg13g2_IOPadInOut30mA]
    set full [result sg13g2_IOPadInOut30mA c2p c2p_en=0 25.0]
    set checked [usecap::merge_check [list [lindex [audit_pair] 0] $apart $inout $merged] [list $full]]
    list [dict get $checked failures] [lindex [dict get $checked notes] 0]
} -result {{} {sg13g2_IOPadOut30mA/c2p switching: measured apart at slow_1p08V_3p0V_125C by the list of cases measured apart, its ring fall_capacitance having differed by 0.051 fF}}

# ------------------------------------------------------------------
# List of cases measured apart
# ------------------------------------------------------------------

test merge-list-committed "the committed list reads clean and holds the slow 1.08 V case" -body {
    set entries [usecap::netlist::read_apart $usecap::netlist::apart_file $corner]
    expr {[list slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p switching] in [lmap entry $entries {lrange $entry 0 3}]}
} -result 1

test merge-list-entries "an unknown or garbled entry fails by name" -body {
    set index 0
    lmap entry {
        {slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p switching 0.051}
        {slow_9V_125C sg13g2_IOPadOut30mA c2p switching {ring fall_capacitance} 0.051}
        {slow_1p08V_3p0V_125C sg13g2_IOPadOut99mA c2p switching {ring fall_capacitance} 0.051}
        {slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p_en switching {ring fall_capacitance} 0.051}
        {slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p c2p_en=1 {ring fall_capacitance} 0.051}
        {slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p switching {ring fall} 0.051}
        {slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p switching {ring fall_capacitance} 0.049}
    } {
        set path [apart_list entry[incr index].tcl "set measured_apart {}\nlappend measured_apart [list $entry]"]
        catch {usecap::netlist::read_apart $path $corner} message
        string map [list $path LIST [dict get $corner library file] LIBERTY] $message
    }
} -result {{netlist: LIST entry 1 (slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p switching 0.051) does not hold the 6 fields corner, cell, pin, case, figure and difference}\
    {netlist: LIST entry 1 (slow_9V_125C sg13g2_IOPadOut30mA c2p switching {ring fall_capacitance} 0.051) names the corner slow_9V_125C, which the kit does not have (fast_1p32V_3p6V_m40C, fast_1p65V_3p6V_m40C, slow_1p08V_3p0V_125C, slow_1p35V_3p0V_125C, typ_1p2V_3p3V_25C, typ_1p5V_3p3V_25C, sf_1p2V_3p3V_25C, sf_1p5V_3p3V_25C, fs_1p2V_3p3V_25C, fs_1p5V_3p3V_25C)}\
    {netlist: LIST entry 1 (slow_1p08V_3p0V_125C sg13g2_IOPadOut99mA c2p switching {ring fall_capacitance} 0.051) names the cell sg13g2_IOPadOut99mA, which is not in LIBERTY}\
    {netlist: LIST entry 1 (slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p_en switching {ring fall_capacitance} 0.051) names the pin c2p_en, which is no core-side pin of sg13g2_IOPadOut30mA (c2p)}\
    {netlist: LIST entry 1 (slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p c2p_en=1 {ring fall_capacitance} 0.051) names the case c2p_en=1, which sg13g2_IOPadOut30mA/c2p does not have (switching)}\
    {netlist: LIST entry 1 (slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p switching {ring fall} 0.051) names the figure 'ring fall', which is not a merge figure}\
    {netlist: LIST entry 1 (slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p switching {ring fall_capacitance} 0.049) gives the difference '0.049', which is no difference in fF beyond 0.05 fF}}

test merge-list-twice "a case listed twice at one corner fails" -body {
    set entry {slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p switching {ring fall_capacitance} 0.051}
    usecap::netlist::read_apart [apart_list twice.tcl [list set measured_apart [list $entry $entry]]] $corner
} -returnCodes error -match glob -result "netlist: */twice.tcl entry 2 (*) lists sg13g2_IOPadOut30mA/c2p switching at slow_1p08V_3p0V_125C a second time"

test merge-list-unreadable "a list that does not parse, sets nothing or is missing fails" -body {
    set paths [list [apart_list unbalanced.tcl "set measured_apart \{\n    \{slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA"] \
                   [apart_list empty.tcl "# no list"] [file join $lists missing.tcl]]
    lmap path $paths {
        catch {usecap::netlist::read_apart $path $corner} message
        string map [list $path LIST] $message
    }
} -result {{netlist: LIST cannot be read, because missing close-brace}\
    {netlist: LIST cannot be read, because it sets no list measured_apart}\
    {netlist: LIST is missing}}

test merge-list-measure "a measure_set with a broken list fails rather than merge" -setup {
    fake_cells
    set saved $usecap::netlist::apart_file
    set usecap::netlist::apart_file [apart_list broken.tcl "set measured_apart {{typ_1p2V_3p3V_25C sg13g2_IOPadOut30mA c2p}}"]
} -body {
    list [catch {usecap::measure_set $corner $items 1} message] [string match "netlist: *broken.tcl entry 1 * does not hold the 6 fields*" $message] \
        [llength $::measured_cells]
} -cleanup {
    set usecap::netlist::apart_file $saved
    real_cells
} -result {1 1 0}

cleanupTests
