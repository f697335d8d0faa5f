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

    # The bar of kit_check in percent: the median error against the
    # kit's tables that signoff's reference check allows a Liberty of a
    # kit that is not extracted. That check compares no table of this
    # cell (signoff/pending), so kit_check stands in for it.
    variable kit_bar 25.0

    # The axes are the shipped arc's index_1 and index_2. Each of the six
    # shipped slew intervals gains the number of evenly spaced slews
    # below. At the typical and slow corners cell_rise crosses zero and
    # bends between 0.6 ns and 2.4 ns, where halves of the shipped
    # intervals leave more than 5% or 2 ps between grid points, so those
    # two intervals are split in four.
    variable slew_splits {1 1 1 3 3 1}

    # settle time after each pad ramp, as for the driver cells
    variable hold_ramps 20
    variable doublings  6
    variable settled    0.01

    # p2c before the first edge is a logic level within this share of vdd
    variable level_share 0.1

    # At a 20 ps maximum step, as the driver cells run, p2c's slew
    # thresholds moved by up to 1.5 ps against a run at 0.5 ps and
    # reltol 1e-4. At 5 ps every figure stayed within 0.25 ps of it, so
    # the step is held at 5 ps for every slew.
    variable options    "reltol=1e-5"
    variable step_share 0
    variable step_least 5e-12
    variable step_most  5e-12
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
    if {[llength $slew_splits] != [llength $shipped] - 1} {
        error "receiver: [llength $slew_splits] slew splits for the [expr {[llength $shipped] - 1}]\
            intervals of the shipped slew index of $cell"
    }
    set slews [list [lindex $shipped 0]]
    foreach low [lrange $shipped 0 end-1] high [lrange $shipped 1 end] splits $slew_splits {
        if {!($high > $low)} {
            error "receiver: the shipped slew index of $cell does not rise ($low, $high)"
        }
        for {set part 1} {$part <= $splits} {incr part} {
            lappend slews [expr {$low + ($high - $low) * $part / ($splits + 1.0)}]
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
# Deck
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

# ------------------------------------------------------------------
# The cell at one corner
# ------------------------------------------------------------------

# Returns the tables in SI units, rows a slew, with the axes and the
# facts that the Liberty writer needs.
proc usecap::receiver::cell {corner args} {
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

    set setup [usecap::characterise::setup [namespace current] \
        tag         receiver \
        folder      receiver \
        deck        usecap::receiver::deck \
        run         receiver \
        input_node  pad \
        output_node [dict get $kit output] \
        energy      0 \
        prepare     ""]
    set sweep [usecap::characterise::sweep $setup $corner $conditions $kit $slews $loads]

    # cell_rise goes negative at slow pad slews and is kept as measured.
    # OpenSTA 3.1.0 reads such a value with no warning, report_dcalc
    # prints it, and a path's arrival time goes back by it.
    set tables [dict create]
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set table {}
        foreach points [dict get $sweep rows] {
            lappend table [lmap point $points {dict get $point $name}]
        }
        dict set tables $name $table
    }

    return [dict create \
        cell        [dict get $kit cell] \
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
        settings    [dict get $sweep settings] \
        runs        [dict get $sweep runs] \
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

# Index of value on a grid axis, to a part in a million, or -1.
proc usecap::receiver::grid_index {axis value} {
    set i 0
    foreach point $axis {
        if {abs($point - $value) <= 1e-6 * abs($value)} {
            return $i
        }
        incr i
    }
    return -1
}

# The project's delays and slews against the kit's tables of the arc,
# at every grid point of the kit's tables: the median of
# abs(project - kit) / abs(kit), the figure that signoff's reference
# check gives the driver Liberty and not this cell (signoff/pending).
# Returns a dict: median and entries, and furthest
# {table slew load kit project error} in seconds and farads. A kit
# point that is not on the project's grid, or a kit entry of 0, fails.
proc usecap::receiver::kit_median {kit project} {
    set errors {}
    set furthest {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set theirs [liberty_table $kit $name]
        set ours [liberty_table $project $name]
        foreach slew [dict get $theirs index_1] row [dict get $theirs values] {
            set i [grid_index [dict get $ours index_1] $slew]
            if {$i < 0} {
                error [format "receiver: the kit's %s slew %.4g ps is not on the grid of %s" \
                           $name [expr {$slew * 1e12}] $project]
            }
            foreach load [dict get $theirs index_2] value $row {
                set j [grid_index [dict get $ours index_2] $load]
                if {$j < 0} {
                    error [format "receiver: the kit's %s load %.4g fF is not on the grid of %s" \
                               $name [expr {$load * 1e15}] $project]
                }
                if {$value == 0} {
                    error [format "receiver: the kit's %s is 0 at %.4g ps and %.4g fF in %s, so no error is taken against it" \
                               $name [expr {$slew * 1e12}] [expr {$load * 1e15}] $kit]
                }
                set ours_value [lindex [dict get $ours values] $i $j]
                set error [expr {abs($ours_value - $value) / abs($value)}]
                lappend errors $error
                if {![llength $furthest] || $error > [lindex $furthest end]} {
                    set furthest [list $name $slew $load $value $ours_value $error]
                }
            }
        }
    }
    return [dict create median [usecap::findings::median $errors] entries [llength $errors] furthest $furthest]
}

# kit_median of a project Liberty against the kit's pad Liberty, which
# fails when the median is above kit_bar.
proc usecap::receiver::kit_check {kit project} {
    variable kit_bar
    set result [kit_median $kit $project]
    set percent [expr {100.0 * [dict get $result median]}]
    if {$percent > $kit_bar} {
        error [format "receiver: the median error of %s against the kit's tables of %s is %.3f%%, above %g%%" \
                   $project $kit $percent $kit_bar]
    }
    return $result
}

# ------------------------------------------------------------------
# Probe between grid points
# ------------------------------------------------------------------

# The points at each share of every interval of an axis.
proc usecap::receiver::between {axis shares} {
    set points {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        foreach share $shares {
            lappend points [expr {$low + ($high - $low) * $share}]
        }
    }
    return $points
}

# The four tables of a receiver Liberty on their one pair of axes.
proc usecap::receiver::library_tables {path} {
    set axes {}
    set tables [dict create]
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set table [liberty_table $path $name]
        set these [list [dict get $table index_1] [dict get $table index_2]]
        if {$axes eq ""} {
            set axes $these
        } elseif {$these ne $axes} {
            error "receiver: $name of $path has other axes than cell_rise"
        }
        dict set tables $name [dict get $table values]
    }
    lassign $axes slews loads
    if {[llength $slews] < 2 || [llength $loads] < 2} {
        error "receiver: an axis of $path has no interval"
    }
    return [dict create slews $slews loads $loads tables $tables]
}

# A written receiver Liberty between its grid points: the cell run
# again at each share of every interval of both axes, against the
# bilinear interpolation of each table. Returns rows {table slew load
# interpolated simulated ratio}, worst first, ratio being the miss over
# 5% or 2 ps, whichever is larger.
proc usecap::receiver::probe {corner library {shares {0.25 0.5 0.75}}} {
    set grid [library_tables $library]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set probe_slews [between $slews $shares]
    set probe_loads [between $loads $shares]
    set simulated [cell $corner -slews $probe_slews -loads $probe_loads]
    set rows {}
    dict for {name table} [dict get $simulated tables] {
        foreach slew $probe_slews row $table {
            foreach load $probe_loads value $row {
                set guess [interpolate $slews $loads [dict get $grid tables $name] $slew $load]
                set ratio [expr {abs($guess - $value) / max(0.05 * abs($value), 2e-12)}]
                lappend rows [list $name $slew $load $guess $value $ratio]
            }
        }
    }
    return [lsort -real -decreasing -index 5 $rows]
}

# The row of the greatest ratio of each table, in table order.
proc usecap::receiver::probe_worst {rows} {
    set worst [dict create]
    foreach row $rows {
        set name [lindex $row 0]
        if {![dict exists $worst $name] || [lindex $row 5] > [lindex [dict get $worst $name] 5]} {
            dict set worst $name $row
        }
    }
    if {![dict size $worst]} {
        error "receiver: the probe has no rows"
    }
    return [lmap name {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $worst $name]} continue
        dict get $worst $name
    }]
}

# The slew intervals of a table where it changes sign along the slew
# axis: rows {load low high}, a row a load and interval.
proc usecap::receiver::sign_changes {slews loads rows} {
    set found {}
    for {set j 0} {$j < [llength $loads]} {incr j} {
        for {set i 0} {$i < [llength $slews] - 1} {incr i} {
            set before [lindex $rows $i $j]
            set after [lindex $rows $i+1 $j]
            if {($before > 0) != ($after > 0)} {
                lappend found [list [lindex $loads $j] [lindex $slews $i] [lindex $slews $i+1]]
            }
        }
    }
    return $found
}

# The probe row of cell_rise of the greatest ratio whose slew lies
# inside one of the sign_changes intervals.
proc usecap::receiver::worst_at_sign_change {rows changes} {
    set worst {}
    foreach row $rows {
        lassign $row table slew
        if {$table ne "cell_rise"} continue
        foreach change $changes {
            lassign $change load low high
            if {$slew > $low && $slew < $high && (![llength $worst] || [lindex $row 5] > [lindex $worst 5])} {
                set worst $row
            }
        }
    }
    if {![llength $worst]} {
        error "receiver: no cell_rise row of the probe lies where cell_rise changes sign"
    }
    return $worst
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
