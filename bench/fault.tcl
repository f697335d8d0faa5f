# ------------------------------------------------------------------
# fault.tcl    Own test of one planted fault's pin
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. usecap.tcl]

set corner_name typ_1p2V_3p3V_25C

proc fail {message} {
    puts stderr "fault: $message"
    exit 1
}

# Measures one pin and bias case with the given Liberty and compares
# it with the clean baseline.
proc against_baseline {lib cell pin case} {
    set corner [usecap::corner_of -lib $lib]
    set base [usecap::baseline::select \
                  [usecap::baseline::read [usecap::baseline::path [dict get $corner name]]] $cell $pin $case]
    set outcome [usecap::measure_set $corner [list [list $cell $pin $case]] 1 both {ring charge} 0]
    if {[llength [dict get $outcome errors]]} {
        fail [join [dict get $outcome errors] \n]
    }
    set rows [usecap::compare $corner [dict get $corner library] [lindex [dict get $outcome results] 0]]
    set moved [usecap::baseline::compare $base $rows]
    puts [format "fault: %.1f CPU-seconds" [usecap::study::cpu_seconds]]
    if {[llength $moved]} {
        foreach line $moved {
            puts "moved from the baseline: $line"
        }
        exit 1
    }
    puts "$cell/$pin $case matches the baseline"
}

# A case left out of the methods set has no baseline row, and its
# left_out row of signoff/pending holds its committed capacitance by
# each method instead.
proc against_committed {lib cell pin case} {
    set corner [usecap::corner_of -lib $lib]
    set listed {}
    foreach entry [usecap::left_out::of_kind $corner methods] {
        if {[lmap key {cell pin case} {dict get $entry $key}] eq [list $cell $pin $case]} {
            set listed $entry
        }
    }
    if {$listed eq ""} {
        against_baseline $lib $cell $pin $case
        return
    }
    set outcome [usecap::measure_set $corner [list [list $cell $pin $case]] 1 both {ring charge} 0]
    if {[llength [dict get $outcome errors]]} {
        fail [join [dict get $outcome errors] \n]
    }
    set result [lindex [dict get $outcome results] 0]
    puts [format "fault: %.1f CPU-seconds" [usecap::study::cpu_seconds]]
    set moved 0
    foreach method {ring charge} {
        set value [expr {[usecap::value $result $method capacitance] * 1e15}]
        set old [dict get $listed ${method}_ff]
        if {[usecap::baseline::moved $old $value]} {
            puts [format "moved from signoff/pending: %s/%s %s capacitance %s: %.3f fF, now %.3f fF" \
                      $cell $pin $case $method $old $value]
            set moved 1
        }
    }
    if {$moved} {
        exit 1
    }
    puts "$cell/$pin $case matches its left_out row"
}

# sta takes no script arguments, so the fault comes by environment
if {![info exists ::env(USECAP_FAULT)]} {
    fail "usage: USECAP_FAULT=NAME sta -no_init -no_splash -exit bench/fault.tcl"
}
set kit_lib [dict get [usecap::corner::resolve -corner $corner_name] lib]

switch -- $::env(USECAP_FAULT) {
    swap_rise_fall {
        # the first pin of the baseline whose shipped rise and fall differ
        set rows [usecap::baseline::read [usecap::baseline::path $corner_name]]
        set apart [usecap::baseline::rise_fall_apart $rows]
        if {![llength $apart]} {
            fail "no pin of the baseline has shipped rise and fall apart"
        }
        lassign [lindex $apart 0] cell pin
        set case [dict get [lindex [usecap::baseline::select_pin $rows $cell $pin] 0] case]

        # a damaged copy in the build folder replaces the shipped file
        set copy [file join build faults liberty [file tail $kit_lib]]
        set lib [expr {[file exists $copy] ? $copy : $kit_lib}]
        puts "auditing $cell/$pin $case with $lib"
        against_baseline $lib $cell $pin $case
    }
    predriver_length {
        # a damaged netlist copy in the build folder replaces the kit's
        set copy [file join build faults netlist sg13g2_io.spi]
        if {[file exists $copy]} {
            set usecap::deck::netlist [file normalize $copy]
        }
        puts "measuring sg13g2_IOPadOut30mA/c2p with [usecap::deck::io_netlist [usecap::corner_of -lib $kit_lib]]"
        against_baseline $kit_lib sg13g2_IOPadOut30mA c2p switching
    }
    bias_swap {
        against_baseline $kit_lib sg13g2_IOPadInOut30mA c2p c2p_en=0
    }
    pad_driver_on {
        against_committed $kit_lib sg13g2_IOPadInOut30mA pad c2p_en=0
    }
    bias_swap_triout {
        against_baseline $kit_lib sg13g2_IOPadTriOut30mA c2p c2p_en=0
    }
    unit_pf {
        set lib [file join $usecap::root tests cases usecap_test_ff.lib]
        if {[catch {usecap::liberty::cross_check [usecap::liberty::read $lib]} message]} {
            fail $message
        }
        puts "$lib: $message pins agree with OpenSTA"
    }
    default {
        fail "unknown fault $::env(USECAP_FAULT)"
    }
}
