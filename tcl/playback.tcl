# ------------------------------------------------------------------
# playback.tcl    Driver into a pad pin, OpenSTA against ngspice
# ------------------------------------------------------------------

namespace eval usecap::playback {
    # Run settings of the written decks, playback and path, and of the
    # audit's shift decks (dcalc.tcl): the maximum step as a share of
    # the fastest slew in the deck ({SHARE slew}) or a fixed time
    # ({SECONDS s}), reltol, and abstol where it is not the default.
    # The stop of a written deck is a count of write_path_spice's own
    # stop, that of a shift deck its second window, and autostop ends
    # each run at its last crossing.
    variable settings {
        playback_step {0.05 slew}
        path_step     {0.1 slew}
        shift_step    {0.1 slew}
        reltol        1e-3
    }
    variable stop_count 10

    # the fixed steps of release 2 before the written-deck studies
    variable fixed_steps {
        playback_step {1e-12 s}
        path_step     {2e-12 s}
        shift_step    {1e-12 s}
        reltol        1e-3
    }

    # autostop: the run ends this many percent of vdd past the farthest
    # slew threshold of either library
    variable beyond 5

    # input slews of the fixed list, in seconds
    variable slews {96.6e-12 640.8e-12}

    # a ring value is played back where it differs from the charge
    # value by more than this share or floor
    variable apart_share 0.05
    variable apart_floor 0.5e-15

    # ratio floor and share of the dcalc and playback figures
    variable ratio_share 0.05
    variable ratio_floor 2e-12

    # capacitor runs of this process, by what sets their circuit
    variable capacitor_runs
}

# ------------------------------------------------------------------
# Files for write_path_spice
# ------------------------------------------------------------------

# write_path_spice takes the last word of every X line as a subcircuit
# name, so it stops on the kit's netlists (error 1605). It is given
# copies that hold the port lines alone.
proc usecap::playback::port_file {path corner driver cell} {
    set lines [list "* port-only copies of the kit's subcircuits, for write_path_spice"]
    foreach {name netlist} [list $driver [dict get $corner files std_netlist] \
                                $cell [usecap::deck::io_netlist $corner]] {
        lappend lines ".subckt $name [usecap::deck::subckt_ports $netlist $name]" ".ends"
    }
    usecap::deck::write $path "[join $lines \n]\n"
}

proc usecap::playback::model_file {path corner} {
    usecap::deck::write $path [join [list "* models of [dict get $corner name]" \
        [usecap::deck::models $corner] [usecap::deck::temperature $corner] ""] \n]
}

# ------------------------------------------------------------------
# OpenSTA sessions
# ------------------------------------------------------------------

proc usecap::playback::kit_verilog {reference cell pin} {
    return [join [list \
        "// usecapcheck: [dict get $reference name] into $cell/$pin" \
        "module usecap_playback (a);" \
        "  input a;" \
        "  wire  load;" \
        "" \
        "  [dict get $reference name] drv (.[dict get $reference input](a), .[dict get $reference output](load));" \
        "  $cell pad (.$pin\(load));" \
        "endmodule" ""] \n]
}

proc usecap::playback::project_verilog {reference} {
    return [join [list \
        "// usecapcheck: [dict get $reference name] into an output port" \
        "module usecap_project (a, y);" \
        "  input  a;" \
        "  output y;" \
        "" \
        "  [dict get $reference name] drv (.[dict get $reference input](a), .[dict get $reference output](y));" \
        "endmodule" ""] \n]
}

proc usecap::playback::dcalc_lines {reference slew name} {
    return [list \
        "set_input_transition [format %.10g [expr {$slew / [dict get $reference time_scale]}]] \[get_ports a\]" \
        "puts {@@usecap $name}" \
        "report_dcalc -from drv/[dict get $reference input] -to drv/[dict get $reference output] -max -digits 8"]
}

# The kit session reads the stdcell Liberty first, so set_input_transition
# and the ramp of each written deck follow its thresholds and vdd. The
# pad pin's own arcs are cut, so that it is an endpoint.
proc usecap::playback::kit_script {corner reference cell pin slews folder} {
    set lines [list \
        "# usecapcheck: kit tables and path decks at [dict get $corner name]" \
        [list read_liberty [dict get $corner stdcell_lib]] \
        [list read_liberty [dict get $corner lib]] \
        [list read_verilog [file join $folder kit.v]] \
        "link_design usecap_playback" \
        "set_disable_timing -from $pin \[get_cells pad\]"]
    foreach slew $slews {
        lappend lines {*}[dcalc_lines $reference $slew "kit $slew"]
        foreach edge {rise fall} {
            lappend lines [list write_path_spice \
                -path_args [list -${edge}_from a -to pad/$pin -unconstrained] \
                -spice_file [written_prefix $folder $slew $edge] \
                -lib_subckt_file [file join $folder ports.subckt] \
                -model_file [file join $folder models.sp] \
                -power [dict get $reference power] -ground [dict get $reference ground]]
        }
    }
    lappend lines "puts {@@usecap end}" ""
    return [join $lines \n]
}

# set_load of each edge on the port y. loads: {rise F fall F}, by the
# edge of the pad pin.
proc usecap::playback::port_loads {reference loads} {
    set lines {}
    foreach edge {rise fall} {
        lappend lines [format "set_load -%s -pin_load %.10g \[get_ports y\]" \
                           $edge [expr {[dict get $loads $edge] / [dict get $reference cap_scale]}]]
    }
    return $lines
}

# load_lines: the commands that load the port y, after link_design
proc usecap::playback::project_script {reference library load_lines slews folder} {
    set lines [list \
        "# usecapcheck: project driver tables into the measured pin" \
        [list read_liberty $library] \
        [list read_verilog [file join $folder project.v]] \
        "link_design usecap_project" \
        {*}$load_lines]
    foreach slew $slews {
        lappend lines {*}[dcalc_lines $reference $slew "project $slew"]
    }
    lappend lines "puts {@@usecap end}" ""
    return [join $lines \n]
}

proc usecap::playback::written_prefix {folder slew edge} {
    return [file join $folder [format "written_%.0ffs_%s" [expr {$slew * 1e15}] $edge]]
}

# Delay and slew of the arc into one edge of the driver's output, in
# seconds, from one report of the parsed output.
proc usecap::playback::arc {sections name reference edge slew source} {
    if {![dict exists $sections $name]} {
        error "playback: $source has no report $name"
    }
    set found {}
    foreach arc [dict get $sections $name] {
        if {[dict get $arc to_edge] eq $edge} {
            lappend found $arc
        }
    }
    if {[llength $found] != 1} {
        error "playback: report $name of $source has [llength $found] arcs into a $edge edge, not 1"
    }
    set arc [lindex $found 0]
    if {[dict get $arc cell] ne [dict get $reference name]} {
        error "playback: report $name of $source times [dict get $arc cell], not [dict get $reference name]"
    }
    set scale [dict get $reference time_scale]
    if {abs([dict get $arc transition] * $scale - $slew) > 1e-3 * $slew} {
        error "playback: report $name of $source has an input slew of [dict get $arc transition], not [expr {$slew / $scale}]"
    }
    if {[dict get $arc slew] eq ""} {
        error "playback: report $name of $source gives no output slew"
    }
    return [dict create \
        delay [expr {[dict get $arc delay] * $scale}] \
        slew  [expr {[dict get $arc slew] * $scale}] \
        load  [expr {[dict get $arc load] * [dict get $reference cap_scale]}]]
}

# ------------------------------------------------------------------
# Written decks
# ------------------------------------------------------------------

# The parts of a write_path_spice deck that the run deck needs. A deck
# that lacks any of them is no written path deck and fails by name.
proc usecap::playback::read_written {path} {
    if {![file readable $path]} {
        error "playback: written deck $path is missing"
    }
    set lines [split [string trimright [usecap::deck::read_text $path]] \n]
    set edges {^ rise v fall}
    if {![regexp {^\* Path from (\S+) ([\^v]) to (\S+) ([\^v])$} [lindex $lines 0] -> start start_edge end end_edge]} {
        error "playback: written deck $path has no path title: '[lindex $lines 0]'"
    }
    if {[lindex $lines end] ne ".end"} {
        error "playback: written deck $path is cut short: it does not end in .end"
    }
    set includes [lsearch -all -regexp $lines {^\.include "[^"]*\.subckt"$}]
    if {[llength $includes] != 1} {
        error "playback: written deck $path has [llength $includes] subcircuit includes, not 1"
    }
    set trans [lsearch -all -inline -regexp $lines {^\.tran \S+ \S+$}]
    if {[llength $trans] != 1} {
        error "playback: written deck $path has [llength $trans] .tran lines, not 1"
    }
    set stop [lindex [lindex $trans 0] 2]
    if {!([string is double -strict $stop] && $stop > 0)} {
        error "playback: written deck $path stops at '$stop'"
    }
    if {[lsearch -regexp $lines "^v\\S+ [regsub -all {\W} $start {\\&}] 0 pwl\\("] < 0} {
        error "playback: written deck $path has no source at its start node $start"
    }
    return [dict create path $path lines $lines start $start end $end stop $stop \
                start_edge [dict get $edges $start_edge] end_edge [dict get $edges $end_edge]]
}

# The written deck less its title and end, with the kit's netlists in
# place of the port-only copies and its print line commented out.
proc usecap::playback::written_body {written corner} {
    set lines {}
    foreach line [lrange [dict get $written lines] 1 end-1] {
        if {[regexp {^\.include "[^"]*\.subckt"$} $line]} {
            lappend lines "* kit netlists in place of the port-only copies" \
                ".include \"[dict get $corner files std_netlist]\"" \
                ".include \"[usecap::deck::io_netlist $corner]\""
        } elseif {[regexp {^\.print } $line]} {
            lappend lines "* $line"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The level, in percent of the swing, that an edge reaches beyond the
# farthest slew threshold of the threshold sets given, where autostop
# ends a run. beyond: percent of the swing, by default this file's.
proc usecap::playback::far_percent {edge threshold_sets {beyond ""}} {
    if {$beyond eq ""} {
        set beyond $usecap::playback::beyond
    }
    set far {}
    foreach set $threshold_sets {
        lappend far [dict get $set [expr {$edge eq "rise" ? "slew_upper_threshold_pct_rise" : "slew_lower_threshold_pct_fall"}]]
    }
    return [expr {$edge eq "rise" ? min(99.0, [tcl::mathfunc::max {*}$far] + $beyond)
                                  : max(1.0, [tcl::mathfunc::min {*}$far] - $beyond)}]
}

# The run deck: the written deck with the kit's netlists in place of
# the port-only copies, its print line out, and the load, the substrate
# tie and the stop added. load: lines that load the end node.
proc usecap::playback::run_deck {written path corner label load threshold_sets} {
    set vdd [dict get $corner vdd]
    set edge [dict get $written end_edge]
    set far [far_percent $edge $threshold_sets]
    set lines [list "* usecapcheck playback $label" \
                   "* written by write_path_spice as [file tail [dict get $written path]]"]
    lappend lines {*}[written_body $written $corner]
    lappend lines "" \
        "* substrate of the kit's pad resistors, named sub! as a CDL global" \
        ".global sub!" "vsub sub! 0 0" "" \
        "* load of the path's end" {*}$load "" \
        "* stop past the far slew threshold of the end" \
        ".options autostop" \
        [format ".meas tran usecap_done when v(%s)=%.6g %s=1" [dict get $written end] [expr {$far / 100.0 * $vdd}] $edge] \
        ".end"
    usecap::deck::write $path "[join $lines \n]\n"
    return $path
}

# Called inside a transient: delay from the start node to the end node
# at the input and output thresholds, and the end's slew at the slew
# thresholds given and at the other library's.
proc usecap::playback::figures {written vdd thresholds other derate sessionVar} {
    upvar 1 $sessionVar session
    set start [dict get $written start]
    set end [dict get $written end]
    set start_edge [dict get $written start_edge]
    set edge [dict get $written end_edge]
    set vin [format %.6g [expr {[dict get $thresholds input_threshold_pct_$start_edge] / 100.0 * $vdd}]]
    set vout [format %.6g [expr {[dict get $thresholds output_threshold_pct_$edge] / 100.0 * $vdd}]]
    set result [dict create delay [usecap::ngspice::meas session delay \
        "trig v($start) val=$vin $start_edge=1 targ v($end) val=$vout $edge=1"]]
    foreach {key set} [list slew $thresholds slew_other $other] {
        set lower [format %.6g [expr {[dict get $set slew_lower_threshold_pct_$edge] / 100.0 * $vdd}]]
        set upper [format %.6g [expr {[dict get $set slew_upper_threshold_pct_$edge] / 100.0 * $vdd}]]
        if {$edge eq "rise"} {
            set span [usecap::ngspice::meas session $key "trig v($end) val=$lower rise=1 targ v($end) val=$upper rise=1"]
        } else {
            set span [usecap::ngspice::meas session $key "trig v($end) val=$upper fall=1 targ v($end) val=$lower fall=1"]
        }
        dict set result $key [expr {$span / $derate}]
    }
    return $result
}

# Transient settings of a written deck of a kind (playback or path),
# from the fastest slew in the deck, in seconds.
proc usecap::playback::run_settings {kind fastest stop} {
    variable settings
    if {![dict exists $settings ${kind}_step] || ![dict exists $settings reltol]} {
        error "playback: the written-deck settings give no ${kind}_step or reltol"
    }
    lassign [dict get $settings ${kind}_step] value unit
    switch -- $unit {
        s    { set step $value }
        slew {
            if {!([string is double -strict $fastest] && $fastest > 0)} {
                error "playback: the fastest slew of a $kind deck is '$fastest'"
            }
            set step [expr {$value * $fastest}]
        }
        default { error "playback: ${kind}_step is '[dict get $settings ${kind}_step]', not {SHARE slew} or {SECONDS s}" }
    }
    if {!([string is double -strict $step] && $step > 0)} {
        error "playback: ${kind}_step gives a step of '$step'"
    }
    set options "reltol=[dict get $settings reltol]"
    if {[dict exists $settings abstol]} {
        append options " abstol=[dict get $settings abstol]"
    }
    return [dict create step $step tstep $step stop $stop options $options]
}

proc usecap::playback::simulate {sessionVar name deck written corner thresholds other derate fastest} {
    upvar 1 $sessionVar session
    variable stop_count
    usecap::ngspice::load session $name $deck
    usecap::ngspice::select session $name
    set base [run_settings playback $fastest [expr {$stop_count * [dict get $written stop]}]]
    set measure [list usecap::playback::figures $written [dict get $corner vdd] $thresholds $other $derate]
    if {[catch {usecap::ngspice::run session $base $measure} outcome]} {
        error "playback: deck $deck failed: $outcome"
    }
    return [dict get $outcome values]
}

# A driver into a capacitor is the same circuit for every cell that
# shares a measured value, such as the members of a merged group, so it
# is run once a process. The key holds all that the deck and its
# settings are made of.
# place: the written deck of one slew and edge and what its runs share.
# kind: capacitor, fitted or ring, which names the deck.
proc usecap::playback::capacitor_run {sessionVar place kind load} {
    upvar 1 $sessionVar session
    variable capacitor_runs
    variable settings
    set written [dict get $place written]
    set corner [dict get $place corner]
    set fastest [dict get $place fastest]
    set key [list [dict get $corner name] [dict get $place driver] [dict get $place slew] [dict get $place input_edge] \
                 [format %.9g $load] $fastest $settings]
    if {![info exists capacitor_runs($key)]} {
        set limits [list [dict get $place thresholds] [dict get $place other]]
        set deck [run_deck $written [dict get $place stem]_$kind.sp $corner "[dict get $place label], [expr {$kind eq "capacitor" ? "" : "$kind "}]capacitor" \
                      [list [format "cload %s 0 %.9g" [dict get $written end] $load]] $limits]
        set capacitor_runs($key) [simulate session $kind:[dict get $place slew]:[dict get $written end_edge] $deck $written \
                                      $corner {*}$limits [dict get $place derate] $fastest]
    }
    return $capacitor_runs($key)
}

# ------------------------------------------------------------------
# Figures of a row
# ------------------------------------------------------------------

# abs(value - netlist) / max(share * netlist, floor)
proc usecap::playback::ratio {value netlist} {
    variable ratio_share
    variable ratio_floor
    foreach number [list $value $netlist] {
        if {![string is double -strict $number]} {
            error "playback: '$number' is no delay"
        }
    }
    return [expr {abs($value - $netlist) / max($ratio_share * abs($netlist), $ratio_floor)}]
}

# The row with the largest ratio of a key; an empty set fails.
proc usecap::playback::worst {rows key} {
    if {![llength $rows]} {
        error "playback: the set holds no row, so no $key can be given"
    }
    set worst ""
    foreach row $rows {
        if {![dict exists $row $key]} {
            error "playback: a row has no $key"
        }
        if {$worst eq "" || [dict get $row $key] > [dict get $worst $key]} {
            set worst $row
        }
    }
    return $worst
}

proc usecap::playback::apart {ring charge} {
    variable apart_share
    variable apart_floor
    return [expr {abs($ring - $charge) > max($apart_share * $charge, $apart_floor)}]
}

# ------------------------------------------------------------------
# One driver into one pad pin in one bias case
# ------------------------------------------------------------------

# measured: a result of usecap::measure_case, by both methods.
# Returns one row a slew and edge of the pad pin.
proc usecap::playback::check {corner driver library measured slews} {
    set cell [dict get $measured cell]
    set pin [dict get $measured pin]
    set name [dict get $measured case]
    set reference [usecap::dcalc::reference $corner $driver]
    set netlist [dict get $corner files std_netlist]
    foreach port [usecap::deck::subckt_ports $netlist $driver] {
        switch -- [string toupper $port] {
            VDD { dict set reference power $port }
            VSS { dict set reference ground $port }
        }
    }
    foreach key {power ground} {
        if {![dict exists $reference $key]} {
            error "playback: $driver in $netlist has no [dict get {power VDD ground VSS} $key] port"
        }
    }

    # Read the left-out list ahead of the runs, so that a garbled entry
    # fails before minutes of ngspice are spent.
    usecap::left_out::entries $corner

    set charge [dict create rise [usecap::value $measured charge rise_capacitance] \
                    fall [usecap::value $measured charge fall_capacitance]]
    set ring [dict create rise [usecap::value $measured ring rise_capacitance] \
                  fall [usecap::value $measured ring fall_capacitance]]
    usecap::dcalc::edge_values "charge value of $cell/$pin $name" $charge

    # the fitted load, C1 of each edge at the ring's ramps, run as the
    # cell that the case is measured as
    set measured_as [expr {[dict exists $measured measured_as] ? [dict get $measured measured_as] : $cell}]
    set split [usecap::waveform::fitted $corner $measured_as $pin $name [dict get $measured charge ramps]]
    set fitted [dict create rise [dict get $split rise c1] fall [dict get $split fall c1]]
    usecap::dcalc::edge_values "fitted load of $cell/$pin $name" $fitted

    set folder [file join [usecap::run_folder $corner playback] \
                    [usecap::deck::file_name "${driver}_${cell}_${pin}_$name"]]
    file delete -force $folder
    usecap::deck::prepare $folder $corner
    port_file [file join $folder ports.subckt] $corner $driver $cell
    model_file [file join $folder models.sp] $corner
    usecap::deck::write [file join $folder kit.v] [kit_verilog $reference $cell $pin]
    usecap::deck::write [file join $folder project.v] [project_verilog $reference]

    # OpenSTA: kit tables with the shipped pin, project tables with the
    # measured one, and the path decks
    set kit_script [file join $folder kit.tcl]
    usecap::deck::write $kit_script [kit_script $corner $reference $cell $pin $slews $folder]
    set kit_sections [usecap::dcalc::parse_output [usecap::dcalc::run_sta $kit_script] "OpenSTA output of $kit_script"]
    set project_script [file join $folder project.tcl]
    set project_reference [usecap::dcalc::reference_of $library $driver]
    usecap::deck::write $project_script [project_script $project_reference $library \
                                             [port_loads $project_reference $charge] $slews $folder]
    set project_sections [usecap::dcalc::parse_output [usecap::dcalc::run_sta $project_script] \
                              "OpenSTA output of $project_script"]
    set fitted_script [file join $folder fitted.tcl]
    usecap::deck::write $fitted_script [project_script $project_reference $library \
                                            [port_loads $project_reference $fitted] $slews $folder]
    set fitted_sections [usecap::dcalc::parse_output [usecap::dcalc::run_sta $fitted_script] \
                             "OpenSTA output of $fitted_script"]

    # ngspice: the written decks with the pad's transistors, and with
    # the measured capacitor in its place
    set header [dict get $corner stdcell]
    set thresholds [dict get $header thresholds]
    set other [dict get $corner library header thresholds]
    set derate [dict get $header slew_derate_from_library]
    set device [dict create kind pad cell $cell pin $pin node pad/$pin \
                    bias [usecap::bias_case [dict get $corner library] $cell $pin $name] supplies 1]
    set session [usecap::ngspice::start $folder [dict create kit [dict get $corner kit] \
                     cell "$driver into $cell" pin "$pin $name" corner [dict get $corner name]]]
    set rows {}
    set status [catch {
        foreach slew $slews {
            foreach input_edge {rise fall} {
                set written [read_written "[written_prefix $folder $slew $input_edge]_1.sp"]
                set edge [dict get $written end_edge]
                set label [format "%s into %s/%s %s at %s, slew %.4g ps, %s" $driver $cell $pin $name \
                               [dict get $corner name] [expr {$slew * 1e12}] $edge]
                set stem [file rootname [dict get $written path]]

                # The step follows the faster of the input ramp and the
                # pin's edge as the project driver Liberty gives it into
                # the measured value, so that it is the same for every
                # cell with that value.
                set kit_arc [arc $kit_sections "kit $slew" $reference $edge $slew $kit_script]
                set project_arc [arc $project_sections "project $slew" $project_reference $edge $slew $project_script]
                set fitted_arc [arc $fitted_sections "project $slew" $project_reference $edge $slew $fitted_script]
                set fastest [expr {min($slew, [dict get $project_arc slew])}]

                set deck [run_deck $written ${stem}_netlist.sp $corner "$label, netlist" \
                              [split [usecap::deck::device $corner $device] \n] [list $thresholds $other]]
                set netlist [simulate session netlist:$slew:$edge $deck $written $corner $thresholds $other $derate $fastest]

                set place [dict create written $written stem $stem label $label corner $corner driver $driver \
                               slew $slew input_edge $input_edge thresholds $thresholds other $other \
                               derate $derate fastest $fastest]
                set load [dict get $charge $edge]
                set capacitor [capacitor_run session $place capacitor $load]
                set fitted_load [dict get $fitted $edge]
                set fitted_run [capacitor_run session $place fitted $fitted_load]

                set row [dict create \
                    corner [dict get $corner name] driver $driver cell $cell pin $pin case $name \
                    slew $slew edge $edge \
                    kit_load [dict get $kit_arc load] charge_load $load ring_load [dict get $ring $edge] \
                    kit_delay [dict get $kit_arc delay] project_delay [dict get $project_arc delay] \
                    netlist_delay [dict get $netlist delay] capacitor_delay [dict get $capacitor delay] \
                    kit_slew [dict get $kit_arc slew] project_slew [dict get $project_arc slew] \
                    netlist_slew [dict get $netlist slew] capacitor_slew [dict get $capacitor slew] \
                    netlist_slew_other [dict get $netlist slew_other] \
                    capacitor_slew_other [dict get $capacitor slew_other] \
                    fitted_load $fitted_load fitted_delay [dict get $fitted_arc delay] \
                    fitted_capacitor_delay [dict get $fitted_run delay] \
                    fitted_slew [dict get $fitted_arc slew] fitted_capacitor_slew [dict get $fitted_run slew] \
                    fastest $fastest deck [dict get $written path]]
                dict set row delay_ratio [ratio [dict get $row project_delay] [dict get $row netlist_delay]]
                dict set row playback_ratio [ratio [dict get $row capacitor_delay] [dict get $row netlist_delay]]
                dict set row kit_ratio [ratio [dict get $row kit_delay] [dict get $row netlist_delay]]
                dict set row slew_ratio [ratio [dict get $row project_slew] [dict get $row netlist_slew]]
                dict set row playback_slew_ratio [ratio [dict get $row capacitor_slew] [dict get $row netlist_slew]]
                dict set row fitted_delay_ratio [ratio [dict get $row fitted_delay] [dict get $row netlist_delay]]
                dict set row fitted_playback_ratio [ratio [dict get $row fitted_capacitor_delay] [dict get $row netlist_delay]]
                dict set row left_out [usecap::left_out::row_keys $corner $row]

                # the ring value too, where the methods differ on this edge
                set ring_load [dict get $ring $edge]
                if {[string is double -strict $ring_load] && [apart $ring_load $load]} {
                    set ring_run [capacitor_run session $place ring $ring_load]
                    dict set row ring_delay [dict get $ring_run delay]
                    set netlist_delay [dict get $row netlist_delay]
                    dict set row nearer [expr {abs([dict get $ring_run delay] - $netlist_delay)
                                               < abs([dict get $row capacitor_delay] - $netlist_delay) ? "ring" : "charge"}]
                }
                lappend rows $row
            }
        }
    } message options]
    usecap::ngspice::stop session
    if {$status} {
        return -options $options $message
    }
    return $rows
}

proc usecap::playback::case_key {row} {
    return [lmap key {corner cell pin case} {dict get $row $key}]
}

# The load that gates each row. A case whose rows miss on its measured
# capacitor (any driver, slew, edge, dcalc or playback) is of the class
# of pins that are not one capacitor, and every row of it is gated on
# the fitted load. Every other case keeps the capacitor.
proc usecap::playback::class_of {rows} {
    set class {}
    foreach row $rows {
        if {[dict get $row delay_ratio] > 1 || [dict get $row playback_ratio] > 1} {
            lappend class [case_key $row]
        }
    }
    return [lsort -unique $class]
}

# class: case keys, by default the class of the rows themselves
proc usecap::playback::gate {rows args} {
    switch -- [llength $args] {
        0       { set class [class_of $rows] }
        1       { set class [lindex $args 0] }
        default { error "playback: gate takes the rows and at most one class" }
    }
    set gated {}
    foreach row $rows {
        if {[case_key $row] in $class} {
            dict set row load_model fitted
            dict set row gated_delay_ratio [dict get $row fitted_delay_ratio]
            dict set row gated_playback_ratio [dict get $row fitted_playback_ratio]
        } else {
            dict set row load_model capacitor
            dict set row gated_delay_ratio [dict get $row delay_ratio]
            dict set row gated_playback_ratio [dict get $row playback_ratio]
        }
        lappend gated $row
    }
    return $gated
}

# ------------------------------------------------------------------
# Class of a dcalc_check case
# ------------------------------------------------------------------

# The saved dcalc rows of a corner, none where no file is saved. A file
# that can't be read fails rather than fall back.
proc usecap::playback::saved_rows {corner_name} {
    set path [usecap::findings::dcalc_file $corner_name]
    if {![file exists $path]} {
        return {}
    }
    return [usecap::findings::load_dcalc $path]
}

# The saved rows of a case, or none unless they hold it for both
# drivers. dcalc_check saves the asked driver alone, so the rows of one
# driver would drop a miss that only the other driver shows.
proc usecap::playback::saved_case {saved key} {
    set found {}
    foreach row $saved {
        if {[case_key $row] eq $key} {
            lappend found $row
        }
    }
    set drivers [lsort -unique [lmap row $found {dict get $row driver}]]
    if {$drivers ne [lsort [dict keys $usecap::dcalc::drivers]]} {
        return {}
    }
    return $found
}

# The class of the case of one driver's rows. The corner's saved rows
# of the case decide where they hold both drivers, as the dcalc release
# run saves them, so that dcalc_check gates on the load of the bench.
# Otherwise the rows and the other driver's rows decide together.
proc usecap::playback::case_class {rows saved other} {
    set keys [lsort -unique [lmap row $rows {case_key $row}]]
    if {[llength $keys] != 1} {
        error "playback: the asked driver's rows hold [llength $keys] cases, not 1"
    }
    set key [lindex $keys 0]
    set kept [saved_case $saved $key]
    if {[llength $kept]} {
        return [class_of $kept]
    }

    set both [concat $rows $other]
    foreach row $other {
        if {[case_key $row] ne $key} {
            error "playback: a row of the other driver is of [join [case_key $row] /], not [join $key /]"
        }
    }
    set drivers [lsort -unique [lmap row $both {dict get $row driver}]]
    if {$drivers ne [lsort [dict keys $usecap::dcalc::drivers]]} {
        error "playback: [join $key /] has no saved rows of both drivers, and the rows given are of [join $drivers {, }] alone"
    }
    return [class_of $both]
}

# Every driver into every measured result, jobs at a time: one row a
# result, driver, slew and edge. A failed check or a missing row fails.
proc usecap::playback::rows {corner library results drivers slews jobs} {
    # the fitted load of each case, run once for the cells and drivers
    # that share it and kept for the checks below
    set tasks {}
    foreach result $results {
        set measured_as [expr {[dict exists $result measured_as] ? [dict get $result measured_as] : [dict get $result cell]}]
        set task [list usecap::waveform::fitted $corner $measured_as [dict get $result pin] [dict get $result case] \
                      [dict get $result charge ramps]]
        if {$task ni $tasks} {
            lappend tasks $task
        }
    }
    foreach outcome [usecap::jobs::run $tasks $jobs] {
        lassign $outcome status value
        if {$status ne "ok"} {
            error $value
        }
    }

    set tasks {}
    foreach result $results {
        foreach driver $drivers {
            lappend tasks [list usecap::playback::check $corner $driver $library $result $slews]
        }
    }
    set rows {}
    foreach outcome [usecap::jobs::run $tasks $jobs] {
        lassign $outcome status value
        if {$status ne "ok"} {
            error $value
        }
        lappend rows {*}$value
    }
    if {[llength $rows] != 2 * [llength $tasks] * [llength $slews]} {
        error "[llength $rows] dcalc rows for [llength $tasks] drivers and pins and [llength $slews] slews"
    }
    return [gate $rows]
}

# ------------------------------------------------------------------
# usecap::dcalc_check
# ------------------------------------------------------------------

usecap::define_command usecap::dcalc_check \
    {-driver sg13g2_inv_8|sg13g2_buf_2 -load pin_path [-case case] [-corner corner] [-slew slews] [-driver_lib liberty_file] [-kit kit] [-quiet]}

# The project driver Liberty of a corner: the committed sample, which
# signoff's rebuilt check holds equal to the file that CI writes.
proc usecap::driver_library {corner {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root liberty generated]
    }
    set kit_name [file rootname [file tail [dict get $corner stdcell_lib]]]
    set path [file join $folder [usecap::libwrite::library_name $kit_name].lib]
    if {![file readable $path]} {
        error "the project driver Liberty $path is missing, so run usecap::characterise"
    }
    return $path
}

# Slews within the project table's index_1, in seconds.
proc usecap::check_slews {slews library driver} {
    set reference [usecap::dcalc::reference_of $library $driver]
    set table [dict get [usecap::liberty::read $library -cells [list $driver]] cells $driver \
                   pins [dict get $reference output] timing]
    set index [dict get [lindex $table 0] tables cell_rise index_1]
    set scale [dict get $reference time_scale]
    set low [expr {[lindex $index 0] * $scale}]
    set high [expr {[lindex $index end] * $scale}]
    if {![llength $slews]} {
        error "usecap::dcalc_check: -slew lists no slew"
    }
    foreach slew $slews {
        if {!([string is double -strict $slew] && $slew >= $low * (1 - 1e-9) && $slew <= $high * (1 + 1e-9))} {
            error [format "usecap::dcalc_check: slew '%s' is not a slew in seconds within the driver table's %.4g ps to %.4g ps" \
                       $slew [expr {$low * 1e12}] [expr {$high * 1e12}]]
        }
    }
    return $slews
}

# A bias case of a pin, the first where none is given; one the pin does
# not have fails, the error starting with the command's name.
proc usecap::case_name {command library cell pin name} {
    set cases [audit_cases $library $cell $pin]
    if {$name eq ""} {
        return [lindex $cases 0]
    }
    if {$name ni $cases} {
        error "$command: $cell/$pin has no bias case $name (cases: [join $cases {, }])"
    }
    return $name
}

# The pin by both methods without held runs, measured here unless the
# build keeps it under the same key.
proc usecap::case_measurement {corner cell pin name} {
    set measured [kept_measurement $corner $cell $pin $name]
    if {$measured eq ""} {
        return [lindex [measure_cell $corner $cell [list [list $pin $name]] both {ring charge} 0] 0]
    }
    progress "$cell/$pin $name: measurement kept in $usecap::build is used"
    return $measured
}

proc usecap::dcalc_check {args} {
    set options [parse_options usecap::dcalc_check [list -driver "" -load "" -case "" \
        -corner typ_1p2V_3p3V_25C -slew $usecap::playback::slews -driver_lib "" \
        -kit ihp-sg13g2 -quiet flag] $args]
    set driver [dict get $options -driver]
    if {![dict exists $usecap::dcalc::drivers $driver]} {
        error "usecap::dcalc_check: unknown driver '$driver' (known: [join [dict keys $usecap::dcalc::drivers] {, }])"
    }
    if {![regexp {^([^/\s]+)/([^/\s]+)$} [dict get $options -load] -> cell pin]} {
        error "usecap::dcalc_check: -load must be CELL/PIN, not '[dict get $options -load]'"
    }
    set corner [corner_of -kit [dict get $options -kit] -corner [dict get $options -corner]]
    set library [dict get $corner library]
    usecap::dcalc::pad_pin $corner $cell $pin
    set name [case_name usecap::dcalc_check $library $cell $pin [dict get $options -case]]
    set driver_lib [dict get $options -driver_lib]
    if {$driver_lib eq ""} {
        set driver_lib [driver_library $corner]
    }
    set slews [check_slews [dict get $options -slew] $driver_lib $driver]

    # Saved rows are read ahead of the runs, so that a garbled file
    # fails before minutes of ngspice are spent.
    set saved [usecap::playback::saved_rows [dict get $corner name]]
    set other_driver ""
    if {![llength [usecap::playback::saved_case $saved [list [dict get $corner name] $cell $pin $name]]]} {
        set other_driver [lsearch -inline -not -exact [dict keys $usecap::dcalc::drivers] $driver]
        check_slews $slews $driver_lib $other_driver
    }

    set measured [case_measurement $corner $cell $pin $name]
    set rows [usecap::playback::check $corner $driver $driver_lib $measured $slews]
    set other {}
    if {$other_driver ne ""} {
        progress "$cell/$pin $name: no saved rows of both drivers, so $other_driver runs too for the class"
        set other [usecap::playback::check $corner $other_driver $driver_lib $measured $slews]
    }
    set rows [usecap::playback::gate $rows [usecap::playback::case_class $rows $saved $other]]
    usecap::findings::save_dcalc $rows
    if {![dict get $options -quiet]} {
        puts [usecap::findings::dcalc_text $rows]
    }
    return $rows
}

# The slew is written as JSON keeps it, so that a row read back from a
# saved file and the same row just run share one key.
proc usecap::row_key {row} {
    set parts {}
    foreach key {corner driver cell pin case slew edge} {
        set value [dict get $row $key]
        lappend parts [expr {$key eq "slew" ? [format %.9g $value] : $value}]
    }
    return [join $parts /]
}
