# ------------------------------------------------------------------
# load_probe.test    Load inputs that OpenSTA's report_dcalc honours
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $project_root tcl load_probe.tcl]

file mkdir $usecap::build

# ------------------------------------------------------------------
# Expected verdicts
# ------------------------------------------------------------------

# Each input's two values must move an edge, or that edge must stay
# exactly where it was. An input that OpenSTA 3.1 ignores is held
# unchanged, so a later OpenSTA that honours it fails here by name.
set expected {
    pi                   {rise moves     fall moves}
    pi_prima             {rise unchanged fall unchanged}
    pi_rise_only         {rise moves     fall unchanged}
    pi_fall_only         {rise unchanged fall moves}
    pi_below_pin         {rise unchanged fall unchanged}
    pi_pin_rise          {rise unchanged fall unchanged}
    pi_elmore            {rise unchanged fall unchanged}
    spef_resistor        {rise moves     fall moves}
    spef_resistor_prima  {rise unchanged fall unchanged}
    spef_capacitor       {rise moves     fall moves}
    spef_capacitor_prima {rise moves     fall moves}
    spef_pin_rise        {rise moves     fall unchanged}
    spef_pin_fall        {rise unchanged fall moves}
    spef_pin_rise_prima  {rise moves     fall unchanged}
    spef_pin_fall_prima  {rise unchanged fall moves}
    spef_load_rise       {rise moves     fall unchanged}
    spef_load_fall       {rise unchanged fall moves}
    spef_load_rise_prima {rise moves     fall unchanged}
    spef_load_fall_prima {rise unchanged fall moves}
    included_pin_rise    {rise unchanged fall unchanged}
    included_load_rise   {rise moves     fall unchanged}
    net_subtract         {rise moves     fall moves}
    receiver_pin         {rise unchanged fall unchanged}
    receiver_pin_spef    {rise unchanged fall unchanged}
    receiver_pin_prima   {rise unchanged fall unchanged}
    receiver_arc         {rise unchanged fall unchanged}
    receiver_arc_spef    {rise unchanged fall unchanged}
    receiver_arc_prima   {rise unchanged fall unchanged}
}

proc ps {value} {
    set scale [dict get [usecap::load_probe::reference] time_scale]
    return [format %.3f [expr {$value * $scale * 1e12}]]
}

proc verdict {name edge} {
    set case [usecap::load_probe::run $name]
    puts [format "load_probe: %s under %s, %s %s ps to %s ps" [dict get $case input] \
              [dict get $case calculator] $edge [ps [dict get $case result_a $edge delay]] \
              [ps [dict get $case result_b $edge delay]]]
    return [expr {[usecap::load_probe::moves $case $edge] ? "moves" : "unchanged"}]
}

# ------------------------------------------------------------------
# One test an input and edge
# ------------------------------------------------------------------

test load-probe-every-case-expected "every probe case has its verdicts here" -body {
    string equal [lsort [usecap::load_probe::names]] [lsort [concat [dict keys $expected] receiver_arc_ccs]]
} -result 1

dict for {name edges} $expected {
    set case [usecap::load_probe::case_of $name]
    foreach edge {rise fall} {
        set word [dict get $edges $edge]
        test load-probe-[string map {_ -} $name]-$edge-$word \
            "[dict get $case input] under [dict get $case calculator]: the $edge delay [expr {$word eq "moves" ? "moves" : "stays"}]" \
            -body [list verdict $name $edge] -result $word
    }
}

# ------------------------------------------------------------------
# What lies behind the verdicts
# ------------------------------------------------------------------

test load-probe-pi-as-given "report_dcalc prints each edge's pi as set, Rpi in ohms" -body {
    set case [usecap::load_probe::run pi_rise_only]
    set found {}
    foreach side {a b} {
        foreach edge {rise fall} {
            set pi [dict get $case result_$side $edge pi]
            lappend found [format "%.0f/%.0f/%.0f" [expr {[dict get $pi c2] * 1e3}] [dict get $pi rpi] \
                               [expr {[dict get $pi c1] * 1e3}]]
        }
    }
    set found
} -result {10/500/50 10/500/50 10/2000/50 10/500/50}

# A pi model stands for pin and wire together, so OpenSTA drops one
# whose total lies below the pins' capacitance and times the pins alone.
test load-probe-pi-below-pin-cap-dropped "a pi of 20 fF on a 30 fF pin is dropped" -body {
    set case [usecap::load_probe::run pi_below_pin]
    list [dict get $case result_b rise pi] [dict get $case result_b fall pi] \
        [dict get $case result_b rise load] [dict get $case result_b fall load]
} -result {{} {} 0.03000000 0.03000000}

# The driver Liberty holds no output current tables, and there
# report_dcalc under prima prints the lumped-cap delay.
test load-probe-prima-report-lumped "report_dcalc under prima equals lumped_cap beside SPEF" -body {
    set prima [usecap::load_probe::measured prima spef_base]
    set lumped [usecap::load_probe::measured lumped_cap spef_base]
    list [expr {[dict get $prima rise delay] == [dict get $lumped rise delay]}] \
        [expr {[dict get $prima fall delay] == [dict get $lumped fall delay]}]
} -result {1 1}

test load-probe-ccs-ceff-report-crashes "report_dcalc under ccs_ceff ends OpenSTA on a signal" -body {
    usecap::load_probe::run receiver_arc_ccs
} -returnCodes error -match glob -result {*OpenSTA failed on */ccs_ceff_arc_low_spef.tcl:*child killed: segmentation violation*}

# OpenSTA 3.1 reads receiver tables from timing groups only, so a short
# row in the pin group passes without a word.
test load-probe-pin-receiver-group-unread "a short receiver row warns in the timing group only" -body {
    set path [case_file load_probe_garbled.lib]
    set numbers {}
    foreach group {receiver_probe arc_probe} {
        set number 0
        foreach line [split [usecap::deck::read_text $path] \n] {
            incr number
            if {[string match "*receiver_capacitance1_rise ($group)*" $line]} {
                lappend numbers $number
            }
        }
    }
    set script [file join $usecap::build load_probe_garbled.tcl]
    usecap::deck::write $script [join [list [list read_liberty [usecap::load_probe::driver_library]] \
                                           [list read_liberty $path] "puts read" ""] \n]
    set warned [regexp -all -inline -line {^Warning \d+: .*line (\d+),} [usecap::dcalc::run_sta $script]]
    set lines {}
    foreach {line number} $warned {
        lappend lines $number
    }
    lassign $numbers pin arc
    list [expr {$pin in $lines}] [expr {$arc in $lines}] [llength $lines]
} -result {0 1 1}

# A load that replaces the pins of a net (-subtract_pin_load) is the one
# way to lower a shipped pin without a Liberty of its own, and OpenSTA
# 3.1 takes it for both edges alike: -rise on a net only warns.
test load-probe-net-load-one-edge-warns "set_load -rise on a net warns, so a net takes no per-edge load" -body {
    usecap::load_probe::measure net_rise dmp_ceff_elmore {lines {{set_load -rise -subtract_pin_load 0.015 [get_nets y]}}}
} -returnCodes error -match glob -result {*Warning 466: *-rise/-fall not allowed for net objects.*}

# ------------------------------------------------------------------
# Inputs that fail by name
# ------------------------------------------------------------------

test load-probe-garbled-spef "a SPEF warning fails the run naming its line" -body {
    usecap::load_probe::measure garbled dmp_ceff_elmore {spef load_probe_garbled.spef}
} -returnCodes error -match glob -result {*lies outside a report: 'Warning 1648: */load_probe_garbled.spef line *, instance lode:A not found.'}

test load-probe-missing-spef "a missing SPEF fails naming it" -body {
    usecap::load_probe::measure missing dmp_ceff_elmore {spef load_probe_missing.spef}
} -returnCodes error -match glob -result {load_probe: */tests/cases/load_probe_missing.spef is missing}

cleanupTests
