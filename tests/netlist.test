# ------------------------------------------------------------------
# netlist.test    Shared core sides of the pad cells
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc kit_netlist {} {
    return [file join [kit_root] libs.ref sg13g2_io spice sg13g2_io.spi]
}

proc kit_text {} {
    set channel [open [kit_netlist] r]
    set text [read $channel]
    close $channel
    return $text
}

# from the .subckt card of a cell to the end of its .ends card
proc block {text cell} {
    set start [string first "\n.subckt $cell " $text]
    set end [string first "\n.ends $cell\n" $text $start]
    if {$start < 0 || $end < 0} {
        error "test: no .subckt $cell in the kit netlist"
    }
    return [list [expr {$start + 1}] [expr {$end + [string length "\n.ends $cell"]}]]
}

# replaces one string, which must occur exactly once, in a cell
proc edit {text cell from to} {
    lassign [block $text $cell] start end
    set body [string range $text $start $end]
    set count 0
    for {set at [string first $from $body]} {$at >= 0} {set at [string first $from $body [incr at]]} {
        incr count
    }
    if {$count != 1} {
        error "test: '$from' occurs $count times in $cell"
    }
    set body [string map [list $from $to] $body]
    return [string replace $text $start $end $body]
}

# the level shifter pair under new names, optionally with edits
proc renamed_copy {text args} {
    set names {sg13g2_LevelUpInv usecap_LevelUpInv sg13g2_GateLevelUpInv usecap_GateLevelUpInv}
    foreach cell {sg13g2_LevelUpInv sg13g2_GateLevelUpInv} {
        lassign [block $text $cell] start end
        append copy "\n[string map $names [string range $text $start $end]]\n"
    }
    set text [string cat $text $copy]
    foreach {from to} $args {
        set text [edit $text usecap_LevelUpInv $from $to]
    }
    return [edit $text sg13g2_IOPadOut30mA sg13g2_GateLevelUpInv usecap_GateLevelUpInv]
}

# a copy in the run folder
proc spill {name text} {
    set path [file join $::copies $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc texts {cells pin} {
    lmap cell $cells {usecap::netlist::core_side [kit_netlist] $cell $pin}
}

proc shape {groups} {
    lmap group $groups {
        list [dict get $group representative] [llength [dict get $group members]]
    }
}

# Copies go under one folder made ahead of the first test, so
# tcltest does not report it as left behind.
set copies [file join [pwd] copies]
file mkdir $copies

set out_cells {sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA}
set decode_cells {
    sg13g2_IOPadTriOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadTriOut30mA
    sg13g2_IOPadInOut4mA  sg13g2_IOPadInOut16mA  sg13g2_IOPadInOut30mA
}
set out_pair {{sg13g2_IOPadOut4mA c2p switching} {sg13g2_IOPadOut30mA c2p switching}}

# ------------------------------------------------------------------
# Kit netlist
# ------------------------------------------------------------------

test netlist-out-c2p "the three Out cells share one c2p core side" -body {
    set texts [texts $out_cells c2p]
    list [llength [lsort -unique $texts]] [llength [lsearch -all [split [lindex $texts 0] \n] device*]]
} -result {1 16}

test netlist-decode-c2p "the six TriOut and InOut cells share one c2p core side" -body {
    set texts [texts $decode_cells c2p]
    list [llength [lsort -unique $texts]] [llength [lsearch -all [split [lindex $texts 0] \n] device*]]
} -result {1 26}

test netlist-decode-c2p_en "the six TriOut and InOut cells share one c2p_en core side" -body {
    set texts [texts $decode_cells c2p_en]
    list [llength [lsort -unique $texts]] [expr {[lindex $texts 0] ne [lindex [texts $decode_cells c2p] 0]}]
} -result {1 1}

test netlist-out-inout "Out and InOut c2p differ" -body {
    expr {[lindex [texts sg13g2_IOPadOut4mA c2p] 0] ne [lindex [texts sg13g2_IOPadInOut4mA c2p] 0]}
} -result 1

test netlist-port-map "port map of the GateDecode instance for c2p" -body {
    lsearch -all -inline [split [lindex [texts sg13g2_IOPadInOut16mA c2p] 0] \n] port*
} -result {{port core pin} {port en core c2p_en} {port iovdd rail iovdd} {port ngate pad 1} {port pgate pad 2} {port vdd rail vdd} {port vss rail vss}}

test netlist-p2c "p2c shares its instance with the pad and is not isolated" -body {
    usecap::netlist::core_side [kit_netlist] sg13g2_IOPadInOut16mA p2c
} -returnCodes error -result "netlist: sg13g2_IOPadInOut16mA/p2c shares xleveldown with port pad,\
    which also connects to xnclamp, xpclamp, xdcndiode and xdcpdiode, so its core side cannot be isolated"

test netlist-release-groups "the ten release-1 items make five groups" -body {
    set items $out_pair
    foreach cell {sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA} {
        lappend items [list $cell c2p c2p_en=0] [list $cell c2p c2p_en=1] \
            [list $cell c2p_en c2p=0] [list $cell c2p_en c2p=1]
    }
    shape [usecap::netlist::groups [kit_netlist] $items]
} -result {{{sg13g2_IOPadOut4mA c2p switching} 2} {{sg13g2_IOPadInOut16mA c2p c2p_en=0} 2} {{sg13g2_IOPadInOut16mA c2p c2p_en=1} 2} {{sg13g2_IOPadInOut16mA c2p_en c2p=0} 2} {{sg13g2_IOPadInOut16mA c2p_en c2p=1} 2}}

test netlist-order-merged "the first item in input order represents its group" -body {
    shape [usecap::netlist::groups [kit_netlist] [lreverse $out_pair]]
} -result {{{sg13g2_IOPadOut30mA c2p switching} 2}}

test netlist-order-unequal "unequal items keep input order in both orders" -body {
    set items {{sg13g2_IOPadOut4mA c2p switching} {sg13g2_IOPadTriOut4mA c2p c2p_en=1}}
    list [shape [usecap::netlist::groups [kit_netlist] $items]] \
        [shape [usecap::netlist::groups [kit_netlist] [lreverse $items]]]
} -result {{{{sg13g2_IOPadOut4mA c2p switching} 1} {{sg13g2_IOPadTriOut4mA c2p c2p_en=1} 1}} {{{sg13g2_IOPadTriOut4mA c2p c2p_en=1} 1} {{sg13g2_IOPadOut4mA c2p switching} 1}}}

test netlist-case-apart "equal core sides in other bias cases stay apart" -body {
    set items {{sg13g2_IOPadTriOut4mA c2p c2p_en=0} {sg13g2_IOPadInOut4mA c2p c2p_en=1}}
    shape [usecap::netlist::groups [kit_netlist] $items]
} -result {{{sg13g2_IOPadTriOut4mA c2p c2p_en=0} 1} {{sg13g2_IOPadInOut4mA c2p c2p_en=1} 1}}

test netlist-listed-apart "a listed item is a group of its own in either order" -body {
    set apart {{sg13g2_IOPadOut30mA c2p switching}}
    lmap items [list $out_pair [lreverse $out_pair]] {
        set groups [usecap::netlist::groups [kit_netlist] $items $apart]
        list [shape $groups] [lmap group $groups {dict get $group apart}]
    }
} -result {{{{{sg13g2_IOPadOut4mA c2p switching} 1} {{sg13g2_IOPadOut30mA c2p switching} 1}} {0 1}}\
    {{{{sg13g2_IOPadOut30mA c2p switching} 1} {{sg13g2_IOPadOut4mA c2p switching} 1}} {1 0}}}

# ------------------------------------------------------------------
# Edited copies of the kit netlist
# ------------------------------------------------------------------

test netlist-renamed "a renamed identical copy of GateLevelUpInv still merges" -body {
    set path [spill renamed.spi [renamed_copy [kit_text]]]
    shape [usecap::netlist::groups $path $out_pair]
} -result {{{sg13g2_IOPadOut4mA c2p switching} 2}}

test netlist-core-device "one core-side device wider does not merge" -body {
    set path [spill core_device.spi [renamed_copy [kit_text] \
        "sg13_lv_nmos l=0.13um w=2.75um" "sg13_lv_nmos l=0.13um w=2.80um"]]
    set groups [usecap::netlist::groups $path $out_pair]
    list [shape $groups] [string match "*xngate_levelup/xn_i_inv * w=2.8e-06*" [dict get [lindex $groups 1] reason]]
} -result {{{{sg13g2_IOPadOut4mA c2p switching} 1} {{sg13g2_IOPadOut30mA c2p switching} 1}} 1}

test netlist-pad-device "a wider clamp device still merges" -body {
    set text [edit [kit_text] sg13g2_Clamp_N15N15D \
        "Xclamp_g0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um" \
        "Xclamp_g0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=5.0um"]
    shape [usecap::netlist::groups [spill pad_device.spi $text] $out_pair]
} -result {{{sg13g2_IOPadOut4mA c2p switching} 2}}

test netlist-pin-shared "c2p with a pad-side device of its own does not merge" -body {
    set text [edit [kit_text] sg13g2_IOPadOut30mA \
        "\n.ends" "\nXprobe c2p pad dantenna l=0.64um w=0.48um\n.ends"]
    set groups [usecap::netlist::groups [spill pin_shared.spi $text] $out_pair]
    list [shape $groups] [dict get [lindex $groups 1] reason]
} -result {{{{sg13g2_IOPadOut4mA c2p switching} 1} {{sg13g2_IOPadOut30mA c2p switching} 1}} {sg13g2_IOPadOut30mA/c2p connects to xgatelu and xprobe}}

# ------------------------------------------------------------------
# Card forms and faults
# ------------------------------------------------------------------

test netlist-cards "continuation, case and number forms give equal text" -body {
    set path [case_file netlist_cards.spi]
    expr {[usecap::netlist::core_side $path cell_plain c2p] eq [usecap::netlist::core_side $path cell_split c2p]}
} -result 1

test netlist-no-ends "a .subckt with no .ends fails on its line" -body {
    set text [string map {".ends sg13g2_Gallery" ""} [kit_text]]
    usecap::netlist::read [spill no_ends.spi $text]
} -returnCodes error -match glob -result "netlist: */no_ends.spi:*: .subckt sg13g2_gallery has no .ends"

test netlist-no-ends-inside "a .subckt inside an open one fails" -body {
    set text [string map {".ends sg13g2_GateLevelUpInv" ""} [kit_text]]
    usecap::netlist::read [spill no_ends_inside.spi $text]
} -returnCodes error -match glob -result "netlist: */no_ends_inside.spi:*: .subckt sg13g2_iopadout4ma begins inside .subckt sg13g2_gatelevelupinv of line *, which has no .ends"

test netlist-unknown-subckt "an instance of an undefined subckt fails on its line" -body {
    set text [edit [kit_text] sg13g2_IOPadOut30mA sg13g2_GateLevelUpInv sg13g2_GateLevelUpInv2]
    usecap::netlist::read [spill unknown_subckt.spi $text]
} -returnCodes error -match glob -result "netlist: */unknown_subckt.spi:*: xgatelu calls sg13g2_gatelevelupinv2, which is not a .subckt in the file"

test netlist-other-element "an element other than X fails on its line" -body {
    set text [edit [kit_text] sg13g2_IOPadOut30mA "\n.ends" "\nM1 pad c2p vss vss nmos\n.ends"]
    usecap::netlist::read [spill other_element.spi $text]
} -returnCodes error -match glob -result "netlist: */other_element.spi:*: m1 is not an X instance, the only element read"

test netlist-missing "a missing netlist fails" -body {
    set path [file join $copies missing.spi]
    file delete $path
    usecap::netlist::read $path
} -returnCodes error -match glob -result "netlist: */missing.spi is missing"

cleanupTests
