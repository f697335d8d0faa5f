# ------------------------------------------------------------------
# audit.tcl    Signoff bench of the audit, dcalc and playback rows
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. usecap.tcl]
source [file join $here common.tcl]
set bench_name audit

# ------------------------------------------------------------------
# Fixed sets by corner
# ------------------------------------------------------------------

source [file join $here sets.tcl]

proc figure_name {result what} {
    regsub -all {[^A-Za-z0-9]+} "[dict get $result cell]_[dict get $result pin]_[dict get $result case]_$what" _ name
    return $name
}

proc row_name {row} {
    return [format "%s into %s/%s %s, slew %.4g ps, %s" [dict get $row driver] [dict get $row cell] \
                [dict get $row pin] [dict get $row case] [expr {[dict get $row slew] * 1e12}] [dict get $row edge]]
}

# ------------------------------------------------------------------
# Corner against signoff's, and one measurement of every case
# ------------------------------------------------------------------

# signoff starts the bench at every corner side by side, so this one
# process measures the union of the corner's sets and gives every row.
set corner [signoff_corner]
set corner_name [dict get $corner name]
if {$corner_name ni [concat $liberty_corners $skewed]} {
    fail "no set is written for corner $corner_name"
}

# the methods set less the cases that signoff/pending leaves out here
if {[catch {usecap::left_out::split_methods $corner [concat $pins $pad_pins]} split]} {
    fail $split
}
foreach pair [dict get $split left] {
    puts "audit: [join [lindex $pair 1]] is left out of the methods set as [lindex $pair 0]"
}
set set [dict create rows [expr {$corner_name in $skewed ? {methods} : {methods shipped}}] \
             methods [dict get $split kept]]
if {$corner_name in $liberty_corners} {
    dict set set rows {methods shipped dcalc playback}
    dict set set dcalc $pins
    dict set set drivers $drivers
    dict set set slews $slews
}
set row_names [dict get $set rows]
set needed methods
if {"dcalc" in $row_names} {
    lappend needed dcalc drivers slews
}
foreach name $needed {
    if {![llength [dict get $set $name]]} {
        fail "the $name set of $corner_name is empty"
    }
}
if {"shipped" in $row_names && ![dict get $corner audit]} {
    fail "$corner_name has shipped rows, but its Liberty headers are borrowed"
}
if {[llength [dict get $corner borrowed]]} {
    puts "audit: $corner_name has no shipped Liberty, so it borrows the headers of [join [dict get $corner borrowed] { and }] and has no audit column"
}
set union [dict get $set methods]
if {"dcalc" in $row_names} {
    if {[catch {usecap::union_of [dict get $set methods] [dict get $set dcalc]} union]} {
        fail $union
    }
}

# The rows that the dcalc and playback sets will hold, without figures,
# so that a left_out row that names none of them fails before the runs.
if {"dcalc" in $row_names} {
    set planned {}
    foreach driver $drivers {
        foreach item $pins {
            lassign $item cell pin case
            foreach slew $slews {
                foreach edge {rise fall} {
                    lappend planned [dict create corner $corner_name driver $driver cell $cell pin $pin \
                                         case $case slew $slew edge $edge]
                }
            }
        }
    }
    foreach row_set $usecap::left_out::row_sets {
        if {[catch {usecap::left_out::split_rows $corner $row_set $planned} message]} {
            fail $message
        }
    }
}

# the driver Liberty that CI has just written for signoff to judge
if {"dcalc" in $row_names} {
    if {[catch {usecap::driver_library $corner [file join [pwd] build liberty]} library]} {
        fail $library
    }
}

# The pad pins are measured on their own first, so that the log gives
# their CPU time apart from the core-side cases.
lassign [usecap::split_pads $union] core_items pad_items
set measured {}
if {[llength $pad_items]} {
    set before [usecap::study::cpu_seconds]
    set measured [measure_pins $corner $pad_items]
    figure pad_cpu_seconds [expr {[usecap::study::cpu_seconds] - $before}]
    foreach result $measured {
        puts "audit: [usecap::result_name $result]: [usecap::pad_note $result]"
    }
}
lappend measured {*}[measure_pins $corner $core_items]
puts [usecap::table $measured]

proc results_of {measured items} {
    if {[catch {usecap::results_for $measured $items} found]} {
        fail $found
    }
    return $found
}

# ------------------------------------------------------------------
# Methods and shipped rows
# ------------------------------------------------------------------

set results [results_of $measured [dict get $set methods]]
foreach result $results {
    foreach method {ring charge} {
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            figure [figure_name $result "${method}_${attribute}_ff"] \
                [expr {[usecap::value $result $method $attribute] * 1e15}]
        }
    }
    figure [figure_name $result gap_ratio] \
        [usecap::gap_ratio [usecap::value $result ring capacitance] [usecap::value $result charge capacitance]]
    figure [figure_name $result runs] [dict get $result runs]
}

if {[catch {usecap::worst_gap $results} worst]} {
    fail $worst
}
puts "worst methods gap: [usecap::result_name [dict get $worst result]]"
figure methods_gap_ratio [dict get $worst ratio]

# shipped nominal values against each method, Liberty convention only
if {"shipped" ni $row_names} {
    figure cpu_seconds [usecap::study::cpu_seconds]
    exit 0
}
set rows {}
foreach result $results {
    if {[catch {usecap::compare $corner [dict get $corner library] $result} compared]} {
        fail $compared
    }
    foreach row $compared {
        if {[dict get $row convention] eq "yes"} {
            lappend rows $row
        }
    }
}
foreach method {ring charge} {
    if {[catch {usecap::findings::median_error $rows $method} median]} {
        fail $median
    }
    figure shipped_median_${method}_pct $median
}

# ------------------------------------------------------------------
# dcalc and playback rows
# ------------------------------------------------------------------

if {"dcalc" ni $row_names} {
    figure cpu_seconds [usecap::study::cpu_seconds]
    exit 0
}

if {[catch {usecap::playback::rows $corner $library [results_of $measured [dict get $set dcalc]] \
                [dict get $set drivers] [dict get $set slews] [bench_jobs]} rows]} {
    fail $rows
}
usecap::findings::save_dcalc $rows
puts [usecap::findings::dcalc_text $rows]

# Each row is gated on the load that usecap::playback::gate chose: the
# fitted load for a case whose capacitor rows miss, else the capacitor.
set fitted [lsort -unique [lmap row $rows {
    if {[dict get $row load_model] ne "fitted"} continue
    format "%s/%s %s" [dict get $row cell] [dict get $row pin] [dict get $row case]
}]]
puts "audit: [llength $fitted] cases gated on the fitted load: [join $fitted {, }]"
foreach {row_set key} {dcalc delay_ratio playback playback_ratio} {
    if {[catch {usecap::left_out::split_rows $corner $row_set $rows} split]} {
        fail $split
    }
    foreach pair [dict get $split left] {
        lassign $pair pending row
        puts "audit: [row_name $row] is left out of the $row_set set as $pending, [format %.3f [dict get $row gated_$key]]\
              on the [dict get $row load_model] load"
    }
    puts "audit: [llength [dict get $split kept]] rows of [llength $rows] kept in the $row_set set"
    if {[catch {usecap::playback::worst [dict get $split kept] gated_$key} worst]} {
        fail $worst
    }
    puts "audit: worst of the $row_set set is [row_name $worst] on the [dict get $worst load_model] load"
    figure $key [dict get $worst gated_$key]
}

# reported, not gated
figure kit_ratio [dict get [usecap::playback::worst $rows kit_ratio] kit_ratio]
figure slew_ratio [dict get [usecap::playback::worst $rows slew_ratio] slew_ratio]
foreach row $rows {
    if {[dict exists $row nearer]} {
        puts [format "audit: %s: netlist %.2f ps, charge capacitor %.2f ps, ring capacitor %.2f ps, %s nearer" \
                  [row_name $row] [expr {[dict get $row netlist_delay] * 1e12}] \
                  [expr {[dict get $row capacitor_delay] * 1e12}] [expr {[dict get $row ring_delay] * 1e12}] \
                  [dict get $row nearer]]
    }
}

# this process's and its children's CPU time, for the budget
figure cpu_seconds [usecap::study::cpu_seconds]
