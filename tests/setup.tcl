# ------------------------------------------------------------------
# setup.tcl    Common set-up of the tcltest files
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose {body error pass skip}

set test_root [file dirname [file normalize [info script]]]
set project_root [file dirname $test_root]
source [file join $project_root usecap.tcl]

# run folders of the tests go under the current folder
set usecap::build [file join [pwd] build usecap]

proc case_file {name} {
    return [file join $::test_root cases $name]
}

proc kit_root {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

proc pad_lib {corner} {
    return [file join [kit_root] libs.ref sg13g2_io lib sg13g2_io_$corner.lib]
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# "ok", or the value against the hand figure in fF
proc check_fF {value expected share} {
    if {![string is double -strict $value]} {
        return "not a number: $value"
    }
    if {abs($value - $expected) <= $share * abs($expected)} {
        return ok
    }
    return [format "%.4f fF, expected %.4f fF" [expr {$value * 1e15}] [expr {$expected * 1e15}]]
}

# lines of the deck that match, each split into words
proc deck_lines {text pattern} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -- $pattern $line]} {
            lappend found [regexp -all -inline {\S+} $line]
        }
    }
    return $found
}

proc deck_line {text pattern} {
    set found [deck_lines $text $pattern]
    if {![llength $found]} {
        error "no line matches $pattern"
    }
    return [lindex $found 0]
}

proc placeholders {text} {
    return [regexp -all -inline {@[A-Z0-9_]+@} $text]
}

# ------------------------------------------------------------------
# Timing arcs against a second run
# ------------------------------------------------------------------

set timing_entries {cell_rise rise_transition cell_fall fall_transition}

proc read_in_opensta {path} {
    set script [file join $usecap::build read_liberty.tcl]
    usecap::deck::write $script "read_liberty $path\nputs read\n"
    return [string trim [exec sta -no_init -no_splash -exit $script 2>@1]]
}

# Thresholds of a Liberty header as shares of the swing, its slew
# derating and its units
proc header_shares {path} {
    set header [dict get [usecap::liberty::read $path -header_only] header]
    set shares [dict create]
    dict for {name value} [dict get $header thresholds] {
        dict set shares $name [expr {$value / 100.0}]
    }
    return [dict create shares $shares derate [dict get $header slew_derate_from_library] \
                time [dict get $header time_scale] cap [dict get $header cap_scale]]
}

# Middle of the last interval of both axes of an arc, in seconds and
# farads. The four tables of the arc must share their axes.
proc last_middle {path cell input output} {
    set library [usecap::liberty::read $path -cells [list $cell]]
    set header [dict get $library header]
    set axes {}
    foreach timing [dict get [usecap::liberty::pin $library $cell $output] timing] {
        if {[dict get $timing related_pin] ne $input} {
            continue
        }
        foreach entry $::timing_entries {
            if {![dict exists $timing tables $entry]} {
                error "$path has no $entry from $input to $output of $cell"
            }
            set table [dict get $timing tables $entry]
            if {[dict get $table variable_1] ne "input_net_transition"
                || [dict get $table variable_2] ne "total_output_net_capacitance"} {
                error "$entry of $cell in $path is indexed by [dict get $table variable_1]\
                    and [dict get $table variable_2]"
            }
            set these [list [dict get $table index_1] [dict get $table index_2]]
            if {$axes eq {}} {
                set axes $these
            } elseif {$these ne $axes} {
                error "$entry of $cell in $path has other axes than cell_rise"
            }
        }
    }
    if {$axes eq {}} {
        error "$path has no arc from $input to $output of $cell"
    }
    lassign $axes slews loads
    if {[llength $slews] < 2 || [llength $loads] < 2} {
        error "an axis of $cell in $path has no interval"
    }
    return [list [expr {([lindex $slews end-1] + [lindex $slews end]) / 2.0 * [dict get $header time_scale]}] \
                [expr {([lindex $loads end-1] + [lindex $loads end]) / 2.0 * [dict get $header cap_scale]}]]
}

proc timing_sense {path cell input output} {
    set library [usecap::liberty::read $path -cells [list $cell]]
    foreach timing [dict get [usecap::liberty::pin $library $cell $output] timing] {
        if {[dict get $timing related_pin] eq $input} {
            return [dict get $timing timing_sense]
        }
    }
    error "$path has no arc from $input to $output of $cell"
}

# A design of one instance, dut, with a port for each pin of the arc
proc arc_verilog {folder cell input output} {
    file mkdir $folder
    set path [file join $folder $cell.v]
    usecap::deck::write $path [join [list \
        "module arc_$cell ($input, $output);" \
        "  input  $input;" \
        "  output $output;" \
        "  $cell dut (.$input\($input), .$output\($output));" \
        "endmodule" ""] \n]
    return $path
}

# OpenSTA's delay and slew of both output edges of one arc at one input
# slew and pin load, in seconds, with what it printed. A warning fails.
proc report_arc {lib folder cell input output slew load} {
    set units [header_shares $lib]
    set time [dict get $units time]
    set verilog [arc_verilog $folder $cell $input $output]
    set script [file join $folder $cell.tcl]
    usecap::deck::write $script [join [list \
        [list read_liberty $lib] \
        [list read_verilog $verilog] \
        "link_design arc_$cell" \
        [format "set_input_transition %.9g \[get_ports %s\]" [expr {$slew / $time}] $input] \
        [format "set_load -pin_load %.9g \[get_ports %s\]" [expr {$load / [dict get $units cap]}] $output] \
        "report_dcalc -from dut/$input -to dut/$output -digits 6" ""] \n]
    set output_text [exec sta -no_init -no_splash -exit $script 2>@1]
    if {[regexp -nocase -line {^.*(warning|error).*$} $output_text line]} {
        error "OpenSTA on $lib: $line"
    }
    set found [dict create output $output_text]
    set edge ""
    foreach line [split $output_text \n] {
        if {[regexp "^$input (\[\\^v\]) -> $output (\[\\^v\])\$" $line -> from to]} {
            set edge [expr {$to eq "^" ? "rise" : "fall"}]
        }
        if {$edge eq ""} {
            continue
        }
        if {[regexp {^Delay = (\S+)$} $line -> value]} {
            dict set found cell_$edge [expr {$value * $time}]
        }
        if {[regexp {^Slew = (\S+)$} $line -> value]} {
            dict set found ${edge}_transition [expr {$value * $time}]
        }
    }
    return $found
}

# A second ngspice run of one arc in a deck of its own. The input is a
# straight full-swing ramp up and then down, whose time between the
# library's slew thresholds, derated as the library states, is the
# slew. The four entries are measured at the library's thresholds, and
# the output must have settled at its rail before each input edge.
# arc holds lib, cell, title, netlist, lines (supplies and the cell),
# input and output pins, which name their nodes, the swing of the input
# and vdd of the output. Returns the entries in seconds and the run time.
proc second_arc {folder corner arc slew load hold} {
    set library [header_shares [dict get $arc lib]]
    set shares [dict get $library shares]
    set derate [dict get $library derate]
    set in [dict get $arc input]
    set out [dict get $arc output]
    set swing [dict get $arc swing]
    set vdd [dict get $arc vdd]
    set sense [timing_sense [dict get $arc lib] [dict get $arc cell] $in $out]
    if {$sense ni {positive_unate negative_unate}} {
        error "[dict get $arc cell] in [dict get $arc lib] is $sense from $in to $out"
    }
    set positive [expr {$sense eq "positive_unate"}]
    foreach edge {rise fall} {
        set share [expr {[dict get $shares slew_upper_threshold_pct_$edge] - [dict get $shares slew_lower_threshold_pct_$edge]}]
        if {!($share > 0)} {
            error "the slew thresholds of $edge in [dict get $arc lib] leave no swing"
        }
        set ramp($edge) [expr {$slew * $derate / $share}]
    }
    set t0 1e-9
    set t1 [expr {$t0 + $ramp(rise) + $hold}]
    set t2 [expr {$t1 + $ramp(fall) + $hold}]
    set stop [expr {$t2 + $t0}]

    # measures at the library's thresholds
    set measures {}
    foreach edge {rise fall} other {fall rise} {
        set from [expr {$positive ? $edge : $other}]
        lappend measures [format "meas tran cell_%s trig v(%s) val=%.9g %s=1 targ v(%s) val=%.9g %s=1" $edge \
            $in [expr {[dict get $shares input_threshold_pct_$from] * $swing}] $from \
            $out [expr {[dict get $shares output_threshold_pct_$edge] * $vdd}] $edge]
        set lower [expr {[dict get $shares slew_lower_threshold_pct_$edge] * $vdd}]
        set upper [expr {[dict get $shares slew_upper_threshold_pct_$edge] * $vdd}]
        if {$edge eq "fall"} {
            lassign [list $upper $lower] lower upper
        }
        lappend measures [format "meas tran %s_transition trig v(%s) val=%.9g %s=1 targ v(%s) val=%.9g %s=1" $edge \
            $out $lower $edge $out $upper $edge]
    }
    lappend measures [format "meas tran settled_first find v(%s) at=%.9g" $out $t1]
    lappend measures [format "meas tran settled_last find v(%s) at=%.9g" $out $t2]

    usecap::deck::prepare $folder $corner
    set lines [list "* [dict get $arc title]" \
        [usecap::deck::models $corner] \
        ".include \"[dict get $arc netlist]\"" \
        ".temp [dict get $corner temperature]" \
        {*}[dict get $arc lines] \
        [format "cload %s 0 %.9g" $out $load] \
        [format "vin %s 0 pwl(0 0 %.9g 0 %.9g %s %.9g %s %.9g 0)" $in $t0 [expr {$t0 + $ramp(rise)}] $swing \
             $t1 $swing [expr {$t1 + $ramp(fall)}]] \
        ".option reltol=1e-4" \
        ".control" \
        "set num_threads=1" \
        [format "tran 1p %.9g 0 1p" $stop] \
        {*}$measures \
        "quit" ".endc" ".end"]
    set deck [file join $folder [format "second_%.0fps_%.0ffF.sp" [expr {$slew * 1e12}] [expr {$load * 1e15}]]]
    usecap::deck::write $deck [join $lines \n]\n

    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set started [clock milliseconds]
    set status [catch {exec ngspice -b [file tail $deck] 2>@1} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    cd $here
    set names [list {*}$::timing_entries settled_first settled_last]
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && $name in $names} {
            dict set values $name $value
        }
    }
    if {[dict size $values] != [llength $names]} {
        error "second run $deck printed [dict keys $values] of $names (exit $status)"
    }

    # the output at its rail ahead of each input edge
    set first [expr {$positive ? $vdd : 0.0}]
    foreach {name level} [list settled_first $first settled_last [expr {$vdd - $first}]] {
        if {abs([dict get $values $name] - $level) > 0.01 * $vdd} {
            error [format "second run %s: %s is %.4g V, not %.4g V" $deck $name [dict get $values $name] $level]
        }
    }
    set run [dict create seconds $seconds]
    foreach entry $::timing_entries {
        set value [dict get $values $entry]
        if {[string match *transition $entry]} {
            set value [expr {$value / $derate}]
        }
        dict set run $entry $value
    }
    return $run
}

# Each entry of OpenSTA against the second run within 5% or 2 ps: "ok",
# or the entry and both values. The figures go to the log.
proc against {label table run} {
    set found {}
    set figures {}
    foreach entry $::timing_entries {
        if {![dict exists $table $entry]} {
            lappend found "$entry: OpenSTA printed none"
            continue
        }
        set ours [dict get $table $entry]
        set theirs [dict get $run $entry]
        lappend figures [format "%s %.2f/%.2f" $entry [expr {$ours * 1e12}] [expr {$theirs * 1e12}]]
        if {abs($ours - $theirs) <= max(0.05 * abs($theirs), 2e-12)} {
            lappend found ok
        } else {
            lappend found [format "%s: OpenSTA %.2f ps, second run %.2f ps" $entry [expr {$ours * 1e12}] [expr {$theirs * 1e12}]]
        }
    }
    puts [format "second run: %s, ps OpenSTA/ngspice: %s, ngspice %.1f s" $label [join $figures ", "] [dict get $run seconds]]
    return $found
}
