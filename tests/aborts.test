# ------------------------------------------------------------------
# aborts.test    ngspice aborts of the known-hazards table
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Run folders go under one folder made ahead of the first test, so
# tcltest does not report it as left behind.
file mkdir $usecap::build

set pad_device {kind pad cell sg13g2_IOPadOut30mA pin c2p
                bias {name switching held {} pad {mode load value 2e-12}}}

# ring slews at n5 with sg13g2_IOPadOut30mA/c2p attached, typ 1.2 V,
# 20% to 80%
set pad_slews {rise 73e-12 fall 60e-12}

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc corner {} {
    if {![info exists ::corner_cache]} {
        set ::corner_cache [usecap::corner_of -corner typ_1p2V_3p3V_25C]
    }
    return $::corner_cache
}

# Prepares a run folder, with the kit's .spiceinit and the tt=0 cards,
# and starts a session there.
proc session_in {name} {
    set corner [corner]
    set folder [usecap::deck::prepare [usecap::run_folder $corner $name] $corner]
    set context [dict create kit [dict get $corner kit] cell $name corner [dict get $corner name]]
    return [usecap::ngspice::start $folder $context]
}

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

# the abort and the node in trouble, or how the run ended
proc abort_of {lines} {
    foreach line $lines {
        if {[regexp {Timestep too small; time = [^,]+,.*trouble with node "([^"]+)"} $line -> node]} {
            return "Timestep too small, node $node"
        }
    }
    set fatal [usecap::ngspice::fatal_lines $lines]
    if {[llength $fatal]} {
        return "failed: [lindex $fatal 0]"
    }
    return "ran through"
}

# ------------------------------------------------------------------
# Lone dantenna decks
# ------------------------------------------------------------------

# The decks of tests/cases hold the edge at 1 ns, ramp for 100 ps and
# stop 20 ramps later.
set diode_edge {start 1e-9 ramp 100e-12 stop 3.1e-9}

proc diode_measures {} {
    set start [dict get $::diode_edge start]
    set ramp [dict get $::diode_edge ramp]
    set end [expr {$start + $ramp}]
    set measures [list \
        q_ramp    [format "integ i(vk) from=%g to=%g" $start $end] \
        q_settled [format "integ i(vk) from=%g to=%g" $start [dict get $::diode_edge stop]]]
    foreach share {0.25 0.5 0.75} {
        lappend measures i_[expr {int(100 * $share)}] \
            [format "find i(vk) at=%g" [expr {$start + $share * $ramp}]]
    }
    lappend measures i_after [format "find i(vk) at=%g" [expr {$end + 2 * $ramp}]]
    return $measures
}

# Copies a deck into the diode run folder and runs its .tran in a
# session of its own. Returns the lines of the run and, when it ran
# through, the values of the measures.
proc run_diode {deck {measures {}}} {
    set session [session_in dantenna]
    set status [catch {
        file copy -force [case_file $deck] [file join [dict get $session folder] $deck]
        usecap::ngspice::checked session "source $deck"
        set lines [usecap::ngspice::command session run]
        set values [dict create]
        if {![llength [usecap::ngspice::fatal_lines $lines]]} {
            foreach {name spec} $measures {
                dict set values $name [usecap::ngspice::meas session $name $spec]
            }
        }
        list $lines $values
    } result options]
    usecap::ngspice::stop session
    if {$status} {
        return -options $options $result
    }
    return $result
}

# Figures of the kit cards that differ from the tt=0 cards by more than
# 0.1%, with both values.
proc card_gaps {kit_deck fixed_deck} {
    lassign [run_diode $kit_deck [diode_measures]] kit_lines kit
    lassign [run_diode $fixed_deck [diode_measures]] fixed_lines fixed
    foreach {deck lines} [list $kit_deck $kit_lines $fixed_deck $fixed_lines] {
        if {[abort_of $lines] ne "ran through"} {
            return [list $deck [abort_of $lines]]
        }
    }
    set gaps {}
    foreach {name spec} [diode_measures] {
        set a [dict get $kit $name]
        set b [dict get $fixed $name]
        if {abs($a - $b) > 0.001 * abs($b)} {
            lappend gaps $name [format "kit %.5g, tt=0 %.5g" $a $b]
        }
    }
    return $gaps
}

# ------------------------------------------------------------------
# dantenna with the cathode falling to 0 V
# ------------------------------------------------------------------

test aborts-dantenna-kit "kit cards abort as the reverse bias falls to 0 V" -body {
    abort_of [lindex [run_diode dantenna_fall.sp] 0]
} -result {Timestep too small, node d.xd.d1#internal}

test aborts-dantenna-fixed "tt=0 cards ahead of the kit section run through" -body {
    lassign [run_diode dantenna_fall_fixed.sp [diode_measures]] lines values
    list [abort_of $lines] [expr {[dict exists $values q_settled] && [string is double -strict [dict get $values q_settled]]}]
} -result {{ran through} 1}

# ngspice keeps the first .MODEL of a name, so cards that come late
# leave the kit's tt in place.
test aborts-dantenna-late "tt=0 cards after the kit section abort again" -body {
    abort_of [lindex [run_diode dantenna_fall_late.sp] 0]
} -result {Timestep too small, node d.xd.d1#internal}

# ------------------------------------------------------------------
# Kit cards against tt=0 cards where the kit cards converge
# ------------------------------------------------------------------

# The reverse bias never falls near 60 mV in these decks, so the kit
# cards converge. The tt=0 cards must then give the same charge and
# current, because tt scales diffusion charge only under forward bias.
test aborts-cards-rise "cathode 0 V to 3.3 V, both cards agree within 0.1%" -body {
    card_gaps dantenna_rise.sp dantenna_rise_fixed.sp
} -result {}

test aborts-cards-drop "cathode 3.3 V to 1 V, both cards agree within 0.1%" -body {
    card_gaps dantenna_drop.sp dantenna_drop_fixed.sp
} -result {}

# ------------------------------------------------------------------
# Charge deck of sg13g2_IOPadOut30mA/c2p at 2 ps
# ------------------------------------------------------------------

proc charge_session {} {
    if {![info exists ::charge_cache]} {
        set corner [corner]
        set session [session_in sg13g2_IOPadOut30mA]
        set ramps [usecap::charge::ramps $corner $::pad_slews]
        set windows [usecap::deck::charge [dict get $session folder] $corner $::pad_device \
                         c2p $ramps $usecap::charge::settle]
        usecap::ngspice::load session charge [dict get $windows deck]
        set ::charge_cache [dict create session $session windows $windows]
    }
    return $::charge_cache
}

# Runs the charge deck at one maximum step, which is also the print
# step as in the product's charge runs, and at the given options.
proc charge_at {step {options ""}} {
    set cache [charge_session]
    set session [dict get $cache session]
    set windows [dict get $cache windows]
    set settings [dict create step $step method trap stop [dict get $windows stop] tstep $step options $options]
    set measure [list usecap::charge::figures $windows [dict get [corner] vdd] "" 0]
    set status [catch {usecap::ngspice::transient session $settings $measure} result]
    if {$status} {
        usecap::ngspice::command session "destroy all"
    }
    dict set ::charge_cache session $session
    return [list $status $result]
}

# The product's charge step, a share of the shorter ramp.
proc product_charge_step {} {
    set ramps [usecap::charge::ramps [corner] $::pad_slews]
    return [usecap::step_of [dict get [corner] settings charge_step] \
                [expr {min([dict get $ramps rise], [dict get $ramps fall])}]]
}

# Names the fall-ramp breakpoint (t1 or t1_end) that an abort lies
# within two steps of, or says what the run did instead.
proc fall_abort {outcome step} {
    lassign $outcome status result
    set windows [dict get $::charge_cache windows]
    if {!$status} {
        return [format "ran through to %.4g s: rise %.3f fF, fall %.3f fF" \
                    [dict get $windows stop] [expr {[dict get $result rise] * 1e15}] \
                    [expr {[dict get $result fall] * 1e15}]]
    }
    if {![regexp {Timestep too small; time = ([^,]+),} $result -> time]} {
        return "failed otherwise: $result"
    }
    foreach breakpoint {t1 t1_end} {
        if {abs($time - [dict get $windows $breakpoint]) <= 2 * $step} {
            return "Timestep too small at $breakpoint"
        }
    }
    return "Timestep too small at $time s, away from the fall ramp: $result"
}

test aborts-charge-2ps "a 2 ps step aborts at the fall-ramp breakpoint" -body {
    fall_abort [charge_at 2e-12] 2e-12
} -match regexp -result {^Timestep too small at (t1|t1_end)$}

test aborts-charge-product "the product's charge settings run through" -body {
    set step [product_charge_step]
    lassign [charge_at $step "reltol=[dict get [corner] settings charge_reltol]"] status result
    list $status [expr {$status ? $result : [string is double -strict [dict get $result fall]]}]
} -result {0 1}

# ------------------------------------------------------------------
# Kit cards against tt=0 cards on a pin
# ------------------------------------------------------------------

# The rise ramp of the sg13g2_IOPadOut30mA/c2p charge deck converges
# with the kit's cards, so both sets are run to two ramps past its end.
# After that the kit's cards crawl at steps of femtoseconds.
proc rise_charge {cards} {
    set corner [corner]
    set session [session_in sg13g2_IOPadOut30mA_$cards]
    set status [catch {
        set folder [dict get $session folder]
        set ramps [usecap::charge::ramps $corner $::pad_slews]
        set windows [usecap::deck::charge $folder $corner $::pad_device c2p_$cards $ramps \
                         $usecap::charge::settle]
        set deck [dict get $windows deck]
        if {$cards eq "kit"} {
            set text [slurp $deck]
            if {[regsub -line -- {^\.include diode_cards\.lib$} $text {* kit diode cards only} text] != 1} {
                error "charge deck $deck has no single include of the tt=0 cards"
            }
            spill $deck $text
        }
        usecap::ngspice::load session charge $deck
        set t0 [dict get $windows t0]
        set t0_end [dict get $windows t0_end]
        set stop [expr {$t0_end + 2 * ($t0_end - $t0)}]
        set step [product_charge_step]
        set settings [dict create step $step method trap stop $stop tstep $step \
                          options "reltol=[dict get $corner settings charge_reltol]"]
        usecap::ngspice::transient session $settings [list pin_rise $t0 $t0_end]
    } result options]
    usecap::ngspice::stop session
    if {$status} {
        return -options $options $result
    }
    return $result
}

proc pin_rise {t0 t0_end sessionVar} {
    upvar 1 $sessionVar session
    return [dict create \
        ramp [usecap::ngspice::meas session qr [format "integ i(vsense) from=%.9g to=%.9g" $t0 $t0_end]]]
}

test aborts-cards-pin "kit and tt=0 cards agree within 0.1% on the rise of a pad pin" -body {
    set kit [rise_charge kit]
    set fixed [rise_charge fixed]
    set gaps {}
    foreach name {ramp} {
        set a [dict get $kit $name]
        set b [dict get $fixed $name]
        if {abs($a - $b) > 0.001 * abs($b)} {
            lappend gaps $name [format "kit %.6g, tt=0 %.6g" $a $b]
        }
    }
    set gaps
} -result {}

# ------------------------------------------------------------------
# Ring deck of sg13g2_IOPadOut30mA/c2p without .ic
# ------------------------------------------------------------------

# Writes the ring deck, less its .ic line when asked, sources it in a
# session of its own and runs it for one stage delay of the estimated
# period. Returns the lines of the run.
proc ring_start {keep_ic} {
    set corner [corner]
    set session [session_in sg13g2_IOPadOut30mA_ring]
    set status [catch {
        set folder [dict get $session folder]
        set deck [usecap::deck::ring $folder $corner $::pad_device c2p]
        set text [slurp $deck]
        set pattern {(?n)^\.ic\s+v\(n0\)=0\s*\n}
        if {[regexp -all -- $pattern $text] != 1} {
            error "ring deck $deck has no single .ic line for n0"
        }
        if {!$keep_ic} {
            regsub -- $pattern $text {} text
            set deck [file join $folder ring_c2p_no_ic.sp]
            spill $deck $text
        }
        usecap::ngspice::checked session "source [file tail $deck]"
        set stop [expr {[usecap::period_estimate $corner] / (2.0 * $usecap::deck::stages)}]
        usecap::ngspice::command session \
            [format "tran 1e-12 %g 0 %g" $stop [dict get $corner ring_step]]
    } result options]
    usecap::ngspice::stop session
    if {$status} {
        return -options $options $result
    }
    return $result
}

proc op_failure {lines} {
    foreach line $lines {
        if {[regexp {Transient op failed} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

test aborts-ring-no-ic "the ring without .ic fails its operating point" -body {
    set lines [ring_start 0]
    set failure [op_failure $lines]
    expr {$failure eq "" ? "no op failure, [abort_of $lines]" : $failure}
} -match glob -result {*Transient op failed*}

# The deck's stop measure cannot find its periods in so short a run,
# so the run is judged by its data rows and the absence of an abort.
test aborts-ring-ic "the same ring with .ic finds its operating point" -body {
    set lines [ring_start 1]
    set aborted [lsearch -all -inline -regexp $lines {Timestep too small|aborted}]
    set rows [lsearch -all -inline -regexp $lines {No. of Data Rows}]
    list [op_failure $lines] $aborted [llength $rows]
} -result {{} {} 1}

# ------------------------------------------------------------------
# Cleanup
# ------------------------------------------------------------------

if {[info exists charge_cache]} {
    set session [dict get $charge_cache session]
    usecap::ngspice::stop session
}

cleanupTests
