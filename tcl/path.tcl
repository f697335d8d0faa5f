# ------------------------------------------------------------------
# path.tcl    sg13g2_IOPadIn receiver path, OpenSTA against ngspice
# ------------------------------------------------------------------

namespace eval usecap::path {
    variable cell sg13g2_IOPadIn

    # pad slews of the fixed list, 10% to 90% as the pad library states
    # them, in seconds: the shipped index_1 and points on both sides of
    # the slews where the rise paths cross zero delay
    variable slews {0.12e-9 0.24e-9 0.48e-9 0.6e-9 0.9e-9 1.2e-9 1.3e-9 1.5e-9 1.7e-9 2.4e-9 3.5e-9}

    # p2c loads: the buffer of the chain and this many sg13g2_inv_8 inputs
    # beside it, by name
    variable loads {light 1 heavy 4}

    # load on the output port, in farads (a grid point of sg13g2_inv_8)
    variable output_load 64e-15

    # the pad's own rails, given to write_path_spice so that the pad
    # source swings over them
    variable power  iovdd
    variable ground iovss

    # fitted load of each p2c net in farads, by load name, which OpenSTA
    # takes in place of its pins' capacitance; empty for the pins alone
    variable p2c_fitted {}

    # report_checks decimals, in ps
    variable digits 4

    # the stop as a count of write_path_spice's own stop; autostop ends
    # each run earlier, and the step comes from the written-deck
    # settings of usecap::playback
    variable stop_count 10

    # autostop: the run ends this many percent of a swing past the far
    # slew threshold of both the pad source and the output
    variable beyond 5

    # error ratio: abs(OpenSTA - ngspice) / max(share * abs(ngspice), floor)
    variable ratio_share 0.10
    variable ratio_floor 2e-12

    variable number_re {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------

# One receiver path a load: the input port drives the pad, p2c drives
# sg13g2_buf_2, its side loads and on through sg13g2_inv_8 to the
# output port.
proc usecap::path::verilog {loads buffer inverter} {
    variable cell
    set ports {}
    dict for {name count} $loads {
        lappend ports a_$name y_$name
    }
    set lines [list "// usecapcheck: $cell receiver paths" \
                   "module usecap_path ([join $ports {, }]);"]
    dict for {name count} $loads {
        lappend lines "  input  a_$name;" "  output y_$name;" "  wire   p2c_$name, mid_$name;"
    }
    set in_buffer [dict get $buffer input]
    set out_buffer [dict get $buffer output]
    set in_inverter [dict get $inverter input]
    set out_inverter [dict get $inverter output]
    dict for {name count} $loads {
        lappend lines "" \
            "  $cell pad_$name (.pad(a_$name), .p2c(p2c_$name));" \
            "  [dict get $buffer name] buf_$name (.$in_buffer\(p2c_$name), .$out_buffer\(mid_$name));" \
            "  [dict get $inverter name] inv_$name (.$in_inverter\(mid_$name), .$out_inverter\(y_$name));"
        for {set i 1} {$i <= $count} {incr i} {
            lappend lines "  [dict get $inverter name] side_${name}_$i (.$in_inverter\(p2c_$name), .$out_inverter\(side_${name}_$i));"
        }
    }
    lappend lines "endmodule" ""
    return [join $lines \n]
}

# write_path_spice stops on the kit's netlists (error 1605), so it is
# given copies that hold the port lines alone.
proc usecap::path::port_file {path corner names} {
    variable cell
    set lines [list "* port-only copies of the kit's subcircuits, for write_path_spice"]
    lappend lines ".subckt $cell [usecap::deck::subckt_ports [usecap::deck::io_netlist $corner] $cell]" ".ends"
    foreach name $names {
        lappend lines ".subckt $name [usecap::deck::subckt_ports [dict get $corner files std_netlist] $name]" ".ends"
    }
    usecap::deck::write $path "[join $lines \n]\n"
}

proc usecap::path::key {slew load edge} {
    return [format "%.0fps %s %s" [expr {$slew * 1e12}] $load $edge]
}

proc usecap::path::written_prefix {folder column slew load edge} {
    return [file join $folder [format "written_%s_%.0fps_%s_%s" $column [expr {$slew * 1e12}] $load $edge]]
}

# ------------------------------------------------------------------
# OpenSTA session of one column
# ------------------------------------------------------------------

# The column's sg13g2_IOPadIn Liberty is read first, because
# write_path_spice takes the pad source's swing, thresholds and
# 10-90% conversion from the first library, and OpenSTA links the cell
# from it. Commands are in ps and fF whatever the libraries' units.
proc usecap::path::script {column pad_lib driver_lib folder slews loads} {
    variable output_load
    variable p2c_fitted
    variable digits
    variable power
    variable ground
    set inputs [lmap name [dict keys $loads] {set name a_$name}]
    set outputs [lmap name [dict keys $loads] {set name y_$name}]
    set lines [list \
        "# usecapcheck: receiver paths, $column column" \
        [list read_liberty $pad_lib] \
        [list read_liberty $driver_lib] \
        [list read_verilog [file join $folder path.v]] \
        "link_design usecap_path" \
        "set_cmd_units -time ps -capacitance fF" \
        [format "set_load -pin_load %.6g \[get_ports {%s}\]" [expr {$output_load * 1e15}] $outputs]]
    dict for {load value} $p2c_fitted {
        lappend lines [format "set_load -subtract_pin_load %.6g \[get_nets p2c_%s\]" [expr {$value * 1e15}] $load]
    }
    foreach slew $slews {
        lappend lines "" [format "set_input_transition %.6g \[get_ports {%s}\]" [expr {$slew * 1e12}] $inputs]
        foreach load [dict keys $loads] {
            foreach edge {rise fall} {
                set path_args [list -${edge}_from a_$load -to y_$load -unconstrained]
                lappend lines \
                    "puts {@@usecap [key $slew $load $edge]}" \
                    "report_checks $path_args -digits $digits -fields {slew input_pins}"
                foreach pin [side_pins $load [dict get $loads $load]] {
                    lappend lines "report_slews -digits $digits \[get_pins $pin\]"
                }
                lappend lines \
                    [list write_path_spice -path_args $path_args \
                         -spice_file [written_prefix $folder $column $slew $load $edge] \
                         -lib_subckt_file [file join $folder ports.subckt] \
                         -model_file [file join $folder models.sp] \
                         -power $power -ground $ground]
            }
        }
    }
    lappend lines "puts {@@usecap end}" ""
    return [join $lines \n]
}

# Splits the output at its @@usecap markers and parses each report.
# Text outside a report, such as a warning, fails.
proc usecap::path::parse_output {text source} {
    set reports [dict create]
    dict for {name lines} [usecap::dcalc::split_output $text $source path] {
        dict set reports $name [parse_report $lines "$source, report $name"]
    }
    return $reports
}

# One report_checks path in the full format with the slew field, whose
# least slew sets the step of the path's deck. Every line must take its
# place in the form, and each time must be the one before it plus its
# delay. Times are in the report's units.
proc usecap::path::parse_report {lines source} {
    variable number_re
    variable digits
    set n $number_re
    set edges {^ rise v fall}
    set state head
    set head {}
    set points {}
    set slews {}
    set arrival ""
    foreach entry $lines {
        lassign $entry number line
        set text [string trim $line]
        if {$text eq ""} continue
        set where "$source line $number"
        switch -- $state {
            head {
                if {[regexp {^(Startpoint|Endpoint): (\S+) \((input|output) port\)$} $text -> key pin kind]} {
                    dict set head $key [list $pin $kind]
                } elseif {[regexp {^Path (Group|Type): (\S+)$} $text -> key value]} {
                    dict set head $key $value
                } elseif {[regexp {^Delay\s+Time\s+Description$} $text]} {
                    error "path: $where has no slew column, so its deck has no step"
                } elseif {[regexp {^Slew\s+Delay\s+Time\s+Description$} $text]} {
                    foreach key {Startpoint Endpoint Group Type} {
                        if {![dict exists $head $key]} {
                            error "path: $where starts the table before the report gives its $key"
                        }
                    }
                    set state rule
                } else {
                    error "path: $where is not understood: '$text'"
                }
            }
            rule {
                if {![regexp {^-+$} $text]} {
                    error "path: $where should rule off the table head: '$text'"
                }
                set state points
            }
            points {
                if {[regexp "^($n)\\s+($n) (\[\\^v\]) input external delay\$" $text -> delay time edge]} {
                    if {[llength $points]} {
                        error "path: $where gives the external delay after the path's first point"
                    }
                    lappend points [dict create pin "" cell "" edge [dict get $edges $edge] delay $delay time $time slew ""]
                } elseif {[regexp "^($n)\\s+($n)\\s+($n) (\[\\^v\]) (\\S+) \\((\\S+)\\)\$" $text -> slew delay time edge pin cell]} {
                    lappend points [dict create pin $pin cell $cell edge [dict get $edges $edge] delay $delay time $time slew $slew]
                } elseif {[regexp "^($n)\\s+data arrival time\$" $text -> arrival]} {
                    set state closing
                } else {
                    error "path: $where is not understood: '$text'"
                }
            }
            closing {
                if {[regexp {^-+$} $text]} {
                    set state last
                } else {
                    error "path: $where should rule off the arrival: '$text'"
                }
            }
            last {
                if {$text ne "(Path is unconstrained)"} {
                    error "path: $where is not understood: '$text'"
                }
                set state done
            }
            done {
                if {![regexp "^(\\S+) \\^ ($n):($n) v ($n):($n)\$" $text -> pin rise_min rise_max fall_min fall_max]} {
                    error "path: $where follows the end of the path: '$text'"
                }
                if {$rise_min != $rise_max || $fall_min != $fall_max} {
                    error "path: $where gives $pin a slew range, where one analysis gives one slew"
                }
                dict set slews $pin [dict create rise $rise_max fall $fall_max]
            }
        }
    }
    if {$state ne "done"} {
        error "path: $source ends before its path does ($state)"
    }

    # the start port, the points in order and the end port
    lassign [dict get $head Startpoint] start start_kind
    lassign [dict get $head Endpoint] end end_kind
    if {$start_kind ne "input" || $end_kind ne "output"} {
        error "path: $source runs from a $start_kind port to a $end_kind port"
    }
    if {[llength $points] < 3} {
        error "path: $source has [llength $points] points, too few for a path"
    }
    set first [lindex $points 1]
    set last [lindex $points end]
    if {[dict get $first pin] ne $start || [dict get $first cell] ne "in"} {
        error "path: $source starts at [dict get $first pin], not at input port $start"
    }
    if {[dict get $last pin] ne $end || [dict get $last cell] ne "out"} {
        error "path: $source ends at [dict get $last pin], not at output port $end"
    }
    set rounding [expr {1.5 * pow(10, -$digits)}]
    set time 0.0
    foreach point $points {
        set time [expr {$time + [dict get $point delay]}]
        if {abs($time - [dict get $point time]) > [llength $points] * $rounding} {
            error "path: $source gives [dict get $point time] at [dict get $point pin], where its delays add up to $time"
        }
    }
    if {abs($arrival - [dict get $last time]) > $rounding} {
        error "path: $source gives an arrival of $arrival, but its last point is at [dict get $last time]"
    }
    return [dict create start $start end $end start_edge [dict get $first edge] \
                end_edge [dict get $last edge] arrival $arrival points $points slews $slews]
}

# The arrival at the output port of each report, checked against the
# path asked for, in seconds.
proc usecap::path::arrival {reports slew load edge source} {
    set name [key $slew $load $edge]
    if {![dict exists $reports $name]} {
        error "path: $source has no report $name"
    }
    set report [dict get $reports $name]
    foreach {field expected} [list start a_$load end y_$load start_edge $edge] {
        if {[dict get $report $field] ne $expected} {
            error "path: report $name of $source gives $field [dict get $report $field], not $expected"
        }
    }
    set p2c ""
    set slews {}
    foreach point [dict get $report points] {
        if {[dict get $point pin] eq "pad_$load/p2c"} {
            set p2c [expr {[dict get $point time] * 1e-12}]
        }
        if {[dict get $point slew] ne ""} {
            lappend slews [expr {[dict get $point slew] * 1e-12}]
        }
    }
    if {$p2c eq ""} {
        error "path: report $name of $source does not pass pad_$load/p2c"
    }
    return [dict create arrival [expr {[dict get $report arrival] * 1e-12}] p2c $p2c \
                end_edge [dict get $report end_edge] fastest [tcl::mathfunc::min $slew {*}$slews] \
                split [opensta_points $report $load "report $name of $source"]]
}

# ------------------------------------------------------------------
# Written decks
# ------------------------------------------------------------------

# Points of the source at the deck's start node, {time volts} each.
proc usecap::path::ramp {written} {
    variable number_re
    set lines [dict get $written lines]
    set start [regsub -all {\W} [dict get $written start] {\\&}]
    set first [lsearch -regexp $lines "^v\\S+ $start 0 pwl\\($"]
    if {$first < 0} {
        error "path: written deck [dict get $written path] has no pwl source at [dict get $written start]"
    }
    set points {}
    foreach line [lrange $lines $first+1 end] {
        if {$line eq "+)"} {
            return $points
        }
        if {![regexp "^\\+($number_re) ($number_re)\$" $line -> time volts]} {
            error "path: written deck [dict get $written path] has a pad source point '$line'"
        }
        lappend points [list $time $volts]
    }
    error "path: the pad source of written deck [dict get $written path] is not closed"
}

# The pad source must be one straight ramp from rail to rail of the
# pad (0 V and iovdd), whose time between the pad library's slew
# thresholds is the slew asked for. Returns its swing and that time.
proc usecap::path::check_ramp {written iovdd thresholds slew} {
    set deck [dict get $written path]
    set edge [dict get $written start_edge]
    set points [ramp $written]
    lassign [expr {$edge eq "rise" ? [list 0.0 $iovdd] : [list $iovdd 0.0]}] from to
    set level_error 1e-3
    if {[llength $points] < 2 || [lindex $points 0 0] != 0} {
        error "path: the pad source of $deck does not start at 0 s"
    }
    set ramps {}
    set previous ""
    foreach point $points {
        lassign $point time volts
        if {abs($volts - $from) > $level_error && abs($volts - $to) > $level_error} {
            error "path: the pad source of $deck reaches $volts V, which is neither rail of 0 V and $iovdd V"
        }
        if {$previous ne "" && abs($volts - [lindex $previous 1]) > $level_error} {
            lappend ramps [list $previous $point]
        }
        set previous $point
    }
    if {[llength $ramps] != 1} {
        error "path: the pad source of $deck has [llength $ramps] edges, not 1"
    }
    lassign [lindex $ramps 0] begin finish
    if {abs([lindex $begin 1] - $from) > $level_error || abs([lindex $finish 1] - $to) > $level_error} {
        error "path: the pad source of $deck runs from [lindex $begin 1] V to [lindex $finish 1] V, not a $edge from $from V to $to V"
    }
    set share [expr {([dict get $thresholds slew_upper_threshold_pct_$edge]
                      - [dict get $thresholds slew_lower_threshold_pct_$edge]) / 100.0}]
    set between [expr {$share * ([lindex $finish 0] - [lindex $begin 0])}]
    if {abs($between - $slew) > 1e-3 * $slew} {
        error [format "path: the pad source of %s takes %.4g ps between the slew thresholds, not %.4g ps" \
                   $deck [expr {$between * 1e12}] [expr {$slew * 1e12}]]
    }
    return [dict create from $from to $to slew $between]
}

# Every supply source that write_path_spice gives an instance, by the
# rail its port names. Each must sit at the corner's level of that rail.
proc usecap::path::supplies {written corner} {
    set rails [dict create vdd [dict get $corner vdd] iovdd [dict get $corner iovdd] vss 0.0 iovss 0.0]
    set found {}
    foreach line [dict get $written lines] {
        if {![regexp {^v\d+ (\S+)/(\S+) 0 (\S+)$} $line -> instance port volts]} continue
        set rail [string tolower $port]
        if {![dict exists $rails $rail]} {
            error "path: written deck [dict get $written path] holds $instance/$port at $volts V, which is no rail"
        }
        if {abs($volts - [dict get $rails $rail]) > 1e-3} {
            error "path: written deck [dict get $written path] feeds $instance/$port from $volts V, where $rail is [dict get $rails $rail] V at [dict get $corner name]"
        }
        lappend found $instance/$port
    }
    if {![llength $found]} {
        error "path: written deck [dict get $written path] feeds no instance"
    }
    return $found
}

# The run deck. The include of the port-only copies is replaced by
# the kit's netlists and the print line is commented out, as for
# playback. write_path_spice writes the supplies right for both rails
# of the pad cell (checked by usecap::path::supplies), but leaves out
# the output port's load and the substrate node of the kit's pad
# resistors, which are added.
proc usecap::path::run_deck {written path corner label load levels split} {
    set lines [list "* usecapcheck path $label" \
                   "* written by write_path_spice as [file tail [dict get $written path]]"]
    lappend lines {*}[usecap::playback::written_body $written $corner]
    set start [dict get $written start]
    set end [dict get $written end]
    lappend lines "" \
        "* substrate of the kit's pad resistors, named sub! as a CDL global" \
        ".global sub!" "vsub sub! 0 0" "" \
        "* load of the output port, which write_path_spice does not write" \
        [format "cload %s 0 %.9g" $end $load] "" \
        "* The receiver can switch the output before the pad source passes" \
        "* its own 50% point, so the run stops only when the source, the" \
        "* output and every node of the stage split are past their far" \
        "* slew thresholds." \
        ".options autostop" \
        [format ".meas tran usecap_ramp when v(%s)=%.6g %s=1" $start [dict get $levels start_far] [dict get $written start_edge]] \
        [format ".meas tran usecap_done when v(%s)=%.6g %s=1" $end [dict get $levels end_far] [dict get $written end_edge]]
    set index 0
    dict for {pin entry} [dict get $split levels] {
        lappend lines [format ".meas tran usecap_far%d when v(%s)=%.6g %s=1" [incr index] \
                           [dict get $split nodes $pin] [dict get $entry far] [dict get $entry edge]]
    }
    lappend lines ".end"
    usecap::deck::write $path "[join $lines \n]\n"
    return $path
}

# Voltages of the measures: the pad source at the pad library's input
# threshold of iovdd, p2c at its output threshold of vdd, and the
# output port at the driver library's output threshold of vdd.
proc usecap::path::levels {corner pad_thresholds driver_thresholds start_edge end_edge} {
    variable beyond
    set vdd [dict get $corner vdd]
    set iovdd [dict get $corner iovdd]
    set result [dict create \
        start [expr {[dict get $pad_thresholds input_threshold_pct_$start_edge] / 100.0 * $iovdd}] \
        p2c   [expr {[dict get $pad_thresholds output_threshold_pct_$start_edge] / 100.0 * $vdd}] \
        end   [expr {[dict get $driver_thresholds output_threshold_pct_$end_edge] / 100.0 * $vdd}]]
    foreach {key edge swing thresholds} [list start_far $start_edge $iovdd $pad_thresholds \
                                             end_far $end_edge $vdd $driver_thresholds] {
        set far [usecap::playback::far_percent $edge [list $thresholds] $beyond]
        dict set result $key [expr {$far / 100.0 * $swing}]
    }
    return $result
}

# Called inside a transient: input port to output port and to p2c, then
# the time and slew at each point of the split and the slew at each
# load pin of p2c.
proc usecap::path::figures {written p2c levels split sessionVar} {
    upvar 1 $sessionVar session
    set start [dict get $written start]
    set start_edge [dict get $written start_edge]
    set trig [format "trig v(%s) val=%.6g %s=1" $start [dict get $levels start] $start_edge]
    set values [dict create \
        delay [usecap::ngspice::meas session delay [format "%s targ v(%s) val=%.6g %s=1" \
                   $trig [dict get $written end] [dict get $levels end] [dict get $written end_edge]]] \
        p2c [usecap::ngspice::meas session p2c_delay [format "%s targ v(%s) val=%.6g %s=1" \
                 $trig $p2c [dict get $levels p2c] $start_edge]]]

    set index 0
    dict for {pin entry} [dict get $split levels] {
        set node [dict get $split nodes $pin]
        incr index
        set slew [usecap::ngspice::meas session split_slew$index [slew_spec $node $entry]]
        if {[dict exists $entry level]} {
            set time [usecap::ngspice::meas session split_time$index [format "%s targ v(%s) val=%.6g %s=1" \
                          $trig $node [dict get $entry level] [dict get $entry edge]]]
            dict set values points $pin [dict create time $time slew $slew]
        } else {
            dict set values loads $pin $slew
        }
    }
    return $values
}

proc usecap::path::simulate {sessionVar name deck written p2c levels split stop fastest} {
    upvar 1 $sessionVar session
    if {[catch {
        usecap::ngspice::load session $name $deck
        usecap::ngspice::select session $name
        set base [usecap::playback::run_settings path $fastest $stop]
        set outcome [usecap::ngspice::run session $base [list usecap::path::figures $written $p2c $levels $split]]
        usecap::ngspice::checked session remcirc
        dict unset session circuits $name
    } message]} {
        error "path: deck $deck failed: $message"
    }
    return [dict get $outcome values]
}

# The circuit of a run deck: all but its title lines and the .tran
# line, which the session's own tran command replaces. write_path_spice
# ends each source with a point that holds its level to the deck's own
# stop, which follows OpenSTA's arrival. That point is left out too, so
# that the decks of two columns that differ in nothing else match.
proc usecap::path::circuit {deck} {
    variable number_re
    set lines [lrange [split [usecap::deck::read_text $deck] \n] 2 end]
    set kept {}
    foreach line [lsearch -all -inline -not -regexp $lines {^\.tran }] {
        if {$line eq "+)" && [llength $kept] >= 2
            && [regexp "^\\+($number_re) ($number_re)\$" [lindex $kept end] -> - last]
            && [regexp "^\\+($number_re) ($number_re)\$" [lindex $kept end-1] -> - before]
            && $last == $before} {
            set kept [lrange $kept 0 end-1]
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# ------------------------------------------------------------------
# Stage split
# ------------------------------------------------------------------

proc usecap::path::side_pins {load count} {
    set pins {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend pins side_${load}_$i/A
    }
    return $pins
}

# Points of the split in path order, from the input port to the output
# port, and the load pins of p2c, to which OpenSTA hands the p2c slew
# on in the driver library's thresholds.
proc usecap::path::split_pins {load} {
    return [list a_$load pad_$load/pad pad_$load/p2c buf_$load/X inv_$load/Y y_$load]
}

proc usecap::path::load_pins {load count} {
    return [list buf_$load/A {*}[side_pins $load $count]]
}

# OpenSTA's time and slew at each point of the split, and its slew at
# each load pin of p2c, in seconds. The side pins are off the path, so
# their slews come from report_slews.
proc usecap::path::opensta_points {report load source} {
    set found [dict create]
    foreach point [dict get $report points] {
        if {[dict get $point pin] ne ""} {
            dict set found [dict get $point pin] [dict create time [expr {[dict get $point time] * 1e-12}] \
                slew [expr {[dict get $point slew] * 1e-12}] edge [dict get $point edge]]
        }
    }
    set points [dict create]
    foreach pin [split_pins $load] {
        if {![dict exists $found $pin]} {
            error "path: $source does not pass $pin"
        }
        dict set points $pin [dict get $found $pin]
    }
    if {![dict exists $found buf_$load/A]} {
        error "path: $source does not pass buf_$load/A"
    }
    set loads [dict create buf_$load/A [dict get $found buf_$load/A slew]]
    set edge [dict get $found pad_$load/p2c edge]
    dict for {pin slews} [dict get $report slews] {
        if {[string match side_${load}_*/A $pin]} {
            dict set loads $pin [expr {[dict get $slews $edge] * 1e-12}]
        }
    }
    return [dict create points $points loads $loads]
}

# The spice node of each point and load pin in a written deck. Path
# pins are ports of the stage instances, and a side pin lies inside the
# stage that holds p2c's net. A pin the deck lacks fails by name.
proc usecap::path::deck_nodes {written load count} {
    set top {}
    set instances [dict create]
    set inside [dict create]
    set stage ""
    foreach line [dict get $written lines] {
        if {[regexp {^(xstage\d+) (.*) (stage\d+)$} $line -> instance ports subckt]} {
            lappend top {*}$ports
            dict set instances $subckt $instance
        } elseif {[regexp {^\.subckt (stage\d+) } $line -> name]} {
            set stage $name
        } elseif {[regexp {^\.ends} $line]} {
            set stage ""
        } elseif {$stage ne "" && ![string match {\**} $line]} {
            foreach token [lrange $line 1 end] {
                dict lappend inside $token $stage
            }
        }
    }
    set nodes [dict create]
    foreach pin [list {*}[split_pins $load] buf_$load/A] {
        if {$pin ni $top} {
            error "path: written deck [dict get $written path] has no node $pin of the path"
        }
        dict set nodes $pin $pin
    }
    foreach pin [side_pins $load $count] {
        if {![dict exists $inside $pin] || ![dict exists $instances [lindex [dict get $inside $pin] 0]]} {
            error "path: written deck [dict get $written path] has no node $pin of the path"
        }
        dict set nodes $pin [dict get $instances [lindex [dict get $inside $pin] 0]].$pin
    }
    return $nodes
}

# What the deck measures at each pin: the level of its crossing, if it
# is a point of the split, and its slew thresholds, in volts, with the
# edge. The input port and pad pin are timed at the pad library's input
# threshold of iovdd and p2c at its output threshold of vdd, the cells
# after it at the driver library's, and every load pin of p2c at the
# driver library's slew thresholds. The output port is timed as the
# path's end and its slew taken at the default library's thresholds,
# the pad library's, as OpenSTA reports it.
proc usecap::path::split_levels {corner pad_thresholds driver_thresholds start_edge end_edge load count} {
    set vdd [dict get $corner vdd]
    set iovdd [dict get $corner iovdd]
    set items [list \
        a_$load         [list $pad_thresholds input  $iovdd $start_edge $pad_thresholds] \
        pad_$load/pad   [list $pad_thresholds input  $iovdd $start_edge $pad_thresholds] \
        pad_$load/p2c   [list $pad_thresholds output $vdd   $start_edge $pad_thresholds] \
        buf_$load/X     [list $driver_thresholds output $vdd $start_edge $driver_thresholds] \
        inv_$load/Y     [list $driver_thresholds output $vdd $end_edge $driver_thresholds] \
        y_$load         [list $driver_thresholds output $vdd $end_edge $pad_thresholds]]
    foreach pin [load_pins $load $count] {
        lappend items $pin [list "" "" $vdd $start_edge $driver_thresholds]
    }
    set levels [dict create]
    foreach {pin item} $items {
        lassign $item timed kind swing edge slewed
        set entry [dict create edge $edge]
        if {$timed ne ""} {
            dict set entry level [expr {[dict get $timed ${kind}_threshold_pct_$edge] / 100.0 * $swing}]
        }
        dict set entry low [expr {[dict get $slewed slew_lower_threshold_pct_$edge] / 100.0 * $swing}]
        dict set entry high [expr {[dict get $slewed slew_upper_threshold_pct_$edge] / 100.0 * $swing}]
        dict set entry far [expr {[usecap::playback::far_percent $edge [list $slewed]] / 100.0 * $swing}]
        dict set levels $pin $entry
    }
    return $levels
}

# The measure of an edge's time between its slew thresholds.
proc usecap::path::slew_spec {node entry} {
    set edge [dict get $entry edge]
    lassign [expr {$edge eq "rise" ? [list low high] : [list high low]}] first second
    return [format "trig v(%s) val=%.6g %s=1 targ v(%s) val=%.6g %s=1" \
                $node [dict get $entry $first] $edge $node [dict get $entry $second] $edge]
}

# OpenSTA's slew at a load pin whose library states other slew
# thresholds than the driver's: the driver's slew scaled by the ratio
# of the thresholds' spans, each over its slew derate, which is exact
# for a straight ramp only.
proc usecap::path::converted_slew {slew edge from to} {
    set span_from [expr {([dict get $from slew_upper_threshold_pct_$edge] - [dict get $from slew_lower_threshold_pct_$edge])
                         / [dict get $from slew_derate_from_library]}]
    set span_to [expr {([dict get $to slew_upper_threshold_pct_$edge] - [dict get $to slew_lower_threshold_pct_$edge])
                       / [dict get $to slew_derate_from_library]}]
    return [expr {$slew * $span_to / $span_from}]
}

# Stage errors of one path: at each point after the first, OpenSTA's
# delay from the point before less ngspice's. They add up to the path
# error, since both tools start at the input port at 0.
proc usecap::path::stages {opensta ngspice pins} {
    set stages {}
    foreach from [lrange $pins 0 end-1] to [lrange $pins 1 end] {
        foreach tool {opensta ngspice} {
            foreach pin [list $from $to] {
                if {![dict exists [set $tool] $pin time]} {
                    error "path: the $tool side of the split has no time at $pin"
                }
            }
            set delay($tool) [expr {[dict get [set $tool] $to time] - [dict get [set $tool] $from time]}]
        }
        lappend stages [dict create from $from to $to opensta $delay(opensta) ngspice $delay(ngspice) \
                            error [expr {$delay(opensta) - $delay(ngspice)}] \
                            opensta_slew [dict get $opensta $to slew] ngspice_slew [dict get $ngspice $to slew]]
    }
    return $stages
}

# The hand-on term at each load pin of p2c: OpenSTA's slew there less
# the deck's, both between the load pin's own library thresholds.
proc usecap::path::hand_on {opensta ngspice} {
    set terms [dict create]
    dict for {pin slew} $opensta {
        if {![dict exists $ngspice $pin]} {
            error "path: the deck measured no slew at load pin $pin"
        }
        dict set terms $pin [dict create opensta $slew ngspice [dict get $ngspice $pin] \
                                 term [expr {$slew - [dict get $ngspice $pin]}]]
    }
    return $terms
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

proc usecap::path::ratio {opensta ngspice} {
    variable ratio_share
    variable ratio_floor
    foreach number [list $opensta $ngspice] {
        if {![string is double -strict $number]} {
            error "path: '$number' is no delay"
        }
    }
    return [expr {abs($opensta - $ngspice) / max($ratio_share * abs($ngspice), $ratio_floor)}]
}

# The rows of one column, in their order.
proc usecap::path::of_column {rows column} {
    set found {}
    foreach row $rows {
        if {[dict get $row column] eq $column} {
            lappend found $row
        }
    }
    return $found
}

# The row with the largest error ratio; an empty set fails.
proc usecap::path::worst {rows} {
    if {![llength $rows]} {
        error "path: the set holds no row, so no error ratio can be given"
    }
    set worst ""
    foreach row $rows {
        if {![dict exists $row error_ratio]} {
            error "path: a row has no error_ratio"
        }
        if {$worst eq "" || [dict get $row error_ratio] > [dict get $worst error_ratio]} {
            set worst $row
        }
    }
    return $worst
}

# p2c load of each path by edge, from the driver Liberty's pins, in farads.
proc usecap::path::p2c_loads {driver_lib loads} {
    set buffer [usecap::dcalc::reference_of $driver_lib sg13g2_buf_2]
    set inverter [usecap::dcalc::reference_of $driver_lib sg13g2_inv_8]
    set library [usecap::liberty::read $driver_lib -cells {sg13g2_buf_2 sg13g2_inv_8}]
    set result [dict create]
    dict for {name count} $loads {
        foreach edge {rise fall} {
            set total 0.0
            foreach {reference times} [list $buffer 1 $inverter $count] {
                set pin [dict get $library cells [dict get $reference name] pins [dict get $reference input]]
                set value [expr {[dict exists $pin ${edge}_capacitance] ? [dict get $pin ${edge}_capacitance]
                                                                          : [dict get $pin capacitance]}]
                set total [expr {$total + $times * $value}]
            }
            dict set result $name $edge $total
        }
    }
    return $result
}

# ------------------------------------------------------------------
# Both tools on one column
# ------------------------------------------------------------------

# Writes the folder's shared files once: the design, the port-only
# copies and the models.
proc usecap::path::prepare {corner driver_lib folder loads} {
    usecap::deck::prepare $folder $corner
    set buffer [usecap::dcalc::reference_of $driver_lib sg13g2_buf_2]
    set inverter [usecap::dcalc::reference_of $driver_lib sg13g2_inv_8]
    usecap::deck::write [file join $folder path.v] [verilog $loads $buffer $inverter]
    port_file [file join $folder ports.subckt] $corner {sg13g2_buf_2 sg13g2_inv_8}
    usecap::playback::model_file [file join $folder models.sp] $corner
}

# OpenSTA's arrivals and the written decks of one column, each deck
# checked for its pad source and supplies.
proc usecap::path::timed {corner column pad_lib driver_lib folder slews loads} {
    variable cell
    set pad_header [dict get [usecap::liberty::read $pad_lib -header_only] header]
    set library [usecap::liberty::read $pad_lib -cells [list $cell]]
    if {![dict exists $library cells $cell]} {
        error "path: $pad_lib has no cell $cell"
    }
    set script [file join $folder $column.tcl]
    usecap::deck::write $script [script $column $pad_lib $driver_lib $folder $slews $loads]
    set reports [parse_output [usecap::dcalc::run_sta $script] "OpenSTA output of $script"]

    set paths {}
    foreach slew $slews {
        foreach load [dict keys $loads] {
            foreach edge {rise fall} {
                set timed [arrival $reports $slew $load $edge $script]
                set written [usecap::playback::read_written "[written_prefix $folder $column $slew $load $edge]_1.sp"]
                foreach {field expected} [list start a_$load end y_$load start_edge $edge \
                                              end_edge [dict get $timed end_edge]] {
                    if {[dict get $written $field] ne $expected} {
                        error "path: written deck [dict get $written path] gives $field [dict get $written $field], not $expected"
                    }
                }
                check_ramp $written [dict get $corner iovdd] [dict get $pad_header thresholds] $slew
                supplies $written $corner
                lappend paths [dict merge $timed [dict create slew $slew load $load edge $edge written $written]]
            }
        }
    }
    return [dict create paths $paths thresholds [thresholds_of $pad_lib] script $script]
}

# A library's thresholds with its slew derate.
proc usecap::path::thresholds_of {library} {
    set header [dict get [usecap::liberty::read $library -header_only] header]
    return [dict merge [dict get $header thresholds] \
                [dict create slew_derate_from_library [dict get $header slew_derate_from_library]]]
}

# columns: {NAME LIBERTY ...}, each an sg13g2_IOPadIn Liberty.
# Returns one row a column, pad slew, p2c load and pad edge.
proc usecap::path::check {corner columns driver_lib {slews ""}} {
    variable loads
    variable output_load
    variable stop_count
    if {$slews eq ""} {
        set slews $usecap::path::slews
    }
    if {![llength $slews] || ![dict size $columns]} {
        error "path: no slew or no column to run"
    }
    set folder [usecap::run_folder $corner path]
    file delete -force $folder
    file mkdir $folder
    prepare $corner $driver_lib $folder $loads
    set driver_thresholds [thresholds_of $driver_lib]
    set p2c_loads [p2c_loads $driver_lib $loads]

    # OpenSTA and the run decks of every column
    set paths {}
    set runs [dict create]
    dict for {column pad_lib} $columns {
        set timed [timed $corner $column $pad_lib $driver_lib $folder $slews $loads]
        foreach path [dict get $timed paths] {
            set written [dict get $path written]
            set name "$column [key [dict get $path slew] [dict get $path load] [dict get $path edge]]"
            set levels [levels $corner [dict get $timed thresholds] $driver_thresholds \
                            [dict get $written start_edge] [dict get $written end_edge]]
            set load [dict get $path load]
            set count [dict get $loads $load]
            set split [dict create nodes [deck_nodes $written $load $count] \
                           levels [split_levels $corner [dict get $timed thresholds] $driver_thresholds \
                                       [dict get $written start_edge] [dict get $written end_edge] $load $count]]
            set deck [run_deck $written "[file rootname [dict get $written path]]_run.sp" $corner \
                          "$name at [dict get $corner name]" $output_load $levels $split]

            # OpenSTA hands the p2c slew on to every load pin scaled by
            # the two libraries' slew spans
            set handed [converted_slew [dict get $path split points pad_$load/p2c slew] [dict get $written start_edge] \
                            [dict get $timed thresholds] $driver_thresholds]
            dict for {pin slew} [dict get $path split loads] {
                if {abs($slew - $handed) > 2e-16 + 1e-4 * $handed} {
                    error [format "path: %s gives %s a slew of %.4f ps, where the p2c slew converts to %.4f ps" \
                               $name $pin [expr {$slew * 1e12}] [expr {$handed * 1e12}]]
                }
            }

            # Columns whose decks hold the same circuit and measures share
            # one run, at the later of their stops and the step of the
            # faster of their slews. Their decks differ only in OpenSTA's
            # arrival, from which write_path_spice sets a stop.
            set p2c pad_$load/p2c
            set run [list [circuit $deck] $p2c $levels $split]
            set stop [expr {$stop_count * [dict get $written stop]}]
            set fastest [dict get $path fastest]
            if {![dict exists $runs $run]} {
                dict set runs $run [dict create name $name deck $deck written $written stop $stop fastest $fastest]
            } else {
                dict set runs $run stop [expr {max($stop, [dict get $runs $run stop])}]
                dict set runs $run fastest [expr {min($fastest, [dict get $runs $run fastest])}]
            }
            lappend paths [dict merge $path [dict create column $column deck $deck run $run]]
        }
    }

    # ngspice, once a circuit
    set session [usecap::ngspice::start $folder [dict create kit [dict get $corner kit] \
                     cell "sg13g2_IOPadIn path" corner [dict get $corner name]]]
    set status [catch {
        dict for {run entry} $runs {
            lassign $run - p2c levels split
            dict set runs $run values [simulate session [dict get $entry name] [dict get $entry deck] \
                                           [dict get $entry written] $p2c $levels $split [dict get $entry stop] \
                                           [dict get $entry fastest]]
        }
    } message options]
    usecap::ngspice::stop session
    if {$status} {
        return -options $options $message
    }

    set rows {}
    foreach path $paths {
        set run [dict get $runs [dict get $path run]]
        set load [dict get $path load]
        set row [dict create \
            corner [dict get $corner name] column [dict get $path column] \
            slew [dict get $path slew] load $load edge [dict get $path edge] \
            end_edge [dict get $path end_edge] p2c_load [dict get $p2c_loads $load [dict get $path edge]] \
            opensta [dict get $path arrival] ngspice [dict get $run values delay] \
            opensta_p2c [dict get $path p2c] ngspice_p2c [dict get $run values p2c] \
            deck [dict get $path deck] simulated [dict get $run deck] \
            rerun [dict create written [dict get $run written] p2c pad_$load/p2c levels [lindex [dict get $path run] 2] \
                       split [lindex [dict get $path run] 3] stop [dict get $run stop] fastest [dict get $run fastest]]]
        dict set row error_ratio [ratio [dict get $row opensta] [dict get $row ngspice]]

        # stage errors, which must add up to the path error
        set stages [stages [dict get $path split points] [dict get $run values points] [split_pins $load]]
        set sum 0.0
        foreach stage $stages {
            set sum [expr {$sum + [dict get $stage error]}]
        }
        set error [expr {[dict get $row opensta] - [dict get $row ngspice]}]
        if {abs($sum - $error) > 1e-15} {
            error [format "path: the stage errors of %s add up to %.4f ps, where the path error is %.4f ps" \
                       [dict get $row deck] [expr {$sum * 1e12}] [expr {$error * 1e12}]]
        }
        dict set row stages $stages
        dict set row hand_on [hand_on [dict get $path split loads] [dict get $run values loads]]
        lappend rows $row
    }
    return $rows
}

proc usecap::path::row_text {row} {
    return [format "%-8s %8.1f  %-6s %-5s %10.2f %10.2f %8.3f   %9.2f %9.2f" \
                [dict get $row column] [expr {[dict get $row slew] * 1e12}] [dict get $row load] \
                [dict get $row edge] [expr {[dict get $row opensta] * 1e12}] [expr {[dict get $row ngspice] * 1e12}] \
                [dict get $row error_ratio] [expr {[dict get $row opensta_p2c] * 1e12}] \
                [expr {[dict get $row ngspice_p2c] * 1e12}]]
}

proc usecap::path::table {rows} {
    set lines [list [format "%-8s %8s  %-6s %-5s %10s %10s %8s   %9s %9s" \
                         column slew_ps load edge opensta_ps ngspice_ps ratio p2c_sta p2c_spice]]
    foreach row $rows {
        lappend lines [row_text $row]
    }
    return [join $lines \n]
}

# A row's simulated deck with lines replaced, run with the row's own
# measures in a folder of its own. edits: {pattern replacement ...},
# regsub patterns on whole lines, each of which must match.
proc usecap::path::variant {corner row name edits} {
    set folder [usecap::run_folder $corner path_variant]
    usecap::deck::prepare $folder $corner
    set text [usecap::deck::read_text [dict get $row simulated]]
    foreach {pattern replacement} $edits {
        if {![regsub -all -line -- $pattern $text $replacement text]} {
            error "path: the deck [dict get $row simulated] has no line like '$pattern'"
        }
    }
    set deck [file join $folder [usecap::deck::file_name $name].sp]
    usecap::deck::write $deck $text
    set rerun [dict get $row rerun]
    set session [usecap::ngspice::start $folder [dict create kit [dict get $corner kit] cell "path variant $name" \
                                                    corner [dict get $corner name]]]
    set status [catch {
        simulate session $name $deck [dict get $rerun written] [dict get $rerun p2c] [dict get $rerun levels] \
            [dict get $rerun split] [dict get $rerun stop] [dict get $rerun fastest]
    } values options]
    usecap::ngspice::stop session
    if {$status} {
        return -options $options $values
    }
    return $values
}

# ------------------------------------------------------------------
# Stage report
# ------------------------------------------------------------------

# Names of the stages of the split, by the point each ends at.
proc usecap::path::stage_name {pin} {
    switch -glob -- $pin {
        pad_*/pad { return "input port" }
        pad_*/p2c { return sg13g2_IOPadIn }
        buf_*/X   { return sg13g2_buf_2 }
        inv_*/Y   { return sg13g2_inv_8 }
        y_*       { return "output port" }
    }
    error "path: $pin ends no stage of the split"
}

# The worst stage error of each stage and edge, and the range of the
# hand-on term, over the rows given.
proc usecap::path::stage_summary {rows} {
    set worst [dict create]
    set terms {}
    foreach row $rows {
        foreach stage [dict get $row stages] {
            set key [list [stage_name [dict get $stage to]] [dict get $row edge]]
            if {![dict exists $worst $key] || abs([dict get $stage error]) > abs([dict get $worst $key])} {
                dict set worst $key [dict get $stage error]
            }
        }
        dict for {pin term} [dict get $row hand_on] {
            lappend terms [dict get $term term]
        }
    }
    if {![llength $terms]} {
        error "path: no row holds a stage split"
    }
    return [dict create worst $worst hand_on [list [tcl::mathfunc::min {*}$terms] [tcl::mathfunc::max {*}$terms]]]
}

# One line a path: the error of each stage, the p2c slew of both tools
# and the hand-on term at buf_2's input, in ps.
proc usecap::path::stage_text {rows} {
    set lines [list [format "  %-8s %7s  %-5s %-4s %8s %8s %8s %8s %8s %8s   %8s %8s %8s" \
                         column "slew" load edge input pad buf_2 inv_8 output path \
                         "p2c sta" "p2c spi" hand-on]]
    foreach row $rows {
        set errors [lmap stage [dict get $row stages] {expr {[dict get $stage error] * 1e12}}]
        set p2c [lindex [dict get $row stages] 1]
        set handed [dict get $row hand_on buf_[dict get $row load]/A term]
        lappend lines [format "  %-8s %7.1f  %-5s %-4s %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f   %8.2f %8.2f %8.2f" \
                           [dict get $row column] [expr {[dict get $row slew] * 1e12}] [dict get $row load] \
                           [dict get $row edge] {*}$errors \
                           [expr {([dict get $row opensta] - [dict get $row ngspice]) * 1e12}] \
                           [expr {[dict get $p2c opensta_slew] * 1e12}] [expr {[dict get $p2c ngspice_slew] * 1e12}] \
                           [expr {$handed * 1e12}]]
    }
    return [join $lines \n]
}

