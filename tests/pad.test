# ------------------------------------------------------------------
# pad.test    Pad pins on the hv ring, ladder and charge decks
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Run folders go under one folder made ahead of the first test, so
# tcltest does not report it as left behind.
file mkdir $usecap::build

set corner_name typ_1p2V_3p3V_25C

# ------------------------------------------------------------------
# Corner, sessions and runs
# ------------------------------------------------------------------

proc corner {} {
    if {![info exists ::corner_cache]} {
        set ::corner_cache [usecap::pad_corner [usecap::corner_of -corner $::corner_name]]
    }
    return $::corner_cache
}

proc library {} {
    return [dict get [corner] library]
}

# one session a name on the hv ring, closed at the end of the file
proc session {name} {
    if {![info exists ::sessions($name)]} {
        set ::sessions($name) [usecap::open_session [corner] $name]
    }
    return $::sessions($name)
}

proc folder {name} {
    return [usecap::run_folder [corner] $name]
}

proc calibrated {} {
    return [usecap::calibrate [session capacitor] [corner] [folder capacitor]]
}

proc pad_case {cell} {
    return [lindex [usecap::bias_cases [library] $cell pad ""] 0]
}

proc pad_device {cell} {
    return [usecap::case_device $cell pad [pad_case $cell]]
}

proc edge_of {waveforms edge} {
    foreach waveform $waveforms {
        if {[dict get $waveform edge] eq $edge} {
            return $waveform
        }
    }
    error "no $edge waveform"
}

proc charge_at {waveform share} {
    set index [lsearch -exact -real $usecap::waveform::shares $share]
    if {$index < 0} {
        error "no share $share"
    }
    return [lindex [dict get $waveform charge] $index]
}

# A run that fails takes its session with it, so each of these runs in
# a session of its own, with the netlist override set only for that run.
proc netlist_run {path cell} {
    set usecap::deck::netlist $path
    set sessionVar [usecap::open_session [corner] netlist_$cell]
    set status [catch {
        usecap::waveform::run $sessionVar [corner] [usecap::run_folder [corner] netlist_$cell] \
            [pad_device $cell] "$cell netlist" {rise 1e-9 fall 1e-9}
    } result options]
    usecap::close_session $sessionVar
    set usecap::deck::netlist ""
    return -options $options $result
}

# ------------------------------------------------------------------
# Output pads of a Liberty
# ------------------------------------------------------------------

set outputs_lib [case_file pad_outputs.lib]

proc outputs_library {} {
    return [usecap::liberty::read $::outputs_lib]
}

# each entry in ps and fF
proc output_text {found} {
    set lines {}
    dict for {cell entry} $found {
        set ps [list [format %.6g [expr {[dict get $entry slew] * 1e12}]]]
        foreach key {transition ramps} {
            foreach edge {rise fall} {
                lappend ps [format %.6g [expr {[dict get $entry $key $edge] * 1e12}]]
            }
        }
        set fF [lmap key {load max_capacitance} {format %.6g [expr {[dict get $entry $key] * 1e15}]}]
        lappend lines [list $cell {*}$ps {*}$fF]
    }
    return $lines
}

# cell, slew, transition and ramp by edge in ps, load and
# max_capacitance in fF. A ramp is its transition over 0.8.
test pad-outputs-entries "first table point, transitions, ramps and max_capacitance of each output pad" -body {
    output_text [usecap::output_pads [outputs_library]]
} -result {{usecap_PadOutFast 17 410 530 512.5 662.5 2600 3900} {usecap_PadOutSlow 31 830 970 1037.5 1212.5 1700 1270}}

test pad-outputs-edge-share "each edge takes its own slew thresholds" -body {
    set library [outputs_library]
    dict set library header thresholds slew_lower_threshold_pct_fall 20.0
    dict set library header thresholds slew_upper_threshold_pct_fall 80.0
    output_text [usecap::output_pads $library]
} -result {{usecap_PadOutFast 17 410 530 512.5 883.333 2600 3900} {usecap_PadOutSlow 31 830 970 1037.5 1616.67 1700 1270}}

test pad-outputs-no-arc "an output pad without its c2p arc fails by name" -body {
    set library [outputs_library]
    dict set library cells usecap_PadOutSlow pins pad timing {}
    usecap::output_pads $library
} -returnCodes error -match glob -result "pad: */pad_outputs.lib has no c2p to pad arc of usecap_PadOutSlow with rise_transition and fall_transition"

test pad-outputs-one-transition "an arc without its fall transition fails by name" -body {
    set library [outputs_library]
    set timing [lindex [dict get $library cells usecap_PadOutFast pins pad timing] 0]
    dict unset timing tables fall_transition
    dict set library cells usecap_PadOutFast pins pad timing [list $timing]
    usecap::output_pads $library
} -returnCodes error -match glob -result "pad: */pad_outputs.lib has no c2p to pad arc of usecap_PadOutFast with rise_transition and fall_transition"

test pad-outputs-no-max "an output pad without max_capacitance fails by name" -body {
    set library [outputs_library]
    dict unset library cells usecap_PadOutFast pins pad max_capacitance
    usecap::output_pads $library
} -returnCodes error -match glob -result "pad: */pad_outputs.lib gives no max_capacitance on usecap_PadOutFast/pad"

test pad-outputs-none "a library without an output pad fails by name" -body {
    set library [outputs_library]
    dict unset library cells usecap_PadOutFast
    dict unset library cells usecap_PadOutSlow
    usecap::output_pads $library
} -returnCodes error -match glob -result "pad: */pad_outputs.lib has no output pad"

# ------------------------------------------------------------------
# Bias cases
# ------------------------------------------------------------------

set driver_off_cells {
    sg13g2_IOPadTriOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadTriOut30mA
    sg13g2_IOPadInOut4mA  sg13g2_IOPadInOut16mA  sg13g2_IOPadInOut30mA
}

test pad-cases-in "sg13g2_IOPadIn's pad is under test with p2c open" -body {
    usecap::bias_cases [library] sg13g2_IOPadIn pad ""
} -result {{name p2c_open held {} pad {mode tested}}}

test pad-cases-driver-off "TriOut and InOut pads hold c2p and c2p_en low" -body {
    lsort -unique [lmap cell $driver_off_cells {usecap::bias_cases [library] $cell pad ""}]
} -result {{{name c2p_en=0 held {c2p 0 c2p_en 0} pad {mode tested}}}}

test pad-cases-driver-off-given "-driver_off gives the same case" -body {
    usecap::bias_case [library] sg13g2_IOPadTriOut30mA pad c2p_en=0
} -result {name c2p_en=0 held {c2p 0 c2p_en 0} pad {mode tested}}

test pad-cases-out "an Out cell's pad fails, saying it has no capacitance attribute" -body {
    usecap::measure -cell sg13g2_IOPadOut30mA -pin pad -corner $corner_name
} -returnCodes error -match glob \
  -result "measure: sg13g2_IOPadOut30mA/pad has no capacitance attribute in sg13g2_io_typ_1p2V_3p3V_25C.lib*"

test pad-cases-out-all "every Out cell's pad fails the same way" -body {
    lmap cell {sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA} {
        list [catch {usecap::bias_cases [library] $cell pad ""} message] \
            [string match "*$cell/pad has no capacitance attribute*" $message]
    }
} -result {{1 1} {1 1} {1 1}}

test pad-cases-driver-on "-driver_on on a pad fails" -body {
    usecap::measure -cell sg13g2_IOPadInOut30mA -pin pad -driver_on -corner $corner_name
} -returnCodes error \
  -result "measure: the pad of sg13g2_IOPadInOut30mA is measured with its driver off, so -driver_on does not apply"

test pad-cases-driver-on-in "-driver_on on sg13g2_IOPadIn's pad fails" -body {
    usecap::bias_cases [library] sg13g2_IOPadIn pad on
} -returnCodes error -match glob -result "*the pad of sg13g2_IOPadIn is measured with its driver off*"

# ------------------------------------------------------------------
# hv decks
# ------------------------------------------------------------------

set decks [file join $usecap::build decks]
usecap::deck::prepare $decks [corner]

proc ring_text {device name} {
    return [usecap::deck::read_text [usecap::deck::ring $::decks [corner] $device $name]]
}

# hv stages as {stage output input nmos_width pmos_width length}. A
# stage without both devices, or with one off the iovdd rails, fails.
proc hv_stages {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^x([pn])(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_([pn])mos\s+w=(\S+)u\s+l=(\S+)u\s*$} \
                  $line -> kind stage out in drain bulk model width length]} continue
        set rail [expr {$kind eq "p" ? "iovdd" : "iovss"}]
        if {$model ne $kind || $drain ne $rail || $bulk ne $rail} {
            error "stage $stage: $line"
        }
        dict set found $stage $kind [list $out $in $width $length]
    }
    set stages {}
    dict for {stage devices} $found {
        if {[dict size $devices] != 2} {
            error "stage $stage has [dict keys $devices] only"
        }
        lassign [dict get $devices n] out in wn length
        lassign [dict get $devices p] pout pin wp plength
        if {$pout ne $out || $pin ne $in || $plength ne $length} {
            error "stage $stage: the devices do not share their nodes and length"
        }
        lappend stages [list $stage $out $in $wn $wp $length]
    }
    return $stages
}

set capacitor_device {kind capacitor value 200e-15}

test pad-deck-ring-title "title line first" -body {
    lindex [split [ring_text $capacitor_device deck_capacitor] \n] 0
} -result "* usecapcheck hv ring deck_capacitor typ_1p2V_3p3V_25C"

test pad-deck-ring-filled "no placeholder left" -body {
    placeholders [ring_text $capacitor_device deck_capacitor]
} -result {}

# The loaded stage drives n5 at 1.5 um and 4.5 um against 2 um and 4 um
test pad-deck-ring-stages "45 hv stages closing on n0, the loaded stage at n5" -body {
    set stages [hv_stages [ring_text $capacitor_device deck_capacitor]]
    set others [lsort -unique [lmap stage $stages {
        if {[lindex $stage 0] == 5} continue
        lrange $stage 3 5
    }]]
    list [llength $stages] [lindex $stages 4] [lindex $stages 5] [lindex $stages end] $others
} -result {45 {5 n5 n4 1.5 4.5 0.45} {6 n6 n5 2 4 0.45} {45 n0 n44 2 4 0.45} {{2 4 0.45}}}

test pad-deck-ring-pin "the pin hangs from n5 behind the sense source, rails from the corner" -body {
    set text [ring_text $capacitor_device deck_capacitor]
    list [deck_line $text {^vsense\s}] [deck_line $text {^cpin\s}] [deck_lines $text {^viovdd\s}] \
        [deck_line $text {^vdd\s}]
} -result {{vsense n5 pin 0} {cpin pin 0 2e-13} {{viovdd iovdd 0 3.3}} {vdd vdd 0 1.2}}

# 50% of iovdd, four rises of n0
test pad-deck-ring-stop "the stop measure is at the pad library's threshold of iovdd" -body {
    deck_line [ring_text $capacitor_device deck_capacitor] {^\.meas\s+tran\s+stop\s}
} -result {.meas tran stop when v(n0)=1.65 rise=4}

# The kit's libraries both place it at 50%, so the pad library's is
# moved alone to tell them apart.
test pad-deck-ring-stop-pad-library "the stop threshold follows the pad library, not the stdcell library" -body {
    set corner [corner]
    dict set corner library header thresholds input_threshold_pct_rise 40.0
    set text [usecap::deck::read_text [usecap::deck::ring $decks $corner $capacitor_device deck_threshold]]
    list [dict get $corner stdcell thresholds input_threshold_pct_rise] [deck_line $text {^\.meas\s+tran\s+stop\s}]
} -result {50.0 {.meas tran stop when v(n0)=1.32 rise=4}}

test pad-deck-ladder "the ladder holds the same hv ring with the rung at n5" -body {
    set ladder [usecap::deck::read_text [usecap::deck::ladder $decks [corner]]]
    list [lindex [split $ladder \n] 0] [placeholders $ladder] \
        [expr {[hv_stages $ladder] eq [hv_stages [ring_text $capacitor_device deck_capacitor]]}] \
        [deck_line $ladder {^crung\s}] [deck_line $ladder {^viovdd\s}] \
        [deck_line $ladder {^\.meas\s+tran\s+stop\s}]
} -result {{* usecapcheck hv ladder typ_1p2V_3p3V_25C} {} 1 {crung n5 0 0} {viovdd iovdd 0 3.3} {.meas tran stop when v(n0)=1.65 rise=4}}

# Ramps of 1 ns and 2 ns in two pieces each, from 0 V to iovdd
test pad-deck-charge-swing "the charge ramp swings to iovdd" -body {
    set windows [usecap::deck::charge $decks [corner] $capacitor_device deck_capacitor {rise 1e-9 fall 2e-9} 20 20 2]
    set text [usecap::deck::read_text [dict get $windows deck]]
    if {![regexp -line {^vdrive\s+drive\s+0\s+pwl\((.*)\)\s*$} $text -> points]} {
        error "no vdrive line"
    }
    set volts [lmap {time level} $points {set level}]
    list [lindex [split $text \n] 0] $volts [deck_line $text {^vsense\s}]
} -result {{* usecapcheck hv charge deck_capacitor typ_1p2V_3p3V_25C} {0 0 1.65 3.3 3.3 1.65 0} {vsense drive pin 0}}

# ------------------------------------------------------------------
# Pad cases in the hv ring deck
# ------------------------------------------------------------------

# words of each line that names a node, less the xdut line itself
proc node_users {text node} {
    set users {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "xdut" && $node in [lrange $words 1 end]} {
            lappend users $words
        }
    }
    return $users
}

test pad-deck-in "sg13g2_IOPadIn: pad on pin, p2c open, nothing held" -body {
    set text [ring_text [pad_device sg13g2_IOPadIn] "sg13g2_IOPadIn/pad p2c_open"]
    list [deck_line $text {^xdut\s}] [node_users $text p2c] [deck_lines $text {^vhold_}] \
        [deck_lines $text {^(cpad|vpad)\s}] [llength [deck_lines $text {^viovdd\s}]]
} -result {{xdut vss vdd iovss iovdd p2c pin sg13g2_IOPadIn} {} {} {} 1}

test pad-deck-inout "sg13g2_IOPadInOut30mA: pad on pin, p2c open, c2p and c2p_en at 0 V" -body {
    set text [ring_text [pad_device sg13g2_IOPadInOut30mA] "sg13g2_IOPadInOut30mA/pad c2p_en=0"]
    list [deck_line $text {^xdut\s}] [node_users $text p2c] [deck_lines $text {^vhold_}] \
        [deck_lines $text {^(cpad|vpad)\s}]
} -result {{xdut vss vdd iovss iovdd p2c c2p c2p_en pin sg13g2_IOPadInOut30mA} {} {{vhold_c2p c2p 0 0} {vhold_c2p_en c2p_en 0 0}} {}}

test pad-deck-triout "sg13g2_IOPadTriOut30mA: pad on pin, c2p and c2p_en at 0 V" -body {
    set text [ring_text [pad_device sg13g2_IOPadTriOut30mA] "sg13g2_IOPadTriOut30mA/pad c2p_en=0"]
    list [deck_line $text {^xdut\s}] [deck_lines $text {^vhold_}]
} -result {{xdut vss vdd iovss iovdd c2p c2p_en pin sg13g2_IOPadTriOut30mA} {{vhold_c2p c2p 0 0} {vhold_c2p_en c2p_en 0 0}}}

# ------------------------------------------------------------------
# Pad netlist
# ------------------------------------------------------------------

test pad-netlist-missing "a missing pad netlist fails by name" -body {
    netlist_run [file join [pwd] missing sg13g2_io.spi] sg13g2_IOPadIn
} -returnCodes error -match glob -result "deck: */missing/sg13g2_io.spi is missing"

test pad-netlist-no-cell "a pad netlist without the cell fails naming both" -body {
    netlist_run [case_file io_nomodel.spi] sg13g2_IOPadInOut30mA
} -returnCodes error -match glob -result "deck: */io_nomodel.spi has no .subckt sg13g2_IOPadInOut30mA"

test pad-netlist-cut "a pad netlist cut off inside the cell fails naming both" -body {
    netlist_run [case_file io_cut.spi] sg13g2_IOPadIn
} -returnCodes error -match glob -result "deck: */io_cut.spi has no .ends of sg13g2_IOPadIn"

test pad-netlist-unknown-model "a pad netlist on a model no kit has fails naming the device" -body {
    netlist_run [case_file io_nomodel.spi] sg13g2_IOPadIn
} -returnCodes error -match glob -result "ngspice: *unknown subckt: xdut.xn_hvinv *nomodel_nmos*"

# ------------------------------------------------------------------
# Charge of a capacitor on the hv charge deck
# ------------------------------------------------------------------

set charge_capacitor {kind capacitor value 250e-15}
set charge_ramps {rise 0.8e-9 fall 1.1e-9}

proc charge_waveforms {} {
    if {![info exists ::charge_cache]} {
        set ::charge_cache [usecap::waveform::run [session capacitor] [corner] [folder capacitor] \
                                $::charge_capacitor cap250 $::charge_ramps]
    }
    return $::charge_cache
}

# iovdd from the Liberty's voltage_map, 1% as for the core decks
foreach edge {rise fall} {
    test pad-charge-$edge "250 fF takes C times iovdd on the $edge, by the ramp's end and settled" -body {
        set waveform [edge_of [charge_waveforms] $edge]
        set iovdd [dict get [library] header voltage_map iovdd]
        list [dict get $waveform swing] \
            [check_fF [expr {[charge_at $waveform 1] / $iovdd}] 250e-15 0.01] \
            [check_fF [expr {[charge_at $waveform 20] / $iovdd}] 250e-15 0.01]
    } -result {3.3 ok ok}
}

# ------------------------------------------------------------------
# C1 of sg13g2_IOPadIn at the ramp of sg13g2_IOPadOut30mA
# ------------------------------------------------------------------

proc drivers {} {
    if {![info exists ::drivers_cache]} {
        set ::drivers_cache [usecap::pad_drivers [session sg13g2_IOPadIn] [corner] [folder sg13g2_IOPadIn] \
                                 [pad_device sg13g2_IOPadIn] "sg13g2_IOPadIn/pad p2c_open"]
        dict for {driver split} $::drivers_cache {
            puts [format "pad: sg13g2_IOPadIn/pad at the ramps of %s: C1 rise %.3f fF, fall %.3f fF" $driver \
                      [expr {[dict get $split rise c1] * 1e15}] [expr {[dict get $split fall c1] * 1e15}]]
        }
    }
    return $::drivers_cache
}

test pad-drivers-ramps "each driver's split is taken at its own ramps by edge" -body {
    set outputs [usecap::output_pads [library]]
    list [dict keys [drivers]] [lmap driver [dict keys [drivers]] {
        expr {[dict get [drivers] $driver ramps] eq [dict get $outputs $driver ramps]}
    }]
} -result {{sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA} {1 1 1}}

# The 30 mA driver's fall ramp is half as long again as its rise, so a
# window taken from the other edge's ramp moves the 50% point by a
# sixth of the swing or more, and a factor of 2 in the split shows
# directly on a capacitor.
proc second_capacitor {} {
    if {![info exists ::second_cache]} {
        set split [dict get [drivers] sg13g2_IOPadOut30mA]
        set value [dict get $split rise c1]
        set waveforms [usecap::waveform::run [session capacitor] [corner] [folder capacitor] \
                           [dict create kind capacitor value $value] second_c1 [dict get $split ramps]]
        set ::second_cache [dict create value $value waveforms $waveforms]
    }
    return $::second_cache
}

foreach edge {rise fall} {
    test pad-c1-capacitor-$edge "a capacitor of the pad's rise C1 splits into C1 and C2 of its value on the $edge" -body {
        set second [second_capacitor]
        set value [dict get $second value]
        set waveform [edge_of [dict get $second waveforms] $edge]
        set split [usecap::waveform::split $waveform]
        set iovdd [dict get [library] header voltage_map iovdd]
        list [check_fF [dict get $split c1] $value 0.01] [check_fF [dict get $split c2] $value 0.01] \
            [check_fF [expr {[charge_at $waveform 0.5] / ($iovdd / 2.0)}] $value 0.01]
    } -result {ok ok ok}
}

test pad-c1-ramps-differ "the 30 mA driver's ramps differ by edge by a third or more" -body {
    set ramps [dict get [drivers] sg13g2_IOPadOut30mA ramps]
    expr {[dict get $ramps fall] / [dict get $ramps rise] > 4.0 / 3.0}
} -result 1

# ------------------------------------------------------------------
# Ring on a capacitor of one rung
# ------------------------------------------------------------------

test pad-ladder-span "the hv ladder spans 1 pF" -body {
    set corner [calibrated]
    list [dict get $corner top] [expr {[dict get $corner top] == int(ceil(1e-12 / [dict get $corner dC] - 1e-9))}]
} -match glob -result {* 1}

# A capacitor of k rung steps is the element of rung k at the same node
# of the same ring, and the pin deck adds only a 0 V sense source and an
# include without an instance. Pin and rungs share their step and
# method, so the figures agree to the solver's rounding and the match
# lands on k within a hundredth of a step. Between rungs the figures
# carry the solver's own step pattern, of up to a quarter step here.
set rung_index 134

proc ring_result {} {
    if {![info exists ::ring_cache]} {
        set value [expr {$::rung_index * [dict get [calibrated] dC]}]
        set ::ring_cache [usecap::measure_device [session capacitor] [corner] [folder capacitor] \
                              [dict create kind capacitor value $value] rung_capacitor both {ring charge}]
        puts [format "pad: capacitor of rung %d, %.3f fF, %d ngspice runs, %.1f s" $::rung_index [expr {$value * 1e15}] \
                  [dict get $::ring_cache runs] [dict get $::ring_cache seconds]]
    }
    return $::ring_cache
}

proc check_rung {attribute} {
    set result [ring_result]
    set dC [dict get $result dC]
    set match [dict get $result ring matches $attribute]
    set offset [expr {[dict get $match capacitance] / $dC - $::rung_index}]
    puts [format "pad: %s of rung %d, %.5f dC off" $attribute $::rung_index $offset]
    if {abs($offset) <= 0.01} {
        return ok
    }
    return [format "%.4f fF, %.4f dC off rung %d, between rungs %d and %d" [expr {[dict get $match capacitance] * 1e15}] \
                $offset $::rung_index [dict get $match lo] [dict get $match hi]]
}

foreach attribute {capacitance rise_capacitance fall_capacitance} {
    test pad-ring-rung-$attribute "$attribute of a capacitor of one rung matches that rung" -body {
        check_rung $attribute
    } -result ok
}

test pad-ring-charge "the charge method gives the capacitor on both edges" -body {
    set result [ring_result]
    set value [expr {$rung_index * [dict get $result dC]}]
    list [check_fF [dict get $result charge rise] $value 0.01] [check_fF [dict get $result charge fall] $value 0.01]
} -result {ok ok}

# The pad library's slew thresholds are 10% and 90%
test pad-ring-charge-ramps "the charge ramps are the slews at n5 over 0.8" -body {
    set result [ring_result]
    lmap edge {rise fall} {
        within [dict get $result charge ramps $edge] [expr {[dict get $result ring figures slew_$edge] / 0.8}] 1e-15
    }
} -result {1 1}

# ------------------------------------------------------------------
# Result of a pad case
# ------------------------------------------------------------------

proc in_result {} {
    if {![info exists ::in_cache]} {
        set ::in_cache [usecap::measure_case [session sg13g2_IOPadIn] [corner] [folder sg13g2_IOPadIn] \
                            sg13g2_IOPadIn pad [pad_case sg13g2_IOPadIn] rise charge]
    }
    return $::in_cache
}

test pad-result-still "a pad case says that no held run applies" -body {
    set result [in_result]
    list [dict get $result case] [dict exists $result miller] [dict get $result still] \
        [regexp -line {^  no Miller part: no held run applies, because the pad is the pin under test\. } [usecap::table [list $result]]]
} -result [list p2c_open 0 [usecap::pad_still] 1]

# ------------------------------------------------------------------
# Pin beyond the ladder
# ------------------------------------------------------------------

# The top rung's own element gives the top rung's figure (see the rung
# matches above), so 1% above the doubled span is clear of it, and a
# larger capacitor only slows the pin run. Only the rise is matched.
test pad-ring-beyond "a pin beyond the last doubling fails naming the pin, the figure and the doublings" -setup {
    set corner [calibrated]
    set doubled [expr {[dict get $corner top] * 2 ** $usecap::ring::doublings}]
    set value [expr {1.01 * $doubled * [dict get $corner dC]}]
    set sessionVar [usecap::open_session [corner] beyond]
} -body {
    set status [catch {
        usecap::measure_device $sessionVar [corner] [usecap::run_folder [corner] beyond] \
            [dict create kind capacitor value $value] beyond_span rise ring
    } message]
    set pattern [format {^ring: rise of beyond_span [0-9.e+]+ ps lies above the top rung %d \([0-9.e+]+ fF, [0-9.e+]+ ps\) after %d doublings$} \
                     $doubled $usecap::ring::doublings]
    expr {$status && [regexp $pattern $message] ? "ok" : "$status: $message"}
} -cleanup {
    usecap::close_session $sessionVar
} -result ok

# ------------------------------------------------------------------
# Cleanup
# ------------------------------------------------------------------

foreach name [array names sessions] {
    usecap::close_session $sessions($name)
}

cleanupTests
