# ------------------------------------------------------------------
# yosys.test    Mapping and timing with the driver Liberty
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

file mkdir $usecap::build

# The committed driver samples, which signoff's rebuilt check holds
# equal to the files that bench/drivers.tcl writes.
set samples [lsort [glob -nocomplain [file join $project_root liberty generated usecap_drivers_*.lib]]]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# The inverter and the buffer of a library, by their function.
proc library_cells {lib} {
    set found [dict create]
    dict for {cell data} [dict get [usecap::liberty::read $lib] cells] {
        set inputs {}
        set outputs {}
        dict for {pin pin_data} [dict get $data pins] {
            lappend [expr {[dict get $pin_data direction] eq "output" ? "outputs" : "inputs"}] $pin
        }
        if {[llength $inputs] != 1 || [llength $outputs] != 1} continue
        set input [lindex $inputs 0]
        set output [lindex $outputs 0]
        set function [string map {" " "" ( "" ) ""} [dict get $data pins $output function]]
        if {$function eq "!$input"} {
            dict set found inverter [list $cell $input $output]
        } elseif {$function eq $input} {
            dict set found buffer [list $cell $input $output]
        }
    }
    foreach kind {inverter buffer} {
        if {![dict exists $found $kind]} {
            error "$lib has no $kind"
        }
    }
    return $found
}

# Maps a design with the library's inverter and buffer. ABC refuses a
# library of fewer than three cell classes, so the inverter goes in by
# techmap and the buffers by insbuf. Returns the mapped netlist, or
# fails on any cell that the library does not hold.
proc map_design {lib design top folder} {
    file mkdir $folder
    set cells [library_cells $lib]
    lassign [dict get $cells inverter] inverter inverter_in inverter_out
    lassign [dict get $cells buffer] buffer buffer_in buffer_out
    set map [file join $folder inverter_map.v]
    usecap::deck::write $map [join [list \
        "module \\\$_NOT_ (A, Y);" \
        "  input  A;" \
        "  output Y;" \
        "  $inverter _TECHMAP_REPLACE_ (.$inverter_in\(A), .$inverter_out\(Y));" \
        "endmodule" ""] \n]
    set mapped [file join $folder mapped.v]
    set script [join [list \
        "read_liberty -lib $lib" \
        "read_verilog $design" \
        "synth -top $top" \
        "techmap -map $map" \
        "insbuf -buf $buffer $buffer_in $buffer_out" \
        "opt_clean" \
        "write_verilog -noexpr -noattr $mapped"] "; "]
    if {[catch {exec yosys -q -p $script 2>@1} output]} {
        error "yosys failed on $design: [lindex [split [string trim $output] \n] end]"
    }

    # every instance is a library cell or a module of the netlist
    set text [usecap::deck::read_text $mapped]
    set modules [regexp -all -inline -line {^module\s+(\S+)\s*\(} $text]
    set known [list $inverter $buffer]
    foreach {- name} $modules {
        lappend known $name
    }
    set left {}
    foreach {- type} [regexp -all -inline -line {^\s+(\S+)\s+\S+\s*\($} $text] {
        if {$type ni $known} {
            lappend left $type
        }
    }
    if {[llength $left]} {
        error "$design leaves cells unmapped: [lsort -unique $left]"
    }
    return $mapped
}

# OpenSTA times the mapped chain with the library. Returns its output.
proc time_chain {lib mapped folder} {
    set script [file join $folder time.tcl]
    usecap::deck::write $script [join [list \
        [list read_liberty $lib] \
        [list read_verilog $mapped] \
        "link_design chain" \
        "set_input_transition 0.1 \[all_inputs\]" \
        "set_load 0.02 \[all_outputs\]" \
        "report_checks -unconstrained -from a -to y -digits 4" ""] \n]
    return [exec sta -no_init -no_splash -exit $script 2>@1]
}

# ------------------------------------------------------------------
# Each written library
# ------------------------------------------------------------------

test yosys-samples "a sample Liberty is committed for each corner with a shipped Liberty" -body {
    lsort [lmap path $samples {file tail $path}]
} -result {usecap_drivers_fast_1p32V_m40C.lib usecap_drivers_fast_1p65V_m40C.lib usecap_drivers_slow_1p08V_125C.lib usecap_drivers_slow_1p35V_125C.lib usecap_drivers_typ_1p20V_25C.lib usecap_drivers_typ_1p50V_25C.lib}

foreach lib $samples {
    set name [file rootname [file tail $lib]]
    test yosys-map-$name "the chain maps with $name and OpenSTA times it with no warning" -body {
        set folder [file join $usecap::build $name]
        set mapped [map_design $lib [case_file chain.v] chain $folder]
        set cells [library_cells $lib]
        set output [time_chain $lib $mapped $folder]
        set path {}
        foreach {- stage type} [regexp -all -inline -line {^\s+\S+\s+\S+ [\^v] (stage\d)/\S+ \((\S+)\)$} $output] {
            lappend path $stage [expr {$type eq [lindex [dict get $cells inverter] 0] ? "inverter" : $type}]
        }
        list [regexp -nocase {warning|error} $output] \
            [string map [list [lindex [dict get $cells buffer] 0] buffer] $path] \
            [regexp {(\S+)\s+data arrival time} $output -> arrival] [expr {$arrival > 0}]
    } -result {0 {stage1 inverter stage2 inverter stage3 buffer stage4 inverter} 1 1}
}

test yosys-unmapped "a design that does not map fails" -body {
    map_design [lindex $samples 0] [case_file chain_and.v] chain_and [file join $usecap::build unmapped]
} -returnCodes error -match glob -result {*chain_and.v leaves cells unmapped: *AND*}

cleanupTests
