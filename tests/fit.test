# ------------------------------------------------------------------
# fit.test    Pi load model fitted to charge waveforms
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Run folders go under one folder made ahead of the first test, so
# tcltest does not report it as left behind.
file mkdir $usecap::build

set corner [usecap::corner_of -corner typ_1p2V_3p3V_25C]
set swing  [dict get $corner vdd]
set shares {0.125 0.25 0.375 0.5 0.625 0.75 0.875 1 1.25 1.5 2 3 5 10 20}
set ramps  {25e-12 50e-12 100e-12 200e-12}
set known  {kind pi near 20e-15 resistance 1500 far 15e-15}

# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------

proc analytic {near resistance far {edges {rise fall}}} {
    set waveforms {}
    foreach edge $edges {
        foreach ramp $::ramps {
            lappend waveforms [dict create edge $edge ramp $ramp swing $::swing shares $::shares \
                                   charge [usecap::fit::pi_charge $near $resistance $far $ramp $::swing $::shares]]
        }
    }
    return $waveforms
}

# One charge deck a ramp duration, run as the pin's waveforms are, kept
# for the tests that read it
proc simulated {name device} {
    if {[info exists ::simulated($name)]} {
        return $::simulated($name)
    }
    if {![info exists ::session]} {
        set ::session [usecap::open_session $::corner fit]
    }
    set folder [usecap::run_folder $::corner fit]
    set found {}
    foreach ramp $::ramps {
        set label [format "%s_%.0fps" $name [expr {$ramp * 1e12}]]
        lappend found {*}[usecap::waveform::run $::session $::corner $folder $device $label [list rise $ramp fall $ramp]]
    }
    set ::simulated($name) $found
    return $found
}

# "ok", or each element against its known value in %
proc recovered {fit expected share} {
    set misses {}
    foreach {element key} {c_near near resistance resistance c_far far} {
        set value [dict get $fit $element]
        set known [dict get $expected $key]
        if {!([string is double -strict $value] && abs($value - $known) <= $share * $known)} {
            lappend misses [format "%s %.6g against %.6g" $element $value $known]
        }
    }
    return [expr {[llength $misses] ? [join $misses ", "] : "ok"}]
}

proc report {label fit expected} {
    set errors {}
    foreach {element key} {c_near near resistance resistance c_far far} {
        lappend errors [format "%s %.4f%%" $element \
                            [expr {100.0 * ([dict get $fit $element] / [dict get $expected $key] - 1.0)}]]
    }
    puts [format "fit: %s, C_near %.4f fF, R %.2f Ohm, C_far %.4f fF (%s), residual %.3g at %s" $label \
              [expr {[dict get $fit c_near] * 1e15}] [dict get $fit resistance] [expr {[dict get $fit c_far] * 1e15}] \
              [join $errors ", "] [dict get $fit residual] [dict get $fit worst]]
}

# "ok" when R or C_far is negligible and the two capacitances add up
proc plain {fit capacitance} {
    set total [expr {[dict get $fit c_near] + [dict get $fit c_far]}]
    set shortest [tcl::mathfunc::min {*}$::ramps]
    set small_far [expr {[dict get $fit c_far] <= 0.005 * $capacitance}]
    set small_resistance [expr {[dict get $fit resistance] * $capacitance <= 0.01 * $shortest}]
    if {!($small_far || $small_resistance)} {
        return [format "R %.4g Ohm and C_far %.4g F are both large" [dict get $fit resistance] [dict get $fit c_far]]
    }
    if {abs($total - $capacitance) > 0.005 * $capacitance} {
        return [format "C_near + C_far %.6g F against %.6g F" $total $capacitance]
    }
    return ok
}

# ------------------------------------------------------------------
# Pi device
# ------------------------------------------------------------------

test fit-deck-pi "a pi at the pin in three lines" -body {
    usecap::deck::device $corner $known
} -result "cnear pin 0 2e-14\nrpi   pin far 1500\ncfar  far 0 1.5e-14"

# ------------------------------------------------------------------
# Charge of a pi under an ideal ramp
# ------------------------------------------------------------------

test fit-charge-capacitor "a plain capacitor charges as C V share up to the ramp end" -body {
    set found {}
    foreach share {0.125 0.5 1 2 20} charge [usecap::fit::pi_charge 25e-15 0 0 100e-12 1.2 {0.125 0.5 1 2 20}] {
        lappend found [within $charge [expr {25e-15 * 1.2 * min($share, 1.0)}] 1e-27]
    }
    set found
} -result {1 1 1 1 1}

test fit-charge-no-resistance "a pi without R is one capacitor" -body {
    set found {}
    foreach share {0.125 0.5 1 2 20} charge [usecap::fit::pi_charge 10e-15 0 15e-15 100e-12 1.2 {0.125 0.5 1 2 20}] {
        lappend found [within $charge [expr {25e-15 * 1.2 * min($share, 1.0)}] 1e-27]
    }
    set found
} -result {1 1 1 1 1}

test fit-charge-pi-middle "a pi at half the ramp" -body {
    set tau [expr {1500 * 15e-15}]
    set time [expr {0.5 * 100e-12}]
    set far [expr {1.2 / 100e-12 * ($time - $tau * (1 - exp(-$time / $tau)))}]
    set expected [expr {20e-15 * 1.2 * 0.5 + 15e-15 * $far}]
    set charge [usecap::fit::pi_charge 20e-15 1500 15e-15 100e-12 1.2 0.5]
    within $charge $expected [expr {1e-12 * $expected}]
} -result 1

test fit-charge-pi-settled "a pi at the settled share" -body {
    set tau [expr {1500 * 15e-15}]
    set end [expr {1.2 / 100e-12 * (100e-12 - $tau * (1 - exp(-100e-12 / $tau)))}]
    set far [expr {1.2 - (1.2 - $end) * exp(-(20 * 100e-12 - 100e-12) / $tau)}]
    set expected [expr {20e-15 * 1.2 + 15e-15 * $far}]
    set charge [usecap::fit::pi_charge 20e-15 1500 15e-15 100e-12 1.2 20]
    within $charge $expected [expr {1e-12 * $expected}]
} -result 1

test fit-charge-long-tau "a far node far slower than the ramp" -body {
    set tau [expr {1e6 * 15e-15}]
    set time [expr {0.5 * 100e-12}]
    set middle [expr {1.2 / 100e-12 * ($time - $tau * (1 - exp(-$time / $tau)))}]
    set end [expr {1.2 / 100e-12 * (100e-12 - $tau * (1 - exp(-100e-12 / $tau)))}]
    set settled [expr {1.2 - (1.2 - $end) * exp(-(20 * 100e-12 - 100e-12) / $tau)}]
    set found {}
    foreach far [list $middle $settled] share {0.5 20} charge [usecap::fit::pi_charge 20e-15 1e6 15e-15 100e-12 1.2 {0.5 20}] {
        set expected [expr {20e-15 * 1.2 * min($share, 1.0) + 15e-15 * $far}]
        lappend found [within $charge $expected [expr {1e-9 * $expected}]]
    }
    set found
} -result {1 1}

test fit-charge-negative "a negative element fails" -body {
    usecap::fit::pi_charge 20e-15 -1 15e-15 100e-12 1.2 $shares
} -returnCodes error -result "fit: resistance '-1' of a pi is not a number of at least 0"

# ------------------------------------------------------------------
# Fit to analytic waveforms
# ------------------------------------------------------------------

test fit-analytic-both "a known pi from both edges at four ramps" -body {
    set fit [usecap::fit::pi [analytic 20e-15 1500 15e-15]]
    report "analytic, both edges" $fit $known
    list [recovered $fit $known 0.001] [expr {[dict get $fit residual] < 1e-6}]
} -result {ok 1}

test fit-analytic-rise "a known pi from the rise edge alone" -body {
    set fit [usecap::fit::pi [analytic 20e-15 1500 15e-15 rise]]
    recovered $fit $known 0.001
} -result ok

test fit-analytic-far-heavy "a pi with most of its charge behind R" -body {
    set expected {near 5e-15 resistance 4000 far 40e-15}
    recovered [usecap::fit::pi [analytic 5e-15 4000 40e-15]] $expected 0.001
} -result ok

test fit-analytic-capacitor "a plain capacitor leaves R or C_far near 0" -body {
    plain [usecap::fit::pi [analytic 25e-15 0 0]] 25e-15
} -result ok

# ------------------------------------------------------------------
# Fit to simulated waveforms
# ------------------------------------------------------------------

test fit-simulated-both "a known pi from its charge decks" -body {
    set fit [usecap::fit::pi [simulated pi $known]]
    report "simulated, both edges" $fit $known
    recovered $fit $known 0.02
} -result ok

test fit-simulated-fall "a known pi from the fall edge of its charge decks" -body {
    set falls {}
    foreach waveform [simulated pi $known] {
        if {[dict get $waveform edge] eq "fall"} {
            lappend falls $waveform
        }
    }
    set fit [usecap::fit::pi $falls]
    report "simulated, fall" $fit $known
    recovered $fit $known 0.02
} -result ok

test fit-simulated-capacitor "a simulated plain capacitor leaves R or C_far near 0" -body {
    set fit [usecap::fit::pi [simulated capacitor {kind capacitor value 25e-15}]]
    puts [format "fit: simulated 25 fF capacitor, C_near %.4f fF, R %.4g Ohm, C_far %.4g fF, residual %.3g" \
              [expr {[dict get $fit c_near] * 1e15}] [dict get $fit resistance] \
              [expr {[dict get $fit c_far] * 1e15}] [dict get $fit residual]]
    plain $fit 25e-15
} -result ok

# ------------------------------------------------------------------
# Worst residual
# ------------------------------------------------------------------

set smaller {residual 0.01 edge rise ramp 25e-12 share 0.5}
set larger  {residual 0.03 edge fall ramp 200e-12 share 2}

test fit-worst-larger-last "the larger residual given last" -body {
    usecap::fit::worst_of [list $smaller $larger]
} -result $larger

test fit-worst-larger-first "the larger residual given first" -body {
    usecap::fit::worst_of [list $larger $smaller]
} -result $larger

test fit-worst-tie "of equal residuals the first is kept" -body {
    set other [dict replace $larger edge rise]
    list [dict get [usecap::fit::worst_of [list $larger $other]] edge] \
        [dict get [usecap::fit::worst_of [list $other $larger]] edge]
} -result {fall rise}

# Two samples moved by unequal amounts, in both orders of the waveforms
proc disturbed {} {
    set waveforms [analytic 20e-15 1500 15e-15]
    foreach {index sample amount} {1 3 0.004 6 9 0.012} {
        set charges [dict get [lindex $waveforms $index] charge]
        lset charges $sample [expr {[lindex $charges $sample] + $amount * [lindex $charges end]}]
        lset waveforms $index [dict replace [lindex $waveforms $index] charge $charges]
    }
    return $waveforms
}

test fit-worst-pi-order "the fit names the larger move in either order" -body {
    set forward [usecap::fit::pi [disturbed]]
    set backward [usecap::fit::pi [lreverse [disturbed]]]
    list [dict get $forward worst] [dict get $backward worst] \
        [within [dict get $forward residual] [dict get $backward residual] 1e-9]
} -result {{edge fall ramp 100e-12 share 1.5} {edge fall ramp 100e-12 share 1.5} 1}

# ------------------------------------------------------------------
# Garbled waveforms
# ------------------------------------------------------------------

proc garbled {change} {
    set waveforms [analytic 20e-15 1500 15e-15 rise]
    set waveform [lindex $waveforms 1]
    lset waveforms 1 [apply [list waveform $change] $waveform]
    usecap::fit::pi $waveforms
}

test fit-garbled-missing "a waveform without charges fails by name" -body {
    garbled {dict remove $waveform charge}
} -returnCodes error -result "waveform: waveform 2 of the fit has no charge"

test fit-garbled-truncated "a truncated charge list fails by name" -body {
    garbled {dict replace $waveform charge [lrange [dict get $waveform charge] 0 end-1]}
} -returnCodes error -result "waveform: waveform 2 of the fit gives 14 charges for 15 shares"

test fit-garbled-number "a charge that is no number fails by name" -body {
    garbled {dict replace $waveform charge [lreplace [dict get $waveform charge] 4 4 1.2e-1S]}
} -returnCodes error -result "waveform: waveform 2 of the fit gives the charge '1.2e-1S' at share 0.625, which is not a number"

test fit-garbled-nan "a charge of NaN fails by name" -body {
    garbled {dict replace $waveform charge [lreplace [dict get $waveform charge] 0 0 NaN]}
} -returnCodes error -result "waveform: waveform 2 of the fit gives the charge 'NaN' at share 0.125, which is not a number"

test fit-garbled-shares "a share list of other times fails by name" -body {
    garbled {dict replace $waveform shares [lreplace [dict get $waveform shares] 7 7 1.1]}
} -returnCodes error -match glob -result "waveform: waveform 2 of the fit gives the shares '0.125 * 1.1 *', not {0.125 *}"

test fit-garbled-short-shares "a short share list fails by name" -body {
    garbled {dict replace $waveform shares [lrange [dict get $waveform shares] 0 end-1]}
} -returnCodes error -match glob -result "waveform: waveform 2 of the fit gives the shares '0.125 * 10', not {0.125 *}"

test fit-garbled-list "a charge list cut inside a brace fails by name" -body {
    garbled {dict replace $waveform charge "\{1e-15 2e-15"}
} -returnCodes error -result "waveform: waveform 2 of the fit gives no list of charges for 15 shares"

test fit-garbled-dict "a waveform that is no dict fails by name" -body {
    garbled {lrange $waveform 0 end-1}
} -returnCodes error -result "waveform: waveform 2 of the fit is not a dict"

test fit-garbled-edge "an unknown edge fails by name" -body {
    garbled {dict replace $waveform edge both}
} -returnCodes error -result "waveform: waveform 2 of the fit gives the edge 'both', not rise or fall"

test fit-garbled-settled "a waveform that settles at no charge fails by name" -body {
    garbled {dict replace $waveform charge [lreplace [dict get $waveform charge] end end 0]}
} -returnCodes error -result "fit: waveform 2 of the fit settles at 0 C, not a positive charge"

test fit-garbled-none "no waveform fails" -body {
    usecap::fit::pi {}
} -returnCodes error -result "fit: no waveform to fit"

# ------------------------------------------------------------------
# Cleanup
# ------------------------------------------------------------------

if {[info exists session]} {
    usecap::close_session $session
}

cleanupTests
