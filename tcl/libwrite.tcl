# ------------------------------------------------------------------
# libwrite.tcl    Project Liberty writer and usecap::characterise
# ------------------------------------------------------------------

namespace eval usecap::libwrite {
    variable generator "tcl/libwrite.tcl"
    variable command   "sta -no_init -no_splash -exit bench/drivers.tcl"
}

proc usecap::libwrite::number {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc usecap::libwrite::numbers {values scale} {
    set texts {}
    foreach value $values {
        lappend texts [number [expr {$value / $scale}]]
    }
    return [join $texts ", "]
}

# Library name from the kit's: sg13g2_stdcell_typ_1p20V_25C gives
# usecap_drivers_typ_1p20V_25C.
proc usecap::libwrite::library_name {kit_name} {
    if {![regsub {^sg13g2_stdcell_} $kit_name {} suffix] || $suffix eq ""} {
        error "libwrite: kit library $kit_name does not start with sg13g2_stdcell_"
    }
    return usecap_drivers_$suffix
}

# Scales of the kit header: time, capacitance, energy and leakage.
proc usecap::libwrite::scales {header} {
    set leakage [dict get $header leakage_scale]
    if {$leakage eq ""} {
        error "libwrite: the kit header has no leakage_power_unit"
    }
    return [dict create \
        time    [dict get $header time_scale] \
        cap     [dict get $header cap_scale] \
        energy  [expr {[dict get $header cap_scale] * pow([dict get $header voltage_scale], 2)}] \
        leakage $leakage \
        voltage [dict get $header voltage_scale]]
}

proc usecap::libwrite::table {indent name template slews loads rows scales scale} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad  index_1 (\"[numbers $slews [dict get $scales time]]\");"
    lappend lines "$pad  index_2 (\"[numbers $loads [dict get $scales cap]]\");"
    set texts {}
    foreach row $rows {
        lappend texts "$pad    \"[numbers $row $scale]\""
    }
    lappend lines "$pad  values ( \\"
    lappend lines "[join $texts ", \\\n"] \\"
    lappend lines "$pad  );"
    lappend lines "$pad\}"
    return $lines
}

# groups: template group, name prefix and first variable, a triple
# each; the driver cells take both, the receiver the delay one alone.
proc usecap::libwrite::templates {cell scales {groups {lu_table_template delay input_net_transition
                                                       power_lut_template energy input_transition_time}}} {
    set name [dict get $cell cell]
    set lines {}
    foreach {group prefix first} $groups {
        lappend lines "  $group (${prefix}_$name) \{"
        lappend lines "    variable_1 : $first;"
        lappend lines "    variable_2 : total_output_net_capacitance;"
        lappend lines "    index_1 (\"[numbers [dict get $cell slews] [dict get $scales time]]\");"
        lappend lines "    index_2 (\"[numbers [dict get $cell loads] [dict get $scales cap]]\");"
        lappend lines "  \}"
    }
    return $lines
}

# Leakage conditions by input level, as Liberty when strings.
proc usecap::libwrite::when {input level} {
    return [expr {$level ? $input : "!$input"}]
}

proc usecap::libwrite::cell {cell scales} {
    set name [dict get $cell cell]
    set input [dict get $cell input]
    set output [dict get $cell output]
    set slews [dict get $cell slews]
    set loads [dict get $cell loads]
    set tables [dict get $cell tables]
    set leakage [dict get $cell leakage]
    set mean [expr {([dict get $leakage 0] + [dict get $leakage 1]) / 2.0}]
    set capacitance [dict get $cell capacitance]
    set cap [dict get $scales cap]

    set lines [list "  cell ($name) \{"]
    lappend lines "    area : [number [dict get $cell area]];"
    lappend lines "    cell_leakage_power : [number [expr {$mean / [dict get $scales leakage]}]];"
    foreach level {0 1} {
        lappend lines "    leakage_power () \{"
        lappend lines "      when : \"[when $input $level]\";"
        lappend lines "      value : [number [expr {[dict get $leakage $level] / [dict get $scales leakage]}]];"
        lappend lines "    \}"
    }
    foreach {pg type} {VDD primary_power VSS primary_ground} {
        lappend lines "    pg_pin ($pg) \{"
        lappend lines "      pg_type : $type;"
        lappend lines "      voltage_name : $pg;"
        lappend lines "    \}"
    }

    lappend lines "    pin ($input) \{"
    lappend lines "      direction : input;"
    lappend lines "      related_power_pin : VDD;"
    lappend lines "      related_ground_pin : VSS;"
    lappend lines "      capacitance : [number [expr {([dict get $capacitance rise] + [dict get $capacitance fall]) / 2.0 / $cap}]];"
    lappend lines "      rise_capacitance : [number [expr {[dict get $capacitance rise] / $cap}]];"
    lappend lines "      fall_capacitance : [number [expr {[dict get $capacitance fall] / $cap}]];"
    lappend lines "      max_transition : [number [expr {[lindex $slews end] / [dict get $scales time]}]];"
    lappend lines "    \}"

    lappend lines "    pin ($output) \{"
    lappend lines "      direction : output;"
    lappend lines "      function : \"[dict get $cell function]\";"
    lappend lines "      related_power_pin : VDD;"
    lappend lines "      related_ground_pin : VSS;"
    lappend lines "      max_capacitance : [number [expr {[dict get $cell max_capacitance] / $cap}]];"
    lappend lines "      timing () \{"
    lappend lines "        related_pin : \"$input\";"
    lappend lines "        timing_sense : [dict get $cell sense];"
    lappend lines "        timing_type : combinational;"
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines {*}[table 8 $table delay_$name $slews $loads \
                              [dict get $tables $table] $scales [dict get $scales time]]
    }
    lappend lines "      \}"
    lappend lines "      internal_power () \{"
    lappend lines "        related_pin : \"$input\";"
    lappend lines "        related_pg_pin : VDD;"
    foreach table {rise_power fall_power} {
        lappend lines {*}[table 8 $table energy_$name $slews $loads \
                              [dict get $tables $table] $scales [dict get $scales energy]]
    }
    lappend lines "      \}"
    lappend lines "    \}"
    lappend lines "  \}"
    return $lines
}

# Library group from its opening line to the default conditions.
# rails: voltage_map names and volts, in the order written.
proc usecap::libwrite::head {name header rails} {
    set conditions [dict get $header operating_conditions]
    set lines [list \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"[dict get $header time_unit]\";" \
        "  voltage_unit : \"[dict get $header voltage_unit]\";" \
        "  leakage_power_unit : \"[dict get $header leakage_power_unit]\";" \
        "  capacitive_load_unit ([join [dict get $header capacitive_load_unit] {, }]);" \
        "  nom_process : [number [dict get $header nom_process]];" \
        "  nom_temperature : [number [dict get $header nom_temperature]];" \
        "  nom_voltage : [number [dict get $header nom_voltage]];"]
    foreach {rail volts} $rails {
        lappend lines "  voltage_map ($rail, [number $volts]);"
    }
    dict for {attribute value} [dict get $header thresholds] {
        lappend lines "  $attribute : [number $value];"
    }
    lappend lines "  slew_derate_from_library : [number [dict get $header slew_derate_from_library]];"
    lappend lines "  operating_conditions ([dict get $conditions name]) \{"
    foreach key {process temperature voltage} {
        lappend lines "    $key : [number [dict get $conditions $key]];"
    }
    lappend lines "  \}"
    lappend lines "  default_operating_conditions : [dict get $conditions name];"
    return $lines
}

# Whole library of one corner. header: the kit stdcell header dict;
# kit_name: the kit library's name; cells: results of
# usecap::characterise::cell at that corner.
proc usecap::libwrite::library {header kit_name cells} {
    variable generator
    variable command
    if {![llength $cells]} {
        error "libwrite: no cell to write for $kit_name"
    }
    set name [library_name $kit_name]
    set scales [scales $header]
    set vdd [dict get $header operating_conditions voltage]
    foreach cell $cells {
        if {abs([dict get $cell vdd] - $vdd * [dict get $scales voltage]) > 1e-9} {
            error "libwrite: [dict get $cell cell] was characterised at [dict get $cell vdd] V, not at the $vdd V of $kit_name"
        }
    }

    set lines [list \
        "/* ----------------------------------------------------------------" \
        "   $name.lib    Project driver cells, generated" \
        "   ----------------------------------------------------------------" \
        "   Generated by $generator from ngspice runs of tcl/characterise.tcl" \
        "   on the kit's stdcell netlist, with the header of $kit_name." \
        "   Command: $command" \
        "   Written afresh by that command; not edited by hand." \
        "*/"]
    lappend lines {*}[head $name $header [list VDD $vdd VSS 0]]
    foreach cell $cells {
        lappend lines {*}[templates $cell $scales]
    }
    foreach cell $cells {
        lappend lines {*}[cell $cell $scales]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------
# Receiver Liberty
# ------------------------------------------------------------------

# Library name from the pad library's: sg13g2_io_typ_1p2V_3p3V_25C
# gives usecap_io_in_typ_1p2V_3p3V_25C.
proc usecap::libwrite::io_library_name {pad_name} {
    if {![regsub {^sg13g2_io_} $pad_name {} suffix] || $suffix eq ""} {
        error "libwrite: pad library $pad_name does not start with sg13g2_io_"
    }
    return usecap_io_in_$suffix
}

# cell: a result of usecap::receiver::cell. Each pin's rails are given
# as power then ground.
proc usecap::libwrite::receiver_cell {cell scales} {
    set name [dict get $cell cell]
    set input [dict get $cell input]
    set output [dict get $cell output]
    set slews [dict get $cell slews]
    set loads [dict get $cell loads]
    set tables [dict get $cell tables]
    set domains [dict get $cell domains]

    set lines [list "  cell ($name) \{"]
    lappend lines "    area : [number [dict get $cell area]];"
    foreach pin [list $input $output] {
        foreach rail [dict get $domains $pin] type {primary_power primary_ground} {
            lappend lines "    pg_pin ($rail) \{"
            lappend lines "      pg_type : $type;"
            lappend lines "      voltage_name : $rail;"
            lappend lines "    \}"
        }
    }

    lassign [dict get $domains $input] power ground
    lappend lines "    pin ($input) \{"
    lappend lines "      direction : input;"
    lappend lines "      is_pad : true;"
    lappend lines "      related_power_pin : $power;"
    lappend lines "      related_ground_pin : $ground;"
    lappend lines "      max_transition : [number [expr {[lindex $slews end] / [dict get $scales time]}]];"
    lappend lines "    \}"

    lassign [dict get $domains $output] power ground
    lappend lines "    pin ($output) \{"
    lappend lines "      direction : output;"
    lappend lines "      function : \"[dict get $cell function]\";"
    lappend lines "      related_power_pin : $power;"
    lappend lines "      related_ground_pin : $ground;"
    lappend lines "      max_capacitance : [number [expr {[lindex $loads end] / [dict get $scales cap]}]];"
    lappend lines "      timing () \{"
    lappend lines "        related_pin : \"$input\";"
    lappend lines "        timing_sense : [dict get $cell sense];"
    lappend lines "        timing_type : combinational;"
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines {*}[table 8 $table delay_$name $slews $loads \
                              [dict get $tables $table] $scales [dict get $scales time]]
    }
    lappend lines "      \}"
    lappend lines "    \}"
    lappend lines "  \}"
    return $lines
}

# The receiver library of one corner. header: the pad library's header
# dict; pad_name: its name; cell: a result of usecap::receiver::cell.
proc usecap::libwrite::receiver_library {header pad_name cell} {
    variable generator
    set name [io_library_name $pad_name]
    set scales [scales $header]
    set voltage_map [dict get $header voltage_map]
    set rails {}
    dict for {pin pair} [dict get $cell domains] {
        foreach rail $pair {
            if {![dict exists $voltage_map $rail]} {
                error "libwrite: $pad_name has no voltage_map for $rail"
            }
            lappend rails $rail [expr {[dict get $voltage_map $rail] / [dict get $scales voltage]}]
        }
    }
    foreach rail {vdd iovdd} {
        if {abs([dict get $cell $rail] - [dict get $voltage_map $rail]) > 1e-9} {
            error "libwrite: [dict get $cell cell] was characterised at $rail [dict get $cell $rail] V,\
                not at the [dict get $voltage_map $rail] V of $pad_name"
        }
    }

    set lines [list \
        "/* ----------------------------------------------------------------" \
        "   $name.lib    Project receiver arc, generated" \
        "   ----------------------------------------------------------------" \
        "   Generated by $generator from ngspice runs of tcl/receiver.tcl" \
        "   on the kit's sg13g2_io netlist, with the header of $pad_name." \
        "   Command: sta -no_init -no_splash -exit bench/receiver.tcl" \
        "   Written afresh by that command; not edited by hand." \
        "   cell_rise is negative at slow pad slews, where p2c switches" \
        "   before the pad reaches its delay threshold." \
        "*/"]
    lappend lines {*}[head $name $header $rails]
    lappend lines {*}[templates $cell $scales {lu_table_template delay input_net_transition}]
    lappend lines {*}[receiver_cell $cell $scales]
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------
# usecap::characterise
# ------------------------------------------------------------------

usecap::define_command usecap::characterise \
    {[-corners corners] [-cells cells] [-output folder] [-jobs count] [-saved]}

proc usecap::saved_path {output corner cell} {
    return [file join $output data $corner $cell.dict]
}

# Characterises the cells at each corner, one worker a cell and corner,
# and writes one Liberty a corner. The results are kept beside the
# Liberty, so that -saved writes the files again without ngspice.
# Returns the paths written.
proc usecap::characterise {args} {
    set options [parse_options usecap::characterise [list \
        -corners $usecap::characterise::corners \
        -cells   $usecap::characterise::cells \
        -output  [file join [pwd] build liberty] \
        -jobs    [usecap::jobs::cores] \
        -saved   flag] $args]
    set output [file normalize [dict get $options -output]]
    set saved [dict get $options -saved]
    set started [clock milliseconds]

    set tasks {}
    set keys {}
    foreach name [dict get $options -corners] {
        set corner [corner_of -corner $name]
        set corner_of($name) $corner
        foreach cell [dict get $options -cells] {
            if {$saved} {
                lappend tasks [list usecap::deck::read_text [saved_path $output $name $cell]]
            } else {
                lappend tasks [list usecap::characterise::cell $corner $cell]
            }
            lappend keys [list $name $cell]
        }
    }
    set errors {}
    foreach outcome [usecap::jobs::run $tasks [dict get $options -jobs]] key $keys {
        lassign $outcome status value
        lassign $key name cell
        if {$status ne "ok"} {
            lappend errors $value
            continue
        }
        lappend results($name) $value
        if {!$saved} {
            file mkdir [file dirname [saved_path $output $name $cell]]
            usecap::deck::write [saved_path $output $name $cell] $value
        }
        progress [format "%s %s, %d slews by %d loads, %d ngspice runs, %.1f s" $name $cell \
                      [llength [dict get $value slews]] [llength [dict get $value loads]] \
                      [dict get $value runs] [dict get $value seconds]]
    }
    if {[llength $errors]} {
        error "usecap::characterise: [llength $errors] of [llength $tasks] cells failed, so no Liberty is written:\n[join $errors \n]"
    }

    file mkdir $output
    set written {}
    foreach name [dict get $options -corners] {
        set corner $corner_of($name)
        set kit_name [file rootname [file tail [dict get $corner stdcell_lib]]]
        set text [usecap::libwrite::library [dict get $corner stdcell] $kit_name $results($name)]
        set path [file join $output [usecap::libwrite::library_name $kit_name].lib]
        usecap::deck::write $path $text
        progress "wrote $path"
        lappend written $path
    }
    progress [format "%d cells at %d corners characterised in %.1f s with %d workers" \
                  [llength [dict get $options -cells]] [llength [dict get $options -corners]] \
                  [expr {([clock milliseconds] - $started) / 1000.0}] [dict get $options -jobs]]
    return $written
}
