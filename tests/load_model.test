# ------------------------------------------------------------------
# load_model.test    Fitted pin loads written for OpenSTA
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

file mkdir $usecap::build
set corner_name typ_1p2V_3p3V_25C
set written [file join $usecap::build fitted_Out30mA.tcl]
usecap::load_model -cell sg13g2_IOPadOut30mA -pin c2p -corner $corner_name -output $written

# The driver into an output port, the port loaded by the written proc
proc timed_with {lines} {
    set corner [usecap::corner_of -corner $::corner_name]
    set library [usecap::driver_library $corner]
    set reference [usecap::dcalc::reference_of $library sg13g2_inv_8]
    set folder [file join $usecap::build load_model]
    file mkdir $folder
    usecap::deck::write [file join $folder project.v] [usecap::playback::project_verilog $reference]
    set script [file join $folder timed.tcl]
    usecap::deck::write $script [usecap::playback::project_script $reference $library $lines {96.6e-12} $folder]
    set sections [usecap::dcalc::parse_output [usecap::dcalc::run_sta $script] "OpenSTA output of $script"]
    set loads {}
    foreach edge {rise fall} {
        lappend loads $edge [dict get [usecap::playback::arc $sections "project 96.6e-12" $reference $edge 96.6e-12 $script] load]
    }
    return $loads
}

# values of the written file, by edge
proc written_loads {} {
    set text [usecap::deck::read_text $::written]
    if {![regexp {dict set usecap_fitted_loads \{sg13g2_IOPadOut30mA/c2p switching typ_1p2V_3p3V_25C\} \{rise (\S+) fall (\S+)\}} \
              $text -> rise fall]} {
        error "the written file holds no load of the case"
    }
    return [dict create rise $rise fall $fall]
}

# ------------------------------------------------------------------
# The written file in OpenSTA
# ------------------------------------------------------------------

# OpenSTA reads the file and the proc with no warning (parse_output
# fails on any), and report_dcalc loads each edge with its own value:
# a load in the wrong unit would be 1000 times off.
test load-model-read "OpenSTA loads each edge with its fitted load and warns of nothing" -body {
    set loads [timed_with [list [list source $written] \
                               "usecap_fitted_load sg13g2_IOPadOut30mA/c2p switching $corner_name \[get_ports y\]"]]
    set expected [written_loads]
    list [within [dict get $loads rise] [dict get $expected rise] 1e-18] [within [dict get $loads fall] [dict get $expected fall] 1e-18] \
        [expr {[dict get $expected rise] != [dict get $expected fall]}]
} -result {1 1 1}

# The fitted load of the pin lies below its charge value, on each edge
test load-model-below-charge "C1 of each edge lies below the charge value of the pin" -body {
    set measured [usecap::kept_measurement [usecap::corner_of -corner $corner_name] sg13g2_IOPadOut30mA c2p switching]
    set expected [written_loads]
    list [expr {[dict get $expected rise] < [usecap::value $measured charge rise_capacitance]}] \
        [expr {[dict get $expected fall] < [usecap::value $measured charge fall_capacitance]}]
} -result {1 1}

test load-model-unknown-load "the proc fails by name on a case or corner it was not given" -body {
    timed_with [list [list source $written] \
                    "usecap_fitted_load sg13g2_IOPadOut30mA/c2p switching typ_1p5V_3p3V_25C \[get_ports y\]"]
} -returnCodes error -match glob -result {*usecap_fitted_load: no fitted load of sg13g2_IOPadOut30mA/c2p switching at typ_1p5V_3p3V_25C is read*}

# ------------------------------------------------------------------
# Arguments that fail by name
# ------------------------------------------------------------------

test load-model-skewed-corner "a corner without a shipped Liberty is not released" -body {
    usecap::load_model -cell sg13g2_IOPadOut30mA -pin c2p -corner sf_1p2V_3p3V_25C -output $written
} -returnCodes error -match glob -result {usecap::load_model: sf_1p2V_3p3V_25C is no released corner (*typ_1p2V_3p3V_25C*)}

test load-model-no-case "a case the pin does not have fails" -body {
    usecap::load_model -cell sg13g2_IOPadOut30mA -pin c2p -case c2p_en=1 -corner $corner_name -output $written
} -returnCodes error -result {usecap::load_model: sg13g2_IOPadOut30mA/c2p has no bias case c2p_en=1 (cases: switching)}

test load-model-no-output "a call without -output fails" -body {
    usecap::load_model -cell sg13g2_IOPadOut30mA -pin c2p -corner $corner_name
} -returnCodes error -result {usecap::load_model: give -output}

cleanupTests
