# ------------------------------------------------------------------
# deck.test    Diode cards, decks and bias cases
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set corner     [usecap::corner::resolve -corner mos_tt]
dict set corner settings $usecap::settings
set library    [dict get $corner library]
set models     [file join [kit_root] libs.tech ngspice models]
set io_netlist [file join [kit_root] libs.ref sg13g2_io spice sg13g2_io.spi]
set inout_name "sg13g2_IOPadInOut30mA/c2p c2p_en=0"
set out_name   "sg13g2_IOPadOut30mA/c2p switching"

# Run folders go in one folder made ahead of the first test, which
# tcltest then takes as already there and does not report.
set runs [file join [pwd] runs]
file mkdir $runs

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc fresh_folder {name} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc pad_device {cell pin driver} {
    set case [lindex [usecap::bias_cases $::library $cell $pin $driver] 0]
    return [dict create kind pad cell $cell pin $pin bias $case]
}

# parameters of a .MODEL card as a dict, names in lower case
proc card_parameters {card} {
    set parameters [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*([^\s)]+)} $card] {
        dict set parameters [string tolower $name] $value
    }
    return $parameters
}

proc kit_card {name} {
    set text [slurp [file join $::models diodes.lib]]
    if {![regexp -line -nocase -- "^\\.model\\s+$name\\s+d\\s.*\$" $text card]} {
        error "diodes.lib has no card $name"
    }
    return $card
}

# inverter stages as {stage output input}
proc ring_stages {text} {
    set stages {}
    foreach line [split $text \n] {
        if {[regexp {^x(\d+)\s+(\S+)\s+(\S+)\s+vdd\s+vss\s+sg13g2_inv_1\s*$} $line -> stage out in]} {
            lappend stages [list $stage $out $in]
        }
    }
    return $stages
}

proc model_lines {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+diode_cards\.lib\s*$} $line]} {
            lappend found diode_cards
        } elseif {[regexp {^\.lib\s+"([^"]+)"\s+(\S+)\s*$} $line -> path section]} {
            if {[file dirname $path] ne $::models} {
                error "$path is not in the kit's model folder"
            }
            lappend found [list [file tail $path] $section]
        }
    }
    return $found
}

proc temperature_of {text} {
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> value]} {
        error "no .temp line"
    }
    return $value
}

set tt_models [list diode_cards \
                  {cornerMOSlv.lib mos_tt} {cornerMOShv.lib mos_tt} {cornerRES.lib res_typ} \
                  {cornerCAP.lib cap_typ} {cornerDIO.lib dio_tt}]

# ------------------------------------------------------------------
# Diode cards
# ------------------------------------------------------------------

test deck-diode-names "the four cards in order" -body {
    set cards [usecap::deck::diode_cards $models]
    regexp -all -inline -line {^\.MODEL\s+\S+} $cards
} -result {{.MODEL darea} {.MODEL dperim} {.MODEL dparea} {.MODEL dpperim}}

test deck-diode-values "tt is zero, every other value is the kit's" -body {
    set cards [usecap::deck::diode_cards $models]
    set result {}
    foreach name {darea dperim dparea dpperim} {
        regexp -line -- "^\\.MODEL\\s+$name\\s.*\$" $cards ours
        set theirs [card_parameters [kit_card $name]]
        set ours [card_parameters $ours]
        set tt [dict get $ours tt]
        dict unset ours tt
        dict unset theirs tt
        lappend result $name $tt [expr {$ours eq $theirs}] [dict size $ours]
    }
    set result
} -result {darea 0 1 17 dperim 0 1 13 dparea 0 1 17 dpperim 0 1 13}

test deck-diode-missing "a diodes.lib without dparea fails" -setup {
    set folder [fresh_folder diodes_no_dparea]
    set text [slurp [file join $models diodes.lib]]
    regsub -line -nocase {^\.model\s+dparea\s.*$} $text {} text
    spill [file join $folder diodes.lib] $text
} -body {
    usecap::deck::diode_cards $folder
} -returnCodes error -match glob -result "deck: */diodes_no_dparea/diodes.lib has no .MODEL dparea"

test deck-diode-no-tt "a card without tt fails" -setup {
    set folder [fresh_folder diodes_no_tt]
    set text [slurp [file join $models diodes.lib]]
    regsub -line -nocase {^(\.model\s+dperim\s.*)\s+tt=\S+\)$} $text {\1)} text
    spill [file join $folder diodes.lib] $text
} -body {
    usecap::deck::diode_cards $folder
} -returnCodes error -match glob -result "deck: .MODEL dperim in */diodes_no_tt/diodes.lib has no single tt value"

# ------------------------------------------------------------------
# Ladder deck
# ------------------------------------------------------------------

set folder [fresh_folder decks]
set ladder [slurp [usecap::deck::ladder $folder $corner]]

test deck-ladder-title "title line first" -body {
    lindex [split $ladder \n] 0
} -result "* usecapcheck ladder typ_1p2V_3p3V_25C"

test deck-ladder-filled "no placeholder left" -body {
    placeholders $ladder
} -result {}

test deck-ladder-stages "41 stages closing on n0, with n5 between stages 5 and 6" -body {
    set stages [ring_stages $ladder]
    set broken {}
    foreach stage $stages {
        lassign $stage index out in
        if {$out ne "n[expr {$index % 41}]" || $in ne "n[expr {$index - 1}]"} {
            lappend broken $stage
        }
    }
    list [llength $stages] $broken [lindex $stages 4] [lindex $stages 5]
} -result {41 {} {5 n5 n4} {6 n6 n5}}

test deck-ladder-rung "the rung capacitor sits at n5" -body {
    deck_line $ladder {^crung\s}
} -result {crung n5 0 0}

test deck-ladder-corner "models, temperature and start" -body {
    list [model_lines $ladder] [temperature_of $ladder] \
        [deck_line $ladder {^\.ic\s+v\(n0\)}] [deck_line $ladder {^vdd\s}]
} -result [list $tt_models 25.0 {.ic v(n0)=0} {vdd vdd 0 1.2}]

# ------------------------------------------------------------------
# Ring deck of sg13g2_IOPadInOut30mA c2p
# ------------------------------------------------------------------

set ring [slurp [usecap::deck::ring $folder $corner \
                     [pad_device sg13g2_IOPadInOut30mA c2p off] $inout_name]]

test deck-ring-title "title line first" -body {
    lindex [split $ring \n] 0
} -result "* usecapcheck ring $inout_name typ_1p2V_3p3V_25C"

test deck-ring-filled "no placeholder left" -body {
    placeholders $ring
} -result {}

test deck-ring-stages "41 stages with the pin hung from n5" -body {
    set stages [ring_stages $ring]
    list [llength $stages] [lindex $stages 4] [lindex $stages 5] [lindex $stages end] \
        [deck_line $ring {^vsense\s}]
} -result {41 {5 n5 n4} {6 n6 n5} {41 n0 n40} {vsense n5 pin 0}}

test deck-ring-corner "models, temperature and start" -body {
    list [model_lines $ring] [temperature_of $ring] [deck_line $ring {^\.ic\s+v\(n0\)}]
} -result [list $tt_models 25.0 {.ic v(n0)=0}]

test deck-ring-ports "pad ports in the netlist's order, c2p on pin" -body {
    regexp -line -nocase {^\.subckt\s+sg13g2_IOPadInOut30mA\s+(.*)$} [slurp $io_netlist] -> ports
    set expected {}
    foreach port $ports {
        lappend expected [expr {$port eq "c2p" ? "pin" : $port}]
    }
    set words [deck_line $ring {^xdut\s}]
    list [expr {[lrange $words 1 end-1] eq $expected}] [lindex $words end] [lrange $words 1 end-1]
} -result {1 sg13g2_IOPadInOut30mA {vss vdd iovss iovdd p2c pin c2p_en pad}}

test deck-ring-held "c2p_en held at 0 V, pad rail at 3.3 V" -body {
    list [deck_lines $ring {^vhold_}] [deck_line $ring {^viovdd\s}]
} -result {{{vhold_c2p_en c2p_en 0 0}} {viovdd iovdd 0 3.3}}

test deck-ring-load-inout "sg13g2_IOPadInOut30mA pad load is 1 pF" -body {
    lassign [deck_line $ring {^cpad\s}] name plus minus value
    list $name $plus $minus [within $value 1e-12 1e-18]
} -result {cpad pad 0 1}

test deck-ring-load-out "sg13g2_IOPadOut30mA pad load is 2 pF, nothing held" -body {
    set text [slurp [usecap::deck::ring $folder $corner \
                         [pad_device sg13g2_IOPadOut30mA c2p ""] $out_name]]
    lassign [deck_line $text {^cpad\s}] name plus minus value
    list [within $value 2e-12 1e-18] [regexp -line {^vhold_} $text] [placeholders $text]
} -result {1 0 {}}

# ------------------------------------------------------------------
# Charge deck
# ------------------------------------------------------------------

set ramps {rise 100e-12 fall 80e-12}
set windows [usecap::deck::charge $folder $corner \
                 [pad_device sg13g2_IOPadInOut30mA c2p off] $inout_name $ramps $usecap::charge::settle]
set charge [slurp [dict get $windows deck]]

test deck-charge-title "title line first" -body {
    lindex [split $charge \n] 0
} -result "* usecapcheck charge $inout_name typ_1p2V_3p3V_25C"

test deck-charge-filled "no placeholder left" -body {
    placeholders $charge
} -result {}

test deck-charge-corner "models, temperature and the pad device" -body {
    list [model_lines $charge] [temperature_of $charge] [deck_line $charge {^vsense\s}] \
        [lrange [deck_line $charge {^xdut\s}] 1 end] [deck_line $charge {^vhold_}]
} -result [list $tt_models 25.0 {vsense drive pin 0} \
               {vss vdd iovss iovdd p2c pin c2p_en pad sg13g2_IOPadInOut30mA} \
               {vhold_c2p_en c2p_en 0 0}]

# 100 ps rise and 80 ps fall: rise at 2 ns, fall 2.1 ns after the rise
# ends, stop 1.68 ns after the fall ends
test deck-charge-windows "rise after 20 ramps, 21 ramps after each edge" -body {
    set expected [dict create t0 2.0e-9 t0_end 2.1e-9 t1 4.2e-9 t1_end 4.28e-9 stop 5.96e-9]
    set result {}
    dict for {key value} $expected {
        lappend result $key [within [dict get $windows $key] $value 1e-15]
    }
    set result
} -result {t0 1 t0_end 1 t1 1 t1_end 1 stop 1}

test deck-charge-source "the drive source follows the windows" -body {
    if {![regexp -line {^vdrive\s+drive\s+0\s+pwl\(([^)]*)\)\s*$} $charge -> points]} {
        error "no vdrive pwl line"
    }
    set expected [list 0 0 [dict get $windows t0] 0 [dict get $windows t0_end] 1.2 \
                      [dict get $windows t1] 1.2 [dict get $windows t1_end] 0]
    set result {}
    foreach point $points value $expected {
        lappend result [within $point $value 1e-15]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

# 4 pieces a ramp: each corner on the straight line of its edge, with
# the lead of 5 ramps
test deck-charge-pieces "a ramp drawn in equal pieces" -body {
    set pieces [usecap::deck::charge $folder $corner [pad_device sg13g2_IOPadInOut30mA c2p off] \
                    ${inout_name}_pieces $ramps $usecap::charge::settle 5 4]
    set text [slurp [dict get $pieces deck]]
    regexp -line {^vdrive\s+drive\s+0\s+pwl\(([^)]*)\)\s*$} $text -> points
    set result [list [llength $points] [within [dict get $pieces t0] 0.5e-9 1e-15]]
    foreach {time volts} [lrange $points 2 end] {
        if {$time <= [dict get $pieces t0_end] + 1e-15} {
            set line [expr {1.2 * ($time - [dict get $pieces t0]) / 100e-12}]
        } else {
            set line [expr {1.2 * (1 - ($time - [dict get $pieces t1]) / 80e-12)}]
        }
        lappend result [within $volts $line 1e-6]
    }
    set result
} -result {22 1 1 1 1 1 1 1 1 1 1 1}

test deck-charge-pieces-bad "a count of pieces that is no whole number fails" -body {
    usecap::deck::charge $folder $corner [pad_device sg13g2_IOPadInOut30mA c2p off] \
        ${inout_name}_bad $ramps $usecap::charge::settle 5 2.5
} -returnCodes error -result "deck: a ramp needs a whole count of segments, not '2.5'"

test deck-charge-settle "20 ramp durations of settling" -body {
    set usecap::charge::settle
} -result 20

# ------------------------------------------------------------------
# Deck failures
# ------------------------------------------------------------------

test deck-fill-left "a template placeholder left unfilled fails" -setup {
    set saved $usecap::deck::templates
    set templates [fresh_folder templates_spare]
    spill [file join $templates ladder.sp] \
        "[slurp [file join $saved ladder.sp]]\n* spare\n@SPARE@\n"
    set usecap::deck::templates $templates
} -body {
    usecap::deck::ladder [fresh_folder decks_spare] $corner
} -cleanup {
    set usecap::deck::templates $saved
} -returnCodes error -match glob -result "deck: */templates_spare/ladder.sp leaves @SPARE@ unfilled"

test deck-fill-partial "a map without the ring fails" -body {
    usecap::deck::fill ring.sp [usecap::deck::common $corner partial]
} -returnCodes error -match glob -result "deck: */ring.sp leaves @RING@ unfilled"

test deck-device-kind "an unknown device kind fails" -body {
    usecap::deck::device $corner {kind resistor value 1e3}
} -returnCodes error -result "deck: unknown device kind resistor"

test deck-device-cell "a cell missing from the netlist fails naming it" -body {
    set device [pad_device sg13g2_IOPadOut30mA c2p ""]
    dict set device cell sg13g2_IOPadNone
    usecap::deck::device $corner $device
} -returnCodes error -match glob -result "deck: */sg13g2_io.spi has no .subckt sg13g2_IOPadNone"

test deck-device-port "a pin missing from the subckt fails" -body {
    set device [pad_device sg13g2_IOPadOut30mA c2p ""]
    dict set device pin c2p_en
    usecap::deck::device $corner $device
} -returnCodes error -match glob -result "deck: sg13g2_IOPadOut30mA has no port c2p_en in *"

# ------------------------------------------------------------------
# Bias cases
# ------------------------------------------------------------------

proc case_names {cell pin driver} {
    set names {}
    foreach case [usecap::bias_cases $::library $cell $pin $driver] {
        lappend names [dict get $case name] [dict get $case held]
    }
    return $names
}

test deck-bias-out "sg13g2_IOPadOut30mA c2p switches" -body {
    case_names sg13g2_IOPadOut30mA c2p ""
} -result {switching {}}

test deck-bias-out-driver "sg13g2_IOPadOut30mA has no driver to turn off" -body {
    usecap::bias_cases $library sg13g2_IOPadOut30mA c2p off
} -returnCodes error -match glob -result "*sg13g2_IOPadOut30mA has no driver enable*"

test deck-bias-inout-ask "sg13g2_IOPadInOut30mA c2p asks for the driver state" -body {
    usecap::bias_cases $library sg13g2_IOPadInOut30mA c2p ""
} -returnCodes error -match glob -result "*sg13g2_IOPadInOut30mA/c2p is three-state*-driver_off*-driver_on*"

test deck-bias-inout-off "driver off holds c2p_en low" -body {
    case_names sg13g2_IOPadInOut30mA c2p off
} -result {c2p_en=0 {c2p_en 0}}

test deck-bias-inout-enable "c2p_en with c2p held low and high" -body {
    case_names sg13g2_IOPadInOut30mA c2p_en ""
} -result {c2p=0 {c2p 0} c2p=1 {c2p 1}}

# The kit gives the three-state pads an output pad pin with a
# three_state attribute, and no inout pad as sg13g2_IOPadInOut30mA has.
test deck-bias-triout-ask "sg13g2_IOPadTriOut30mA c2p asks for the driver state" -body {
    usecap::bias_cases $library sg13g2_IOPadTriOut30mA c2p ""
} -returnCodes error -match glob -result "*sg13g2_IOPadTriOut30mA/c2p is three-state*"

test deck-bias-triout-enable "sg13g2_IOPadTriOut30mA c2p_en with c2p held" -body {
    case_names sg13g2_IOPadTriOut30mA c2p_en ""
} -result {c2p=0 {c2p 0} c2p=1 {c2p 1}}

test deck-bias-in "sg13g2_IOPadIn has no core-side capacitance pin" -body {
    list [usecap::core_pins $library sg13g2_IOPadIn] \
        [catch {usecap::bias_cases $library sg13g2_IOPadIn p2c ""} message] $message
} -match glob -result "{} 1 *sg13g2_IOPadIn/p2c*no core-side capacitance*"

test deck-bias-pin "an unknown pin fails naming the file, cell and pin" -body {
    usecap::bias_cases $library sg13g2_IOPadOut30mA c2p_sel ""
} -returnCodes error -match glob \
  -result "*sg13g2_io_typ_1p2V_3p3V_25C.lib: cell sg13g2_IOPadOut30mA has no pin c2p_sel"

# ------------------------------------------------------------------
# Pad netlist for signoff
# ------------------------------------------------------------------

test deck-tt0-netlist "signoff's pad netlist points every antenna diode at tt=0 copies and ties sub!" -body {
    set text [slurp [usecap::deck::tt0_netlist $corner [file join $runs tt0.spi]]]
    set kit_refs 0
    set copied_refs 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*X\S*\s.*\s(usecap_)?d(p)?antenna(\s|$)} $line -> copied]} {
            incr [expr {$copied ne "" ? "copied_refs" : "kit_refs"}]
        }
    }
    set tt {}
    foreach model {darea dperim dparea dpperim} {
        regexp -nocase -line "^\\.model\\s+usecap_$model\\s.*tt=(\\S+)\\)" $text -> value
        lappend tt $value
    }
    list $kit_refs [expr {$copied_refs > 0}] $tt \
        [regexp -line {^\.global sub!$} $text] [regexp -line {^vusecap_sub sub! 0 0$} $text] \
        [regexp -nocase {\.subckt usecap_dantenna 1 2.*D1 1 2 usecap_darea .*D3 1 2 dcorner .*\.ends usecap_dantenna} $text]
} -result {0 1 {0 0 0 0} 1 1 1}

test deck-tt0-no-antenna "a pad netlist with no antenna diode fails" -setup {
    set usecap::deck::netlist [case_file io_nomodel.spi]
} -body {
    usecap::deck::tt0_netlist $corner [file join $runs tt0_none.spi]
} -cleanup {
    set usecap::deck::netlist ""
} -returnCodes error -match glob -result "deck: */io_nomodel.spi has no dantenna or dpantenna instance"

cleanupTests
