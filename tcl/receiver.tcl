# ------------------------------------------------------------------
# receiver.tcl    sg13g2_IOPadIn pad to p2c arc into Liberty
# ------------------------------------------------------------------

namespace eval usecap::receiver {
    variable cell    sg13g2_IOPadIn
    variable input   pad
    variable output  p2c
    variable corners {typ_1p2V_3p3V_25C typ_1p5V_3p3V_25C
        slow_1p08V_3p0V_125C slow_1p35V_3p0V_125C fast_1p32V_3p6V_m40C fast_1p65V_3p6V_m40C}

    # the pad netlist that signoff/usecap.toml gives signoff for the cell
    variable signoff_netlist sg13g2_io_tt0.spi

    # rails of each pin, power then ground
    variable domains {pad {iovdd iovss} p2c {vdd vss}}

    # The axes are the shipped arc's index_1 and index_2, with each slew
    # interval split in two. On the shipped slews alone the midpoint
    # probe (probe below) missed cell_rise by 1.81 times 5% or 2 ps at
    # 0.9 ns and 72 fF at typ 1.5 V, where the delay bends through zero.
    # Split, the worst is 0.70 times, at 0.75 ns at both typical corners.
    variable slew_splits 1

    # settle time after each pad ramp, as for the driver cells
    variable hold_ramps 20
    variable doublings  6
    variable settled    0.01

    # p2c before the first edge is a logic level within this share of vdd
    variable level_share 0.1

    # At a 20 ps maximum step, as the driver cells run, p2c's slew
    # thresholds moved by up to 1.5 ps against a run at 0.5 ps and
    # reltol 1e-4. At 5 ps every figure stayed within 0.25 ps of it.
    variable options "reltol=1e-5"
    variable step    5e-12
}

# ------------------------------------------------------------------
# Kit view of the cell
# ------------------------------------------------------------------

# Pins, function and sense from the pad Liberty of the corner, ports
# from the kit netlist and area from the kit LEF.
proc usecap::receiver::kit_view {corner} {
    variable cell
    variable input
    variable output
    variable domains
    set path [dict get $corner lib]
    if {![dict exists $corner library cells $cell]} {
        error "receiver: $path has no cell $cell"
    }
    set pins [dict get $corner library cells $cell pins]
    foreach {pin direction} [list $input input $output output] {
        if {![dict exists $pins $pin] || [dict get $pins $pin direction] ne $direction} {
            error "receiver: $cell in $path has no $direction pin $pin"
        }
    }
    if {![dict exists $pins $output function]} {
        error "receiver: pin $cell/$output in $path has no function"
    }
    set function [dict get $pins $output function]
    set low [usecap::characterise::truth $function $input 0]
    set high [usecap::characterise::truth $function $input 1]
    switch -- $low$high {
        01 { set sense positive_unate }
        10 { set sense negative_unate }
        default {
            error "receiver: $cell/$output has the function '$function', which does not follow $input"
        }
    }

    set netlist [dict get $corner files io_netlist]
    set ports [string tolower [usecap::deck::subckt_ports $netlist $cell]]
    set expected [list $input $output {*}[dict get $domains $input] {*}[dict get $domains $output]]
    if {[lsort $ports] ne [lsort $expected]} {
        error "receiver: $cell in $netlist has ports {$ports}, not {$expected}"
    }

    set rails [dict create]
    foreach rail [concat {*}[dict values $domains]] {
        if {![dict exists $corner rails $rail]} {
            error "receiver: $path has no voltage_map for $rail"
        }
        dict set rails $rail [dict get $corner rails $rail]
    }

    set lef [file join [dict get $corner files root] libs.ref sg13g2_io lef sg13g2_io.lef]
    return [dict create \
        cell     $cell \
        input    $input \
        output   $output \
        ports    $ports \
        function $function \
        sense    $sense \
        rails    $rails \
        area     [usecap::characterise::area $lef $cell]]
}

# Slews and loads in seconds and farads, from the index of the shipped
# cell_rise of the arc.
proc usecap::receiver::axes {corner} {
    variable cell
    variable input
    variable output
    variable slew_splits
    set header [dict get $corner library header]
    set table ""
    foreach timing [dict get $corner library cells $cell pins $output timing] {
        if {[dict get $timing related_pin] eq $input && [dict exists $timing tables cell_rise]} {
            set table [dict get $timing tables cell_rise]
        }
    }
    if {$table eq "" || [dict get $table variable_1] ne "input_net_transition"
        || [dict get $table variable_2] ne "total_output_net_capacitance"} {
        error "receiver: [dict get $corner lib] has no cell_rise of $cell from $input to $output\
            indexed by input_net_transition and total_output_net_capacitance"
    }
    set shipped [lmap value [dict get $table index_1] {expr {$value * [dict get $header time_scale]}}]
    set slews [list [lindex $shipped 0]]
    foreach low [lrange $shipped 0 end-1] high [lrange $shipped 1 end] {
        if {!($high > $low)} {
            error "receiver: the shipped slew index of $cell does not rise ($low, $high)"
        }
        for {set part 1} {$part <= $slew_splits} {incr part} {
            lappend slews [expr {$low + ($high - $low) * $part / ($slew_splits + 1.0)}]
        }
        lappend slews $high
    }
    set loads [lmap value [dict get $table index_2] {expr {$value * [dict get $header cap_scale]}}]
    return [list $slews $loads]
}

# Rails, temperature, thresholds and slew derating of the pad header.
proc usecap::receiver::conditions {corner} {
    variable domains
    variable input
    variable output
    set header [dict get $corner library header]
    if {[llength [dict get $header driver_waveforms]]} {
        error "receiver: [dict get $corner lib] states a normalized_driver_waveform,\
            and only a straight ramp is written here"
    }
    set shares [dict create]
    dict for {name value} [dict get $header thresholds] {
        dict set shares $name [expr {$value / 100.0}]
    }
    set swing [dict get $corner rails [lindex [dict get $domains $input] 0]]
    set vdd [dict get $corner rails [lindex [dict get $domains $output] 0]]
    foreach {name volts} [list input $swing output $vdd] {
        if {!($volts > 0)} {
            error "receiver: [dict get $corner lib] gives the $name rail $volts V"
        }
    }
    return [dict create \
        header      $header \
        swing       $swing \
        vdd         $vdd \
        temperature [dict get $header operating_conditions temperature] \
        shares      $shares \
        derate      [dict get $header slew_derate_from_library]]
}

# ------------------------------------------------------------------
# Decks and measures
# ------------------------------------------------------------------

proc usecap::receiver::deck {folder corner conditions kit slew loads windows} {
    set cell [dict get $kit cell]
    set lines {}
    set k 0
    foreach load $loads {
        set nodes {}
        foreach port [dict get $kit ports] {
            lappend nodes [expr {$port eq [dict get $kit input] ? "pad" : "$port$k"}]
        }
        dict for {rail volts} [dict get $kit rails] {
            lappend lines [format "v%-8s %-8s 0 %s" $rail$k $rail$k $volts]
        }
        lappend lines "xrx$k [join $nodes { }] $cell"
        lappend lines [format "cload%-4d %s%d 0 %.9g" $k [dict get $kit output] $k $load]
        incr k
    }
    set label [format "%s %s slew %.4g ps hold %.4g ps" $cell [dict get $corner name] \
                   [expr {$slew * 1e12}] [expr {[dict get $windows hold] * 1e12}]]
    set map [list \
        @LABEL@      $label \
        @MODELS@     [usecap::deck::models $corner] \
        @IO_NETLIST@ "\"[dict get $corner files io_netlist]\"" \
        @TEMP@       [dict get $conditions temperature] \
        @IOVDD@      [dict get $conditions swing] \
        @INSTANCES@  [join $lines \n]]
    foreach key {t0 t0_end t1 t1_end} {
        lappend map @[string toupper $key]@ [format %.9g [dict get $windows $key]]
    }
    set name [format "receiver_%.0ffs_%.0ffs.sp" [expr {$slew * 1e15}] [expr {[dict get $windows hold] * 1e15}]]
    set path [file join $folder $name]
    usecap::deck::write $path [usecap::deck::fill receiver.sp $map]
    return $path
}

# Called inside a transient: p2c's level before the first edge, the
# settle levels and both edges of every load. Returns {settled 0|1
# late {...} points {...}}.
proc usecap::receiver::figures {conditions kit windows loads sessionVar} {
    upvar 1 $sessionVar session
    variable settled
    variable level_share
    set vdd [dict get $conditions vdd]
    set output [dict get $kit output]
    set sense [dict get $kit sense]

    # the level before the first edge follows the function
    set low [usecap::characterise::truth [dict get $kit function] [dict get $kit input] 0]
    set at [format %.12g [expr {[dict get $windows t0] * (1 - 1e-6)}]]
    for {set k 0} {$k < [llength $loads]} {incr k} {
        set value [usecap::ngspice::meas session b$k "find v($output$k) at=$at"]
        if {abs($value - $low * $vdd) > $level_share * $vdd} {
            error [format "receiver: %s holds %s at %.4g V with %s low, against its function %s" \
                       [dict get $kit cell] $output $value [dict get $kit input] [dict get $kit function]]
        }
    }

    set late {}
    set ends [list first [expr {[dict get $windows t1] * (1 - 1e-6)}] \
                  second [expr {[dict get $windows stop] * (1 - 1e-6)}]]
    for {set k 0} {$k < [llength $loads]} {incr k} {
        foreach {name at} $ends input_edge {rise fall} {
            set level [expr {[usecap::characterise::output_edge $sense $input_edge] eq "rise" ? $vdd : 0.0}]
            set value [usecap::ngspice::meas session l$k$name [format "find v(%s%d) at=%.12g" $output $k $at]]
            if {abs($value - $level) > $settled * $vdd} {
                lappend late [list $k $name $value]
            }
        }
    }
    if {[llength $late]} {
        return [dict create settled 0 late $late]
    }

    set points {}
    for {set k 0} {$k < [llength $loads]} {incr k} {
        if {[catch {edges session $conditions $kit $windows $k} point]} {
            error [format "load %.4g fF: %s" [expr {[lindex $loads $k] * 1e15}] $point]
        }
        lappend points $point
    }
    return [dict create settled 1 points $points]
}

# Delay and transition of load k at both edges. The input threshold is
# a share of the pad's swing, the output thresholds shares of vdd. Each
# search starts at its own edge, so a p2c crossing ahead of the pad's
# threshold gives a negative delay.
proc usecap::receiver::edges {sessionVar conditions kit windows k} {
    upvar 1 $sessionVar session
    set vdd [dict get $conditions vdd]
    set swing [dict get $conditions swing]
    set shares [dict get $conditions shares]
    set node "[dict get $kit output]$k"
    set point [dict create]
    foreach input_edge {rise fall} from {t0 t1} {
        set edge [usecap::characterise::output_edge [dict get $kit sense] $input_edge]
        set start [format %.12g [dict get $windows $from]]
        set vin [format %.9g [expr {[dict get $shares input_threshold_pct_$input_edge] * $swing}]]
        set vout [format %.9g [expr {[dict get $shares output_threshold_pct_$edge] * $vdd}]]
        set lower [format %.9g [expr {[dict get $shares slew_lower_threshold_pct_$edge] * $vdd}]]
        set upper [format %.9g [expr {[dict get $shares slew_upper_threshold_pct_$edge] * $vdd}]]

        set delay [usecap::ngspice::meas session d$k$edge \
                       "trig v(pad) val=$vin td=$start $input_edge=1 targ v($node) val=$vout td=$start $edge=1"]
        if {$edge eq "rise"} {
            set span [usecap::ngspice::meas session s$k$edge \
                          "trig v($node) val=$lower td=$start rise=1 targ v($node) val=$upper td=$start rise=1"]
        } else {
            set span [usecap::ngspice::meas session s$k$edge \
                          "trig v($node) val=$upper td=$start fall=1 targ v($node) val=$lower td=$start fall=1"]
        }
        if {!($span > 0)} {
            error "receiver: p2c's $edge crosses its slew thresholds in the wrong order"
        }
        dict set point cell_$edge $delay
        dict set point ${edge}_transition [expr {$span / [dict get $conditions derate]}]
    }
    return $point
}

# One slew over every load, its window doubled until every p2c has
# settled. Returns {points P hold H settings S}.
proc usecap::receiver::slew_run {sessionVar corner conditions kit folder slew loads hold} {
    upvar 1 $sessionVar session
    variable doublings
    variable options
    set cell [dict get $kit cell]
    set arc "[dict get $kit input] to [dict get $kit output]"
    for {set turn 0} {$turn <= $doublings} {incr turn} {
        set windows [usecap::characterise::windows $conditions $slew $hold]
        set deck [deck $folder $corner $conditions $kit $slew $loads $windows]
        set name [format "receiver:%.0f:%d" [expr {$slew * 1e15}] $turn]
        set step $usecap::receiver::step
        set base [dict create step $step tstep $step stop [dict get $windows stop] options $options]
        set measure [list usecap::receiver::figures $conditions $kit $windows $loads]
        if {[catch {
            usecap::ngspice::load session $name $deck
            usecap::ngspice::select session $name
            usecap::ngspice::run session $base $measure
        } outcome]} {
            error [format "receiver: %s, arc %s at %s, slew %.4g ps, loads %.4g fF to %.4g fF: %s" \
                       $cell $arc [dict get $corner name] [expr {$slew * 1e12}] \
                       [expr {[lindex $loads 0] * 1e15}] [expr {[lindex $loads end] * 1e15}] $outcome]
        }
        set values [dict get $outcome values]
        if {[dict get $values settled]} {
            return [dict create points [dict get $values points] hold $hold \
                        settings [dict get $outcome settings]]
        }
        set hold [expr {2 * $hold}]
    }
    lassign [lindex [dict get $values late] 0] k which value
    error [format "receiver: %s, arc %s at %s, slew %.4g ps, load %.4g fF has not settled by the end of the %s window, %.4g ps after the ramp (%.4g V)" \
               $cell $arc [dict get $corner name] [expr {$slew * 1e12}] [expr {[lindex $loads $k] * 1e15}] \
               $which [expr {[dict get $windows hold] * 1e12}] $value]
}

# ------------------------------------------------------------------
# The cell at one corner
# ------------------------------------------------------------------

# Returns the tables in SI units, rows a slew, with the axes and the
# facts that the Liberty writer needs.
proc usecap::receiver::cell {corner args} {
    variable hold_ramps
    variable domains
    set options [dict merge {-slews "" -loads ""} $args]
    set started [clock milliseconds]
    set conditions [conditions $corner]
    set kit [kit_view $corner]
    lassign [axes $corner] slews loads
    if {[dict get $options -slews] ne ""} {
        set slews [dict get $options -slews]
    }
    if {[dict get $options -loads] ne ""} {
        set loads [dict get $options -loads]
    }
    set cell [dict get $kit cell]

    set folder [file join [usecap::run_folder $corner receiver] $cell]
    usecap::deck::prepare $folder $corner
    set session [usecap::ngspice::start $folder \
                     [dict create kit [dict get $corner kit] cell $cell corner [dict get $corner name]]]
    dict set session runs 0
    set status [catch {
        set settings {}
        set first [lindex $slews 0]
        set hold [expr {$hold_ramps * max([usecap::characterise::ramp $conditions $first rise],
                                          [usecap::characterise::ramp $conditions $first fall])}]
        foreach slew $slews {
            set context [dict get $session context]
            dict set context pin [format "slew %.4g ps" [expr {$slew * 1e12}]]
            dict set session context $context
            set run [slew_run session $corner $conditions $kit $folder $slew $loads $hold]
            set hold [dict get $run hold]
            lappend settings [dict get $run settings]
            set rows($slew) [dict get $run points]
        }
    } message options_error]
    set runs [dict get $session runs]
    usecap::ngspice::stop session
    if {$status} {
        return -options $options_error "$message (cell $cell, corner [dict get $corner name])"
    }

    # cell_rise goes negative at slow pad slews and is kept as measured.
    # OpenSTA 3.1.0 reads such a value with no warning, report_dcalc
    # prints it, and a path's arrival time goes back by it.
    set tables [dict create]
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set table {}
        foreach slew $slews {
            set row {}
            foreach point $rows($slew) {
                lappend row [dict get $point $name]
            }
            lappend table $row
        }
        dict set tables $name $table
    }

    return [dict create \
        cell        $cell \
        corner      [dict get $corner name] \
        input       [dict get $kit input] \
        output      [dict get $kit output] \
        ports       [dict get $kit ports] \
        domains     $domains \
        function    [expr {[dict get $kit sense] eq "positive_unate" ? [dict get $kit input] : "![dict get $kit input]"}] \
        sense       [dict get $kit sense] \
        area        [dict get $kit area] \
        vdd         [dict get $conditions vdd] \
        iovdd       [dict get $conditions swing] \
        temperature [dict get $conditions temperature] \
        slews       $slews \
        loads       $loads \
        tables      $tables \
        settings    $settings \
        runs        $runs \
        seconds     [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

# Index of the interval of axis that holds value, its end included.
proc usecap::receiver::interval {axis value} {
    set last [expr {[llength $axis] - 1}]
    if {$last < 1} {
        error "receiver: an axis of [llength $axis] points has no interval"
    }
    set scale [expr {max(abs([lindex $axis 0]), abs([lindex $axis end]))}]
    if {$value < [lindex $axis 0] - 1e-9 * $scale || $value > [lindex $axis end] + 1e-9 * $scale} {
        error [format "receiver: %.6g lies outside the axis %.6g to %.6g" $value [lindex $axis 0] [lindex $axis end]]
    }
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$value < [lindex $axis $i+1]} break
    }
    return $i
}

# Bilinear interpolation of a table, rows by index_1, as OpenSTA reads
# it between grid points.
proc usecap::receiver::interpolate {index_1 index_2 rows x y} {
    set i [interval $index_1 $x]
    set j [interval $index_2 $y]
    set x0 [lindex $index_1 $i]
    set x1 [lindex $index_1 $i+1]
    set y0 [lindex $index_2 $j]
    set y1 [lindex $index_2 $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set a [lindex $rows $i $j]
    set b [lindex $rows $i $j+1]
    set c [lindex $rows $i+1 $j]
    set d [lindex $rows $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

# Table of an arc in a Liberty file, in seconds and farads.
proc usecap::receiver::liberty_table {path name} {
    variable cell
    variable input
    variable output
    set library [usecap::liberty::read $path -cells [list $cell]]
    set header [dict get $library header]
    foreach timing [dict get [usecap::liberty::pin $library $cell $output] timing] {
        if {[dict get $timing related_pin] eq $input && [dict exists $timing tables $name]} {
            set table [dict get $timing tables $name]
            if {[dict get $table variable_1] ne "input_net_transition"
                || [dict get $table variable_2] ne "total_output_net_capacitance"} {
                error "receiver: $name of $cell in $path is indexed by\
                    [dict get $table variable_1] and [dict get $table variable_2]"
            }
            set time [dict get $header time_scale]
            set cap [dict get $header cap_scale]
            return [dict create \
                index_1 [lmap value [dict get $table index_1] {expr {$value * $time}}] \
                index_2 [lmap value [dict get $table index_2] {expr {$value * $cap}}] \
                values  [lmap row [dict get $table values] {lmap value $row {expr {$value * $time}}}]]
        }
    }
    error "receiver: $path has no $name from $input to $output of $cell"
}

# The shipped table's error against the project's, at every grid point
# of the project's table: rows {edge slew load shipped project error}
# in seconds and farads, error being (shipped - project) / project as
# in the audit. A shipped value off its own grid is interpolated.
proc usecap::receiver::shipped_error {shipped project {kind delay}} {
    switch -- $kind {
        delay      { set names {rise cell_rise fall cell_fall} }
        transition { set names {rise rise_transition fall fall_transition} }
        default    { error "receiver: kind $kind is neither delay nor transition" }
    }
    set rows {}
    foreach {edge name} $names {
        set theirs [liberty_table $shipped $name]
        set ours [liberty_table $project $name]
        foreach slew [dict get $ours index_1] row [dict get $ours values] {
            foreach load [dict get $ours index_2] value $row {
                set kit [interpolate [dict get $theirs index_1] [dict get $theirs index_2] \
                             [dict get $theirs values] $slew $load]
                lappend rows [list $edge $slew $load $kit $value [expr {($kit - $value) / abs($value)}]]
            }
        }
    }
    return $rows
}

# Midpoint probe of a grid: every interval's centre of both axes run
# again, against the mean of the four grid entries around it. Returns
# rows {table slew load interpolated simulated ratio}, ratio being the
# miss over 5% or 2 ps, whichever is larger.
proc usecap::receiver::probe {corner grid} {
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set middle_slews [lmap low [lrange $slews 0 end-1] high [lrange $slews 1 end] {expr {($low + $high) / 2.0}}]
    set middle_loads [lmap low [lrange $loads 0 end-1] high [lrange $loads 1 end] {expr {($low + $high) / 2.0}}]
    set middle [cell $corner -slews $middle_slews -loads $middle_loads]
    set rows {}
    dict for {name table} [dict get $middle tables] {
        foreach slew $middle_slews row $table {
            foreach load $middle_loads value $row {
                set guess [interpolate $slews $loads [dict get $grid tables $name] $slew $load]
                set ratio [expr {abs($guess - $value) / max(0.05 * abs($value), 2e-12)}]
                lappend rows [list $name $slew $load $guess $value $ratio]
            }
        }
    }
    return [lsort -real -decreasing -index 5 $rows]
}

# ------------------------------------------------------------------
# usecap::receiver
# ------------------------------------------------------------------

usecap::define_command usecap::receiver {[-corners corners] [-output folder] [-jobs count] [-saved]}

# Characterises the receiver arc at each corner, one worker a corner,
# and writes one Liberty a corner beside the driver Liberty. -saved
# writes the files again from the kept results, without ngspice.
# Returns the paths written.
proc usecap::receiver {args} {
    set options [parse_options usecap::receiver [list \
        -corners $usecap::receiver::corners \
        -output  [file join [pwd] build liberty] \
        -jobs    [usecap::jobs::cores] \
        -saved   flag] $args]
    set output [file normalize [dict get $options -output]]
    set saved [dict get $options -saved]
    set cell $usecap::receiver::cell
    set started [clock milliseconds]

    set tasks {}
    foreach name [dict get $options -corners] {
        set corner [corner_of -corner $name]
        set corner_of($name) $corner
        if {$saved} {
            lappend tasks [list usecap::deck::read_text [saved_path $output $name $cell]]
        } else {
            lappend tasks [list usecap::receiver::cell $corner]
        }
    }
    set errors {}
    foreach outcome [usecap::jobs::run $tasks [dict get $options -jobs]] name [dict get $options -corners] {
        lassign $outcome status value
        if {$status ne "ok"} {
            lappend errors $value
            continue
        }
        set results($name) $value
        if {!$saved} {
            file mkdir [file dirname [saved_path $output $name $cell]]
            usecap::deck::write [saved_path $output $name $cell] $value
        }
        progress [format "%s %s, %d slews by %d loads, %d ngspice runs, %.1f s" $name $cell \
                      [llength [dict get $value slews]] [llength [dict get $value loads]] \
                      [dict get $value runs] [dict get $value seconds]]
    }
    if {[llength $errors]} {
        error "usecap::receiver: [llength $errors] of [llength $tasks] corners failed, so no Liberty is written:\n[join $errors \n]"
    }

    file mkdir $output
    set written {}
    foreach name [dict get $options -corners] {
        set corner $corner_of($name)
        set text [usecap::libwrite::receiver_library [dict get $corner library header] \
                      [dict get $corner liberty] $results($name)]
        set path [file join $output [usecap::libwrite::io_library_name [dict get $corner liberty]].lib]
        usecap::deck::write $path $text
        progress "wrote $path"
        lappend written $path
    }
    # signoff simulates the cell on this copy of the kit's netlist
    set netlist [usecap::deck::tt0_netlist $corner [file join $output $usecap::receiver::signoff_netlist]]
    progress "wrote $netlist"
    progress [format "%s at %d corners characterised in %.1f s with %d workers" $cell \
                  [llength [dict get $options -corners]] \
                  [expr {([clock milliseconds] - $started) / 1000.0}] [dict get $options -jobs]]
    return $written
}

# The project's receiver Liberty of a corner: the committed sample, which
# signoff's rebuilt check holds equal to the file that CI writes.
proc usecap::receiver::library_path {corner {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $usecap::root liberty generated]
    }
    set path [file join $folder [usecap::libwrite::io_library_name [dict get $corner liberty]].lib]
    if {![file readable $path]} {
        error "the project receiver Liberty $path is missing, so run usecap::receiver"
    }
    return $path
}
