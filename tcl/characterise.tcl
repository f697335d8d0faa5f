# ------------------------------------------------------------------
# characterise.tcl    Driver cells into timing and power tables
# ------------------------------------------------------------------

namespace eval usecap::characterise {
    # the project's driver cells, and the corners whose driver Liberty
    # it writes and commits
    variable cells   {sg13g2_inv_8 sg13g2_buf_2}
    variable corners {typ_1p2V_3p3V_25C typ_1p5V_3p3V_25C
        slow_1p08V_3p0V_125C slow_1p35V_3p0V_125C fast_1p32V_3p6V_m40C fast_1p65V_3p6V_m40C}

    # load axis: every 8 fF up to 64 fF, then steps of 1.5 and 4/3 in
    # turn up to the cell's max_capacitance
    variable fine_step 8e-15
    variable fine_top  64e-15

    # slew axis: the kit's index_1 with each interval split this often
    variable slew_splits 1

    # settle time after each input ramp, first this many ramps of the
    # fastest slew, doubled until every output is within settled * vdd
    # of its rail, at most doublings times
    variable hold_ramps 20
    variable doublings  6
    variable settled    0.01

    # A tight reltol lets ngspice take long steps in the settled tails
    # and short ones at the edges, which keeps the runs short.
    variable options    "reltol=1e-5"
    variable step_share 0.1
    variable step_least 2e-12
    variable step_most  20e-12

    # a DC output is a logic level within this share of vdd of a rail
    variable level_share 0.1
}

# ------------------------------------------------------------------
# Kit view of a cell
# ------------------------------------------------------------------

# Pins, function, max_capacitance and slew index of a kit cell, from
# the stdcell Liberty of the corner, with its ports from the netlist.
proc usecap::characterise::kit_cell {corner cell} {
    set path [dict get $corner stdcell_lib]
    set library [usecap::liberty::read $path -cells [list $cell]]
    set header [dict get $library header]
    set inputs {}
    set outputs {}
    dict for {pin data} [dict get $library cells $cell pins] {
        switch -- [dict get $data direction] {
            input  { lappend inputs $pin }
            output { lappend outputs $pin }
            default {
                error "characterise: pin $cell/$pin in $path is [dict get $data direction]"
            }
        }
    }
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "characterise: $cell in $path has inputs {$inputs} and outputs {$outputs}, not one of each"
    }
    set input [lindex $inputs 0]
    set output [lindex $outputs 0]
    set data [dict get $library cells $cell pins $output]
    foreach key {function max_capacitance} {
        if {![dict exists $data $key]} {
            error "characterise: pin $cell/$output in $path has no $key"
        }
    }

    set index ""
    foreach timing [dict get $data timing] {
        if {[dict get $timing related_pin] eq $input && [dict exists $timing tables cell_rise]} {
            set table [dict get $timing tables cell_rise]
            if {[dict get $table variable_1] ne "input_net_transition"} {
                error "characterise: cell_rise of $cell in $path is indexed by [dict get $table variable_1] first"
            }
            set index [dict get $table index_1]
            break
        }
    }
    if {[llength $index] < 2} {
        error "characterise: $cell in $path has no cell_rise from $input to $output with a slew index"
    }
    set slews {}
    foreach value $index {
        lappend slews [expr {$value * [dict get $header time_scale]}]
    }

    # ports of the kit netlist: the two pins and the supplies
    set netlist [dict get $corner files std_netlist]
    set ports [usecap::deck::subckt_ports $netlist $cell]
    set supplies {}
    foreach port $ports {
        if {$port ni [list $input $output]} {
            lappend supplies $port
        }
    }
    foreach pin [list $input $output] {
        if {$pin ni $ports} {
            error "characterise: pin $pin of $cell is not a port of $netlist ($ports)"
        }
    }
    if {[lsort [string toupper $supplies]] ne {VDD VSS}} {
        error "characterise: $cell in $netlist has supply ports {$supplies}, not VDD and VSS"
    }

    return [dict create \
        cell            $cell \
        input           $input \
        output          $output \
        ports           $ports \
        function        [dict get $data function] \
        max_capacitance [dict get $data max_capacitance] \
        kit_slews       $slews \
        area            [area [dict get $corner files std_lef] $cell]]
}

# Cell area in square microns from the SIZE of its LEF macro.
proc usecap::characterise::area {lef cell} {
    set text [usecap::deck::read_text $lef]
    if {![regexp -indices -line -- "^\\s*MACRO\\s+$cell\\s*\$" $text start]
        || ![regexp -indices -line -start [lindex $start 1] -- "^\\s*END\\s+$cell\\s*\$" $text end]} {
        error "characterise: $lef has no MACRO $cell"
    }
    set body [string range $text [lindex $start 1] [lindex $end 0]]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> width height]} {
        error "characterise: MACRO $cell in $lef has no SIZE"
    }
    return [expr {$width * $height}]
}

# Truth of a Liberty function of one input at a level (0 or 1).
proc usecap::characterise::truth {function input level} {
    set text [string map [list ' "" + || | || * && & && ^ ^] $function]
    regsub -all "\\m$input\\M" $text $level text
    if {[regexp {[A-Za-z_]} $text]} {
        error "characterise: function '$function' names pins other than $input"
    }
    if {[catch {expr "$text ? 1 : 0"} value]} {
        error "characterise: function '$function' cannot be read: $value"
    }
    return $value
}

# ------------------------------------------------------------------
# Axes
# ------------------------------------------------------------------

proc usecap::characterise::loads {max_capacitance} {
    variable fine_step
    variable fine_top
    if {!($max_capacitance > $fine_top)} {
        error "characterise: max_capacitance [format %.4g [expr {$max_capacitance * 1e15}]] fF\
            does not reach the fine load axis"
    }
    set loads {}
    for {set k 1} {$k * $fine_step <= $fine_top * (1 + 1e-9)} {incr k} {
        lappend loads [expr {$k * $fine_step}]
    }
    set load $fine_top
    set factors [list 1.5 [expr {4.0 / 3}]]
    set turn 0
    while 1 {
        set load [expr {$load * [lindex $factors [expr {$turn % 2}]]}]
        incr turn
        if {$load >= $max_capacitance * (1 - 1e-9)} break
        lappend loads $load
    }
    lappend loads $max_capacitance
    return $loads
}

# The kit's slew index with each interval split into equal parts.
proc usecap::characterise::slews {kit_slews} {
    variable slew_splits
    set slews [list [lindex $kit_slews 0]]
    foreach low [lrange $kit_slews 0 end-1] high [lrange $kit_slews 1 end] {
        if {!($high > $low)} {
            error "characterise: the kit's slew index does not rise ($low, $high)"
        }
        for {set part 1} {$part <= $slew_splits} {incr part} {
            lappend slews [expr {$low + ($high - $low) * $part / ($slew_splits + 1.0)}]
        }
        lappend slews $high
    }
    return $slews
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# Corner values of the stdcell header: rails, temperature, thresholds
# and slew derating. The input swings over vdd.
proc usecap::characterise::conditions {corner} {
    set header [dict get [usecap::liberty::read [dict get $corner stdcell_lib] -header_only] header]
    if {[llength [dict get $header driver_waveforms]]} {
        error "characterise: [dict get $corner stdcell_lib] states a normalized_driver_waveform,\
            and only a straight ramp is written here"
    }
    set vdd [expr {[dict get $header operating_conditions voltage] * [dict get $header voltage_scale]}]
    if {!($vdd > 0)} {
        error "characterise: [dict get $corner stdcell_lib] gives a supply of $vdd V"
    }
    set shares [dict create]
    dict for {name value} [dict get $header thresholds] {
        dict set shares $name [expr {$value / 100.0}]
    }
    return [dict create \
        header      $header \
        vdd         $vdd \
        swing       $vdd \
        temperature [dict get $header operating_conditions temperature] \
        shares      $shares \
        derate      [dict get $header slew_derate_from_library]]
}

# Full-swing ramp whose time between the slew thresholds, derated as
# the library states, is the slew.
proc usecap::characterise::ramp {conditions slew edge} {
    set shares [dict get $conditions shares]
    set share [expr {[dict get $shares slew_upper_threshold_pct_$edge]
                     - [dict get $shares slew_lower_threshold_pct_$edge]}]
    if {!($share > 0)} {
        error "characterise: the slew thresholds of $edge leave no swing"
    }
    return [expr {$slew * [dict get $conditions derate] / $share}]
}

proc usecap::characterise::nodes {kit suffix input_node} {
    set nodes {}
    foreach port [dict get $kit ports] {
        switch -- [string toupper $port] [list \
            [string toupper [dict get $kit input]]  { lappend nodes $input_node } \
            [string toupper [dict get $kit output]] { lappend nodes y$suffix } \
            VDD { lappend nodes vdd$suffix } \
            VSS { lappend nodes 0 } \
            default { error "characterise: port $port of [dict get $kit cell] is no pin or supply" }]
    }
    return $nodes
}

proc usecap::characterise::map {corner conditions label} {
    return [list \
        @LABEL@       $label \
        @MODELS@      [usecap::deck::models $corner] \
        @STD_NETLIST@ "\"[dict get $corner files std_netlist]\"" \
        @TEMP@        [dict get $conditions temperature] \
        @VDD@         [dict get $conditions vdd]]
}

# windows: t0 t0_end t1 t1_end stop of one slew and hold
proc usecap::characterise::windows {conditions slew hold} {
    set rise [ramp $conditions $slew rise]
    set fall [ramp $conditions $slew fall]
    set t0 $rise
    set t0_end [expr {$t0 + $rise}]
    set t1 [expr {$t0_end + $hold}]
    set t1_end [expr {$t1 + $fall}]
    set stop [expr {$t1_end + $hold}]
    return [dict create t0 $t0 t0_end $t0_end t1 $t1 t1_end $t1_end stop $stop \
                ramp_rise $rise ramp_fall $fall hold $hold]
}

proc usecap::characterise::arcs_deck {folder corner conditions kit slew loads windows} {
    set cell [dict get $kit cell]
    set vdd [dict get $conditions vdd]
    set lines {}
    set k 0
    foreach load $loads {
        lappend lines [format "vdd%-3d vdd%d 0 %s" $k $k $vdd]
        lappend lines [format "vin%-3d in in%d 0" $k $k]
        lappend lines "xdut$k [join [nodes $kit $k in$k] { }] $cell"
        lappend lines [format "cload%-2d y%d 0 %.9g" $k $k $load]
        incr k
    }
    set label [format "%s %s slew %.4g ps hold %.4g ps" $cell [dict get $corner name] \
                   [expr {$slew * 1e12}] [expr {[dict get $windows hold] * 1e12}]]
    set map [map $corner $conditions $label]
    lappend map @INSTANCES@ [join $lines \n]
    foreach key {t0 t0_end t1 t1_end} {
        lappend map @[string toupper $key]@ [format %.9g [dict get $windows $key]]
    }
    set path [file join $folder [usecap::deck::file_name [format "arcs_%s_%.0ffs_%.0ffs.sp" $cell \
                                             [expr {$slew * 1e15}] [expr {[dict get $windows hold] * 1e15}]]]]
    usecap::deck::write $path [usecap::deck::fill arcs.sp $map]
    return $path
}

proc usecap::characterise::leakage_deck {folder corner conditions kit} {
    set cell [dict get $kit cell]
    set vdd [dict get $conditions vdd]
    set lines {}
    foreach level {0 1} {
        lappend lines [format "vdd%d  vdd%d 0 %s" $level $level $vdd]
        lappend lines [format "vin%d  in%d  0 %s" $level $level [expr {$level ? $vdd : 0}]]
        lappend lines "xdut$level [join [nodes $kit $level in$level] { }] $cell"
    }
    set map [map $corner $conditions "$cell [dict get $corner name] leakage"]
    lappend map @INSTANCES@ [join $lines \n]
    set path [file join $folder [usecap::deck::file_name "leakage_$cell.sp"]]
    usecap::deck::write $path [usecap::deck::fill leakage.sp $map]
    return $path
}

# ------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------

# Output edge that each input edge makes, from the sense.
proc usecap::characterise::output_edge {sense input_edge} {
    if {$sense eq "positive_unate"} {
        return $input_edge
    }
    return [expr {$input_edge eq "rise" ? "fall" : "rise"}]
}

# Leakage power of each input level, from every source, and the
# output level that it holds.
proc usecap::characterise::leakage {sessionVar conditions kit deck} {
    upvar 1 $sessionVar session
    variable level_share
    set cell [dict get $kit cell]
    set vdd [dict get $conditions vdd]
    usecap::ngspice::load session leakage $deck
    usecap::ngspice::select session leakage
    usecap::ngspice::checked session op
    set result [dict create]
    foreach level {0 1} {
        set lines [usecap::ngspice::checked session \
                       "print v(y$level) i(vdd$level) i(vin$level)"]
        set values [dict create]
        foreach line $lines {
            if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
                dict set values [string tolower $name] $value
            }
        }
        foreach name [list v(y$level) i(vdd$level) i(vin$level)] {
            if {![dict exists $values $name]} {
                error "characterise: the operating point of $cell printed no $name"
            }
        }
        set output [dict get $values v(y$level)]
        if {$output < $level_share * $vdd} {
            set logic 0
        } elseif {$output > (1 - $level_share) * $vdd} {
            set logic 1
        } else {
            error [format "characterise: %s holds its output at %.4g V with its input at %d" $cell $output $level]
        }
        set input [expr {$level ? $vdd : 0.0}]
        set watts [expr {-$vdd * [dict get $values i(vdd$level)] - $input * [dict get $values i(vin$level)]}]
        dict set result $level [dict create output $logic power $watts]
    }
    usecap::ngspice::command session "destroy all"
    return $result
}

# Function and sense as the operating points show them, checked
# against the kit's function.
proc usecap::characterise::logic {kit levels} {
    set cell [dict get $kit cell]
    set input [dict get $kit input]
    set low [dict get $levels 0 output]
    set high [dict get $levels 1 output]
    switch -- $low$high {
        01 { set function $input;    set sense positive_unate }
        10 { set function "!$input"; set sense negative_unate }
        default {
            error "characterise: $cell gives $low and $high for its input at 0 and 1, so it is no buffer or inverter"
        }
    }
    foreach level {0 1} {
        if {[truth [dict get $kit function] $input $level] != [dict get $levels $level output]} {
            error "characterise: $cell holds [dict get $levels $level output] with $input at $level,\
                against the kit's function [dict get $kit function]"
        }
    }
    return [dict create function $function sense $sense]
}

# Leakage, function and sense from the operating points of both input
# levels, run in the arcs' session ahead of the first slew.
proc usecap::characterise::levels {sessionVar folder corner conditions kit} {
    upvar 1 $sessionVar session
    set levels [leakage session $conditions $kit [leakage_deck $folder $corner $conditions $kit]]
    return [dict merge $kit [logic $kit $levels] [dict create levels $levels]]
}

# ------------------------------------------------------------------
# Arc runs of the driver and receiver cells
# ------------------------------------------------------------------

# Settings of a library's arc runs, from the variables of its
# namespace, with the keys that set the libraries apart:
#   tag          first word of every error
#   folder       run folder below the corner's
#   deck         command that writes one slew's deck
#   run          circuit name in the session
#   input_node   node of the input ramp
#   output_node  node of load k's output, less k
#   energy       1 to integrate the sources vdd<k> and vin<k> of load k
#   prepare      command run in the session ahead of the slews, or ""
proc usecap::characterise::setup {space args} {
    set setup [dict create]
    foreach name {hold_ramps doublings settled level_share options step_share step_least step_most} {
        dict set setup $name [set ${space}::$name]
    }
    return [dict merge $setup $args]
}

proc usecap::characterise::step {setup ramp} {
    return [expr {min([dict get $setup step_most],
                      max([dict get $setup step_least], [dict get $setup step_share] * $ramp))}]
}

# Called inside a transient: the output's level before the first edge,
# the settle levels and both edges of every load. Returns {settled 0|1
# late {...} points {...}}.
proc usecap::characterise::figures {setup conditions kit windows loads sessionVar} {
    upvar 1 $sessionVar session
    set vdd [dict get $conditions vdd]
    set node [dict get $setup output_node]
    set sense [dict get $kit sense]

    # the level before the first edge follows the function
    set low [truth [dict get $kit function] [dict get $kit input] 0]
    set at [format %.12g [expr {[dict get $windows t0] * (1 - 1e-6)}]]
    for {set k 0} {$k < [llength $loads]} {incr k} {
        set value [usecap::ngspice::meas session b$k "find v($node$k) at=$at"]
        if {abs($value - $low * $vdd) > [dict get $setup level_share] * $vdd} {
            error [format "%s: %s holds %s at %.4g V with %s low, against its function %s" \
                       [dict get $setup tag] [dict get $kit cell] [dict get $kit output] $value \
                       [dict get $kit input] [dict get $kit function]]
        }
    }

    # outputs at their rails before each next edge
    set late {}
    set ends [list first [expr {[dict get $windows t1] * (1 - 1e-6)}] \
                  second [expr {[dict get $windows stop] * (1 - 1e-6)}]]
    for {set k 0} {$k < [llength $loads]} {incr k} {
        foreach {name at} $ends input_edge {rise fall} {
            set level [expr {[output_edge $sense $input_edge] eq "rise" ? $vdd : 0.0}]
            set value [usecap::ngspice::meas session l$k$name [format "find v(%s%d) at=%.12g" $node $k $at]]
            if {abs($value - $level) > [dict get $setup settled] * $vdd} {
                lappend late [list $k $name $value]
            }
        }
    }
    if {[llength $late]} {
        return [dict create settled 0 late $late]
    }

    set points {}
    for {set k 0} {$k < [llength $loads]} {incr k} {
        if {[catch {edges session $setup $conditions $kit $windows $k} point]} {
            error [format "load %.4g fF: %s" [expr {[lindex $loads $k] * 1e15}] $point]
        }
        lappend points $point
    }
    return [dict create settled 1 points $points]
}

# A threshold of the header on a rail of the conditions, in volts as
# the measures take it.
proc usecap::characterise::volts {conditions threshold rail} {
    return [format %.9g [expr {[dict get $conditions shares $threshold] * [dict get $conditions $rail]}]]
}

# Delay and transition of load k at both edges, and where the setup
# asks for them the supply energy and input charge. The input threshold
# is a share of the input's swing, the output thresholds shares of vdd.
# Each search starts at its own edge, so an output crossing ahead of
# the input's threshold gives a negative delay.
proc usecap::characterise::edges {sessionVar setup conditions kit windows k} {
    upvar 1 $sessionVar session
    set input [dict get $setup input_node]
    set node [dict get $setup output_node]$k
    set point [dict create]
    foreach input_edge {rise fall} from {t0 t1} to {t1 stop} {
        set edge [output_edge [dict get $kit sense] $input_edge]
        set start [format %.12g [dict get $windows $from]]
        set end [format %.12g [dict get $windows $to]]
        set vin [volts $conditions input_threshold_pct_$input_edge swing]
        set vout [volts $conditions output_threshold_pct_$edge vdd]
        set lower [volts $conditions slew_lower_threshold_pct_$edge vdd]
        set upper [volts $conditions slew_upper_threshold_pct_$edge vdd]

        set delay [usecap::ngspice::meas session d$k$edge \
                       "trig v($input) val=$vin td=$start $input_edge=1 targ v($node) val=$vout td=$start $edge=1"]
        if {$edge eq "rise"} {
            set span [usecap::ngspice::meas session s$k$edge \
                          "trig v($node) val=$lower td=$start rise=1 targ v($node) val=$upper td=$start rise=1"]
        } else {
            set span [usecap::ngspice::meas session s$k$edge \
                          "trig v($node) val=$upper td=$start fall=1 targ v($node) val=$lower td=$start fall=1"]
        }
        if {!($span > 0)} {
            error "[dict get $setup tag]: [dict get $kit output]'s $edge crosses its slew thresholds in the wrong order"
        }
        dict set point cell_$edge $delay
        dict set point ${edge}_transition [expr {$span / [dict get $conditions derate]}]

        if {[dict get $setup energy]} {
            set vdd [dict get $conditions vdd]
            set supply [usecap::ngspice::meas session e$k$edge "integ i(vdd$k) from=$start to=$end"]
            set charge [usecap::ngspice::meas session q$k$edge "integ i(vin$k) from=$start to=$end"]
            dict set point supply_$edge [expr {-$supply * $vdd}]
            dict set point charge_$input_edge [expr {$input_edge eq "rise" ? $charge : -$charge}]
            dict set point window_$edge [expr {[dict get $windows $to] - [dict get $windows $from]}]
        }
    }
    return $point
}

# One slew over every load, its window doubled until every output has
# settled. Returns {points P hold H settings S windows W}.
proc usecap::characterise::slew_run {sessionVar setup corner conditions kit folder slew loads hold} {
    upvar 1 $sessionVar session
    set tag [dict get $setup tag]
    set arc [format "%s, arc %s to %s at %s, slew %.4g ps" [dict get $kit cell] [dict get $kit input] \
                 [dict get $kit output] [dict get $corner name] [expr {$slew * 1e12}]]
    for {set turn 0} {$turn <= [dict get $setup doublings]} {incr turn} {
        set windows [windows $conditions $slew $hold]
        set deck [{*}[dict get $setup deck] $folder $corner $conditions $kit $slew $loads $windows]
        set name [format "%s:%.0f:%d" [dict get $setup run] [expr {$slew * 1e15}] $turn]
        set step [step $setup [expr {min([dict get $windows ramp_rise], [dict get $windows ramp_fall])}]]
        set base [dict create step $step tstep $step stop [dict get $windows stop] options [dict get $setup options]]
        set measure [list usecap::characterise::figures $setup $conditions $kit $windows $loads]
        if {[catch {
            usecap::ngspice::load session $name $deck
            usecap::ngspice::select session $name
            usecap::ngspice::run session $base $measure
        } outcome]} {
            error [format "%s: %s, loads %.4g fF to %.4g fF: %s" $tag $arc \
                       [expr {[lindex $loads 0] * 1e15}] [expr {[lindex $loads end] * 1e15}] $outcome]
        }
        set values [dict get $outcome values]
        if {[dict get $values settled]} {
            return [dict create points [dict get $values points] hold $hold \
                        settings [dict get $outcome settings] windows $windows]
        }
        set hold [expr {2 * $hold}]
    }
    lassign [lindex [dict get $values late] 0] k which value
    error [format "%s: %s, load %.4g fF has not settled by the end of the %s window, %.4g ps after the ramp (%.4g V)" \
               $tag $arc [expr {[lindex $loads $k] * 1e15}] $which [expr {[dict get $windows hold] * 1e12}] $value]
}

# Every slew of the arc over every load, in one ngspice session. The
# first window is hold_ramps ramps of the first slew, and each later
# slew starts from the window that settled before it. Returns {kit K
# rows R settings S runs N}, rows a list of points a slew.
proc usecap::characterise::sweep {setup corner conditions kit slews loads} {
    set cell [dict get $kit cell]
    set folder [file join [usecap::run_folder $corner [dict get $setup folder]] $cell]
    usecap::deck::prepare $folder $corner
    set session [usecap::ngspice::start $folder \
                     [dict create kit [dict get $corner kit] cell $cell corner [dict get $corner name]]]
    dict set session runs 0
    set status [catch {
        if {[dict get $setup prepare] ne ""} {
            set kit [{*}[dict get $setup prepare] session $folder $corner $conditions $kit]
        }

        set rows {}
        set settings {}
        set first [lindex $slews 0]
        set hold [expr {[dict get $setup hold_ramps] * max([ramp $conditions $first rise], [ramp $conditions $first fall])}]
        foreach slew $slews {
            set context [dict get $session context]
            dict set context pin [format "slew %.4g ps" [expr {$slew * 1e12}]]
            dict set session context $context
            set run [slew_run session $setup $corner $conditions $kit $folder $slew $loads $hold]
            set hold [dict get $run hold]
            lappend settings [dict get $run settings]
            lappend rows [dict get $run points]
        }
    } message options_error]
    set runs [dict get $session runs]
    usecap::ngspice::stop session
    if {$status} {
        return -options $options_error "$message (cell $cell, corner [dict get $corner name])"
    }
    return [dict create kit $kit rows $rows settings $settings runs $runs]
}

# ------------------------------------------------------------------
# One cell at one corner
# ------------------------------------------------------------------

# Returns the cell's tables in SI units: slews (s), loads (F), tables
# by Liberty name as rows a slew, input capacitance, leakage a level.
proc usecap::characterise::cell {corner cell args} {
    set options [dict merge [list -slews "" -loads ""] $args]
    set started [clock milliseconds]
    set conditions [conditions $corner]
    set kit [kit_cell $corner $cell]
    set slews [expr {[dict get $options -slews] ne "" ? [dict get $options -slews] : [slews [dict get $kit kit_slews]]}]
    set loads [expr {[dict get $options -loads] ne "" ? [dict get $options -loads] : [loads [dict get $kit max_capacitance]]}]

    set setup [setup [namespace current] \
        tag         characterise \
        folder      drivers \
        deck        usecap::characterise::arcs_deck \
        run         arcs \
        input_node  in \
        output_node y \
        energy      1 \
        prepare     usecap::characterise::levels]
    set sweep [sweep $setup $corner $conditions $kit $slews $loads]
    set kit [dict get $sweep kit]
    set levels [dict get $kit levels]

    # tables, with the load's own energy and the leakage taken out
    set tables [dict create]
    set vdd [dict get $conditions vdd]
    set sense [dict get $kit sense]
    set after [dict create rise [expr {$sense eq "positive_unate" ? 1 : 0}] \
                           fall [expr {$sense eq "positive_unate" ? 0 : 1}]]
    foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set tables $name {}
    }
    foreach points [dict get $sweep rows] {
        foreach name [dict keys $tables] {
            set row($name) {}
        }
        foreach point $points load $loads {
            foreach name {cell_rise cell_fall rise_transition fall_transition} {
                lappend row($name) [dict get $point $name]
            }
            foreach edge {rise fall} {
                set leak [dict get $levels [dict get $after $edge] power]
                set energy [expr {[dict get $point supply_$edge] - $leak * [dict get $point window_$edge]}]
                if {$edge eq "rise"} {
                    set energy [expr {$energy - $load * $vdd * $vdd}]
                }
                lappend row(${edge}_power) $energy
            }
        }
        foreach name [dict keys $tables] {
            dict lappend tables $name $row($name)
        }
    }

    # input capacitance at the first slew and load
    set first [lindex [dict get $sweep rows] 0 0]
    set capacitance [dict create \
        rise [expr {[dict get $first charge_rise] / $vdd}] \
        fall [expr {[dict get $first charge_fall] / $vdd}]]

    return [dict create \
        cell            $cell \
        corner          [dict get $corner name] \
        input           [dict get $kit input] \
        output          [dict get $kit output] \
        ports           [dict get $kit ports] \
        function        [dict get $kit function] \
        sense           $sense \
        area            [dict get $kit area] \
        max_capacitance [dict get $kit max_capacitance] \
        vdd             $vdd \
        temperature     [dict get $conditions temperature] \
        slews           $slews \
        loads           $loads \
        tables          $tables \
        capacitance     $capacitance \
        leakage         [dict create 0 [dict get $levels 0 power] 1 [dict get $levels 1 power]] \
        settings        [dict get $sweep settings] \
        runs            [dict get $sweep runs] \
        seconds         [expr {([clock milliseconds] - $started) / 1000.0}]]
}
