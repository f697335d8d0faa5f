# ------------------------------------------------------------------
# dcalc.tcl    Delay shift of a reference driver into a pad pin
# ------------------------------------------------------------------

namespace eval usecap::dcalc {
    # reference drivers and the sense of their arc
    variable drivers {
        sg13g2_buf_2 positive_unate
        sg13g2_inv_8 negative_unate
    }

    variable corner_keys {name kit lib library stdcell_lib stdcell vdd temperature sections files}

    # decimals of report_dcalc, which prints in the driver Liberty's units
    variable digits 8

    # ngspice: lead-in and hold after each edge in ramps, and the share
    # of vdd the output may miss its rail by. The maximum step and
    # reltol are shift_step and reltol of the written-deck settings
    # (playback.tcl), and autostop ends a run at the last crossing.
    variable lead    2
    variable hold    10
    variable settled 0.01

    variable number_re {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    variable reference_cache
    variable sessions

    # free and opened slots of the shift workers, by corner
    variable free
    variable slots
}

# ------------------------------------------------------------------
# Corner, driver and pad pin
# ------------------------------------------------------------------

proc usecap::dcalc::require {corner} {
    variable corner_keys
    if {[catch {dict size $corner}]} {
        error "dcalc: the corner is not a dict"
    }
    foreach key $corner_keys {
        if {![dict exists $corner $key]} {
            error "dcalc: the corner has no key $key (needed: [join $corner_keys {, }])"
        }
    }
}

# Pins, arc sense and the middle slew of the delay table (index_1), in
# the stdcell Liberty's units and in seconds.
proc usecap::dcalc::reference {corner name} {
    return [reference_of [dict get $corner stdcell_lib] $name]
}

# The same from any Liberty that holds the driver, such as the
# project's driver Liberty.
proc usecap::dcalc::reference_of {path name} {
    variable drivers
    variable reference_cache
    if {![dict exists $drivers $name]} {
        error "dcalc: unknown driver $name (known: [join [dict keys $drivers] {, }])"
    }
    if {[info exists reference_cache($path,$name)]} {
        return $reference_cache($path,$name)
    }

    set library [usecap::liberty::read $path -cells [list $name]]
    set inputs {}
    set outputs {}
    dict for {pin data} [dict get $library cells $name pins] {
        switch -- [dict get $data direction] {
            input  { lappend inputs $pin }
            output { lappend outputs $pin }
        }
    }
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "dcalc: $name in $path has inputs {$inputs} and outputs {$outputs}, not one of each"
    }
    set input [lindex $inputs 0]
    set output [lindex $outputs 0]

    set tables ""
    foreach timing [dict get $library cells $name pins $output timing] {
        if {[dict get $timing related_pin] eq $input
            && [dict get $timing timing_type] in {combinational ""}
            && [dict exists $timing tables cell_rise]
            && [dict exists $timing tables cell_fall]} {
            set tables [dict get $timing tables]
            break
        }
    }
    if {$tables eq ""} {
        error "dcalc: $name in $path has no combinational cell_rise and cell_fall from $input to $output"
    }
    set slews [dict get $tables cell_rise index_1]
    if {$slews ne [dict get $tables cell_fall index_1]} {
        error "dcalc: $name in $path has unequal slew axes in cell_rise and cell_fall"
    }
    set count [llength $slews]
    if {$count % 2 == 0} {
        error "dcalc: $name in $path has $count slews in its delay table, so none is the middle one"
    }
    set header [dict get $library header]
    set value [lindex $slews [expr {($count - 1) / 2}]]

    set reference_cache($path,$name) [dict create \
        name       $name \
        sense      [dict get $drivers $name] \
        input      $input \
        output     $output \
        slew_value $value \
        slew       [expr {$value * [dict get $header time_scale]}] \
        time_scale [dict get $header time_scale] \
        cap_scale  [dict get $header cap_scale]]
    return $reference_cache($path,$name)
}

proc usecap::dcalc::slew {corner driver} {
    require $corner
    return [dict get [reference $corner $driver] slew]
}

proc usecap::dcalc::pad_pin {corner cell pin} {
    set library [dict get $corner library]
    set path [dict get $corner lib]
    if {![dict exists $library cells $cell]} {
        error "dcalc: $path has no cell $cell"
    }
    if {![dict exists $library cells $cell pins $pin]} {
        error "dcalc: cell $cell in $path has no pin $pin"
    }
    set data [dict get $library cells $cell pins $pin]
    if {[dict get $data direction] ni {input inout}} {
        error "dcalc: pin $cell/$pin in $path is [dict get $data direction], not a load"
    }
    return $data
}

# Liberty's rise_ and fall_capacitance, or capacitance where a pin has
# no edge value.
proc usecap::dcalc::nominal {corner cell pin} {
    set data [pad_pin $corner $cell $pin]
    set loads [dict create]
    foreach edge {rise fall} {
        if {[dict exists $data ${edge}_capacitance]} {
            dict set loads $edge [dict get $data ${edge}_capacitance]
        } elseif {[dict exists $data capacitance]} {
            dict set loads $edge [dict get $data capacitance]
        } else {
            error "dcalc: pin $cell/$pin in [dict get $corner lib] has no $edge capacitance"
        }
    }
    return $loads
}

proc usecap::dcalc::edge_values {what values} {
    foreach edge {rise fall} {
        if {[catch {dict exists $values $edge} found] || !$found} {
            error "dcalc: $what has no $edge value ($values)"
        }
        set value [dict get $values $edge]
        if {!([string is double -strict $value] && $value > 0)} {
            error "dcalc: $what $edge value '$value' is not a positive number"
        }
    }
}

# ------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------

proc usecap::dcalc::netlist {reference cell pin} {
    set driver [dict get $reference name]
    set input [dict get $reference input]
    set output [dict get $reference output]
    return [join [list \
        "// usecapcheck: $driver into $cell/$pin, and into an output port" \
        "module usecap_dcalc (a_shipped, a_measured, y_measured);" \
        "  input  a_shipped;" \
        "  input  a_measured;" \
        "  output y_measured;" \
        "  wire   y_shipped;" \
        "" \
        "  $driver shipped (.$input\(a_shipped), .$output\(y_shipped));" \
        "  $cell pad (.$pin\(y_shipped));" \
        "  $driver measured (.$input\(a_measured), .$output\(y_measured));" \
        "endmodule" ""] \n]
}

# OpenSTA takes set_input_transition at the slew thresholds of the
# first library read, so the driver's Liberty is read ahead of the pad
# Liberty. Read the other way, 20-80% slews are scaled as 10-90% ones.
# An output pad as the driver is read from the pad Liberty alone.
# net_load: a wire load beside the pad pin on the shipped side, in farads
proc usecap::dcalc::script {corner reference verilog loads library {net_load ""}} {
    variable digits
    set scale [dict get $reference cap_scale]
    set input [dict get $reference input]
    set output [dict get $reference output]
    set lines [list \
        "# usecapcheck: [dict get $reference name] at [dict get $corner name]" \
        [list read_liberty $library]]
    if {$library ne [dict get $corner lib]} {
        lappend lines [list read_liberty [dict get $corner lib]]
    }
    lappend lines \
        [list read_verilog $verilog] \
        "link_design usecap_dcalc" \
        "" \
        "set_input_transition [dict get $reference slew_value] \[get_ports {a_shipped a_measured}\]"
    if {$net_load ne ""} {
        lappend lines [format "set_load %.10g \[get_nets y_shipped\]" [expr {$net_load / $scale}]]
    }
    foreach edge {rise fall} {
        lappend lines [format "set_load -%s -pin_load %.10g \[get_ports y_measured\]" \
                           $edge [expr {[dict get $loads $edge] / $scale}]]
    }
    lappend lines ""
    foreach side {shipped measured} {
        foreach bound {max min} {
            lappend lines "puts {@@usecap $side $bound}"
            lappend lines "report_dcalc -from $side/$input -to $side/$output -$bound -digits $digits"
        }
    }
    lappend lines "puts {@@usecap end}" ""
    return [join $lines \n]
}

proc usecap::dcalc::run_sta {script} {
    set sta [auto_execok sta]
    if {$sta eq ""} {
        error "dcalc: sta is not on PATH, so $script cannot run"
    }
    # a worker yields while sta runs
    lassign [usecap::jobs::drain [list {*}$sta -no_init -no_splash -exit $script 2>@1]] output status message
    if {$status} {
        set tail [join [lrange [split [string trim "$output\n$message"] \n] end-3 end] " | "]
        error "dcalc: OpenSTA failed on $script: $tail"
    }
    return [string trimright $output \n]
}

# ------------------------------------------------------------------
# report_dcalc parser
# ------------------------------------------------------------------

# Splits a child sta's output at its @@usecap markers into numbered
# lines by report name. Any text outside a report, such as a link
# warning, fails, and each error starts with the caller's word.
proc usecap::dcalc::split_output {text source word} {
    set sections [dict create]
    set name ""
    set lines {}
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^@@usecap (.+)$} $line -> marker]} {
            if {$ended} {
                error "$word: $source line $number follows the end marker: '$line'"
            }
            if {$name ne ""} {
                dict set sections $name $lines
            }
            set name ""
            set lines {}
            if {$marker eq "end"} {
                set ended 1
            } elseif {[dict exists $sections $marker]} {
                error "$word: $source line $number repeats the report $marker"
            } else {
                set name $marker
            }
            continue
        }
        if {$name ne ""} {
            lappend lines [list $number $line]
        } elseif {[string trim $line] ne ""} {
            error "$word: $source line $number lies outside a report: '$line'"
        }
    }
    if {!$ended} {
        error "$word: $source ends before its end marker"
    }
    return $sections
}

proc usecap::dcalc::parse_output {text source} {
    set sections [dict create]
    dict for {name lines} [split_output $text $source dcalc] {
        dict set sections $name [parse_report $lines $source]
    }
    return $sections
}

# Every line of report_dcalc must match one of the forms below, and
# every arc must close with its row of dots.
proc usecap::dcalc::parse_report {lines source} {
    variable number_re
    set n $number_re
    set arcs {}
    set head {}
    set arc {}
    set block {}
    foreach entry $lines {
        lassign $entry number line
        set text [string trimright $line]
        if {$text eq ""} continue

        # arc heading
        if {[regexp {^(Library|Cell|Arc sense|Arc type): (\S+)$} $text -> key value]} {
            if {$arc ne ""} {
                error "dcalc: $source line $number falls inside an arc: '$text'"
            }
            dict set head [dict get {Library library Cell cell {Arc sense} sense {Arc type} type} $key] $value
            continue
        }
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $text -> from from_edge to to_edge]} {
            if {$arc ne ""} {
                error "dcalc: $source line $number starts an arc before the last one ended: '$text'"
            }
            set edges {^ rise v fall}
            set arc [dict merge $head [dict create line $number from $from to $to \
                         from_edge [dict get $edges $from_edge] to_edge [dict get $edges $to_edge]]]
            set block {}
            continue
        }
        if {$arc eq ""} {
            error "dcalc: $source line $number comes before any arc: '$text'"
        }

        # reduced load of dmp_ceff, in the driver Liberty's units
        if {[regexp "^Pi model C2=($n) Rpi=($n) C1=($n), Ceff=($n)\$" $text -> c2 rpi c1 ceff]} {
            dict set arc pi [dict create c2 $c2 rpi $rpi c1 $c1 ceff $ceff]
            continue
        }

        # table lookups
        if {[regexp "^-+ (\\w+) = ($n)\$" $text -> variable value]
            || [regexp "^\\|\\s+(\\w+) = ($n)\$" $text -> variable value]} {
            dict set block $variable $value
            continue
        }
        if {[regexp "^P = $n V = $n T = $n\$" $text]
            || [regexp "^\\|(?:\\s+$n)+\$" $text]
            || [regexp {^v\s+-+$} $text]
            || [regexp "^$n \\|(?:\\s+$n)+\$" $text]
            || [regexp "^(?:Table value|PVT scale factor|Driver waveform slew) = $n\$" $text]} {
            continue
        }

        # results
        if {[regexp "^(Delay|Slew) = ($n)\$" $text -> kind value]} {
            set key [string tolower $kind]
            if {[dict exists $arc $key]} {
                error "dcalc: $source line $number gives a second $kind for one arc"
            }
            dict set arc $key $value
            dict set arc ${key}_lookup $block
            set block {}
            continue
        }
        if {[regexp {^\.+$} $text]} {
            lappend arcs [finish_arc $arc $source]
            set arc {}
            continue
        }
        error "dcalc: $source line $number is not understood: '$text'"
    }
    if {$arc ne ""} {
        error "dcalc: $source ends inside the arc of line [dict get $arc line]"
    }
    if {![llength $arcs]} {
        error "dcalc: $source holds no arc"
    }
    return $arcs
}

proc usecap::dcalc::finish_arc {arc source} {
    set where "$source arc of line [dict get $arc line]"
    foreach key {cell sense delay} {
        if {![dict exists $arc $key]} {
            error "dcalc: $where has no [dict get {cell Cell sense {Arc sense} delay Delay} $key] line"
        }
    }
    set lookup [dict get $arc delay_lookup]
    foreach variable {input_net_transition total_output_net_capacitance} {
        if {![dict exists $lookup $variable]} {
            error "dcalc: $where has no $variable in its delay lookup"
        }
    }
    return [dict create \
        cell       [dict get $arc cell] \
        sense      [dict get $arc sense] \
        from       [dict get $arc from] \
        from_edge  [dict get $arc from_edge] \
        to         [dict get $arc to] \
        to_edge    [dict get $arc to_edge] \
        delay      [dict get $arc delay] \
        transition [dict get $lookup input_net_transition] \
        load       [dict get $lookup total_output_net_capacitance] \
        slew       [expr {[dict exists $arc slew] ? [dict get $arc slew] : ""}] \
        pi         [expr {[dict exists $arc pi] ? [dict get $arc pi] : ""}]]
}

# The arc of one report that ends in the given output edge, checked
# against the driver, its slew and, where given, its load.
proc usecap::dcalc::arc_of {arcs reference edge what {load ""}} {
    variable digits
    set found {}
    foreach arc $arcs {
        if {[dict get $arc to_edge] eq $edge} {
            lappend found $arc
        }
    }
    if {[llength $found] != 1} {
        error "dcalc: report $what has [llength $found] arcs into a $edge edge, not 1"
    }
    set arc [lindex $found 0]
    set last [expr {pow(10, -$digits)}]
    foreach {key expected} [list cell [dict get $reference name] sense [dict get $reference sense] \
                                from [dict get $reference input] to [dict get $reference output]] {
        if {[dict get $arc $key] ne $expected} {
            error "dcalc: report $what gives $key [dict get $arc $key], not $expected"
        }
    }
    if {abs([dict get $arc transition] - [dict get $reference slew_value]) > $last} {
        error "dcalc: report $what gives an input slew of [dict get $arc transition],\
            not [dict get $reference slew_value]"
    }
    # OpenSTA holds a load in single precision, which a pad's picofarads
    # show at the eighth decimal
    if {$load ne "" && abs([dict get $arc load] - $load) > $last + abs($load) * 2.0**-23} {
        error "dcalc: report $what gives a load of [dict get $arc load], not $load"
    }
    return $arc
}

# ------------------------------------------------------------------
# Shift as timed
# ------------------------------------------------------------------

# loads: measured edge values {rise F fall F}
# library: the driver's Liberty, by default the kit's stdcell Liberty
# folder: where the script is written, by default the corner's dcalc
# folder; a shift worker writes in its own
proc usecap::dcalc::timed {corner driver cell pin loads {library ""} {folder ""}} {
    require $corner
    if {$library eq ""} {
        set library [dict get $corner stdcell_lib]
    }
    set reference [reference_of $library $driver]
    pad_pin $corner $cell $pin
    edge_values "measured load of $cell/$pin" $loads
    return [timed_with $corner $reference $cell $pin $loads $library $folder]
}

# The same for a driver that the caller describes in the form of
# reference_of. net_load as in script; the measured loads hold it too.
proc usecap::dcalc::timed_with {corner reference cell pin loads library {folder ""} {net_load ""}} {
    set driver [dict get $reference name]
    if {$folder eq ""} {
        set folder [usecap::run_folder $corner dcalc]
    }
    file mkdir $folder
    set name [usecap::deck::file_name "timed_${driver}_${cell}_${pin}_[file rootname [file tail $library]]"]
    set verilog [file join $folder $name.v]
    set script [file join $folder $name.tcl]
    usecap::deck::write $verilog [netlist $reference $cell $pin]
    usecap::deck::write $script [script $corner $reference $verilog $loads $library $net_load]
    set sections [parse_output [run_sta $script] "OpenSTA output of $script"]

    set time_scale [dict get $reference time_scale]
    set cap_scale [dict get $reference cap_scale]
    set result [dict create corner [dict get $corner name] driver $driver cell $cell pin $pin \
                    slew [dict get $reference slew] script $script library $library]
    foreach edge {rise fall} {
        set measured_load [expr {[dict get $loads $edge] / $cap_scale}]
        set values [dict create]
        foreach {check bound} {setup max hold min} {
            foreach side {shipped measured} {
                set what "$side $bound"
                if {![dict exists $sections $what]} {
                    error "dcalc: OpenSTA printed no report for $what ($script)"
                }
                set load [expr {$side eq "measured" ? $measured_load : ""}]
                set arc [arc_of [dict get $sections $what] $reference $edge "$what of $script" $load]
                if {![string is double -strict [dict get $arc slew]]} {
                    error "dcalc: report $what of $script gives no slew of the $edge arc"
                }
                dict set values ${check}_$side [expr {[dict get $arc delay] * $time_scale}]
                dict set values ${check}_${side}_load [expr {[dict get $arc load] * $cap_scale}]
                dict set values ${check}_${side}_slew [expr {[dict get $arc slew] * $time_scale}]
            }
            dict set values ${check}_shift \
                [expr {[dict get $values ${check}_measured] - [dict get $values ${check}_shipped]}]
        }
        dict set result $edge $values
    }
    return $result
}

# The output slews of a timed shift, both edges into both loads and at
# both bounds, which set the step of its shift deck.
proc usecap::dcalc::output_slews {timed} {
    set slews {}
    foreach edge {rise fall} {
        foreach key {setup_shipped_slew setup_measured_slew hold_shipped_slew hold_measured_slew} {
            lappend slews [dict get $timed $edge $key]
        }
    }
    return $slews
}

# ------------------------------------------------------------------
# Physical shift in ngspice
# ------------------------------------------------------------------

# The corner's own session, in its dcalc folder, or that of a shift
# worker's slot, in a folder of its own (dcalc_w1, dcalc_w2 ...).
proc usecap::dcalc::session {corner {slot ""}} {
    variable sessions
    require $corner
    set name [dict get $corner name]
    set key [expr {$slot eq "" ? $name : "$name/w$slot"}]
    if {![info exists sessions($key)]} {
        set folder [usecap::run_folder $corner [expr {$slot eq "" ? "dcalc" : "dcalc_w$slot"}]]
        usecap::deck::prepare $folder $corner
        set sessions($key) [usecap::ngspice::start $folder \
                                [dict create kit [dict get $corner kit] cell dcalc corner $name]]
    }
    return ::usecap::dcalc::sessions($key)
}

# Ends the corner's own session and those of its shift workers.
proc usecap::dcalc::close_session {corner} {
    variable sessions
    variable free
    variable slots
    set name [dict get $corner name]
    foreach key [array names sessions] {
        if {$key eq $name || [string match "$name/w*" $key]} {
            usecap::ngspice::stop ::usecap::dcalc::sessions($key)
            unset sessions($key)
        }
    }
    unset -nocomplain free($name) slots($name)
}

# One shift on a worker (usecap::jobs::run): the task takes a free slot,
# whose session and folder no other task uses while it runs, so at most
# as many slots open as tasks run at once. The slot goes back when the
# task ends, failed or not.
proc usecap::dcalc::worker_shift {corner driver cell pin measured library} {
    variable free
    variable slots
    set name [dict get $corner name]
    if {![info exists slots($name)]} {
        set slots($name) 0
        set free($name) {}
    }
    if {[llength $free($name)]} {
        set slot [lindex $free($name) 0]
        set free($name) [lrange $free($name) 1 end]
    } else {
        set slot [incr slots($name)]
    }
    set status [catch {shift $corner $driver $cell $pin $measured $library [session $corner $slot]} result options]
    lappend free($name) $slot
    return -options $options $result
}

# Full-swing input ramps whose 20-80% time (the stdcell thresholds of
# each edge) equals the slew.
proc usecap::dcalc::windows {corner slew} {
    variable lead
    variable hold
    set thresholds [dict get $corner stdcell thresholds]
    foreach edge {rise fall} {
        set share [expr {([dict get $thresholds slew_upper_threshold_pct_$edge]
                          - [dict get $thresholds slew_lower_threshold_pct_$edge]) / 100.0}]
        if {$share <= 0} {
            error "dcalc: the stdcell slew thresholds of $edge leave no swing"
        }
        set ramp($edge) [expr {$slew / $share}]
    }
    set t0 [expr {$lead * $ramp(rise)}]
    set t0_end [expr {$t0 + $ramp(rise)}]
    set t1 [expr {$t0_end + $hold * $ramp(rise)}]
    set t1_end [expr {$t1 + $ramp(fall)}]
    set stop [expr {$t1_end + $hold * $ramp(fall)}]
    return [dict create t0 $t0 t0_end $t0_end t1 $t1 t1_end $t1_end stop $stop \
                ramp_rise $ramp(rise) ramp_fall $ramp(fall)]
}

# Writes and loads the driver deck of one slew once a session.
proc usecap::dcalc::driver_deck {sessionVar corner reference slew} {
    upvar 1 $sessionVar session
    set driver [dict get $reference name]
    set windows [windows $corner $slew]
    set circuit "driver:$driver:[format %.6g $slew]"
    if {[dict exists $session circuits $circuit]} {
        return [dict create circuit $circuit windows $windows]
    }

    set netlist [dict get $corner files std_netlist]
    set nodes {}
    foreach port [usecap::deck::subckt_ports $netlist $driver] {
        switch -- [string tolower $port] [list \
            [string tolower [dict get $reference input]]  { lappend nodes in } \
            [string tolower [dict get $reference output]] { lappend nodes out } \
            vdd { lappend nodes vdd } \
            vss { lappend nodes vss } \
            default { error "dcalc: port $port of $driver in $netlist is not the input, the output or a supply" }]
    }

    set label [format "%s %s slew %.4g ps" $driver [dict get $corner name] [expr {$slew * 1e12}]]
    set map [usecap::deck::common $corner $label]
    lappend map @DRIVER@ "xdrv  [join $nodes { }] $driver"
    foreach key {t0 t0_end t1 t1_end} {
        lappend map @[string toupper $key]@ [format %.6g [dict get $windows $key]]
    }
    lassign [last_crossing $corner $reference] edge level
    lappend map @DONE@ [format ".meas tran last_crossing when v(out)=%.6g %s=1" $level $edge]
    set path [file join [dict get $session folder] \
                  [usecap::deck::file_name [format "driver_%s_%.0ffs.sp" $driver [expr {$slew * 1e15}]]]]
    usecap::deck::write $path [usecap::deck::fill driver.sp $map]
    usecap::ngspice::load session $circuit $path
    return [dict create circuit $circuit windows $windows]
}

# The output edge of the second window and the level past its far
# slew threshold at which autostop ends the run, as the written decks
# end theirs: {EDGE VOLTS}.
proc usecap::dcalc::last_crossing {corner reference} {
    set edge [expr {[dict get $reference sense] eq "positive_unate" ? "fall" : "rise"}]
    set percent [usecap::playback::far_percent $edge [list [dict get $corner stdcell thresholds]]]
    return [list $edge [expr {$percent / 100.0 * [dict get $corner vdd]}]]
}

# Transient settings of a shift deck: the maximum step and reltol from
# the fastest slew in the deck, as the written decks take theirs, and
# the stop at the end of the second window, a bound that autostop cuts
# at the last crossing. slews: the input slew and the output slews.
proc usecap::dcalc::run_settings {driver slews stop} {
    if {![llength $slews]} {
        error "dcalc: the shift deck of $driver has no slew to take its step from"
    }
    foreach slew $slews {
        if {!([string is double -strict $slew] && $slew > 0)} {
            error "dcalc: slew '$slew' of the shift deck of $driver is not a positive number"
        }
    }
    return [usecap::playback::run_settings shift [tcl::mathfunc::min {*}$slews] $stop]
}

# Called inside a transient. The input rises at t0 and falls at t1, so
# the output edge of each window follows from the arc's sense.
proc usecap::dcalc::figures {corner reference windows sessionVar} {
    upvar 1 $sessionVar session
    variable hold
    variable settled
    set vdd [dict get $corner vdd]
    set thresholds [dict get $corner stdcell thresholds]
    set positive [expr {[dict get $reference sense] eq "positive_unate"}]
    set driver [dict get $reference name]

    # delays, 50% to 50%
    set result [dict create]
    foreach edge {rise fall} {
        set input [expr {$positive ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
        set vin [format %.6g [expr {[dict get $thresholds input_threshold_pct_$input] / 100.0 * $vdd}]]
        set vout [format %.6g [expr {[dict get $thresholds output_threshold_pct_$edge] / 100.0 * $vdd}]]
        set delay [usecap::ngspice::meas session d$edge \
                       "trig v(in) val=$vin $input=1 targ v(out) val=$vout $edge=1"]
        set window [expr {$hold * [dict get $windows ramp_$input]}]
        if {!($delay > 0 && $delay < $window)} {
            error [format "dcalc: %s delay of %s is %.4g ps, outside its window of %.4g ps" \
                       $edge $driver [expr {$delay * 1e12}] [expr {$window * 1e12}]]
        }
        dict set result $edge $delay
    }

    # output at its rail one ramp before the first window ends; in the
    # second, the deck's last_crossing measure fails the run where the
    # output never gets past its far slew threshold
    set first [expr {[dict get $windows t1] - [dict get $windows ramp_rise]}]
    set value [usecap::ngspice::meas session level_first [format "find v(out) at=%.9g" $first]]
    set rail [expr {$positive * $vdd}]
    if {abs($value - $rail) > $settled * $vdd} {
        error [format "dcalc: output of %s is at %.4g V at the end of the first window, not within %.0f%% of %.4g V" \
                   $driver $value [expr {100 * $settled}] $rail]
    }
    return $result
}

# Delays of the driver into each capacitor: {C {rise D fall D settings S} ...}
# slew: the input slew; slews: the output slews that the kit's tables
# give into the loads (output_slews), which with it set the step
proc usecap::dcalc::physical {sessionVar corner driver slew capacitances slews} {
    upvar 1 $sessionVar session
    require $corner
    if {![llength $slews]} {
        error "dcalc: the shift deck of $driver has no output slew to take its step from"
    }
    set reference [reference $corner $driver]
    if {!([string is double -strict $slew] && $slew > 0)} {
        error "dcalc: slew '$slew' is not a positive number"
    }
    if {![llength $capacitances]} {
        error "dcalc: no capacitance given for $driver"
    }
    foreach capacitance $capacitances {
        if {!([string is double -strict $capacitance] && $capacitance > 0)} {
            error "dcalc: capacitance '$capacitance' is not a positive number"
        }
    }

    set deck [driver_deck session $corner $reference $slew]
    set circuit [dict get $deck circuit]
    set windows [dict get $deck windows]
    set base [run_settings $driver [list $slew {*}$slews] [dict get $windows stop]]
    set results [dict create]
    foreach capacitance $capacitances {
        if {[dict exists $results $capacitance]} continue
        set context [dict get $session context]
        dict set context cell $driver
        dict set context pin [format "%s into %.4g fF" [dict get $reference output] [expr {$capacitance * 1e15}]]
        dict set session context $context
        usecap::ngspice::select session $circuit
        usecap::ngspice::checked session [format "alter cload = %.9g" $capacitance]
        set outcome [usecap::ngspice::run session $base \
                         [list usecap::dcalc::figures $corner $reference $windows]]
        set values [dict get $outcome values]
        dict set values settings [dict get $outcome settings]
        dict set results $capacitance $values
    }
    return $results
}

# shipped, measured: {rise F fall F}. Each edge takes its own loads.
# slews: output slews as in physical.
proc usecap::dcalc::physical_shift {sessionVar corner driver slew shipped measured slews} {
    upvar 1 $sessionVar session
    edge_values "shipped load" $shipped
    edge_values "measured load" $measured
    set capacitances [list [dict get $shipped rise] [dict get $shipped fall] \
                          [dict get $measured rise] [dict get $measured fall]]
    set delays [physical session $corner $driver $slew $capacitances $slews]
    set result [dict create]
    foreach edge {rise fall} {
        set from [dict get $delays [dict get $shipped $edge] $edge]
        set to [dict get $delays [dict get $measured $edge] $edge]
        dict set result $edge [dict create \
            shipped_load  [dict get $shipped $edge] \
            measured_load [dict get $measured $edge] \
            shipped       $from \
            measured      $to \
            shift         [expr {$to - $from}]]
    }
    return $result
}

# ------------------------------------------------------------------
# One pin and one driver
# ------------------------------------------------------------------

# Both shifts of one pin, timed on the project's driver Liberty with the
# kit's beside it. An empty library leaves timed empty, for a corner
# where the project has no driver Liberty. Without a session variable
# the corner's own dcalc session is used, and close_session ends it.
proc usecap::dcalc::shift {corner driver cell pin measured library {sessionVar ""}} {
    if {$sessionVar eq ""} {
        set sessionVar [session $corner]
    }
    set folder [dict get [set $sessionVar] folder]
    set timed ""
    if {$library ne ""} {
        set timed [timed $corner $driver $cell $pin $measured $library $folder]
    }
    set kit [timed $corner $driver $cell $pin $measured "" $folder]
    if {$timed ne "" && abs([dict get $timed slew] - [dict get $kit slew]) > 1e-3 * [dict get $kit slew]} {
        error "dcalc: the middle slews of $driver differ between $library and the kit's Liberty"
    }
    set nominal [nominal $corner $cell $pin]

    set physical [physical_shift $sessionVar $corner $driver [dict get $kit slew] $nominal $measured \
                      [output_slews $kit]]
    return [dict create corner [dict get $corner name] driver $driver cell $cell pin $pin \
                slew [dict get $kit slew] nominal $nominal measured $measured \
                timed $timed kit $kit physical $physical]
}
