# ------------------------------------------------------------------
# deck.tcl    SPICE decks from the templates in spice/
# ------------------------------------------------------------------

namespace eval usecap::deck {
    variable templates [file normalize [file join [file dirname [info script]] .. spice]]
    variable stages 41

    # diode cards whose transit time is set to zero in the run folder
    variable diode_models {darea dperim dparea dpperim}

    # signoff's model header, when the bench runs under signoff
    variable header ""
}

# ------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------

proc usecap::deck::prepare {folder corner} {
    file mkdir $folder
    set files [dict get $corner files]
    file copy -force [dict get $files spiceinit] [file join $folder .spiceinit]
    write [file join $folder diode_cards.lib] [diode_cards [dict get $files models]]
    return $folder
}

# The kit's dantenna and dpantenna cards (tt 7e-7 s) abort ngspice-45
# when a reverse bias falls through about 60 mV. Copies with tt=0 are
# included ahead of the kit sections, and ngspice keeps the first
# model of a name. Note that ngspice-45 multiplies tt by the whole
# junction current, soft breakdown included, so the kit cards also
# store charge under reverse bias. On a pad pin's ramp both cards agree.
proc usecap::deck::diode_cards {models} {
    variable diode_models
    set path [file join $models diodes.lib]
    set text [read_text $path]
    set cards {}
    foreach name $diode_models {
        set pattern "(?in)^\\s*\\.model\\s+$name\\s+d\\s*\\(\[^)\]*\\)"
        if {![regexp -- $pattern $text card]} {
            error "deck: $path has no .MODEL $name"
        }
        set count [regsub -nocase -- {tt\s*=\s*[-+0-9.eE]+} $card {tt=0} card]
        if {$count != 1} {
            error "deck: .MODEL $name in $path has no single tt value"
        }
        lappend cards [string trim $card]
    }
    return "* kit diode cards with tt=0, ahead of the kit sections\n[join $cards \n]\n"
}

# ------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------

proc usecap::deck::models {corner} {
    variable header
    set lines [list ".include diode_cards.lib"]
    if {$header ne ""} {
        lappend lines ".include \"$header\""
        return [join $lines \n]
    }
    set dir [dict get $corner files models]
    set sections [dict get $corner sections]
    lappend lines ".lib \"[file join $dir cornerMOSlv.lib]\" [dict get $sections mos]"
    lappend lines ".lib \"[file join $dir cornerMOShv.lib]\" [dict get $sections mos]"
    lappend lines ".lib \"[file join $dir cornerRES.lib]\" [dict get $sections res]"
    lappend lines ".lib \"[file join $dir cornerCAP.lib]\" [dict get $sections cap]"
    lappend lines ".lib \"[file join $dir cornerDIO.lib]\" [dict get $sections dio]"
    return [join $lines \n]
}

proc usecap::deck::temperature {corner} {
    variable header
    if {$header ne ""} {
        return "* temperature from the signoff header"
    }
    return ".temp [dict get $corner temperature]"
}

proc usecap::deck::ring_lines {corner} {
    set count [stage_count $corner]
    set lines {}
    for {set stage 1} {$stage <= $count} {incr stage} {
        set in "n[expr {$stage - 1}]"
        set out "n[expr {$stage % $count}]"
        if {[hv $corner]} {
            lappend lines [hv_inverter $corner [expr {$stage == 5 ? "loaded" : "stage"}] $stage $in $out]
        } else {
            lappend lines [format "x%-3d %-4s %-4s vdd vss sg13g2_inv_1" $stage $out $in]
        }
    }
    return [join $lines \n]
}

# One inverter of the hv ring, of the stage size or of the loaded
# pair's first stage, from the kit's hv devices.
proc usecap::deck::hv_inverter {corner size name in out} {
    set ring [dict get $corner pad_ring]
    lassign [dict get $ring $size] wn wp
    set length [dict get $ring length]
    return [join [list \
        [format "xp%-4s %-5s %-5s iovdd iovdd sg13_hv_pmos w=%.4gu l=%.4gu" $name $out $in [expr {$wp * 1e6}] [expr {$length * 1e6}]] \
        [format "xn%-4s %-5s %-5s iovss iovss sg13_hv_nmos w=%.4gu l=%.4gu" $name $out $in [expr {$wn * 1e6}] [expr {$length * 1e6}]]] \n]
}

proc usecap::deck::subckt_ports {netlist cell} {
    variable port_cache
    if {![info exists port_cache($netlist,$cell)]} {
        set text [read_text $netlist]
        if {![regexp -line -nocase -indices -- "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $text header ports]} {
            error "deck: $netlist has no .subckt $cell"
        }

        # A copy cut off inside the cell reaches the end of the file, or
        # the next .subckt, before its .ends. It is caught here because
        # ngspice then stops without naming the netlist.
        set body [string range $text [expr {[lindex $header 1] + 1}] end]
        if {![regexp -line -nocase -- {^\s*\.(subckt|ends)\M} $body -> next] || [string tolower $next] ne "ends"} {
            error "deck: $netlist has no .ends of $cell"
        }
        set port_cache($netlist,$cell) [string trim [string range $text {*}$ports]]
    }
    return $port_cache($netlist,$cell)
}

# Threshold in volts from a library's percentage attribute.
proc usecap::deck::threshold {corner attribute} {
    set thresholds [thresholds $corner]
    return [expr {[dict get $thresholds $attribute] / 100.0 * [swing $corner]}]
}

# ------------------------------------------------------------------
# Domain of the ring and charge decks
# ------------------------------------------------------------------

# A pad pin swings to iovdd, so its corner carries an hv ring
# (usecap::pad_corner) and its decks swing to iovdd at the pad
# library's thresholds. Every other pin is measured on the core ring.
proc usecap::deck::hv {corner} {
    return [dict exists $corner pad_ring]
}

proc usecap::deck::swing {corner} {
    return [dict get $corner [expr {[hv $corner] ? "iovdd" : "vdd"}]]
}

proc usecap::deck::thresholds {corner} {
    if {[hv $corner]} {
        return [dict get $corner library header thresholds]
    }
    return [dict get $corner stdcell thresholds]
}

proc usecap::deck::stage_count {corner} {
    variable stages
    if {[hv $corner]} {
        return [dict get $corner pad_ring stages]
    }
    return $stages
}

proc usecap::deck::template {corner kind} {
    return [expr {[hv $corner] ? "${kind}_hv.sp" : "$kind.sp"}]
}

# ------------------------------------------------------------------
# Devices at the pin node
# ------------------------------------------------------------------

# device: {kind pad CELL PIN CASE} for a pad pin in a bias case,
#         {kind capacitor value FARADS} for a test capacitor,
#         {kind rc value FARADS resistance OHMS} for one behind a resistor,
#         {kind inverter} for the sg13g2_inv_1 input with a fanout of one,
#         {kind cell name CELL pin PIN} for a standard cell's input pin,
#         the other ports on the rails and the output open,
#         {kind pi near FARADS resistance OHMS far FARADS} for a known pi
proc usecap::deck::device {corner device} {
    switch -- [dict get $device kind] {
        capacitor {
            return [format "cpin  pin 0 %.6g" [dict get $device value]]
        }
        rc {
            return [format "rpin  pin tail %.6g\ncpin  tail 0 %.6g" \
                        [dict get $device resistance] [dict get $device value]]
        }
        inverter {
            return "xdut  out  pin vdd vss sg13g2_inv_1\nxload out2 out vdd vss sg13g2_inv_1"
        }
        hv_inverter {
            return [join [list [hv_inverter $corner stage dut pin out] [hv_inverter $corner stage load out out2]] \n]
        }
        cell {
            return [cell_device $corner [dict get $device name] [dict get $device pin]]
        }
        pi {
            return [format "cnear pin 0 %.6g\nrpi   pin far %.6g\ncfar  far 0 %.6g" [dict get $device near] \
                        [dict get $device resistance] [dict get $device far]]
        }
        miller {
            return [miller_device $corner $device]
        }
        pad {
            return [pad_device $corner $device]
        }
        default {
            error "deck: unknown device kind [dict get $device kind]"
        }
    }
}

# A standard cell with its one input at the pin node. Only
# single-input cells are taken, so that no other input needs a level.
proc usecap::deck::cell_device {corner cell pin} {
    set ports {}
    set inputs 0
    foreach port [subckt_ports [dict get $corner files std_netlist] $cell] {
        switch -- [string toupper $port] {
            VDD     { lappend ports vdd }
            VSS     { lappend ports vss }
            default {
                if {$port eq $pin} {
                    lappend ports pin
                    incr inputs
                } elseif {[string toupper $port] in {X Y}} {
                    lappend ports out
                } else {
                    error "deck: $cell has the port $port besides its input $pin and output"
                }
            }
        }
    }
    if {$inputs != 1} {
        error "deck: $cell has no input pin $pin"
    }
    return "xdut  [join $ports] $cell"
}

# A known capacitor from the pin to a node that swings against the pin
# by a known amount, or is held at the level it has before the edge.
proc usecap::deck::miller_device {corner device} {
    set lines [list [format "cmiller pin far %.6g" [dict get $device value]]]
    switch -- [dict get $device mode] {
        switching {
            lappend lines [format "bfar far 0 v = %.6g * (1 - v(pin) / %.6g)" \
                               [dict get $device swing] [dict get $corner vdd]]
        }
        held {
            lappend lines [format "vfar far 0 %.6g" [dict get $device level]]
        }
        default {
            error "deck: unknown mode [dict get $device mode] of a Miller test device"
        }
    }
    return [join $lines \n]
}

proc usecap::deck::pad_device {corner device} {
    set cell [dict get $device cell]
    set pin [dict get $device pin]
    set bias [dict get $device bias]
    set netlist [io_netlist $corner]
    set ports [subckt_ports $netlist $cell]
    set lines {}
    if {![hv $corner]} {
        lappend lines "viovdd iovdd 0 [dict get $corner iovdd]" "viovss iovss 0 0"
    }

    # a deck of its own names the pin node and feeds the core rails
    set node [expr {[dict exists $device node] ? [dict get $device node] : "pin"}]
    if {[dict exists $device supplies] && [dict get $device supplies]} {
        lappend lines "vvdd  vdd 0 [dict get $corner vdd]" "vvss  vss 0 0"
    }

    set nodes {}
    foreach port $ports {
        set lower [string tolower $port]
        lappend nodes [expr {$lower eq [string tolower $pin] ? $node : $lower}]
    }
    if {$node ni $nodes} {
        error "deck: $cell has no port $pin in $netlist"
    }
    lappend lines "xdut  [join $nodes { }] $cell"

    # held inputs
    dict for {input level} [dict get $bias held] {
        if {[string tolower $input] ni $nodes} {
            error "deck: $cell has no port $input to hold"
        }
        set volts [expr {$level ? [dict get $corner vdd] : 0}]
        lappend lines "vhold_$input $input 0 $volts"
    }

    # pad: a load capacitor, or a source at its level before the edge
    switch -- [dict get $bias pad mode] {
        load {
            lappend lines [format "cpad  pad 0 %.6g" [dict get $bias pad value]]

            # A pad that floats has no operating point in the kit's
            # diode cards, so it starts from its level instead.
            if {[dict exists $bias pad initial]} {
                lappend lines [format ".ic v(pad)=%.6g" [dict get $bias pad initial]]
            }
        }
        held {
            lappend lines [format "vpad  pad 0 %.6g" [dict get $bias pad value]]
        }
        tested {
            if {$pin ne "pad"} {
                error "deck: $cell/$pin is not the pad, so the pad cannot be the pin under test"
            }
        }
        default {
            error "deck: unknown pad mode [dict get $bias pad mode]"
        }
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

proc usecap::deck::fill {template map} {
    variable templates
    set path [file join $templates $template]
    set text [read_text $path]
    set text [string map $map $text]
    if {[regexp {@[A-Z0-9_]+@} $text left]} {
        error "deck: $path leaves $left unfilled"
    }
    return $text
}

proc usecap::deck::common {corner label} {
    return [list \
        @LABEL@       $label \
        @MODELS@      [models $corner] \
        @STD_NETLIST@ "\"[dict get $corner files std_netlist]\"" \
        @IO_NETLIST@  ".include \"[io_netlist $corner]\"" \
        @TEMP@        [temperature $corner] \
        @VDD@         [dict get $corner vdd] \
        @IOVDD@       [dict get $corner iovdd] \
        @VTH@         [format %.6g [threshold $corner input_threshold_pct_rise]]]
}

proc usecap::deck::io_netlist {corner} {
    variable netlist
    if {[info exists netlist] && $netlist ne ""} {
        return $netlist
    }
    return [dict get $corner files io_netlist]
}

proc usecap::deck::ladder {folder corner} {
    set label "[dict get $corner name]"
    set map [common $corner $label]
    lappend map @RING@ [ring_lines $corner] @PERIODS@ [usecap::ring::periods $corner]
    set path [file join $folder ladder.sp]
    write $path [fill [template $corner ladder] $map]
    return $path
}

proc usecap::deck::ring {folder corner device name} {
    set label "$name [dict get $corner name]"
    set map [common $corner $label]
    lappend map @RING@ [ring_lines $corner] @DEVICE@ [device $corner $device] @PERIODS@ [usecap::ring::periods $corner]
    set path [file join $folder "ring_[file_name $name].sp"]
    write $path [fill [template $corner ring] $map]
    return $path
}

# ramps: {rise SECONDS fall SECONDS}, each the full-swing duration;
# settle: the settled window and hold after each edge, and lead: the
# start before the first edge, both in ramps; segments: straight pieces
# of equal slope a ramp is drawn with, each corner a breakpoint of the
# run. Returns the deck path and the windows of both edges.
proc usecap::deck::charge {folder corner device name ramps settle {lead ""} {segments 1}} {
    if {$lead eq ""} {
        set lead $settle
    }
    if {!([string is integer -strict $segments] && $segments >= 1)} {
        error "deck: a ramp needs a whole count of segments, not '$segments'"
    }
    set rise [dict get $ramps rise]
    set fall [dict get $ramps fall]
    set t0 [expr {$lead * max($rise, $fall)}]
    set t0_end [expr {$t0 + $rise}]
    set t1 [expr {$t0_end + ($settle + 1) * $rise}]
    set t1_end [expr {$t1 + $fall}]
    set stop [expr {$t1_end + ($settle + 1) * $fall}]

    set vdd [swing $corner]
    set points [list 0 0]
    for {set i 0} {$i <= $segments} {incr i} {
        lappend points [format %.9g [expr {$t0 + $rise * $i / $segments}]] \
            [format %.6g [expr {$vdd * $i / $segments}]]
    }
    for {set i 0} {$i <= $segments} {incr i} {
        lappend points [format %.9g [expr {$t1 + $fall * $i / $segments}]] \
            [format %.6g [expr {$vdd * ($segments - $i) / $segments}]]
    }

    set label "$name [dict get $corner name]"
    set map [common $corner $label]
    lappend map @DEVICE@ [device $corner $device] @DRIVE@ [join $points " "]
    set path [file join $folder "charge_[file_name $name].sp"]
    write $path [fill [template $corner charge] $map]
    return [dict create deck $path t0 $t0 t0_end $t0_end t1 $t1 t1_end $t1_end stop $stop]
}

proc usecap::deck::file_name {name} {
    return [regsub -all {[^A-Za-z0-9_.-]+} $name _]
}

# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

proc usecap::deck::read_text {path} {
    if {![file readable $path]} {
        error "deck: $path is missing"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc usecap::deck::write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# ------------------------------------------------------------------
# Pad netlist for signoff's own decks
# ------------------------------------------------------------------

# signoff simulates a pad cell on the netlist it is given, after the
# kit's sections, so the tt=0 cards cannot be put ahead of the kit's
# there. This copy of the kit's pad netlist points the antenna diodes
# at renamed copies of dantenna and dpantenna whose area and perimeter
# diodes take the tt=0 cards, and ties the CDL global sub! to 0 V, as
# the project's own decks do.
proc usecap::deck::tt0_netlist {corner path} {
    variable diode_models
    set models [dict get $corner files models]
    set kit [read_text [io_netlist $corner]]
    set count 0
    foreach name {dantenna dpantenna} {
        incr count [regsub -all -line -nocase "^(\\s*X\\S*\\s.*\\s)${name}(\\s|\$)" $kit "\\1usecap_${name}\\2" kit]
    }
    if {!$count} {
        error "deck: [io_netlist $corner] has no dantenna or dpantenna instance"
    }

    set diodes [read_text [file join $models diodes.lib]]
    set lines [list "* [file tail [io_netlist $corner]] with tt=0 antenna diodes and sub! at 0 V, written by usecapcheck for signoff; do not edit" \
                   ".global sub!" "vusecap_sub sub! 0 0" "" $kit ""]
    foreach name {dantenna dpantenna} {
        if {![regexp -nocase -- "\\.subckt\\s+$name\\s.*?\\.ends\\s+$name" $diodes body]} {
            error "deck: [file join $models diodes.lib] has no .subckt $name"
        }
        regsub -nocase -- "^\\.subckt\\s+$name" $body ".subckt usecap_$name" body
        regsub -nocase -- "\\.ends\\s+$name\$" $body ".ends usecap_$name" body
        foreach model $diode_models {
            regsub -all -nocase -- "(\\s)${model}(\\s)" $body "\\1usecap_${model}\\2" body
        }
        lappend lines $body ""
    }
    foreach card [lrange [split [diode_cards $models] \n] 1 end] {
        if {[string trim $card] eq ""} continue
        lappend lines [regsub -nocase -- {^(\s*\.model\s+)(\S+)} $card {\1usecap_\2}]
    }
    write $path "[join $lines \n]\n"
    return $path
}
