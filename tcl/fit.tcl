# ------------------------------------------------------------------
# fit.tcl    Pi load model fitted to pin charge waveforms
# ------------------------------------------------------------------

namespace eval usecap::fit {
    # tau search, log-spaced from a thousandth of the shortest ramp to
    # a hundred of them, then golden-section steps in the best bracket
    variable grid       51
    variable low        1e-3
    variable high       100.0
    variable iterations 60
}

# ------------------------------------------------------------------
# Pi under an ideal ramp
# ------------------------------------------------------------------

# 1 - exp(-x), and x - (1 - exp(-x)), each by its series where x is
# small, because the direct forms lose every digit there.
proc usecap::fit::rise_share {x} {
    if {$x < 1e-2} {
        return [expr {$x * (1.0 - $x / 2.0 * (1.0 - $x / 3.0 * (1.0 - $x / 4.0 * (1.0 - $x / 5.0))))}]
    }
    return [expr {1.0 - exp(-$x)}]
}

proc usecap::fit::lag {x} {
    if {$x < 1e-2} {
        return [expr {$x * $x / 2.0 * (1.0 - $x / 3.0 * (1.0 - $x / 4.0 * (1.0 - $x / 5.0 * (1.0 - $x / 6.0))))}]
    }
    return [expr {$x - 1.0 + exp(-$x)}]
}

# Voltage of the far node as a share of the swing. A tau far below the
# time taken counts as zero, so a plain capacitor divides by nothing.
proc usecap::fit::far_share {tau ramp share} {
    if {$share <= 0} {
        return 0.0
    }
    set time [expr {$share * $ramp}]
    if {$share <= 1} {
        if {$tau * 700.0 < $time} {
            return [expr {$share - $tau / $ramp}]
        }
        return [expr {$tau / $ramp * [lag [expr {$time / $tau}]]}]
    }
    set after [expr {$time - $ramp}]
    if {$tau * 700.0 < $after} {
        return 1.0
    }
    if {$tau * 700.0 < $ramp} {
        set deficit [expr {$tau / $ramp}]
    } else {
        set deficit [expr {$tau / $ramp * [rise_share [expr {$ramp / $tau}]]}]
    }
    return [expr {1.0 - $deficit * exp(-$after / $tau)}]
}

proc usecap::fit::pi_charge {c_near resistance c_far ramp swing shares} {
    foreach {name value} [list c_near $c_near resistance $resistance c_far $c_far] {
        if {!([usecap::waveform::finite $value] && $value >= 0)} {
            error "fit: $name '$value' of a pi is not a number of at least 0"
        }
    }
    foreach {name value} [list ramp $ramp swing $swing] {
        if {!([usecap::waveform::finite $value] && $value > 0)} {
            error "fit: $name '$value' is not a positive number"
        }
    }
    set tau [expr {$resistance * $c_far}]
    set charges {}
    foreach share $shares {
        set near [expr {min(max($share, 0.0), 1.0)}]
        lappend charges [expr {$swing * ($c_near * $near + $c_far * [far_share $tau $ramp $share])}]
    }
    return $charges
}

# ------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------

# The record with the largest residual. Of equal ones the first is kept.
proc usecap::fit::worst_of {records} {
    set worst ""
    foreach record $records {
        if {$worst eq "" || [dict get $record residual] > [dict get $worst residual]} {
            set worst $record
        }
    }
    return $worst
}

# Both capacitances in units of the reference at one tau, each at
# least 0, with the weighted sum of squares. Every row is normalised by
# its settled charge.
proc usecap::fit::solve {rows tau} {
    upvar 0 usecap::waveform::shares shares
    set columns {}
    lassign {0.0 0.0 0.0 0.0 0.0} saa sab sbb saq sbq
    foreach row $rows {
        lassign $row ramp weight near charges
        foreach share $shares a $near q $charges {
            set b [expr {$weight * [far_share $tau $ramp $share]}]
            set saa [expr {$saa + $a * $a}]
            set sab [expr {$sab + $a * $b}]
            set sbb [expr {$sbb + $b * $b}]
            set saq [expr {$saq + $a * $q}]
            set sbq [expr {$sbq + $b * $q}]
            lappend columns $a $b $q
        }
    }

    # Where the unconstrained optimum has a negative capacitance, the
    # constrained one lies on one of the two axes, so both are tried.
    set determinant [expr {$saa * $sbb - $sab * $sab}]
    set candidates {}
    if {$determinant > 1e-12 * $saa * $sbb} {
        set x [expr {($saq * $sbb - $sab * $sbq) / $determinant}]
        set y [expr {($saa * $sbq - $sab * $saq) / $determinant}]
        if {$x >= 0 && $y >= 0} {
            lappend candidates [list $x $y]
        }
    }
    if {![llength $candidates]} {
        lappend candidates [list [expr {max($saq / $saa, 0.0)}] 0.0]
        if {$sbb > 0} {
            lappend candidates [list 0.0 [expr {max($sbq / $sbb, 0.0)}]]
        }
    }

    set best ""
    foreach candidate $candidates {
        lassign $candidate x y
        set cost 0.0
        foreach {a b q} $columns {
            set cost [expr {$cost + ($x * $a + $y * $b - $q) ** 2}]
        }
        if {$best eq "" || $cost < [dict get $best cost]} {
            set best [dict create x $x y $y cost $cost]
        }
    }
    return $best
}

proc usecap::fit::pi {waveforms} {
    upvar 0 usecap::waveform::shares shares
    variable grid
    variable low
    variable high
    variable iterations
    if {![llength $waveforms]} {
        error "fit: no waveform to fit"
    }

    # rows in units of a reference capacitance near the pin's own
    set index 0
    set shortest ""
    set total 0.0
    foreach waveform $waveforms {
        set name "waveform [incr index] of the fit"
        usecap::waveform::check $name $waveform
        if {!([lindex [dict get $waveform charge] end] > 0)} {
            error "fit: $name settles at [lindex [dict get $waveform charge] end] C, not a positive charge"
        }
        set ramp [dict get $waveform ramp]
        if {$shortest eq "" || $ramp < $shortest} {
            set shortest $ramp
        }
        set total [expr {$total + [lindex [dict get $waveform charge] end] / [dict get $waveform swing]}]
    }
    set reference [expr {$total / [llength $waveforms]}]
    set rows {}
    foreach waveform $waveforms {
        set settled [lindex [dict get $waveform charge] end]
        set weight [expr {$reference * [dict get $waveform swing] / $settled}]
        set near {}
        set charges {}
        foreach share $shares charge [dict get $waveform charge] {
            lappend near [expr {$weight * min($share, 1.0)}]
            lappend charges [expr {$charge / $settled}]
        }
        lappend rows [list [dict get $waveform ramp] $weight $near $charges]
    }

    # log tau grid
    set from [expr {log($low * $shortest)}]
    set to [expr {log($high * $shortest)}]
    set points {}
    set best 0
    for {set i 0} {$i < $grid} {incr i} {
        set u [expr {$from + ($to - $from) * $i / ($grid - 1.0)}]
        set cost [dict get [solve $rows [expr {exp($u)}]] cost]
        lappend points $u
        lappend costs $cost
        if {$cost < [lindex $costs $best]} {
            set best $i
        }
    }

    # golden section in the bracket of the best grid point
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [lindex $points [expr {max($best - 1, 0)}]]
    set b [lindex $points [expr {min($best + 1, $grid - 1)}]]
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [dict get [solve $rows [expr {exp($c)}]] cost]
    set fd [dict get [solve $rows [expr {exp($d)}]] cost]
    for {set i 0} {$i < $iterations} {incr i} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [dict get [solve $rows [expr {exp($c)}]] cost]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [dict get [solve $rows [expr {exp($d)}]] cost]
        }
    }
    set tau [expr {exp(($a + $b) / 2.0)}]
    set solution [solve $rows $tau]
    if {[dict get $solution cost] > [lindex $costs $best]} {
        set tau [expr {exp([lindex $points $best])}]
        set solution [solve $rows $tau]
    }

    set c_near [expr {[dict get $solution x] * $reference}]
    set c_far [expr {[dict get $solution y] * $reference}]
    set resistance [expr {$c_far > 0 ? $tau / $c_far : 0.0}]

    # worst sample against its own settled charge
    set records {}
    foreach waveform $waveforms {
        set ramp [dict get $waveform ramp]
        set charges [dict get $waveform charge]
        set fitted [pi_charge $c_near $resistance $c_far $ramp [dict get $waveform swing] $shares]
        foreach share $shares charge $charges model $fitted {
            lappend records [dict create residual [expr {abs($model - $charge) / [lindex $charges end]}] \
                                 edge [dict get $waveform edge] ramp $ramp share $share]
        }
    }
    set worst [worst_of $records]
    return [dict create c_near $c_near resistance $resistance c_far $c_far \
                residual [dict get $worst residual] worst [dict remove $worst residual]]
}
