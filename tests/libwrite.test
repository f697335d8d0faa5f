# ------------------------------------------------------------------
# libwrite.test    Liberty writer on a made-up cell
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

file mkdir $usecap::build

# ------------------------------------------------------------------
# A made-up inverter
# ------------------------------------------------------------------

# Every entry differs, and each table is offset from the others, so a
# swapped axis, edge or table shows in any one value.
set slews {20e-12 100e-12 400e-12}
set loads {8e-15 16e-15 64e-15 200e-15}

proc made_table {offset} {
    set rows {}
    for {set i 0} {$i < [llength $::slews]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $::loads]} {incr j} {
            lappend row [expr {($offset + 10 * ($i + 1) + $j + 1) * 1e-12}]
        }
        lappend rows $row
    }
    return $rows
}

proc made_energy {offset} {
    set rows {}
    foreach row [made_table $offset] {
        lappend rows [lmap value $row {expr {$value * 1e-3}}]
    }
    return $rows
}

set made [dict create \
    cell            usecap_inv \
    input           A \
    output          Y \
    function        !A \
    sense           negative_unate \
    area            7.5 \
    max_capacitance 200e-15 \
    vdd             1.2 \
    slews           $slews \
    loads           $loads \
    tables          [dict create \
                         cell_rise       [made_table 0] \
                         cell_fall       [made_table 100] \
                         rise_transition [made_table 200] \
                         fall_transition [made_table 300] \
                         rise_power      [made_energy 400] \
                         fall_power      [made_energy 500]] \
    capacitance     {rise 2.5e-15 fall 2.25e-15} \
    leakage         {0 150e-12 1 250e-12}]

proc kit_header {} {
    if {![info exists ::header_cache]} {
        set corner [usecap::corner_of -corner typ_1p2V_3p3V_25C]
        set ::header_cache [dict get $corner stdcell]
    }
    return $::header_cache
}

proc written {} {
    if {![info exists ::written_cache]} {
        set text [usecap::libwrite::library [kit_header] sg13g2_stdcell_typ_1p20V_25C [list $::made]]
        set ::written_cache [file join $usecap::build usecap_drivers_made.lib]
        usecap::deck::write $::written_cache $text
    }
    return $::written_cache
}

proc read_back {} {
    return [usecap::liberty::read [written] -cells usecap_inv]
}

# ------------------------------------------------------------------
# Read back by the project's reader
# ------------------------------------------------------------------

test libwrite-name "library name from the kit's" -body {
    dict get [read_back] library
} -result usecap_drivers_typ_1p20V_25C

test libwrite-header "units, thresholds and conditions are the kit header's" -body {
    set header [dict get [read_back] header]
    set kit [kit_header]
    set differ {}
    foreach key {capacitive_load_unit time_unit voltage_unit leakage_power_unit thresholds
                 nom_voltage nom_temperature nom_process slew_derate_from_library operating_conditions} {
        if {[dict get $header $key] != [dict get $kit $key]} {
            lappend differ $key
        }
    }
    list $differ [dict get $header voltage_map]
} -result {{} {VDD 1.2 VSS 0.0}}

test libwrite-axes "index_1 is the slew and index_2 the load, in the kit's units" -body {
    set table [dict get [lindex [dict get [read_back] cells usecap_inv pins Y timing] 0] tables cell_rise]
    list [dict get $table variable_1] [dict get $table index_1] \
        [dict get $table variable_2] [dict get $table index_2]
} -result {input_net_transition {0.02 0.1 0.4} total_output_net_capacitance {0.008 0.016 0.064 0.2}}

test libwrite-values "each table's rows are its slews" -body {
    set timing [lindex [dict get [read_back] cells usecap_inv pins Y timing] 0]
    list [lindex [dict get $timing tables cell_rise values] 2 1] \
        [lindex [dict get $timing tables cell_fall values] 0 3] \
        [lindex [dict get $timing tables fall_transition values] 1 0]
} -result {0.032 0.114 0.321}

test libwrite-pins "pins, function, sense, capacitances and limit" -body {
    set cell [dict get [read_back] cells usecap_inv]
    set input [dict get $cell pins A]
    set output [dict get $cell pins Y]
    list [dict get $output function] [dict get [lindex [dict get $output timing] 0] timing_sense] \
        [format %.4g [expr {[dict get $output max_capacitance] * 1e15}]] \
        [format %.4g [expr {[dict get $input rise_capacitance] * 1e15}]] \
        [format %.4g [expr {[dict get $input fall_capacitance] * 1e15}]] \
        [format %.4g [expr {[dict get $input capacitance] * 1e15}]]
} -result {!A negative_unate 200 2.5 2.25 2.375}

test libwrite-leakage-energy "leakage by state in pW, energy in pF V^2" -body {
    set text [usecap::deck::read_text [written]]
    list [regexp {when : "!A";\s+value : 150;} $text] [regexp {when : "A";\s+value : 250;} $text] \
        [regexp {cell_leakage_power : 200;} $text] \
        [regexp {rise_power \(energy_usecap_inv\) \{\s+index_1[^;]+;\s+index_2[^;]+;\s+values \( \\\s+"0\.411, } $text]
} -result {1 1 1 1}

# ------------------------------------------------------------------
# OpenSTA reads the entries where the tables put them
# ------------------------------------------------------------------

test libwrite-opensta-entry "report_dcalc at a grid point gives that entry of each edge" -body {
    set folder [file join $usecap::build opensta]
    file mkdir $folder
    usecap::deck::write [file join $folder made.v] [join {
        "module made (a, y);"
        "  input  a;"
        "  output y;"
        "  usecap_inv inverter (.A(a), .Y(y));"
        "endmodule" ""} \n]
    usecap::deck::write [file join $folder made.tcl] [join [list \
        [list read_liberty [written]] \
        [list read_verilog [file join $folder made.v]] \
        "link_design made" \
        "set_input_transition 0.1 \[get_ports a\]" \
        "set_load -pin_load 0.064 \[get_ports y\]" \
        "report_dcalc -from inverter/A -to inverter/Y -digits 6" ""] \n]
    set output [exec sta -no_init -no_splash -exit [file join $folder made.tcl] 2>@1]
    set found {}
    foreach line [split $output \n] {
        regexp {^A ([\^v]) -> Y ([\^v])$} $line -> from to
        if {[regexp {^Delay = (\S+)$} $line -> delay]} {
            lappend found "$from$to $delay"
        }
    }
    list [regexp -nocase {warning|error} $output] $found
} -result {0 {{^v 0.123000} {v^ 0.023000}}}

# ------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------

test libwrite-no-cells "a library with no cell fails" -body {
    usecap::libwrite::library [kit_header] sg13g2_stdcell_typ_1p20V_25C {}
} -returnCodes error -match glob -result {*no cell to write*}

test libwrite-kit-name "a kit library of another name fails" -body {
    usecap::libwrite::library [kit_header] nokit_stdcell_typ [list $made]
} -returnCodes error -match glob -result {*nokit_stdcell_typ does not start with sg13g2_stdcell_*}

test libwrite-other-vdd "a cell characterised at another supply fails" -body {
    set other $made
    dict set other vdd 1.5
    usecap::libwrite::library [kit_header] sg13g2_stdcell_typ_1p20V_25C [list $other]
} -returnCodes error -match glob -result {*usecap_inv was characterised at 1.5 V, not at the 1.2 V*}

test libwrite-no-leakage-unit "a kit header without leakage_power_unit fails" -body {
    set header [kit_header]
    dict set header leakage_scale ""
    usecap::libwrite::library $header sg13g2_stdcell_typ_1p20V_25C [list $made]
} -returnCodes error -match glob -result {*no leakage_power_unit*}

cleanupTests
