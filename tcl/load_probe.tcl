# ------------------------------------------------------------------
# load_probe.tcl    Load inputs that OpenSTA's report_dcalc honours
# ------------------------------------------------------------------

namespace eval usecap::load_probe {
    variable driver  sg13g2_inv_8
    variable library usecap_drivers_typ_1p20V_25C.lib
    variable loads   load_probe.lib

    # Each side names its load cell, SPEF, read_spef flags and the
    # commands run after link_design, in pF, ns and ohms. The driver
    # Liberty sets no pulling_resistance_unit, so OpenSTA takes Rpi of
    # set_pi_model in ohms. set_pi_model_cmd takes farads and ohms.
    variable sides {
        pi_500              {lines {{sta::set_pi_model driver/Y 0.010 500 0.050}}}
        pi_2000             {lines {{sta::set_pi_model driver/Y 0.010 2000 0.050}}}
        pi_500_rise_2000    {lines {{sta::set_pi_model driver/Y 0.010 500 0.050}
                                    {sta::set_pi_model_cmd [get_pins driver/Y] rise all 10e-15 2000 50e-15}}}
        pi_500_fall_2000    {lines {{sta::set_pi_model driver/Y 0.010 500 0.050}
                                    {sta::set_pi_model_cmd [get_pins driver/Y] fall all 10e-15 2000 50e-15}}}
        pi_small_500        {lines {{sta::set_pi_model driver/Y 0.005 500 0.015}}}
        pi_small_2000       {lines {{sta::set_pi_model driver/Y 0.005 2000 0.015}}}
        pi_500_pin_rise     {cell usecap_probe_load_rise
                             lines {{sta::set_pi_model driver/Y 0.010 500 0.050}}}
        pi_500_elmore_short {lines {{sta::set_pi_model driver/Y 0.010 500 0.050}
                                    {sta::set_elmore driver/Y load/A 0.05}}}
        pi_500_elmore_long  {lines {{sta::set_pi_model driver/Y 0.010 500 0.050}
                                    {sta::set_elmore driver/Y load/A 0.5}}}

        spef_base           {spef load_probe_base.spef}
        spef_far_resistor   {spef load_probe_far_resistor.spef}
        spef_far_capacitor  {spef load_probe_far_capacitor.spef}
        spef_pin_rise       {spef load_probe_base.spef cell usecap_probe_load_rise}
        spef_pin_fall       {spef load_probe_base.spef cell usecap_probe_load_fall}
        spef_load_rise      {spef load_probe_base.spef lines {{set_load -rise -pin_load 0.015 [get_ports y]}}}
        spef_load_fall      {spef load_probe_base.spef lines {{set_load -fall -pin_load 0.015 [get_ports y]}}}
        included_base       {spef load_probe_base.spef flags -pin_cap_included}
        included_pin_rise   {spef load_probe_base.spef flags -pin_cap_included cell usecap_probe_load_rise}
        included_load_rise  {spef load_probe_base.spef flags -pin_cap_included
                             lines {{set_load -rise -pin_load 0.015 [get_ports y]}}}

        net_subtract_15     {lines {{set_load -subtract_pin_load 0.015 [get_nets y]}}}
        net_subtract_45     {lines {{set_load -subtract_pin_load 0.045 [get_nets y]}}}
        receiver_low        {cell usecap_probe_receiver_low}
        receiver_high       {cell usecap_probe_receiver_high}
        receiver_low_spef   {cell usecap_probe_receiver_low spef load_probe_base.spef}
        receiver_high_spef  {cell usecap_probe_receiver_high spef load_probe_base.spef}
        arc_low             {cell usecap_probe_arc_low}
        arc_high            {cell usecap_probe_arc_high}
        arc_low_spef        {cell usecap_probe_arc_low spef load_probe_base.spef}
        arc_high_spef       {cell usecap_probe_arc_high spef load_probe_base.spef}
    }

    # name, input with its values A / B, delay calculator, edge the
    # input names, side A, side B
    variable cases {
        pi                   "set_pi_model, Rpi 500 / 2000 ohm"                         dmp_ceff_elmore both pi_500              pi_2000
        pi_prima             "set_pi_model, Rpi 500 / 2000 ohm"                         prima           both pi_500              pi_2000
        pi_rise_only         "set_pi_model_cmd rise, Rpi 500 / 2000 ohm"                dmp_ceff_elmore rise pi_500              pi_500_rise_2000
        pi_fall_only         "set_pi_model_cmd fall, Rpi 500 / 2000 ohm"                dmp_ceff_elmore fall pi_500              pi_500_fall_2000
        pi_below_pin         "set_pi_model of 20 fF, Rpi 500 / 2000 ohm"                dmp_ceff_elmore both pi_small_500        pi_small_2000
        pi_pin_rise          "rise_capacitance 30 / 45 fF beside set_pi_model"          dmp_ceff_elmore rise pi_500              pi_500_pin_rise
        pi_elmore            "set_elmore 0.05 / 0.5 ns beside set_pi_model"             dmp_ceff_elmore both pi_500_elmore_short pi_500_elmore_long
        spef_resistor        "SPEF far resistor 0.5 / 2 kohm"                           dmp_ceff_elmore both spef_base           spef_far_resistor
        spef_resistor_prima  "SPEF far resistor 0.5 / 2 kohm"                           prima           both spef_base           spef_far_resistor
        spef_capacitor       "SPEF far capacitor 50 / 80 fF"                            dmp_ceff_elmore both spef_base           spef_far_capacitor
        spef_capacitor_prima "SPEF far capacitor 50 / 80 fF"                            prima           both spef_base           spef_far_capacitor
        spef_pin_rise        "rise_capacitance 30 / 45 fF beside SPEF"                  dmp_ceff_elmore rise spef_base           spef_pin_rise
        spef_pin_fall        "fall_capacitance 30 / 45 fF beside SPEF"                  dmp_ceff_elmore fall spef_base           spef_pin_fall
        spef_pin_rise_prima  "rise_capacitance 30 / 45 fF beside SPEF"                  prima           rise spef_base           spef_pin_rise
        spef_pin_fall_prima  "fall_capacitance 30 / 45 fF beside SPEF"                  prima           fall spef_base           spef_pin_fall
        spef_load_rise       "set_load -rise -pin_load 0 / 15 fF beside SPEF"           dmp_ceff_elmore rise spef_base           spef_load_rise
        spef_load_fall       "set_load -fall -pin_load 0 / 15 fF beside SPEF"           dmp_ceff_elmore fall spef_base           spef_load_fall
        spef_load_rise_prima "set_load -rise -pin_load 0 / 15 fF beside SPEF"           prima           rise spef_base           spef_load_rise
        spef_load_fall_prima "set_load -fall -pin_load 0 / 15 fF beside SPEF"           prima           fall spef_base           spef_load_fall
        included_pin_rise    "rise_capacitance 30 / 45 fF beside -pin_cap_included"     dmp_ceff_elmore rise included_base       included_pin_rise
        included_load_rise   "set_load -rise 0 / 15 fF beside -pin_cap_included"        dmp_ceff_elmore rise included_base       included_load_rise
        net_subtract         "set_load -subtract_pin_load on the net, 15 / 45 fF"       dmp_ceff_elmore both net_subtract_15     net_subtract_45
        receiver_pin         "receiver_capacitance in pin, 30 / 60 fF"                  dmp_ceff_elmore both receiver_low        receiver_high
        receiver_pin_spef    "receiver_capacitance in pin, 30 / 60 fF, with SPEF"       dmp_ceff_elmore both receiver_low_spef   receiver_high_spef
        receiver_pin_prima   "receiver_capacitance in pin, 30 / 60 fF, with SPEF"       prima           both receiver_low_spef   receiver_high_spef
        receiver_arc         "receiver_capacitance in timing, 30 / 60 fF"               dmp_ceff_elmore both arc_low             arc_high
        receiver_arc_spef    "receiver_capacitance in timing, 30 / 60 fF, with SPEF"    dmp_ceff_elmore both arc_low_spef        arc_high_spef
        receiver_arc_prima   "receiver_capacitance in timing, 30 / 60 fF, with SPEF"    prima           both arc_low_spef        arc_high_spef
        receiver_arc_ccs     "receiver_capacitance in timing, 30 / 60 fF, with SPEF"    ccs_ceff        both arc_low_spef        arc_high_spef
    }

    variable runs
}

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

proc usecap::load_probe::case_folder {} {
    return [file join $usecap::root tests cases]
}

proc usecap::load_probe::driver_library {} {
    variable library
    return [file join $usecap::root liberty generated $library]
}

proc usecap::load_probe::readable {path} {
    if {![file readable $path]} {
        error "load_probe: $path is missing"
    }
    return $path
}

proc usecap::load_probe::reference {} {
    variable driver
    return [usecap::dcalc::reference_of [readable [driver_library]] $driver]
}

proc usecap::load_probe::case_of {name} {
    variable cases
    foreach {key input calculator edge a b} $cases {
        if {$key eq $name} {
            return [dict create name $key input $input calculator $calculator edge $edge a $a b $b]
        }
    }
    error "load_probe: no case $name"
}

proc usecap::load_probe::side_of {name} {
    variable sides
    if {![dict exists $sides $name]} {
        error "load_probe: no side $name"
    }
    return [dict get $sides $name]
}

proc usecap::load_probe::names {} {
    variable cases
    set names {}
    foreach {key input calculator edge a b} $cases {
        lappend names $key
    }
    return $names
}

# ------------------------------------------------------------------
# OpenSTA runs
# ------------------------------------------------------------------

proc usecap::load_probe::netlist {cell} {
    variable driver
    set reference [reference]
    return [join [list \
        "// usecapcheck: $driver into one $cell and the output port" \
        "module load_probe (a, y);" \
        "  input  a;" \
        "  output y;" \
        "" \
        "  $driver driver (.[dict get $reference input](a), .[dict get $reference output](y));" \
        "  $cell load (.A(y));" \
        "endmodule" ""] \n]
}

# side: a dict as in sides. The driver's Liberty is read first, because
# OpenSTA takes set_input_transition at its thresholds.
proc usecap::load_probe::script {label calculator side verilog} {
    variable loads
    set reference [reference]
    set lines [list \
        "# usecapcheck: load probe $label under $calculator" \
        [list read_liberty [driver_library]] \
        [list read_liberty [readable [file join [case_folder] $loads]]] \
        [list read_verilog $verilog] \
        "link_design load_probe" \
        "" \
        "set_input_transition [dict get $reference slew_value] \[get_ports a\]" \
        [list set_delay_calculator $calculator]]
    if {[dict exists $side spef]} {
        set spef [readable [file join [case_folder] [dict get $side spef]]]
        set flags [expr {[dict exists $side flags] ? [dict get $side flags] : ""}]
        lappend lines [list read_spef {*}$flags $spef]
    }
    if {[dict exists $side lines]} {
        lappend lines {*}[dict get $side lines]
    }
    lappend lines "" \
        "puts {@@usecap probe}" \
        "report_dcalc -from driver/A -to driver/Y -max -digits $usecap::dcalc::digits" \
        "puts {@@usecap end}" ""
    return [join $lines \n]
}

# Delay, load and reduced pi of each output edge, in the driver
# Liberty's units. Any warning or error of OpenSTA fails by its line.
proc usecap::load_probe::measure {label calculator side} {
    set reference [reference]
    set cell [expr {[dict exists $side cell] ? [dict get $side cell] : "usecap_probe_load"}]
    set folder [file join $usecap::build load_probe]
    file mkdir $folder
    set verilog [file join $folder [usecap::deck::file_name load_probe_$cell.v]]
    set path [file join $folder [usecap::deck::file_name ${calculator}_$label.tcl]]
    usecap::deck::write $verilog [netlist $cell]
    usecap::deck::write $path [script $label $calculator $side $verilog]

    set sections [usecap::dcalc::parse_output [usecap::dcalc::run_sta $path] "OpenSTA output of $path"]
    set arcs [dict get $sections probe]
    set result [dict create]
    foreach edge {rise fall} {
        set arc [usecap::dcalc::arc_of $arcs $reference $edge "probe of $path"]
        dict set result $edge [dict create delay [dict get $arc delay] load [dict get $arc load] pi [dict get $arc pi]]
    }
    return $result
}

# One run a side and calculator, kept for the other cases that share it
proc usecap::load_probe::measured {calculator name} {
    variable runs
    if {![info exists runs($calculator,$name)]} {
        set runs($calculator,$name) [measure $name $calculator [side_of $name]]
    }
    return $runs($calculator,$name)
}

proc usecap::load_probe::run {name} {
    set case [case_of $name]
    foreach side {a b} {
        dict set case result_$side [measured [dict get $case calculator] [dict get $case $side]]
    }
    return $case
}

# ------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------

# A change beyond the last digit that report_dcalc prints
proc usecap::load_probe::moves {case edge} {
    set a [dict get $case result_a $edge delay]
    set b [dict get $case result_b $edge delay]
    return [expr {abs($b - $a) > 0.5 * pow(10, -$usecap::dcalc::digits)}]
}

# yes where the input moved the edge it names and left the other
proc usecap::load_probe::per_edge {case} {
    set rise [moves $case rise]
    set fall [moves $case fall]
    if {!$rise && !$fall} {
        return -
    }
    switch -- [dict get $case edge] {
        rise    { return [expr {$rise && !$fall ? "yes" : "no"}] }
        fall    { return [expr {$fall && !$rise ? "yes" : "no"}] }
        default { return no }
    }
}

# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

proc usecap::load_probe::table {} {
    set time_scale [dict get [reference] time_scale]
    set form "  %-58s  %-15s  %9s  %9s  %9s  %9s  %-5s  %s"
    set lines [list [format $form input calculator "rise A" "rise B" "fall A" "fall B" moves "per edge"] \
                   [string trimright [format $form "" "" (ps) (ps) (ps) (ps) "" ""]]]
    foreach name [names] {
        # A run that OpenSTA ends makes a row, and every other error
        # (a missing input, a warning) ends the table.
        if {[catch {run $name} case options]} {
            if {![string match "dcalc: OpenSTA failed on *" $case]} {
                return -options $options $case
            }
            set reason [lindex [split $case |] end]
            set case [case_of $name]
            lappend lines [format $form [dict get $case input] [dict get $case calculator] - - - - - \
                               "OpenSTA fails: [string trim $reason]"]
            continue
        }
        set figures {}
        foreach edge {rise fall} {
            foreach side {a b} {
                lappend figures [format %.3f [expr {[dict get $case result_$side $edge delay] * $time_scale * 1e12}]]
            }
        }
        set moved [expr {[moves $case rise] || [moves $case fall] ? "yes" : "no"}]
        lappend lines [format $form [dict get $case input] [dict get $case calculator] {*}$figures \
                           $moved [per_edge $case]]
    }
    return $lines
}
