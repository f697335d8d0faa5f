# ------------------------------------------------------------------
# ring.tcl    Ring figures, ladder and bisection matching
# ------------------------------------------------------------------

namespace eval usecap::ring {
    # the stop time only guards a run, which autostop ends
    variable bound_factor 3.0

    variable ladder_span 64e-15
    variable doublings 2
    variable settle_ratio 0.01

    # ladder runs of this process by key
    variable ladder
    variable waiting
}

# ------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------

# Called inside a transient: crossings after start-up, then the pair
# delays and slews of each averaged period. With settle set, the current
# into the pin is checked before each following edge. Without slews,
# the slews are not measured: a heavy rung of the hv ring leaves the
# loaded node short of the far slew threshold, and only rung 0's slews
# are used.
proc usecap::ring::figures {corner settle slews sessionVar} {
    upvar 1 $sessionVar session
    set startup [dict get $corner settings startup]
    set averaged [dict get $corner settings averaged]
    set periods [periods $corner]

    set vdd [usecap::deck::swing $corner]
    set thresholds [usecap::deck::thresholds $corner]
    foreach key {input_threshold_pct_rise input_threshold_pct_fall
                 output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
                 slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
        set v($key) [format %.6g [expr {[dict get $thresholds $key] / 100.0 * $vdd}]]
    }

    # reference crossings at n0
    set first [expr {$startup + 1}]
    set last [expr {$first + $averaged + 1}]
    if {$last > $periods} {
        error "ring: $last crossings needed but runs stop at $periods"
    }
    for {set k $first} {$k <= $last} {incr k} {
        set t($k) [usecap::ngspice::meas session t$k "when v(n0)=$v(input_threshold_pct_rise) rise=$k"]
    }
    set period [expr {($t([expr {$first + $averaged}]) - $t($first)) / $averaged}]
    usecap::ngspice::meas session t$periods "when v(n0)=$v(input_threshold_pct_rise) rise=$periods"

    # pair delays and slews, one set per averaged period
    set keys [expr {$slews ? {rise fall slew_rise slew_fall} : {rise fall}}]
    set sums [dict create]
    foreach key $keys {
        dict set sums $key 0.0
    }
    set edges {}
    for {set j 0} {$j < $averaged} {incr j} {
        set td [format %.9g $t([expr {$first + $j}])]
        set rise [usecap::ngspice::meas session dr$j "trig v(n4) val=$v(input_threshold_pct_fall) fall=1 td=$td\
                   targ v(n6) val=$v(output_threshold_pct_fall) fall=1 td=$td"]
        set fall [usecap::ngspice::meas session df$j "trig v(n4) val=$v(input_threshold_pct_rise) rise=1 td=$td\
                   targ v(n6) val=$v(output_threshold_pct_rise) rise=1 td=$td"]
        if {$slews} {
            set slew_rise [usecap::ngspice::meas session sr$j "trig v(n5) val=$v(slew_lower_threshold_pct_rise) rise=1 td=$td\
                       targ v(n5) val=$v(slew_upper_threshold_pct_rise) rise=1 td=$td"]
            set slew_fall [usecap::ngspice::meas session sf$j "trig v(n5) val=$v(slew_upper_threshold_pct_fall) fall=1 td=$td\
                       targ v(n5) val=$v(slew_lower_threshold_pct_fall) fall=1 td=$td"]
        }
        foreach key $keys {
            dict set sums $key [expr {[dict get $sums $key] + [set $key]}]
        }
        if {$settle} {
            set n1 [format %.9g $t([expr {$first + $j + 1}])]
            lappend edges [dict create \
                fall_from [usecap::ngspice::meas session ar$j "when v(n4)=$v(input_threshold_pct_rise) rise=1 td=$td"] \
                fall_to   [usecap::ngspice::meas session br$j "when v(n2)=$v(input_threshold_pct_fall) fall=1 td=$td"] \
                rise_from [usecap::ngspice::meas session af$j "when v(n4)=$v(input_threshold_pct_fall) fall=1 td=$td"] \
                rise_to   [usecap::ngspice::meas session bf$j "when v(n2)=$v(input_threshold_pct_rise) rise=1 td=$n1"]]
        }
    }
    set result [dict create period $period]
    foreach key $keys {
        dict set result $key [expr {[dict get $sums $key] / $averaged}]
    }

    if {$settle} {
        set t_d [expr {$period / (2.0 * [usecap::deck::stage_count $corner])}]
        dict set result settle [settle_check session $edges $t_d]
    }
    return $result
}

# n5 moves after each n4 crossing. The current into the pin must have
# fallen below 1% of its edge peak when n2 launches the next edge. The
# residual is read there, because by the n3 crossing stage 5's
# gate-drain capacitance already kicks n5, and it is averaged over one
# stage delay, because the trapezoidal rule makes the sense current
# ring from step to step.
proc usecap::ring::settle_check {sessionVar edges t_d} {
    upvar 1 $sessionVar session
    set result [dict create ratio 0.0 edge "" current 0.0]
    set index 0
    foreach edge $edges {
        foreach {kind extreme} {fall min rise max} {
            set from [format %.9g [dict get $edge ${kind}_from]]
            set to [format %.9g [dict get $edge ${kind}_to]]
            set before [format %.9g [expr {[dict get $edge ${kind}_to] - $t_d}]]
            set peak [usecap::ngspice::meas session pk$kind$index "$extreme i(vsense) from=$from to=$to"]
            set left [usecap::ngspice::meas session rs$kind$index "avg i(vsense) from=$before to=$to"]
            set ratio [expr {$peak == 0 ? 0.0 : abs($left / $peak)}]
            if {$ratio >= [dict get $result ratio]} {
                set result [dict create ratio $ratio edge $kind current $left]
            }
        }
        incr index
    }
    return $result
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

# Rises of n0 a run needs: start-up, the averaged periods and the two
# crossings that close them.
proc usecap::ring::periods {corner} {
    return [expr {[dict get $corner settings startup] + [dict get $corner settings averaged] + 2}]
}

proc usecap::ring::stop_bound {corner expected} {
    variable bound_factor
    return [expr {([periods $corner] + 2) * $expected * $bound_factor}]
}

# Settings of the first attempt of a ring or ladder run. The stop is
# guarded by the corner's period estimate, so that a rung asked for by
# calibration and later by a match has one key.
proc usecap::ring::base {corner} {
    return [dict create step [dict get $corner ring_step] stop [stop_bound $corner [dict get $corner guard]] \
                tstep 1e-12 options "reltol=[dict get $corner settings ring_reltol]"]
}

# One ring run in the session's current circuit, through the retry
# sequence from attempt first to attempt last.
proc usecap::ring::run {sessionVar corner settle {first 0} {last end} {slews 1}} {
    upvar 1 $sessionVar session
    return [usecap::ngspice::run session [base $corner] \
                [list usecap::ring::figures $corner $settle $slews] $first $last]
}

# ------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------

# Key of rung k at one attempt: the ladder deck as sent with the rung's
# alter, and the thresholds and counts that make its figures.
proc usecap::ring::rung_key {sessionVar corner rung attempt} {
    upvar 1 $sessionVar session
    set settings [usecap::ngspice::attempt_settings [base $corner] $attempt]
    dict unset settings attempt
    set commands [list [alter_command $corner $rung] {*}[usecap::ngspice::commands $settings]]
    set extra [list vdd [usecap::deck::swing $corner] thresholds [usecap::deck::thresholds $corner] \
                   startup [dict get $corner settings startup] averaged [dict get $corner settings averaged]]
    return [usecap::store::key [dict get $session circuits ladder deck] $commands $extra]
}

proc usecap::ring::alter_command {corner rung} {
    return [format "alter crung = %.6g" [expr {$rung * [dict get $corner dC]}]]
}

# Figures of rung k at exactly the given settings. Runs are kept in this
# process and in the build's rung store, and a rung that another worker
# is running is waited for.
proc usecap::ring::rung {sessionVar corner rung attempt} {
    upvar 1 $sessionVar session
    variable ladder
    variable waiting
    set key [rung_key session $corner $rung $attempt]
    while {[info exists ladder($key)] && [dict get $ladder($key) state] eq "running"} {
        if {[info coroutine] eq ""} {
            error "ring: rung $rung is running elsewhere and this caller cannot wait"
        }
        lappend waiting($key) [info coroutine]
        yield
    }
    if {[info exists ladder($key)]} {
        set entry $ladder($key)
        if {[dict get $entry state] eq "failed"} {
            error [dict get $entry error]
        }
        return [dict get $entry result]
    }

    set ladder($key) [dict create state running]
    set path [usecap::store::path [dict get $corner name] rung_$rung $key]
    set status [catch {
        set result [usecap::store::get $path $key]
        if {$result eq ""} {
            usecap::ngspice::select session ladder
            usecap::ngspice::checked session [alter_command $corner $rung]
            set outcome [run session $corner 0 $attempt $attempt [expr {$rung == 0}]]
            set result [dict get $outcome values]
            dict set result settings [dict get $outcome settings]
            dict set result rung $rung
            dict set result capacitance [expr {$rung * [dict get $corner dC]}]
            usecap::store::put $path $key $result
            dict incr session ladder_runs
        }
        set result
    } result options]
    if {$status} {
        set ladder($key) [dict create state failed error $result]
    } else {
        set ladder($key) [dict create state done result $result]
    }
    if {[info exists waiting($key)]} {
        foreach coroutine $waiting($key) {
            after idle [list $coroutine]
        }
        unset waiting($key)
    }
    if {$status} {
        return -options $options $result
    }
    return $result
}

# ------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------

# figure_of is called with a rung index and returns the figure there.
# Returns {lo hi low high rungs} with low <= value <= high and the rungs
# it looked at, or {above TOP}
# when the value lies above the top rung. Rungs in known, already run,
# narrow the bracket first at no cost. Each round guesses the lower
# rung of the bracketing pair by interpolation between the bracket's
# figures and runs it, then its neighbour on the side of the value. The
# bracket's ends are used rather than a pair of neighbouring rungs,
# because where a rung step is small a neighbours' slope is mostly the
# solver's noise. A second round in a row that leaves more than half of
# the bracket is followed by a midpoint, which bounds a curved ladder.
proc usecap::ring::bisect {value figure_of top {known {}}} {
    set low [{*}$figure_of 0]
    if {$value < $low} {
        return [list below 0 $low]
    }
    set high [{*}$figure_of $top]
    if {$value > $high} {
        return [list above $top $high]
    }
    set lo 0
    set hi $top
    set seen [dict create 0 $low $top $high]
    foreach rung [lsort -integer -unique $known] {
        if {$rung <= $lo || $rung >= $hi} continue
        dict set seen $rung [{*}$figure_of $rung]
    }
    dict for {rung figure} $seen {
        if {$rung > $lo && $rung < $hi} {
            if {$figure <= $value} {
                set lo $rung
                set low $figure
            } else {
                set hi $rung
                set high $figure
            }
        }
    }

    set poor 0
    while {$hi - $lo > 1} {
        set width [expr {$hi - $lo}]
        if {$poor >= 2 || !($high > $low)} {
            set guess [expr {($lo + $hi) / 2}]
            set poor 0
        } else {
            set guess [expr {$lo + int(floor(($value - $low) / ($high - $low) * $width))}]
        }
        set rung [expr {min(max($guess, $lo + 1), $hi - 1)}]
        foreach probe {guess neighbour} {
            set figure [{*}$figure_of $rung]
            dict set seen $rung $figure
            if {$figure <= $value} {
                set lo $rung
                set low $figure
                set next [expr {$rung + 1}]
            } else {
                set hi $rung
                set high $figure
                set next [expr {$rung - 1}]
            }
            if {$next <= $lo || $next >= $hi || [dict exists $seen $next]} break
            set rung $next
        }
        set poor [expr {2 * ($hi - $lo) > $width ? $poor + 1 : 0}]
    }
    return [list lo $lo hi $hi low $low high $high rungs [dict keys $seen]]
}

# Linear interpolation between the bracketing rungs.
proc usecap::ring::interpolate {bracket value dC} {
    set lo [dict get $bracket lo]
    set low [dict get $bracket low]
    set high [dict get $bracket high]
    if {$high <= $low} {
        error "ring: ladder is not monotonic between rungs $lo and [dict get $bracket hi] ($low, $high)"
    }
    return [expr {$dC * ($lo + ($value - $low) / ($high - $low))}]
}

# Match one figure over the ladder, doubling the span at most twice.
proc usecap::ring::match {value figure_of top dC what {known {}}} {
    variable doublings
    for {set doubled 0} {$doubled <= $doublings} {incr doubled} {
        set bracket [bisect $value $figure_of $top $known]
        switch -- [lindex $bracket 0] {
            below {
                error [format "ring: %s %.4g ps lies below rung 0 (%.4g ps)" \
                           $what [expr {$value * 1e12}] [expr {[lindex $bracket 2] * 1e12}]]
            }
            above {
                if {$doubled == $doublings} {
                    error [format "ring: %s %.4g ps lies above the top rung %d (%.4g fF, %.4g ps) after %d doublings" \
                               $what [expr {$value * 1e12}] $top [expr {$top * $dC * 1e15}] \
                               [expr {[lindex $bracket 2] * 1e12}] $doublings]
                }
                set top [expr {2 * $top}]
                continue
            }
        }
        dict set bracket top $top
        dict set bracket doubled $doubled
        dict set bracket capacitance [interpolate $bracket $value $dC]
        return $bracket
    }
}

proc usecap::ring::top_rung {dC {span ""}} {
    variable ladder_span
    if {$span eq ""} {
        set span $ladder_span
    }
    return [expr {int(ceil($span / $dC - 1e-9))}]
}
