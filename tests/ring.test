# ------------------------------------------------------------------
# ring.test    Bisection, interpolation and ladder doubling
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# ------------------------------------------------------------------
# Synthetic ladders
# ------------------------------------------------------------------

# figure of rung k: a delay in seconds, linear with a slope per rung
proc linear_ladder {base slope k} {
    lappend ::visited $k
    return [expr {$base + $slope * $k}]
}

# a ladder whose steps all differ, so a wrong bracket shows
proc curved_ladder {k} {
    lappend ::visited $k
    return [expr {100e-12 + 1.2e-12 * $k + 0.004e-12 * $k * $k}]
}

# a period ladder like the hv ring's: 6.3 ps a rung near rung 0, bending
# toward the top, with odd rungs 2.5 ps high and even rungs 2.5 ps low,
# so that neighbours differ by about 1 ps or 11 ps as the solver's noise
# makes them
proc noisy_ladder {k} {
    lappend ::visited $k
    return [expr {4600e-12 + 6.3e-12 * $k - 0.005e-12 * $k * $k + ($k % 2 ? 2.5e-12 : -2.5e-12)}]
}

proc capacitance_of {value figure_of top dC} {
    set ::visited {}
    set bracket [usecap::ring::match $value $figure_of $top $dC test]
    return [dict get $bracket capacitance]
}

# ------------------------------------------------------------------
# Interpolation off the rung grid
# ------------------------------------------------------------------

test ring-interpolate-first "first interval, off the grid" -body {
    # rungs 0 and 1 of the curved ladder: 100.000 and 101.204 ps
    set value [expr {100e-12 + 0.3 * 1.204e-12}]
    set c [capacitance_of $value curved_ladder 64 0.5e-15]
    within $c [expr {0.3 * 0.5e-15}] 1e-21
} -result 1

test ring-interpolate-last "last interval, off the grid" -body {
    # rungs 63 and 64: 191.4876 and 193.1584 ps
    set low [curved_ladder 63]
    set high [curved_ladder 64]
    set value [expr {$low + 0.7 * ($high - $low)}]
    set c [capacitance_of $value curved_ladder 64 0.5e-15]
    within $c [expr {63.7 * 0.5e-15}] 1e-21
} -result 1

test ring-interpolate-bracket "the bracket holds the value" -body {
    set value [expr {[curved_ladder 41] + 0.25 * ([curved_ladder 42] - [curved_ladder 41])}]
    set bracket [usecap::ring::match $value curved_ladder 64 1e-15 test]
    list [dict get $bracket lo] [dict get $bracket hi] \
        [within [dict get $bracket capacitance] 41.25e-15 1e-21]
} -result {41 42 1}

test ring-interpolate-flat "a flat bracket fails" -body {
    usecap::ring::interpolate {lo 3 hi 4 low 1e-10 high 1e-10} 1e-10 1e-15
} -returnCodes error -match glob -result "*not monotonic between rungs 3 and 4*"

# ------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------

test ring-bisect-count "rungs visited stay within ceil(log2) plus the ends" -body {
    set value [expr {[curved_ladder 117] + 0.5e-12}]
    set ::visited {}
    usecap::ring::bisect $value curved_ladder 183
    expr {[llength [lsort -unique $::visited]] <= 2 + 8}
} -result 1

test ring-bisect-linear "a linear ladder takes the ends and two rungs" -body {
    set value [expr {100e-12 + 1.2e-12 * 117.3}]
    set ::visited {}
    set bracket [usecap::ring::bisect $value {linear_ladder 100e-12 1.2e-12} 183]
    list [dict get $bracket lo] [dict get $bracket hi] [lsort -integer -unique $::visited]
} -result {117 118 {0 117 118 183}}

test ring-bisect-curved "a curved ladder still brackets its value" -body {
    set rungs {}
    foreach k {1 37 90 117 182} {
        set bracket [usecap::ring::bisect [expr {[curved_ladder $k] + 0.3e-12}] curved_ladder 183]
        lappend rungs [list [dict get $bracket lo] [dict get $bracket hi]]
    }
    set rungs
} -result {{1 2} {37 38} {90 91} {117 118} {182 183}}

test ring-bisect-known "rungs already run narrow the bracket first" -body {
    set value [expr {100e-12 + 1.2e-12 * 117.3}]
    set ::visited {}
    set bracket [usecap::ring::bisect $value {linear_ladder 100e-12 1.2e-12} 183 {116 119 40}]
    list [dict get $bracket lo] [dict get $bracket hi] [lsort -integer -unique $::visited]
} -result {117 118 {0 40 116 117 118 119 183}}

test ring-bisect-noisy "neighbours' noise does not lead the guesses astray" -body {
    set found {}
    foreach k {45 51 141 191} {
        set ::visited {}
        set value [expr {[noisy_ladder $k] + 0.5e-12}]
        set ::visited {}
        set bracket [usecap::ring::bisect $value noisy_ladder 669]
        lappend found [dict get $bracket lo] [expr {[llength [lsort -unique $::visited]] <= 12}]
    }
    set found
} -result {45 1 51 1 142 1 192 1}

test ring-bisect-rungs "the bracket names the rungs that the search looked at" -body {
    set ::visited {}
    set bracket [usecap::ring::bisect [expr {100e-12 + 1.2e-12 * 117.3}] {linear_ladder 100e-12 1.2e-12} 183 {40 150}]
    list [lsort -integer [dict get $bracket rungs]] [lsort -integer -unique $::visited]
} -result {{0 40 117 118 150 183} {0 40 117 118 150 183}}

test ring-bisect-exact "a value on a rung brackets from that rung" -body {
    set bracket [usecap::ring::bisect [curved_ladder 20] curved_ladder 64]
    list [dict get $bracket lo] [dict get $bracket hi]
} -result {20 21}

test ring-bisect-below "a value below rung 0 fails with its delays" -body {
    usecap::ring::match 90e-12 curved_ladder 64 0.5e-15 "rise of test"
} -returnCodes error -match glob -result "*rise of test 90 ps lies below rung 0 (100 ps)*"

# Two pins with unequal figures, given in both orders, each keep their
# own bracket.
test ring-bisect-order-ab "unequal values, first order" -body {
    set a [capacitance_of [expr {[curved_ladder 10] + 0.1e-12}] curved_ladder 64 1e-15]
    set b [capacitance_of [expr {[curved_ladder 50] + 0.1e-12}] curved_ladder 64 1e-15]
    list [expr {int($a * 1e15)}] [expr {int($b * 1e15)}]
} -result {10 50}

test ring-bisect-order-ba "unequal values, second order" -body {
    set b [capacitance_of [expr {[curved_ladder 50] + 0.1e-12}] curved_ladder 64 1e-15]
    set a [capacitance_of [expr {[curved_ladder 10] + 0.1e-12}] curved_ladder 64 1e-15]
    list [expr {int($a * 1e15)}] [expr {int($b * 1e15)}]
} -result {10 50}

# ------------------------------------------------------------------
# Top rung and doubling
# ------------------------------------------------------------------

test ring-top-rung "64 fF over dC, rounded up" -body {
    list [usecap::ring::top_rung 0.35e-15] [usecap::ring::top_rung 0.5e-15] [usecap::ring::top_rung 1e-15]
} -result {183 128 64}

test ring-double-once "a pin above the top rung doubles the ladder" -body {
    # 100 fF on a 64 fF ladder of 1 fF rungs
    set value [linear_ladder 100e-12 1e-12 100.4]
    set ::visited {}
    set bracket [usecap::ring::match $value {linear_ladder 100e-12 1e-12} 64 1e-15 test]
    list [dict get $bracket doubled] [dict get $bracket top] \
        [within [dict get $bracket capacitance] 100.4e-15 1e-20] [expr {128 in $::visited}]
} -result {1 128 1 1}

test ring-double-twice "a pin above 128 fF doubles twice" -body {
    set value [linear_ladder 100e-12 1e-12 250.5]
    set bracket [usecap::ring::match $value {linear_ladder 100e-12 1e-12} 64 1e-15 test]
    list [dict get $bracket doubled] [dict get $bracket top] \
        [within [dict get $bracket capacitance] 250.5e-15 1e-20]
} -result {2 256 1}

test ring-double-past "past two doublings the pin fails with its delays" -body {
    set value [linear_ladder 100e-12 1e-12 300]
    usecap::ring::match $value {linear_ladder 100e-12 1e-12} 64 1e-15 "fall of test"
} -returnCodes error -match glob \
  -result "*fall of test 400 ps lies above the top rung 256 (256 fF, 356 ps) after 2 doublings*"

# ------------------------------------------------------------------
# Settle check of a pin run
# ------------------------------------------------------------------

set settle_corner {name typ_test}

test ring-settle-above "1.01% of the peak left fails with the residual current" -body {
    usecap::check_settle $settle_corner pin {settle {ratio 0.0101 edge rise current 2.02e-6}}
} -returnCodes error -match glob -result "*pin has not settled before the next edge of n5: 2.02e-06 A left on the rise edge (1.0% of its peak) at typ_test*"

test ring-settle-below "0.99% of the peak left passes" -body {
    usecap::check_settle $settle_corner pin {settle {ratio 0.0099 edge fall current -1.98e-6}}
} -result {}

cleanupTests
