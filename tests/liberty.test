# ------------------------------------------------------------------
# liberty.test    Tests for the Liberty reader
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose {body error pass skip}

set test_dir [file dirname [file normalize [info script]]]
source [file join $test_dir .. tcl liberty.tcl]

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

set good_lib [file join $test_dir cases usecap_test_ff.lib]

set scratch_root [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch_dir  [file join $scratch_root usecap_liberty_test_[pid]]
file mkdir $scratch_dir

# Kit files are read in place.  A missing PDK_ROOT or file makes the
# test that needs it fail.
proc kit_file {group name} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref $group lib $name]
    if {![file readable $path]} {
        error "kit file $path is missing"
    }
    return $path
}

proc pad_path {} {
    return [kit_file sg13g2_io sg13g2_io_typ_1p2V_3p3V_25C.lib]
}

proc stdcell_path {} {
    return [kit_file sg13g2_stdcell sg13g2_stdcell_typ_1p20V_25C.lib]
}

proc pad_lib {} {
    if {![info exists ::pad_lib_cache]} {
        set ::pad_lib_cache [usecap::liberty::read [pad_path]]
    }
    return $::pad_lib_cache
}

proc test_lib {} {
    if {![info exists ::test_lib_cache]} {
        set ::test_lib_cache [usecap::liberty::read $::good_lib]
    }
    return $::test_lib_cache
}

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Copies the good test library with each old text replaced by the new
# one.  Every old text must occur exactly once, so a stale edit fails
# instead of producing an unchanged copy.
proc derive {name edits} {
    set text [slurp $::good_lib]
    foreach {old new} $edits {
        set at [string first $old $text]
        if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
            error "derive $name: '$old' does not occur exactly once"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set path [file join $::scratch_dir $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc line_of {path needle} {
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string first $needle $line] >= 0} {
            return $number
        }
    }
    error "'$needle' not found in $path"
}

proc last_line {path} {
    set lines [split [string trimright [slurp $path]] \n]
    return [llength $lines]
}

# Runs a script that must fail and returns its message with the file
# and line replaced by FILE and LINE.
proc failure {script path {line ""}} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {$line ne ""} {
        set message [string map [list "$path:$line:" "FILE:LINE:"] $message]
    }
    return [string map [list $path FILE] $message]
}

proc femto {farads} {
    return [format %.6g [expr {$farads * 1e15}]]
}

proc femto_list {values} {
    return [lmap value $values {femto $value}]
}

proc elapsed {script} {
    set start [clock microseconds]
    uplevel 1 $script
    return [expr {([clock microseconds] - $start) * 1e-6}]
}

# ------------------------------------------------------------------
# Pad library header
# ------------------------------------------------------------------

test liberty-1.1 {pad library name and file} -body {
    set lib [pad_lib]
    list [dict get $lib library] [expr {[dict get $lib file] eq [file normalize [pad_path]]}]
} -result {sg13g2_io_typ_1p2V_3p3V_25C 1}

test liberty-1.2 {pad library units} -body {
    set header [dict get [pad_lib] header]
    list [dict get $header capacitive_load_unit] [dict get $header cap_scale] \
        [dict get $header time_unit] [dict get $header time_scale] \
        [dict get $header voltage_unit] [dict get $header voltage_scale]
} -result {{1 pf} 1e-12 1ns 1e-9 1V 1.0}

test liberty-1.3 {pad library voltage map} -body {
    set rails [dict get [pad_lib] header voltage_map]
    list [dict get $rails vdd] [dict get $rails iovdd] [dict get $rails vss] [dict get $rails iovss]
} -result {1.2 3.3 0.0 0.0}

test liberty-1.4 {pad library thresholds} -body {
    dict get [pad_lib] header thresholds
} -result {input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0\
    output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0\
    slew_lower_threshold_pct_rise 10.0 slew_lower_threshold_pct_fall 10.0\
    slew_upper_threshold_pct_rise 90.0 slew_upper_threshold_pct_fall 90.0}

test liberty-1.5 {pad library nominal corner and operating conditions} -body {
    set header [dict get [pad_lib] header]
    list [dict get $header nom_voltage] [dict get $header nom_temperature] \
        [dict get $header nom_process] [dict get $header operating_conditions]
} -result {1.2 25.0 1.0 {name sg13g2_io_typ_1p2V_3p3V_25C process 1.0 temperature 25.0 voltage 1.2}}

test liberty-1.6 {pad library table templates} -body {
    set template [dict get [pad_lib] templates delay_template_7x6_16]
    list [dict get $template variable_1] [dict get $template variable_2] \
        [dict get $template index_2]
} -result {input_net_transition total_output_net_capacitance {1.0 3.0 7.0 9.0 12.0 15.0}}

# ------------------------------------------------------------------
# Pad library pins
# ------------------------------------------------------------------

test liberty-2.1 {sg13g2_IOPadOut30mA c2p nominal capacitances} -body {
    set pin [usecap::liberty::pin [pad_lib] sg13g2_IOPadOut30mA c2p]
    femto_list [list [dict get $pin capacitance] [dict get $pin rise_capacitance] \
        [dict get $pin fall_capacitance]]
} -result {39.2183 38.0654 40.3712}

test liberty-2.2 {sg13g2_IOPadOut30mA c2p capacitance ranges} -body {
    set pin [usecap::liberty::pin [pad_lib] sg13g2_IOPadOut30mA c2p]
    list [femto_list [dict get $pin rise_capacitance_range]] \
        [femto_list [dict get $pin fall_capacitance_range]]
} -result {{34.1714 40.5906} {36.0774 43.0673}}

test liberty-2.3 {sg13g2_IOPadInOut30mA directions and three_state} -body {
    set lib [pad_lib]
    set result {}
    foreach name {c2p c2p_en pad} {
        set pin [usecap::liberty::pin $lib sg13g2_IOPadInOut30mA $name]
        lappend result $name [dict get $pin direction] [dict get $pin three_state]
    }
    set result
} -result {c2p input {} c2p_en input {} pad inout c2p_en'}

test liberty-2.4 {pg_pin groups are not pins} -body {
    set cells [dict get [pad_lib] cells]
    list [dict keys [dict get $cells sg13g2_IOPadIOVdd pins]] \
        [dict keys [dict get $cells sg13g2_IOPadInOut30mA pins]]
} -result {{} {pad p2c c2p c2p_en}}

test liberty-2.5 {cell and pin lines} -body {
    set lib [pad_lib]
    list [dict get $lib cells sg13g2_IOPadOut30mA line] \
        [dict get [usecap::liberty::pin $lib sg13g2_IOPadOut30mA c2p] line]
} -result {2773 2952}

test liberty-2.6 {timing groups of sg13g2_IOPadInOut30mA pad} -body {
    set pin [usecap::liberty::pin [pad_lib] sg13g2_IOPadInOut30mA pad]
    set result {}
    foreach timing [dict get $pin timing] {
        lappend result [dict get $timing related_pin] [dict get $timing timing_type] \
            [dict keys [dict get $timing tables]]
    }
    set result
} -result {c2p combinational {cell_rise rise_transition cell_fall fall_transition}\
    c2p_en three_state_disable {cell_rise rise_transition cell_fall fall_transition}\
    c2p_en three_state_enable {cell_rise rise_transition cell_fall fall_transition}}

test liberty-2.7 {table index taken from the table} -body {
    set pin [usecap::liberty::pin [pad_lib] sg13g2_IOPadOut30mA pad]
    set table [dict get [lindex [dict get $pin timing] 0] tables cell_rise]
    list [dict get $table template] [dict get $table variable_2] [dict get $table index_2]
} -result {delay_template_7x6_16 total_output_net_capacitance {2.0 6.0 14.0 18.0 24.0 30.0}}

test liberty-2.8 {table index taken from the template when the table has none} -body {
    set pin [usecap::liberty::pin [pad_lib] sg13g2_IOPadAnalog pad]
    set table [dict get [lindex [dict get $pin timing] 0] tables cell_rise]
    list [dict get $table template] [dict get $table index_1] [dict get $table index_2]
} -result {delay_template_2x2 {10.0 200.0} {500.0 30000.0}}

test liberty-2.9 {pad read time} -body {
    set seconds [elapsed {usecap::liberty::read [pad_path]}]
    expr {$seconds < 2.0 ? "fast" : "slow: $seconds s"}
} -result fast

# ------------------------------------------------------------------
# Standard-cell header
# ------------------------------------------------------------------

test liberty-3.1 {stdcell header thresholds} -body {
    set lib [usecap::liberty::read [stdcell_path] -header_only]
    set thresholds [dict get $lib header thresholds]
    list [dict get $thresholds slew_lower_threshold_pct_rise] \
        [dict get $thresholds slew_lower_threshold_pct_fall] \
        [dict get $thresholds slew_upper_threshold_pct_rise] \
        [dict get $thresholds slew_upper_threshold_pct_fall] \
        [dict get $thresholds input_threshold_pct_rise] \
        [dict get $thresholds output_threshold_pct_fall]
} -result {20.0 20.0 80.0 80.0 50.0 50.0}

test liberty-3.2 {stdcell header has nom_voltage and no voltage map} -body {
    set lib [usecap::liberty::read [stdcell_path] -header_only]
    list [dict get $lib library] [dict get $lib header nom_voltage] \
        [dict get $lib header voltage_map] [dict get $lib cells] \
        [dict exists $lib templates TIMING_DELAY_7x7ds1]
} -result {sg13g2_stdcell_typ_1p20V_25C 1.2 {} {} 1}

test liberty-3.3 {stdcell header read time} -body {
    set seconds [elapsed {usecap::liberty::read [stdcell_path] -header_only}]
    expr {$seconds < 1.0 ? "fast" : "slow: $seconds s"}
} -result fast

test liberty-3.4 {header_only with a cell group inside a header comment} -body {
    set path [derive header_comment [list \
        "  nom_process     : 1;" "  /*\n  cell (fake) \{\n  */\n  nom_process     : 1;"]]
    set lib [usecap::liberty::read $path -header_only]
    list [dict get $lib header thresholds slew_upper_threshold_pct_rise] \
        [dict get $lib header nom_process] [dict get $lib cells]
} -result {90.0 1.0 {}}

# ------------------------------------------------------------------
# Test library in fF
# ------------------------------------------------------------------

test liberty-4.1 {fF library units} -body {
    set header [dict get [test_lib] header]
    list [dict get $header capacitive_load_unit] [dict get $header cap_scale] \
        [dict get $header time_scale]
} -result {{1 ff} 1e-15 1e-12}

test liberty-4.2 {fF pin with ranges in farads} -body {
    set pin [usecap::liberty::pin [test_lib] usecap_PadOut c2p]
    list [femto [dict get $pin capacitance]] \
        [femto_list [dict get $pin rise_capacitance_range]] \
        [femto_list [dict get $pin fall_capacitance_range]]
} -result {39.2183 {34.1714 40.5906} {36.0774 43.0673}}

test liberty-4.3 {fF pin without ranges has no range keys} -body {
    set pin [usecap::liberty::pin [test_lib] usecap_PadIn pad]
    list [lsort [dict keys $pin]] [femto [dict get $pin rise_capacitance]]
} -result {{capacitance direction fall_capacitance line rise_capacitance three_state timing} 213.2}

test liberty-4.4 {pin with capacitance only} -body {
    set pin [usecap::liberty::pin [test_lib] usecap_PadInOut c2p]
    list [femto [dict get $pin capacitance]] [dict exists $pin rise_capacitance] \
        [dict exists $pin rise_capacitance_range]
} -result {27.5776 0 0}

test liberty-4.5 {timing group without timing_type} -body {
    set pin [usecap::liberty::pin [test_lib] usecap_PadIn p2c]
    set timing [lindex [dict get $pin timing] 0]
    list [dict get $timing related_pin] [dict get $timing timing_type] \
        [dict get $timing tables cell_rise index_2]
} -result {pad {} {1000.0 5000.0 15000.0}}

# ------------------------------------------------------------------
# Cross-check against OpenSTA
# ------------------------------------------------------------------

test liberty-5.1 {cross-check of the fF library} -body {
    usecap::liberty::cross_check [test_lib]
} -result 5

test liberty-5.2 {cross-check of a pin with ranges} -body {
    usecap::liberty::cross_check [test_lib] -cells usecap_PadOut
} -result 1

test liberty-5.3 {cross-check of pins without ranges} -body {
    usecap::liberty::cross_check [test_lib] -cells usecap_PadIn
} -result 1

test liberty-5.4 {cross-check of the whole pad library} -body {
    usecap::liberty::cross_check [pad_lib]
} -result 23

test liberty-5.5 {cross-check names the pin when a range bound is altered} -body {
    set lib [pad_lib]
    dict set lib cells sg13g2_IOPadOut30mA pins c2p fall_capacitance_range {3.60774e-14 4.4e-14}
    failure {usecap::liberty::cross_check $lib -cells sg13g2_IOPadOut30mA} [pad_path]
} -result {liberty: FILE: cell sg13g2_IOPadOut30mA pin c2p max capacitance 44 fF here, 43.0673 fF in OpenSTA}

test liberty-5.6 {cross-check names the pin when a nominal value is altered} -body {
    set lib [test_lib]
    dict set lib cells usecap_PadIn pins pad rise_capacitance 2.0e-13
    failure {usecap::liberty::cross_check $lib} $good_lib
} -result {liberty: FILE: cell usecap_PadIn pin pad min capacitance 200 fF here, 213.2 fF in OpenSTA}

test liberty-5.7 {cross-check with no pin to compare fails} -body {
    failure {usecap::liberty::cross_check [pad_lib] -cells {sg13g2_IOPadIOVdd sg13g2_IOPadVss}} [pad_path]
} -result {liberty: FILE: no pin with a capacitance in 2 cell(s), nothing compared}

test liberty-5.8 {cross-check of an unknown cell fails} -body {
    failure {usecap::liberty::cross_check [test_lib] -cells usecap_PadNone} $good_lib
} -result {liberty: FILE: no cell usecap_PadNone}

# ------------------------------------------------------------------
# First pad load
# ------------------------------------------------------------------

test liberty-6.1 {first load of sg13g2_IOPadOut30mA pad} -body {
    usecap::liberty::first_load [pad_lib] sg13g2_IOPadOut30mA pad
} -result 2e-12

test liberty-6.2 {first load of sg13g2_IOPadInOut30mA pad} -body {
    usecap::liberty::first_load [pad_lib] sg13g2_IOPadInOut30mA pad
} -result 1e-12

test liberty-6.3 {first load in fF units and from a template} -body {
    list [usecap::liberty::first_load [test_lib] usecap_PadOut pad] \
        [usecap::liberty::first_load [test_lib] usecap_PadIn p2c]
} -result {2e-12 1e-12}

test liberty-6.4 {first load of an input pin fails} -body {
    failure {usecap::liberty::first_load [pad_lib] sg13g2_IOPadOut30mA c2p} [pad_path]
} -result {liberty: FILE: cell sg13g2_IOPadOut30mA pin c2p is input, not output or inout}

test liberty-6.5 {first load of an output pin without timing fails} -body {
    failure {usecap::liberty::first_load [test_lib] usecap_PadInOut p2c} $good_lib
} -result {liberty: FILE: cell usecap_PadInOut pin p2c has no combinational cell_rise table indexed by total_output_net_capacitance}

# ------------------------------------------------------------------
# Lookup errors
# ------------------------------------------------------------------

test liberty-7.1 {missing file} -body {
    set path [file join $scratch_dir nofile.lib]
    failure {usecap::liberty::read $path} $path
} -result {liberty: cannot read FILE: couldn't open "FILE": no such file or directory}

test liberty-7.2 {missing cell} -body {
    failure {usecap::liberty::pin [test_lib] usecap_PadNone pad} $good_lib
} -result {liberty: FILE: no cell usecap_PadNone}

test liberty-7.3 {missing pin} -body {
    failure {usecap::liberty::pin [test_lib] usecap_PadOut c2p_en} $good_lib
} -result {liberty: FILE: cell usecap_PadOut has no pin c2p_en}

test liberty-7.4 {unknown option} -body {
    failure {usecap::liberty::read $good_lib -bogus} $good_lib
} -result {liberty: unknown option '-bogus', expected -header_only or -cells}

test liberty-7.5 {-cells without a list} -body {
    failure {usecap::liberty::read $good_lib -cells} $good_lib
} -result {liberty: option -cells needs a list of cells}

test liberty-7.6 {-cells keeps the listed cells with their tables} -body {
    set lib [usecap::liberty::read [stdcell_path] -cells sg13g2_inv_1]
    set timing [lindex [dict get $lib cells sg13g2_inv_1 pins Y timing] 0]
    list [dict keys [dict get $lib cells]] [lindex [dict get $timing tables cell_rise values] 0 0] \
        [llength [dict get $timing tables cell_rise values]]
} -result {sg13g2_inv_1 0.0205647 7}

test liberty-7.7 {-cells with a cell the file lacks} -body {
    failure {usecap::liberty::read $good_lib -cells nocell} $good_lib
} -match glob -result {liberty: *: no cell nocell}

# ------------------------------------------------------------------
# Garbled and truncated input
# ------------------------------------------------------------------

test liberty-8.1 {missing semicolon} -body {
    set path [derive semicolon {"capacitance : 39.2183;" "capacitance : 39.2183"}]
    failure {usecap::liberty::read $path} $path [line_of $path "capacitance : 39.2183"]
} -result {liberty: FILE:LINE: missing ';' after attribute capacitance}

test liberty-8.2 {missing semicolon after a complex attribute} -body {
    set path [derive complex_semicolon {"index_2 (\"1000, 5000, 15000\");" "index_2 (\"1000, 5000, 15000\")"}]
    failure {usecap::liberty::read $path} $path [line_of $path "index_2 (\"1000, 5000, 15000\")"]
} -result {liberty: FILE:LINE: missing ';' after attribute index_2}

test liberty-8.3 {statement that does not parse} -body {
    set path [derive colon {"capacitance : 27.5776;" "capacitance 27.5776;"}]
    failure {usecap::liberty::read $path} $path [line_of $path "capacitance 27.5776"]
} -result {liberty: FILE:LINE: expected ':' or '(' after 'capacitance'}

test liberty-8.4 {extra closing brace} -body {
    set path [derive extra_brace {"  /* input receiver" "  \}\n  /* input receiver"}]
    set closed [expr {[line_of $path "/* input receiver"] - 1}]
    set message [failure {usecap::liberty::read $path} $path [line_of $path "cell (usecap_PadIn)"]]
    string map [list "line $closed" "line CLOSED"] $message
} -result {liberty: FILE:LINE: text after the end of library usecap_test_ff (closed at line CLOSED)}

test liberty-8.5 {missing closing brace} -body {
    set path [derive missing_brace [list \
        "      fall_capacitance_range (36.0774, 43.0673);\n    \}\n" \
        "      fall_capacitance_range (36.0774, 43.0673);\n"]]
    set opened [line_of $path "library (usecap_test_ff)"]
    set message [failure {usecap::liberty::read $path} $path [last_line $path]]
    string map [list "line $opened" "line OPENED"] $message
} -result {liberty: FILE:LINE: end of file inside library (usecap_test_ff) opened at line OPENED}

test liberty-8.6 {non-number capacitance} -body {
    set path [derive capacitance_text {"capacitance : 39.2183;" "capacitance : 39.2x183;"}]
    failure {usecap::liberty::read $path} $path [line_of $path "39.2x183"]
} -result {liberty: FILE:LINE: capacitance is not a number: '39.2x183'}

test liberty-8.7 {non-number range bound} -body {
    set path [derive range_text {"(319.563, 372.349)" "(319.563, high)"}]
    failure {usecap::liberty::read $path} $path [line_of $path "(319.563, high)"]
} -result {liberty: FILE:LINE: rise_capacitance_range is not a number: 'high'}

test liberty-8.8 {non-number table index} -body {
    set path [derive index_text {"index_2 (\"1000, 5000, 15000\");" "index_2 (\"1000, 5k, 15000\");"}]
    failure {usecap::liberty::read $path} $path [line_of $path "5k"]
} -result {liberty: FILE:LINE: index_2 is not a number: '5k'}

test liberty-8.9 {file cut in the middle of a cell} -body {
    set lines [split [slurp $good_lib] \n]
    set cut [line_of $good_lib "capacitance : 218.5;"]
    set path [file join $scratch_dir truncated.lib]
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 [expr {$cut - 1}]] \n]
    close $channel
    set opened [line_of $good_lib "pin (\"pad\")"]
    set message [failure {usecap::liberty::read $path} $path $cut]
    string map [list "line $opened" "line OPENED"] $message
} -result {liberty: FILE:LINE: end of file inside pin (pad) opened at line OPENED}

test liberty-8.10 {unterminated comment} -body {
    set path [derive comment {"/* bidirectional pad with tristate enable */" "/* bidirectional pad"}]
    failure {usecap::liberty::read $path} $path [line_of $path "/* bidirectional pad"]
} -result {liberty: FILE:LINE: unterminated comment}

test liberty-8.11 {unterminated string at the end of the file} -body {
    set path [derive string {"fall_capacitance : 24.464;" "fall_capacitance : \"24.464;"}]
    failure {usecap::liberty::read $path} $path [line_of $path "24.464"]
} -result {liberty: FILE:LINE: unterminated string}

test liberty-8.12 {lost quote in the middle of the file} -body {
    set path [derive quote {"three_state : \"c2p_en'\";" "three_state : \"c2p_en';"}]
    failure {usecap::liberty::read $path} $path [line_of $path "c2p_en';"]
} -result {liberty: FILE:LINE: unterminated string}

test liberty-8.13 {stray text after a line continuation} -body {
    set path [derive continuation {"\"1700, 1900, 2300\", \\" "\"1700, 1900, 2300\", \\ x"}]
    failure {usecap::liberty::read $path} $path [line_of $path "\\ x"]
} -result {liberty: FILE:LINE: backslash not at the end of a line}

test liberty-8.14 {bus group is refused} -body {
    set path [derive bus {"    pin (c2p) \{\n      direction : \"input\";\n      related_power_pin : vdd;\n      related_ground_pin : vss;\n      capacitance : 39.2183;" "    bus (data) \{\n      bus_type : data4;\n    \}\n    pin (c2p) \{\n      direction : \"input\";\n      related_power_pin : vdd;\n      related_ground_pin : vss;\n      capacitance : 39.2183;"}]
    failure {usecap::liberty::read $path} $path [line_of $path "bus (data)"]
} -result {liberty: FILE:LINE: bus data in cell usecap_PadOut is not supported}

# ------------------------------------------------------------------
# Header errors
# ------------------------------------------------------------------

test liberty-9.1 {unknown capacitive_load_unit} -body {
    set path [derive cap_unit {"capacitive_load_unit (1,ff);" "capacitive_load_unit (1,nf);"}]
    failure {usecap::liberty::read $path} $path [line_of $path "capacitive_load_unit"]
} -result {liberty: FILE:LINE: unknown capacitive_load_unit (1,nf)}

test liberty-9.2 {unknown time_unit} -body {
    set path [derive time_unit {"time_unit : \"1ps\";" "time_unit : \"1us\";"}]
    failure {usecap::liberty::read $path} $path [line_of $path "time_unit"]
} -result {liberty: FILE:LINE: unknown time_unit '1us'}

test liberty-9.3 {voltage_unit in mV} -body {
    set path [derive voltage_unit [list \
        "voltage_unit : \"1V\";" "voltage_unit : \"1mV\";" \
        "voltage_map (iovdd, 3.3);" "voltage_map (iovdd, 3300);"]]
    set lib [usecap::liberty::read $path]
    list [dict get $lib header voltage_scale] [dict get $lib header voltage_map iovdd]
} -result {0.001 3.3}

test liberty-9.4 {missing threshold attribute} -body {
    set path [derive threshold {"  slew_upper_threshold_pct_rise : 90;\n" ""}]
    failure {usecap::liberty::read $path} $path [line_of $path "library (usecap_test_ff)"]
} -result {liberty: FILE:LINE: library usecap_test_ff has no slew_upper_threshold_pct_rise}

test liberty-9.5 {non-number threshold} -body {
    set path [derive threshold_text {"slew_lower_threshold_pct_fall : 10;" "slew_lower_threshold_pct_fall : ten;"}]
    failure {usecap::liberty::read $path} $path [line_of $path "pct_fall : ten"]
} -result {liberty: FILE:LINE: slew_lower_threshold_pct_fall is not a number: 'ten'}

test liberty-9.6 {several operating conditions and no default} -body {
    set path [derive conditions [list \
        "  default_operating_conditions : usecap_test_ff;\n" \
        "  operating_conditions (usecap_hot) \{\n    process : 1;\n    temperature : 125;\n    voltage : 1.08;\n  \}\n"]]
    failure {usecap::liberty::read $path} $path [line_of $path "library (usecap_test_ff)"]
} -result {liberty: FILE:LINE: library usecap_test_ff has 2 operating_conditions groups and no default_operating_conditions}

test liberty-9.7 {default operating conditions chosen among several} -body {
    set path [derive conditions_default [list \
        "  default_operating_conditions : usecap_test_ff;" \
        "  operating_conditions (usecap_hot) \{\n    process : 1;\n    temperature : 125;\n    voltage : 1.08;\n  \}\n  default_operating_conditions : usecap_hot;"]]
    dict get [usecap::liberty::read $path -header_only] header operating_conditions
} -result {name usecap_hot process 1.0 temperature 125.0 voltage 1.08}

test liberty-9.8 {no operating conditions} -body {
    set path [derive no_conditions [list \
        "  operating_conditions (usecap_test_ff) \{\n    process     : 1;\n    temperature : 25;\n    voltage     : 1.2;\n  \}\n  default_operating_conditions : usecap_test_ff;\n" ""]]
    failure {usecap::liberty::read $path} $path [line_of $path "library (usecap_test_ff)"]
} -result {liberty: FILE:LINE: library usecap_test_ff has no operating_conditions}

test liberty-9.9 {unknown table template} -body {
    set path [derive template {"cell_fall (delay_2x3) \{\n          values (\"450" "cell_fall (delay_9x9) \{\n          values (\"450"}]
    failure {usecap::liberty::read $path} $path [line_of $path "delay_9x9"]
} -result {liberty: FILE:LINE: cell_fall uses unknown lu_table_template 'delay_9x9'}

# ------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------

file delete -force $scratch_dir

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
