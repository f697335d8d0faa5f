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
    foreach slew $slews {
        lappend lines "" [format "set_input_transition %.6g \[get_ports {%s}\]" [expr {$slew * 1e12}] $inputs]
        foreach load [dict keys $loads] {
            foreach edge {rise fall} {
                set path_args [list -${edge}_from a_$load -to y_$load -unconstrained]
                lappend lines \
                    "puts {@@usecap [key $slew $load $edge]}" \
                    "report_checks $path_args -digits $digits -fields {slew}" \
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
                error "path: $where follows the end of the path: '$text'"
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
                end_edge [dict get $last edge] arrival $arrival points $points]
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
                end_edge [dict get $report end_edge] fastest [tcl::mathfunc::min $slew {*}$slews]]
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
proc usecap::path::run_deck {written path corner label load levels} {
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
        "* its own 50% point, so the run stops only when both the source" \
        "* and the output are past their far slew thresholds." \
        ".options autostop" \
        [format ".meas tran usecap_ramp when v(%s)=%.6g %s=1" $start [dict get $levels start_far] [dict get $written start_edge]] \
        [format ".meas tran usecap_done when v(%s)=%.6g %s=1" $end [dict get $levels end_far] [dict get $written end_edge]] \
        ".end"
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

# Called inside a transient: input port to output port and to p2c.
proc usecap::path::figures {written p2c levels sessionVar} {
    upvar 1 $sessionVar session
    set start [dict get $written start]
    set start_edge [dict get $written start_edge]
    set trig [format "trig v(%s) val=%.6g %s=1" $start [dict get $levels start] $start_edge]
    return [dict create \
        delay [usecap::ngspice::meas session delay [format "%s targ v(%s) val=%.6g %s=1" \
                   $trig [dict get $written end] [dict get $levels end] [dict get $written end_edge]]] \
        p2c [usecap::ngspice::meas session p2c_delay [format "%s targ v(%s) val=%.6g %s=1" \
                 $trig $p2c [dict get $levels p2c] $start_edge]]]
}

proc usecap::path::simulate {sessionVar name deck written p2c levels stop fastest} {
    upvar 1 $sessionVar session
    if {[catch {
        usecap::ngspice::load session $name $deck
        usecap::ngspice::select session $name
        set base [usecap::playback::run_settings path $fastest $stop]
        set outcome [usecap::ngspice::run session $base [list usecap::path::figures $written $p2c $levels]]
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
    return [dict create paths $paths thresholds [dict get $pad_header thresholds] script $script]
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
    set driver_thresholds [dict get [usecap::liberty::read $driver_lib -header_only] header thresholds]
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
            set deck [run_deck $written "[file rootname [dict get $written path]]_run.sp" $corner \
                          "$name at [dict get $corner name]" $output_load $levels]

            # Columns whose decks hold the same circuit and measures share
            # one run, at the later of their stops and the step of the
            # faster of their slews. Their decks differ only in OpenSTA's
            # arrival, from which write_path_spice sets a stop.
            set p2c pad_[dict get $path load]/p2c
            set run [list [circuit $deck] $p2c $levels]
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
            lassign $run - p2c levels
            dict set runs $run values [simulate session [dict get $entry name] [dict get $entry deck] \
                                           [dict get $entry written] $p2c $levels [dict get $entry stop] \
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
            deck [dict get $path deck] simulated [dict get $run deck]]
        dict set row error_ratio [ratio [dict get $row opensta] [dict get $row ngspice]]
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
