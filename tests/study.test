# ------------------------------------------------------------------
# study.test    Settings study: bound, worst figure, cheapest, CPU
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc note {text} {
    puts "  note: $text"
}

# ------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------

test study-bound-floor "below 25 fF the bound is 0.05 fF" -body {
    set reference {a 10e-15}
    list [format %.3f [dict get [usecap::study::compare $reference {a 10.049e-15}] ratio]] \
        [format %.3f [dict get [usecap::study::compare $reference {a 10.051e-15}] ratio]] \
        [format %.3f [dict get [usecap::study::compare $reference {a 9.949e-15}] ratio]]
} -result {0.980 1.020 1.020}

test study-bound-share "above 25 fF the bound is 0.2%" -body {
    set reference {a 40e-15}
    list [format %.4f [dict get [usecap::study::compare $reference {a 40.079e-15}] ratio]] \
        [format %.4f [dict get [usecap::study::compare $reference {a 40.081e-15}] ratio]]
} -result {0.9875 1.0125}

test study-bound-miller "a Miller part near zero has the floor" -body {
    format %.2f [dict get [usecap::study::compare {m -0.004e-15} {m 0.046e-15}] ratio]
} -result 1.00

test study-written-floor "below 50 ps a written deck's bound is 0.1 ps" -body {
    set reference {delay 40e-12}
    list [format %.3f [dict get [usecap::study::compare $reference {delay 40.099e-12} written] ratio]] \
        [format %.3f [dict get [usecap::study::compare $reference {delay 40.101e-12} written] ratio]] \
        [format %.3f [dict get [usecap::study::compare $reference {delay 39.899e-12} written] ratio]]
} -result {0.990 1.010 1.010}

test study-written-share "above 50 ps it is 0.2%" -body {
    set reference {delay 150e-12}
    list [format %.4f [dict get [usecap::study::compare $reference {delay 150.299e-12} written] ratio]] \
        [format %.4f [dict get [usecap::study::compare $reference {delay 150.301e-12} written] ratio]]
} -result {0.9967 1.0033}

test study-written-negative "a negative path delay takes its size" -body {
    format %.4f [dict get [usecap::study::compare {delay -150e-12} {delay -150.301e-12} written] ratio]
} -result 1.0033

test study-unknown-kind "a kind without a bound fails" -body {
    usecap::study::compare {a 1e-12} {a 1e-12} timing
} -returnCodes error -result "study: no bound is set for figures of kind 'timing'"

# ------------------------------------------------------------------
# Worst figure
# ------------------------------------------------------------------

test study-worst-order "the worst figure is found in either order" -body {
    set reference {a 10e-15 b 20e-15}
    list [dict get [usecap::study::compare $reference {a 10.04e-15 b 20.01e-15}] figure] \
        [dict get [usecap::study::compare $reference {a 10.01e-15 b 20.04e-15}] figure] \
        [dict get [usecap::study::compare {b 20e-15 a 10e-15} {a 10.04e-15 b 20.01e-15}] figure]
} -result {a b a}

test study-missing-figure "a figure the candidate lacks fails" -body {
    usecap::study::compare {a 10e-15 b 20e-15} {a 10e-15}
} -returnCodes error -result "study: the candidate has no figure 'b'"

test study-extra-figure "a figure the reference lacks fails" -body {
    usecap::study::compare {a 10e-15} {a 10e-15 b 20e-15}
} -returnCodes error -result "study: the reference has no figure 'b'"

test study-garbled-figure "a figure that is no number fails" -body {
    usecap::study::compare {a 10e-15} {a 10.0fF}
} -returnCodes error -result "study: figure 'a' is '10.0fF', not a number"

test study-empty "an empty reference fails" -body {
    usecap::study::compare {} {}
} -returnCodes error -result "study: the reference holds no figure"

# ------------------------------------------------------------------
# Cheapest settings
# ------------------------------------------------------------------

test study-cheapest-order "the cheapest passing settings, in either order" -body {
    list [usecap::study::cheapest {fine {cpu 900 worst 0.2} coarse {cpu 200 worst 0.9} rough {cpu 100 worst 1.3}}] \
        [usecap::study::cheapest {coarse {cpu 200 worst 0.9} fine {cpu 900 worst 0.2} rough {cpu 100 worst 1.3}}] \
        [usecap::study::cheapest {rough {cpu 100 worst 1.3} fine {cpu 150 worst 0.2} coarse {cpu 200 worst 0.9}}]
} -result {coarse coarse fine}

test study-cheapest-edge "a worst of exactly 1 passes, just past it fails" -body {
    list [usecap::study::cheapest {a {cpu 100 worst 1.0} b {cpu 200 worst 0.5}}] \
        [usecap::study::cheapest {a {cpu 100 worst 1.001} b {cpu 200 worst 0.5}}]
} -result {a b}

test study-cheapest-none "no passing settings fail" -body {
    usecap::study::cheapest {a {cpu 100 worst 1.2} b {cpu 200 worst 1.5}}
} -returnCodes error -result "study: no candidate keeps every figure within the bound"

test study-cheapest-garbled "an entry without its CPU time fails" -body {
    usecap::study::cheapest {a {worst 0.2}}
} -returnCodes error -result "study: candidate a has no number for cpu"

# ------------------------------------------------------------------
# Figures of a result
# ------------------------------------------------------------------

# a switching result with held runs, values in fF as k * 1e-15
proc synthetic {base} {
    set ring [dict create]
    foreach attribute {capacitance rise_capacitance fall_capacitance} offset {0 1 2} {
        dict set ring matches $attribute capacitance [expr {($base + $offset) * 1e-15}]
    }
    set charge [dict create capacitance [expr {($base + 0.5) * 1e-15}] rise [expr {($base + 1.5) * 1e-15}] \
                    fall [expr {($base + 2.5) * 1e-15}] settled_rise [expr {($base + 3) * 1e-15}] \
                    settled_fall [expr {($base + 4) * 1e-15}]]
    return [dict create ring $ring charge $charge]
}

test study-figures "every capacitance of a result with held runs is a figure" -body {
    set result [synthetic 30]
    dict set result cell sg13g2_IOPadOut30mA
    dict set result pin c2p
    dict set result case switching
    dict set result miller [dict create held [dict create rise [synthetic 29] fall [synthetic 28]] \
                                ring {rise 1e-15 fall 2e-15} charge {rise 1.5e-15 fall 2.5e-15}]
    set figures [usecap::study::figures $result]
    list [dict size $figures] \
        [format %.1f [expr {[dict get $figures "sg13g2_IOPadOut30mA/c2p switching charge settled_fall"] * 1e15}]] \
        [format %.1f [expr {[dict get $figures "sg13g2_IOPadOut30mA/c2p switching held_fall ring fall_capacitance"] * 1e15}]] \
        [format %.1f [expr {[dict get $figures "sg13g2_IOPadOut30mA/c2p switching Miller charge rise"] * 1e15}]]
} -result {26 34.0 30.0 1.5}

test study-figures-drivers "a pad pin's C1 and C2 at each output pad's ramp are figures" -body {
    set result [synthetic 90]
    dict set result cell sg13g2_IOPadIn
    dict set result pin pad
    dict set result case p2c_open
    foreach driver {sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA} c1 {95e-15 96e-15} {
        dict set result drivers $driver [dict create ramps {rise 1e-9 fall 1e-9} \
                                             rise [dict create c1 $c1 c2 128e-15] fall [dict create c1 $c1 c2 127e-15]]
    }
    set figures [usecap::study::figures $result]
    list [dict size $figures] \
        [format %.1f [expr {[dict get $figures "sg13g2_IOPadIn/pad p2c_open sg13g2_IOPadOut30mA rise C1"] * 1e15}]] \
        [format %.1f [expr {[dict get $figures "sg13g2_IOPadIn/pad p2c_open sg13g2_IOPadOut4mA fall C2"] * 1e15}]]
} -result {16 96.0 127.0}

# ------------------------------------------------------------------
# Runs of a study
# ------------------------------------------------------------------

test study-named "a run's settings are the reference's or a candidate's" -body {
    list [usecap::study::named reference {r 1} {a {c 2}}] [usecap::study::named a {r 1} {a {c 2}}] \
        [catch {usecap::study::named b {r 1} {a {c 2}}} message] $message
} -result {{r 1} {c 2} 1 {no settings are named b}}

test study-tasks-reuse "a saved result is run again only without USECAP_STUDY_REUSE" -setup {
    set folder [file join [pwd] study_tasks]
    file delete -force $folder
    file mkdir [file join $folder typ]
    close [open [file join $folder typ reference.txt] w]
    set saved [expr {[info exists ::env(USECAP_STUDY_REUSE)] ? $::env(USECAP_STUDY_REUSE) : ""}]
} -body {
    set ::env(USECAP_STUDY_REUSE) 0
    set all [dict keys [usecap::study::tasks script.tcl $folder {typ slow} {reference a}]]
    set ::env(USECAP_STUDY_REUSE) 1
    set left [dict keys [usecap::study::tasks script.tcl $folder {typ slow} {reference a}]]
    list $all $left
} -cleanup {
    set ::env(USECAP_STUDY_REUSE) $saved
    file delete -force $folder
} -result {{{typ reference} {slow reference} {typ a} {slow a}} {{slow reference} {typ a} {slow a}}}

# ------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------

# A child that spins for about a second, timed by /usr/bin/time too.
test study-cpu "children's CPU time agrees with /usr/bin/time" -constraints unix -body {
    set before [usecap::study::cpu_seconds]
    set timed [exec /usr/bin/time -f "%U %S" sh -c {end=$(( $(date +%s) + 2 )); while [ $(date +%s) -lt $end ]; do :; done} 2>@1]
    set after [usecap::study::cpu_seconds]
    lassign [lrange [split [string trim $timed] \n] end end] line
    lassign $line user system
    set child [expr {$user + $system}]
    set measured [expr {$after - $before}]
    note [format "child %.2f s by /usr/bin/time, %.2f s by cpu_seconds" $child $measured]
    expr {$child > 0.5 && abs($measured - $child) <= 0.1 * $child + 0.05}
} -result 1

# ------------------------------------------------------------------
# Runs of a set of results
# ------------------------------------------------------------------

test study-runs "runs add up, the held runs of a Miller part included" -body {
    set plain {runs 9}
    set switching [dict create runs 16 miller [dict create held [dict create rise {runs 3} fall {runs 4}]]]
    list [usecap::study::runs_of [list $plain $switching]] [usecap::study::runs_of [list $switching $plain]] \
        [usecap::study::runs_of {}]
} -result {32 32 0}

cleanupTests
