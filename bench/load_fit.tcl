# ------------------------------------------------------------------
# load_fit.tcl    Pi and C1 loads of the class cases
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. usecap.tcl]
source [file join $here sets.tcl]

# sta takes no script arguments, so the corners come by environment
set corner_names $liberty_corners
if {[info exists ::env(USECAP_CORNERS)] && [string trim $::env(USECAP_CORNERS)] ne ""} {
    set corner_names $::env(USECAP_CORNERS)
}
set command "sta -no_init -no_splash -exit bench/load_fit.tcl"
if {$corner_names ne $liberty_corners} {
    set command "USECAP_CORNERS='[join $corner_names]' $command"
}
set jobs    [expr {[info exists ::env(USECAP_JOBS)] ? $::env(USECAP_JOBS) : [usecap::jobs::cores]}]
set factors {0.25 0.5 1 2}

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc case_label {cell pin name} {
    return "$cell/$pin $name"
}

proc row_key {driver cell pin name slew edge} {
    return [list $driver $cell $pin $name [format %.6g $slew] $edge]
}

proc row_label {driver cell pin name slew edge} {
    return [format "%s into %s, %.1f ps, %s" [usecap::findings::short_driver $driver] \
                [case_label $cell $pin $name] [expr {$slew * 1e12}] $edge]
}

proc femto {value {format %.3f}} {
    return [format $format [expr {$value * 1e15}]]
}

# Saved rows of a corner by key
proc saved_rows {corner_name} {
    set path [usecap::findings::dcalc_file $corner_name]
    if {![file readable $path]} {
        error "the dcalc rows of $corner_name are missing ([usecap::report_path $path]), so run\
               bench/dcalc_release.tcl at that corner first"
    }
    set rows [dict create]
    foreach row [usecap::findings::load_dcalc $path] {
        set key [row_key {*}[lmap field {driver cell pin case slew edge} {dict get $row $field}]]
        if {[dict exists $rows $key]} {
            error "[usecap::report_path $path] holds two rows of [row_label {*}$key]"
        }
        dict set rows $key $row
    }
    return $rows
}

proc saved_row {rows corner_name driver cell pin name slew edge} {
    set key [row_key $driver $cell $pin $name $slew $edge]
    if {![dict exists $rows $key]} {
        error "the dcalc rows of $corner_name hold no row of [row_label {*}$key]"
    }
    return [dict get $rows $key]
}

# ------------------------------------------------------------------
# Waveforms, one worker a cell
# ------------------------------------------------------------------

# Each case with its ring values by edge, from the measurement that
# waveform::case kept or made.
proc cell_waveforms {corner cell items factors} {
    set found {}
    foreach item $items {
        lassign $item pin name
        set measured [usecap::waveform::case $corner $cell $pin $name $factors]
        set kept [usecap::kept_measurement $corner $cell $pin $name]
        if {$kept eq ""} {
            error "[case_label $cell $pin $name] at [dict get $corner name] has no kept measurement after its run"
        }
        foreach edge {rise fall} {
            set ring [usecap::value $kept ring ${edge}_capacitance]
            if {![string is double -strict $ring]} {
                error "[case_label $cell $pin $name] at [dict get $corner name] has no ring $edge value"
            }
            dict set measured ring $edge $ring
        }
        lappend found $measured
    }
    return $found
}

# ------------------------------------------------------------------
# OpenSTA into one load
# ------------------------------------------------------------------

# Delays by {slew edge} of the driver into the port y, loaded by the
# given lines.
proc project_delays {library driver folder name load_lines} {
    set reference [usecap::dcalc::reference_of $library $driver]
    file mkdir $folder
    usecap::deck::write [file join $folder project.v] [usecap::playback::project_verilog $reference]
    set script [file join $folder [usecap::deck::file_name $name].tcl]
    usecap::deck::write $script [usecap::playback::project_script $reference $library $load_lines $::slews $folder]

    set sections [usecap::dcalc::parse_output [usecap::dcalc::run_sta $script] "OpenSTA output of $script"]
    set delays [dict create]
    foreach slew $::slews {
        foreach edge {rise fall} {
            set arc [usecap::playback::arc $sections "project $slew" $reference $edge $slew $script]
            dict set delays [list $slew $edge] [dict get $arc delay]
        }
    }
    return $delays
}

# set_pi_model_cmd takes farads and ohms, with C2 at the driver
proc pi_lines {reference fits} {
    set lines {}
    foreach edge {rise fall} {
        set fit [dict get $fits $edge]
        lappend lines [format "sta::set_pi_model_cmd \[get_pins drv/%s\] %s all %.9g %.9g %.9g" \
                           [dict get $reference output] $edge [dict get $fit c_near] \
                           [dict get $fit resistance] [dict get $fit c_far]]
    }
    return $lines
}

# ------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------

# The report lines of a corner from its measured cases and saved rows
proc corner_lines {corner library cases rows factors} {
    set corner_name [dict get $corner name]
    set lines [list $corner_name [string repeat - [string length $corner_name]] ""]
    lappend lines "Driver Liberty: [usecap::report_path $library]" \
        "Netlist delays: [usecap::report_path [usecap::findings::dcalc_file $corner_name]]" ""

    # split and fit of each edge
    set split_rows {}
    set pi_rows {}
    set figure_rows {}
    set fits [dict create]
    foreach measured $cases {
        set label [case_label {*}[lmap field {cell pin case} {dict get $measured $field}]]
        foreach edge {rise fall} {
            set ring [dict get $measured ring $edge]
            set charge [dict get $measured charge $edge]
            set cells [list $label $edge [format %.1f [expr {[dict get $measured ramps $edge] * 1e12}]] \
                           [femto $ring] [femto $charge]]
            foreach factor $factors {
                lappend cells [femto [dict get $measured split $edge $factor c1]] \
                    [femto [dict get $measured split $edge $factor c2]]
            }
            lappend split_rows $cells

            set of_edge {}
            foreach waveform [dict get $measured waveforms] {
                if {[dict get $waveform edge] eq $edge} {
                    lappend of_edge $waveform
                }
            }
            set fit [usecap::fit::pi $of_edge]
            dict set fits $label $edge $fit
            lappend pi_rows [list $label $edge [femto [dict get $fit c_near]] \
                                 [format %.0f [dict get $fit resistance]] [femto [dict get $fit c_far]] \
                                 [format %.4f [dict get $fit residual]] \
                                 [format %.1f [expr {[dict get $fit worst ramp] * 1e12}]] \
                                 [dict get $fit worst share]]

            set c1 [dict get $measured split $edge 1 c1]
            lappend figure_rows [list $label $edge [femto $ring] [femto $c1] [femto $charge] \
                                     [femto [expr {$ring - $c1}] %+.3f] [femto [expr {$ring - $charge}] %+.3f]]
        }
    }

    set headings {{case "" left} {edge "" left} {ramp ps}}
    lappend headings {ring fF} {charge fF}
    foreach factor $factors {
        lappend headings [list C1 x$factor] [list C2 x$factor]
    }
    lappend lines "Charge split of each case at the ring's ramp times each factor (C1 and C2 in fF):" ""
    lappend lines {*}[usecap::findings::align $headings $split_rows "  "] ""

    set headings {{case "" left} {edge "" left} {C_near fF} {R ohm} {C_far fF} {residual ""} {worst "ramp ps"} {"" share}}
    lappend lines "Pi fitted to the four waveforms of each edge (residual as a share of the settled charge):" ""
    lappend lines {*}[usecap::findings::align $headings $pi_rows "  "] ""

    set headings {{case "" left} {edge "" left} {ring fF} {"C1 x1" fF} {charge fF} {"ring - C1" fF} {"ring - charge" fF}}
    lappend lines "Methods figure, the ring value against C1 at the ring's ramp and against the charge value:" ""
    lappend lines {*}[usecap::findings::align $headings $figure_rows "  "] ""

    # OpenSTA into each candidate
    set candidates [list charge "charge capacitor (saved)" pi "pi per edge"]
    foreach factor $factors {
        lappend candidates c1_$factor "C1 at x$factor"
    }
    set ratios [dict create]
    set listed {}
    foreach measured $cases {
        lassign [lmap field {cell pin case} {dict get $measured $field}] cell pin name
        set label [case_label $cell $pin $name]
        foreach driver $::drivers {
            set reference [usecap::dcalc::reference_of $library $driver]
            set folder [file join $usecap::build $corner_name load_fit \
                            [usecap::deck::file_name "${driver}_${cell}_${pin}_$name"]]
            set delays [dict create pi [project_delays $library $driver $folder pi \
                                            [pi_lines $reference [dict get $fits $label]]]]
            foreach factor $factors {
                set loads [dict create]
                foreach edge {rise fall} {
                    dict set loads $edge [dict get $measured split $edge $factor c1]
                }
                dict set delays c1_$factor [project_delays $library $driver $folder c1_x$factor \
                                                [usecap::playback::port_loads $reference $loads]]
            }

            foreach slew $::slews {
                foreach edge {rise fall} {
                    set row [saved_row $rows $corner_name $driver $cell $pin $name $slew $edge]
                    set where [row_label $driver $cell $pin $name $slew $edge]

                    # The release measures a merged group as its first cell, which
                    # need not be the class's, so the charge values may differ in
                    # their last digits. A larger move means the rows are stale.
                    set charge [dict get $measured charge $edge]
                    if {abs([dict get $row charge_load] - $charge) > 1e-3 * $charge} {
                        error "the saved row of $where was timed into [femto [dict get $row charge_load]] fF,\
                               not the measured [femto $charge] fF, so the dcalc rows of $corner_name are stale"
                    }
                    set netlist [dict get $row netlist_delay]
                    dict lappend ratios charge [list [dict get $row delay_ratio] $where]
                    set listed_row [list [usecap::findings::short_driver $driver] $label \
                                        [format %.1f [expr {$slew * 1e12}]] $edge \
                                        [format %.2f [expr {$netlist * 1e12}]]]
                    foreach key [dict keys $delays] {
                        set delay [dict get $delays $key [list $slew $edge]]
                        set ratio [usecap::playback::ratio $delay $netlist]
                        dict lappend ratios $key [list $ratio $where]
                        if {$key in {pi c1_1}} {
                            lappend listed_row [format %.2f [expr {$delay * 1e12}]] [format %.3f $ratio]
                        }
                    }
                    lappend listed $listed_row
                }
            }
        }
    }

    set summary {}
    foreach {key name} $candidates {
        set within 0
        set worst {-1 ""}
        foreach entry [dict get $ratios $key] {
            if {[lindex $entry 0] <= 1} {
                incr within
            }
            if {[lindex $entry 0] > [lindex $worst 0]} {
                set worst $entry
            }
        }
        lappend summary [list $name $within [llength [dict get $ratios $key]] \
                             [format %.3f [lindex $worst 0]] [lindex $worst 1]]
    }
    lappend lines "OpenSTA into each candidate load against the netlist delay of the saved rows:" ""
    lappend lines {*}[usecap::findings::align {{candidate "" left} {within ""} {rows ""} {worst ratio} {"worst row" "" left}} \
                          $summary "  "] ""

    set headings {{driver "" left} {case "" left} {slew ps} {edge "" left} {netlist ps}
                  {pi ps} {pi ratio} {"C1 x1" ps} {"C1 x1" ratio}}
    lappend lines "Every row into the pi and into C1 at the ring's ramp:" ""
    lappend lines {*}[usecap::findings::align $headings $listed "  "] ""
    return $lines
}

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

if {[catch {
    foreach corner_name $corner_names {
        if {$corner_name ni $liberty_corners} {
            error "the dcalc rows hold at the corners with a shipped Liberty ([join $liberty_corners {, }]), not at $corner_name"
        }
    }
    if {[llength [lsort -unique $corner_names]] != [llength $corner_names]} {
        error "USECAP_CORNERS names a corner twice: $corner_names"
    }
    set commit [usecap::commit_of]
    set started [clock seconds]

    # every input ahead of the ngspice runs
    set inputs [dict create]
    set tasks {}
    set owners {}
    foreach corner_name $corner_names {
        set corner [usecap::corner_of -corner $corner_name]
        dict set inputs $corner_name corner $corner
        dict set inputs $corner_name library [usecap::driver_library $corner]
        set rows [saved_rows $corner_name]
        dict set inputs $corner_name rows $rows

        set by_cell [dict create]
        foreach item [usecap::waveform::class $corner [dict values $rows]] {
            lassign $item cell pin name measured_as
            if {$cell eq $measured_as} {
                dict lappend by_cell $cell [list $pin $name]
                foreach driver $drivers {
                    foreach slew $slews {
                        foreach edge {rise fall} {
                            saved_row $rows $corner_name $driver $cell $pin $name $slew $edge
                        }
                    }
                }
            }
        }
        dict for {cell items} $by_cell {
            lappend tasks [list cell_waveforms $corner $cell $items $factors]
            lappend owners $corner_name
        }
    }

    set measured [dict create]
    foreach outcome [usecap::jobs::run $tasks $jobs] corner_name $owners {
        lassign $outcome status value
        if {$status ne "ok"} {
            error "$corner_name: $value"
        }
        dict lappend measured $corner_name {*}$value
    }

    set body {}
    foreach corner_name $corner_names {
        set input [dict get $inputs $corner_name]
        lappend body {*}[corner_lines [dict get $input corner] [dict get $input library] \
                             [dict get $measured $corner_name] [dict get $input rows] $factors]
    }
    set minutes [expr {([clock seconds] - $started) / 60.0}]

    set lines [list "Made by `$command` at commit [expr {$commit eq "" ? "(none)" : $commit}],\
                     [format %.1f $minutes] minutes with $jobs workers." ""]
    lappend lines \
        "Each corner takes the cases whose saved dcalc or playback rows miss on the measured capacitor, measured\
         as the cell whose core side they share. The charge deck runs at the ring's ramps times each factor, C1 is the charge to\
         the 50% crossing and C2 the charge from there to the settled point, each over half the swing." \
        "A row's ratio is abs(delay - netlist) / max(5% of netlist, 2 ps), and a row is within at a ratio of 1\
         or less. OpenSTA times the project driver Liberty under dmp_ceff_elmore." ""
    lappend lines {*}$body

    set f [open [file join $usecap::root reports load_fit.txt] w]
    puts -nonewline $f [join $lines \n]
    close $f
} message]} {
    puts stderr "load_fit: $message"
    exit 1
}
