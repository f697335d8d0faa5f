# ------------------------------------------------------------------
# playback.test    dcalc_check: OpenSTA against the written path
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

file mkdir $usecap::build

set corner_name typ_1p2V_3p3V_25C
set slew 96.6e-12

# Made-up pin values near the measured ones of sg13g2_IOPadOut30mA/c2p
# at typ 1.2 V. The ring values differ from the charge values by more
# than 5% on the rise edge only, so one edge is played back twice. The
# ramps are the ring's at n5 for that pin, and set the fitted load's run.
set measured [dict create cell sg13g2_IOPadOut30mA pin c2p case switching \
    charge {rise 37.36e-15 fall 36.21e-15 ramps {rise 332.5e-12 fall 244.1e-12}} \
    ring {matches {rise_capacitance {capacitance 34.75e-15} fall_capacitance {capacitance 35.80e-15}}}]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc corner {} {
    if {![info exists ::corner_cache]} {
        set ::corner_cache [usecap::corner_of -corner $::corner_name]
    }
    return $::corner_cache
}

proc project_lib {} {
    return [usecap::driver_library [corner]]
}

proc rows_of {driver} {
    if {![info exists ::rows_cache($driver)]} {
        set ::rows_cache($driver) [usecap::playback::gate [usecap::playback::check [corner] $driver [project_lib] $::measured [list $::slew]]]
    }
    return $::rows_cache($driver)
}

proc row_of {driver edge} {
    foreach row [rows_of $driver] {
        if {[dict get $row edge] eq $edge} {
            return $row
        }
    }
    error "no $edge row of $driver"
}

proc ps {value} {
    return [format %.2f [expr {$value * 1e12}]]
}

proc note {text} {
    puts "playback: $text"
}

# A written deck from tests/cases in a run folder with its models.
proc case_deck {name} {
    set folder [file join $usecap::build cases]
    usecap::deck::prepare $folder [corner]
    usecap::playback::model_file [file join $folder models.sp] [corner]
    file copy -force [case_file $name] [file join $folder $name]
    return [file join $folder $name]
}

# Bilinear interpolation of a table on its axes, in the test only.
proc bilinear {index_1 index_2 values x y} {
    foreach axis {1 2} value [list $x $y] {
        set index [set index_$axis]
        set k [expr {[llength $index] - 2}]
        for {set i 0} {$i < [llength $index] - 1} {incr i} {
            if {$value <= [lindex $index $i+1]} {
                set k $i
                break
            }
        }
        set at($axis) $k
        set share($axis) [expr {($value - [lindex $index $k]) / double([lindex $index $k+1] - [lindex $index $k])}]
    }
    set low [expr {[lindex $values $at(1) $at(2)] + $share(2) * ([lindex $values $at(1) $at(2)+1] - [lindex $values $at(1) $at(2)])}]
    set high [expr {[lindex $values $at(1)+1 $at(2)] + $share(2) * ([lindex $values $at(1)+1 $at(2)+1] - [lindex $values $at(1)+1 $at(2)])}]
    return [expr {$low + $share(1) * ($high - $low)}]
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

test playback-ratio-inside "5% of 100 ps less a hair is inside" -body {
    format %.4f [usecap::playback::ratio 104.99e-12 100e-12]
} -result 0.9980

test playback-ratio-past "5% of 100 ps and a hair is past the limit" -body {
    format %.4f [usecap::playback::ratio 94.99e-12 100e-12]
} -result 1.0020

test playback-ratio-floor "the 2 ps floor holds below 40 ps" -body {
    list [format %.4f [usecap::playback::ratio 21.99e-12 20e-12]] [format %.4f [usecap::playback::ratio 17.99e-12 20e-12]]
} -result {0.9950 1.0050}

test playback-worst-order "the worst row, given in both orders" -body {
    set low [dict create name low delay_ratio 0.4]
    set high [dict create name high delay_ratio 1.3]
    list [dict get [usecap::playback::worst [list $low $high] delay_ratio] name] \
        [dict get [usecap::playback::worst [list $high $low] delay_ratio] name]
} -result {high high}

test playback-worst-empty "an empty set fails" -body {
    usecap::playback::worst {} delay_ratio
} -returnCodes error -match glob -result {*holds no row*}

test playback-apart "ring values apart from the charge value by 5% or 0.5 fF" -body {
    list [usecap::playback::apart 34.75e-15 37.36e-15] [usecap::playback::apart 35.80e-15 36.21e-15] \
        [usecap::playback::apart 9.4e-15 10.0e-15] [usecap::playback::apart 9.6e-15 10.0e-15]
} -result {1 0 1 0}

# ------------------------------------------------------------------
# Written decks
# ------------------------------------------------------------------

test playback-read-written "a written deck's start, end, edges and stop" -body {
    set written [usecap::playback::read_written [case_file written_inv_8_rise.sp]]
    list [dict get $written start] [dict get $written start_edge] [dict get $written end] \
        [dict get $written end_edge] [dict get $written stop]
} -result {a rise pad/c2p fall 3.22e-10}

test playback-written-missing "a missing written deck fails naming it" -body {
    usecap::playback::read_written [file join [pwd] written_none_1.sp]
} -returnCodes error -match glob -result {playback: written deck */written_none_1.sp is missing}

test playback-written-garbled "a deck without its path title fails naming it" -body {
    usecap::playback::read_written [case_file written_no_title.sp]
} -returnCodes error -match glob -result {playback: written deck */written_no_title.sp has no path title*}

test playback-written-cut "a deck cut short fails naming it" -body {
    usecap::playback::read_written [case_file written_cut.sp]
} -returnCodes error -match glob -result {playback: written deck */written_cut.sp is cut short*}

test playback-written-no-include "a deck without its subcircuit include fails naming it" -body {
    usecap::playback::read_written [case_file written_no_include.sp]
} -returnCodes error -match glob -result {playback: written deck */written_no_include.sp has 0 subcircuit includes, not 1}

test playback-run-deck "the run deck takes the kit's netlists, drops the print and stops past the far threshold" -body {
    set written [usecap::playback::read_written [case_deck written_inv_8_rise.sp]]
    set path [file join $usecap::build cases run_deck.sp]
    set header [dict get [corner] stdcell]
    usecap::playback::run_deck $written $path [corner] test {{cload pad/c2p 0 36f}} \
        [list [dict get $header thresholds] [dict get [corner] library header thresholds]]
    set text [usecap::deck::read_text $path]
    list [regexp {\.subckt"} $text] [regexp {\.include "[^"]*sg13g2_stdcell\.spice"} $text] \
        [regexp {\.include "[^"]*sg13g2_io\.spi"} $text] [regexp {(?n)^\* \.print tran} $text] \
        [regexp {(?n)^\.meas tran usecap_done when v\(pad/c2p\)=0\.06 fall=1$} $text] \
        [regexp {(?n)^cload pad/c2p 0 36f$} $text]
} -result {0 1 1 1 1 1}

test playback-run-failed "a run that fails names its deck" -body {
    set written [usecap::playback::read_written [case_deck written_inv_8_rise.sp]]
    set folder [file join $usecap::build cases]
    set header [dict get [corner] stdcell]
    set thresholds [dict get $header thresholds]
    set other [dict get [corner] library header thresholds]
    set deck [usecap::playback::run_deck $written [file join $folder heavy.sp] [corner] heavy \
                  {{cload pad/c2p 0 1e-6}} [list $thresholds $other]]
    set session [usecap::ngspice::start $folder {kit ihp-sg13g2 cell heavy}]
    set status [catch {usecap::playback::simulate session heavy $deck $written [corner] $thresholds $other 1.0 50e-12} message]
    usecap::ngspice::stop session
    list $status $message
} -match glob -result {1 {playback: deck */heavy.sp failed:*}}

test playback-unknown-cell "a deck on a cell that the kit lacks fails naming the deck" -body {
    set written [usecap::playback::read_written [case_deck written_unknown_cell.sp]]
    set folder [file join $usecap::build cases]
    set header [dict get [corner] stdcell]
    set thresholds [dict get $header thresholds]
    set other [dict get [corner] library header thresholds]
    set deck [usecap::playback::run_deck $written [file join $folder unknown.sp] [corner] unknown \
                  {{cload pad/c2p 0 36f}} [list $thresholds $other]]
    set session [usecap::ngspice::start $folder {kit ihp-sg13g2 cell unknown}]
    set status [catch {usecap::playback::simulate session unknown $deck $written [corner] $thresholds $other 1.0 50e-12} message]
    usecap::ngspice::stop session
    list $status $message
} -match glob -result {1 {*sg13g2_nocell_8*deck */unknown.sp*}}

test playback-settings-share "the step is the share of the fastest slew, with reltol" -body {
    set saved $usecap::playback::settings
    set usecap::playback::settings {playback_step {0.1 slew} path_step {0.25 slew} reltol 1e-4}
    set playback [usecap::playback::run_settings playback 40e-12 2e-9]
    set path [usecap::playback::run_settings path 40e-12 3e-9]
    set usecap::playback::settings {playback_step {0.1 slew} path_step {0.25 slew} reltol 1e-5 abstol 1e-10}
    set tight [usecap::playback::run_settings path 40e-12 3e-9]
    set usecap::playback::settings $saved
    list [format %.3g [dict get $playback step]] [format %.3g [dict get $playback tstep]] [dict get $playback stop] \
        [dict get $playback options] [format %.3g [dict get $path step]] [dict get $tight options]
} -result {4e-12 4e-12 2e-9 reltol=1e-4 1e-11 {reltol=1e-5 abstol=1e-10}}

test playback-settings-fixed "a fixed step ignores the slew" -body {
    set saved $usecap::playback::settings
    set usecap::playback::settings $usecap::playback::fixed_steps
    set playback [usecap::playback::run_settings playback 40e-12 2e-9]
    set path [usecap::playback::run_settings path "" 2e-9]
    set usecap::playback::settings $saved
    list [dict get $playback step] [dict get $path step] [dict get $path options]
} -result {1e-12 2e-12 reltol=1e-3}

test playback-settings-no-slew "a share of a missing or zero slew fails" -body {
    list [catch {usecap::playback::run_settings playback "" 2e-9} one] $one \
        [catch {usecap::playback::run_settings path 0 2e-9} two] $two
} -result {1 {playback: the fastest slew of a playback deck is ''} 1 {playback: the fastest slew of a path deck is '0'}}

test playback-settings-garbled "a step in an unknown unit fails" -body {
    set saved $usecap::playback::settings
    set usecap::playback::settings {playback_step {0.1 t_d} path_step {0.1 slew} reltol 1e-3}
    set status [catch {usecap::playback::run_settings playback 40e-12 2e-9} message]
    set usecap::playback::settings $saved
    list $status $message
} -result {1 {playback: playback_step is '0.1 t_d', not {SHARE slew} or {SECONDS s}}}

# ------------------------------------------------------------------
# One driver into sg13g2_IOPadOut30mA/c2p
# ------------------------------------------------------------------

test playback-rows "both edges of inv_8 at one slew, the ring played back where it differs" -body {
    set rows [rows_of sg13g2_inv_8]
    foreach row $rows {
        note [format "inv_8 %s: kit %s, project %s, netlist %s, capacitor %s ps; ratios dcalc %.3f, playback %.3f, kit %.3f" \
                  [dict get $row edge] [ps [dict get $row kit_delay]] [ps [dict get $row project_delay]] \
                  [ps [dict get $row netlist_delay]] [ps [dict get $row capacitor_delay]] \
                  [dict get $row delay_ratio] [dict get $row playback_ratio] [dict get $row kit_ratio]]
    }
    lmap row $rows {list [dict get $row edge] [format %.2f [expr {[dict get $row charge_load] * 1e15}]] \
                        [dict exists $row ring_delay]}
} -result {{fall 36.21 0} {rise 37.36 1}}

test playback-capacitor-shared "a cell with the same measured values reuses the capacitor runs" -body {
    rows_of sg13g2_inv_8
    set before $usecap::ngspice::runs
    set member [usecap::merged_result $::measured sg13g2_IOPadOut4mA]
    set rows [usecap::playback::check [corner] sg13g2_inv_8 [project_lib] $member [list $::slew]]
    set runs [expr {$usecap::ngspice::runs - $before}]
    list $runs [lmap row $rows {dict get $row cell}] \
        [lmap row $rows first [rows_of sg13g2_inv_8] {
            set ring [expr {[dict exists $row ring_delay] ? [dict get $row ring_delay] : "-"}]
            set first_ring [expr {[dict exists $first ring_delay] ? [dict get $first ring_delay] : "-"}]
            expr {[dict get $row capacitor_delay] == [dict get $first capacitor_delay] && $ring eq $first_ring}
        }]
} -result {2 {sg13g2_IOPadOut4mA sg13g2_IOPadOut4mA} {1 1}}

test playback-kit-load "the kit column loads the shipped range maximum of each edge" -body {
    lmap edge {rise fall} {format %.2f [expr {[dict get [row_of sg13g2_inv_8 $edge] kit_load] * 1e15}]}
} -result {40.59 43.07}

# The project column is OpenSTA on the driver Liberty at a grid slew and
# a load between grid points, so it is the table's linear interpolation
# in load at that slew's row.
test playback-project-by-hand "the project column against the driver Liberty's own table" -body {
    set row [row_of sg13g2_inv_8 rise]
    set timing [lindex [dict get [usecap::liberty::read [project_lib] -cells sg13g2_inv_8] \
                            cells sg13g2_inv_8 pins Y timing] 0]
    set table [dict get $timing tables cell_rise]
    set hand [bilinear [dict get $table index_1] [dict get $table index_2] [dict get $table values] \
                  [expr {$::slew * 1e9}] [expr {[dict get $row charge_load] * 1e12}]]
    note "inv_8 rise by hand [format %.3f [expr {$hand * 1e3}]] ps, OpenSTA [ps [dict get $row project_delay]] ps"
    expr {abs($hand * 1e-9 - [dict get $row project_delay]) < 0.01e-12 ? "ok" : "hand $hand ns"}
} -result ok

test playback-capacitor-characterised "the capacitor column against the characterisation deck" -body {
    set row [row_of sg13g2_inv_8 fall]
    set point [usecap::characterise::cell [corner] sg13g2_inv_8 -slews [list $::slew] \
                   -loads [list [dict get $row charge_load]]]
    set characterised [lindex [dict get $point tables cell_fall] 0 0]
    note "inv_8 fall into [format %.2f [expr {[dict get $row charge_load] * 1e15}]] fF: characterised [ps $characterised] ps, capacitor column [ps [dict get $row capacitor_delay]] ps"
    expr {abs($characterised - [dict get $row capacitor_delay]) <= max(0.005 * $characterised, 0.2e-12) ? "ok" : "apart"}
} -result ok

# Each node's slew is taken at the thresholds of the library of the cell
# that drives it (20% and 80% for c2p). Taken at the pad library's 10%
# and 90% the same edge is about 4/3 as long, and no swap can hide.
test playback-slew-thresholds "the c2p slew at 20-80% against a second measure at 10-90%" -body {
    set row [row_of sg13g2_buf_2 rise]
    set share [expr {[dict get $row netlist_slew_other] / [dict get $row netlist_slew]}]
    note [format "buf_2 rise at c2p: %s ps at 20-80%%, %s ps at 10-90%%, %.3f" \
              [ps [dict get $row netlist_slew]] [ps [dict get $row netlist_slew_other]] $share]
    expr {$share > 1.2 && $share < 1.5 ? "ok" : [format %.3f $share]}
} -result ok

# Both edges of inv_8 at 96.6 ps into this pin stand in both left-out
# lists at typ 1.2 V.
# The hand-made pending rows leave 96.6 ps fall of this pin out of the
# dcalc set and 96.6 ps rise out of the playback set.
test playback-left-out "each row carries the pending keys of its sets" -setup {
    set committed $usecap::left_out::pending_file
    set usecap::left_out::pending_file [case_file pending_rows]
    array unset usecap::left_out::read_cache
    array unset usecap::left_out::named_cache
} -body {
    set rows [usecap::playback::check [corner] sg13g2_inv_8 [project_lib] $::measured [list $::slew]]
    lmap row $rows {list [dict get $row edge] [lmap key [dict get $row left_out] {lindex [split $key :] 1}]}
} -cleanup {
    set usecap::left_out::pending_file $committed
    array unset usecap::left_out::read_cache
    array unset usecap::left_out::named_cache
} -result {{fall dcalc} {rise playback}}

# ------------------------------------------------------------------
# Hand interpolation of the test, on a table whose corners all differ
# ------------------------------------------------------------------

set grid_1 {1.0 2.0 4.0}
set grid_2 {10.0 20.0 40.0}
set grid {{1.0 2.0 5.0} {3.0 7.0 11.0} {13.0 17.0 29.0}}

test playback-bilinear-off-grid "off the grid in both axes" -body {
    format %.4f [bilinear $grid_1 $grid_2 $grid 1.5 15.0]
} -result 3.2500

test playback-bilinear-last "in the last interval of both axes" -body {
    format %.4f [bilinear $grid_1 $grid_2 $grid 3.0 30.0]
} -result 16.0000

test playback-bilinear-grid "on a grid point it gives the entry" -body {
    format %.4f [bilinear $grid_1 $grid_2 $grid 2.0 40.0]
} -result 11.0000

# ------------------------------------------------------------------
# The command
# ------------------------------------------------------------------

test playback-help "help lists the seven commands" -body {
    set text [sta::with_output_to_variable output {help usecap::*}]
    lmap line [split [string trim $output] \n] {
        if {![regexp {^(usecap::\S+)} $line -> name]} continue
        set name
    }
} -result {usecap::audit usecap::characterise usecap::dcalc_check usecap::findings usecap::load_model usecap::measure usecap::receiver}

test playback-unknown-option "an unknown option is sta's usual error" -body {
    usecap::dcalc_check -driver sg13g2_inv_8 -load sg13g2_IOPadOut30mA/c2p -bogus 1
} -returnCodes error -match glob -result {*usecap::dcalc_check -bogus is not a known keyword or flag.}

test playback-bad-driver "an unknown driver fails" -body {
    usecap::dcalc_check -driver sg13g2_buf_16 -load sg13g2_IOPadOut30mA/c2p
} -returnCodes error -match glob -result {*unknown driver 'sg13g2_buf_16'*}

test playback-bad-load "a load that is no CELL/PIN fails" -body {
    usecap::dcalc_check -driver sg13g2_inv_8 -load sg13g2_IOPadOut30mA
} -returnCodes error -match glob -result {*-load must be CELL/PIN, not 'sg13g2_IOPadOut30mA'*}

test playback-bad-cell "a cell that the pad Liberty lacks fails" -body {
    usecap::dcalc_check -driver sg13g2_inv_8 -load sg13g2_IOPadOut99mA/c2p
} -returnCodes error -match glob -result {*has no cell sg13g2_IOPadOut99mA*}

test playback-bad-pin "a pin that the cell lacks fails" -body {
    usecap::dcalc_check -driver sg13g2_inv_8 -load sg13g2_IOPadOut30mA/c2p_en
} -returnCodes error -match glob -result {*cell sg13g2_IOPadOut30mA in * has no pin c2p_en*}

test playback-bad-case "a bias case that the pin lacks fails" -body {
    usecap::dcalc_check -driver sg13g2_inv_8 -load sg13g2_IOPadInOut30mA/c2p -case c2p=1
} -returnCodes error -match glob -result {*has no bias case c2p=1*}

test playback-bad-corner "a corner that matches no Liberty fails" -body {
    usecap::dcalc_check -driver sg13g2_inv_8 -load sg13g2_IOPadOut30mA/c2p -corner typ_9p9V_3p3V_25C
} -returnCodes error -match glob -result {*unknown corner typ_9p9V_3p3V_25C*}

test playback-nokit "a kit that is not on the machine fails" -body {
    usecap::dcalc_check -driver sg13g2_inv_8 -load sg13g2_IOPadOut30mA/c2p -kit nokit
} -returnCodes error -match glob -result {*unknown kit nokit*}

test playback-bad-slew "a slew outside the driver table fails naming it" -body {
    list [catch {usecap::dcalc_check -driver sg13g2_inv_8 -load sg13g2_IOPadOut30mA/c2p -slew 5e-9} one] $one \
        [catch {usecap::dcalc_check -driver sg13g2_inv_8 -load sg13g2_IOPadOut30mA/c2p -slew fast} two] $two
} -match glob -result {1 {*slew '5e-9' is not a slew in seconds within the driver table's 18.6 ps to 2507 ps} 1 {*slew 'fast' is not*}}

# ------------------------------------------------------------------
# The dcalc table of usecap::findings
# ------------------------------------------------------------------

test playback-findings-text "the dcalc table in text, one line a row" -body {
    set file [file join $usecap::build findings dcalc.json]
    file mkdir [file dirname $file]
    usecap::findings::write_file $file [usecap::findings::dcalc_json [rows_of sg13g2_inv_8]]
    set text [usecap::findings -table dcalc -file $file]
    regexp -all -line {^\s+inv_8\s+sg13g2_IOPadOut30mA\s+c2p\s+switching\s+96\.6\s+(rise|fall)\s} $text
} -result 2

test playback-findings-csv-json "csv and json carry the same rows" -body {
    set file [file join $usecap::build findings dcalc.json]
    set csv [split [usecap::findings -table dcalc -file $file -format csv] \n]
    set json [json::json2dict [usecap::findings -table dcalc -file $file -format json]]
    set columns [split [lindex $csv 0] ,]
    set line [split [lindex $csv 2] ,]
    list [llength $csv] [llength $json] \
        [expr {abs([lindex $line [lsearch $columns netlist_delay]] - [dict get [lindex $json 1] netlist_delay]) < 1e-18}] \
        [dict get [lindex $json 0] ring_delay]
} -result {3 2 1 null}

test playback-findings-garbled "a dcalc file that is no JSON fails naming it" -body {
    usecap::findings -table dcalc -file [case_file dcalc_garbled.json]
} -returnCodes error -match glob -result {findings: */dcalc_garbled.json is no JSON*}

test playback-findings-garbled-value "a dcalc row with a delay that is no number fails" -body {
    set file [file join $usecap::build findings dcalc.json]
    set rows [json::json2dict [usecap::deck::read_text $file]]
    set row [lindex $rows 0]
    dict set row netlist_delay fast
    set bad [file join $usecap::build findings bad_value.json]
    usecap::findings::write_file $bad [usecap::findings::dcalc_json [list $row]]
    usecap::findings -table dcalc -file $bad
} -returnCodes error -match glob -result {findings: a row of */bad_value.json gives netlist_delay as "fast", which is not a number}

test playback-findings-missing-key "a dcalc row without a column fails" -body {
    set file [file join $usecap::build findings short.json]
    usecap::findings::write_file $file {[{"corner": "typ_1p2V_3p3V_25C"}]}
    usecap::findings -table dcalc -file $file
} -returnCodes error -match glob -result {findings: a row of */short.json has no driver}

# ------------------------------------------------------------------
# Load that gates each row
# ------------------------------------------------------------------

proc gate_row {cell case edge delay playback} {
    return [dict create corner typ_1p2V_3p3V_25C cell $cell pin c2p case $case edge $edge \
                delay_ratio $delay playback_ratio $playback fitted_delay_ratio 0.25 fitted_playback_ratio 0.5]
}

# One capacitor row of a case just past 1, in dcalc or in playback, puts
# every row of the case on the fitted load, in either order of the rows.
test playback-gate-class "a case with one capacitor row past 1 is gated on the fitted load, the others stay" -body {
    set rows [list [gate_row sg13g2_IOPadOut30mA switching rise 0.4 0.4] \
                  [gate_row sg13g2_IOPadOut30mA switching fall 1.001 0.3] \
                  [gate_row sg13g2_IOPadInOut16mA c2p_en=1 rise 0.2 1.001] \
                  [gate_row sg13g2_IOPadInOut16mA c2p_en=0 rise 1.0 0.999]]
    set found {}
    foreach order [list $rows [lreverse $rows]] {
        lappend found [lmap row [usecap::playback::gate $order] {
            list [dict get $row case] [dict get $row edge] [dict get $row load_model] \
                [dict get $row gated_delay_ratio] [dict get $row gated_playback_ratio]
        }]
    }
    list [lindex $found 0] [expr {[lreverse [lindex $found 1]] eq [lindex $found 0]}]
} -result {{{switching rise fitted 0.25 0.5} {switching fall fitted 0.25 0.5} {c2p_en=1 rise fitted 0.25 0.5} {c2p_en=0 rise capacitor 1.0 0.999}} 1}

# ------------------------------------------------------------------
# Class of a dcalc_check case
# ------------------------------------------------------------------

# Saved files of these rows go under a corner of their own, apart from
# the rows of the command tests.
set class_corner class_test

proc class_row {driver edge delay playback {cell sg13g2_IOPadOut30mA}} {
    return [dict create corner $::class_corner driver $driver cell $cell pin c2p case switching \
                slew 96.6e-12 edge $edge kit_load 40.59e-15 charge_load 37.36e-15 ring_load 34.75e-15 \
                kit_delay 61.2e-12 project_delay 58.1e-12 netlist_delay 45.3e-12 capacitor_delay 58.0e-12 \
                kit_slew 80.4e-12 project_slew 77.9e-12 netlist_slew 96.2e-12 capacitor_slew 77.5e-12 \
                netlist_slew_other 128.3e-12 delay_ratio $delay playback_ratio $playback kit_ratio 0.5 \
                slew_ratio 0.5 playback_slew_ratio 0.5 \
                fitted_load 26.5e-15 fitted_delay 45.9e-12 fitted_capacitor_delay 45.8e-12 fitted_slew 60.1e-12 \
                fitted_capacitor_slew 59.8e-12 fitted_delay_ratio 0.25 fitted_playback_ratio 0.5 \
                load_model capacitor gated_delay_ratio $delay gated_playback_ratio $playback \
                deck /build/written_96600fs_rise_1.sp left_out {}]
}

proc pass_rows {driver {cell sg13g2_IOPadOut30mA}} {
    return [list [class_row $driver rise 0.4 0.3 $cell] [class_row $driver fall 0.5 0.2 $cell]]
}

proc miss_rows {driver {cell sg13g2_IOPadOut30mA}} {
    return [list [class_row $driver rise 0.6 0.4 $cell] [class_row $driver fall 1.001 0.2 $cell]]
}

# the saved file of the class corner, read back as dcalc_check reads it
proc saved {rows} {
    set path [usecap::findings::dcalc_file $::class_corner]
    file delete $path
    if {[llength $rows]} {
        usecap::findings::write_file $path [usecap::findings::dcalc_json $rows]
    }
    return [usecap::playback::saved_rows $::class_corner]
}

proc gated {rows class} {
    lmap row [usecap::playback::gate $rows $class] {
        list [dict get $row edge] [dict get $row load_model] [dict get $row gated_delay_ratio]
    }
}

test playback-class-inv-8-miss "a miss of inv_8 alone puts the buf_2 rows of dcalc_check on the fitted load" -body {
    set rows [pass_rows sg13g2_buf_2]
    set found [list [lmap row [usecap::playback::gate $rows] {dict get $row load_model}]]
    foreach other [list [miss_rows sg13g2_inv_8] [lreverse [miss_rows sg13g2_inv_8]]] {
        lappend found [gated $rows [usecap::playback::case_class $rows [saved {}] $other]]
    }
    set found
} -result {{capacitor capacitor} {{rise fitted 0.25} {fall fitted 0.25}} {{rise fitted 0.25} {fall fitted 0.25}}}

test playback-class-buf-2-miss "a miss of buf_2 alone puts the inv_8 rows of dcalc_check on the fitted load" -body {
    set rows [pass_rows sg13g2_inv_8]
    set found [list [lmap row [usecap::playback::gate $rows] {dict get $row load_model}]]
    foreach other [list [miss_rows sg13g2_buf_2] [lreverse [miss_rows sg13g2_buf_2]]] {
        lappend found [gated $rows [usecap::playback::case_class $rows [saved {}] $other]]
    }
    set found
} -result {{capacitor capacitor} {{rise fitted 0.25} {fall fitted 0.25}} {{rise fitted 0.25} {fall fitted 0.25}}}

test playback-class-neither "a case that passes with both drivers keeps the capacitor" -body {
    set rows [pass_rows sg13g2_buf_2]
    gated $rows [usecap::playback::case_class $rows [saved {}] [pass_rows sg13g2_inv_8]]
} -result {{rise capacitor 0.4} {fall capacitor 0.5}}

test playback-class-saved-fitted "saved rows with a miss put rows that pass on the fitted load" -body {
    set rows [pass_rows sg13g2_buf_2]
    set file [saved [concat [pass_rows sg13g2_buf_2] [miss_rows sg13g2_inv_8]]]
    list [gated $rows [usecap::playback::case_class $rows $file {}]] \
        [gated $rows [usecap::playback::case_class $rows $file [pass_rows sg13g2_inv_8]]]
} -result {{{rise fitted 0.25} {fall fitted 0.25}} {{rise fitted 0.25} {fall fitted 0.25}}}

test playback-class-saved-capacitor "saved rows without a miss keep rows that miss on the capacitor" -body {
    set rows [miss_rows sg13g2_inv_8]
    set file [saved [concat [pass_rows sg13g2_buf_2] [pass_rows sg13g2_inv_8]]]
    list [gated $rows [usecap::playback::case_class $rows $file {}]] \
        [gated $rows [usecap::playback::case_class $rows $file [miss_rows sg13g2_buf_2]]]
} -result {{{rise capacitor 0.6} {fall capacitor 1.001}} {{rise capacitor 0.6} {fall capacitor 1.001}}}

test playback-class-saved-other-case "saved rows of other cases alone fall back to both drivers' rows" -body {
    set rows [pass_rows sg13g2_buf_2]
    set file [saved [concat [miss_rows sg13g2_buf_2 sg13g2_IOPadOut4mA] [miss_rows sg13g2_inv_8 sg13g2_IOPadOut4mA]]]
    list [gated $rows [usecap::playback::case_class $rows $file [pass_rows sg13g2_inv_8]]] \
        [gated $rows [usecap::playback::case_class $rows $file [miss_rows sg13g2_inv_8]]]
} -result {{{rise capacitor 0.4} {fall capacitor 0.5}} {{rise fitted 0.25} {fall fitted 0.25}}}

test playback-class-saved-one-driver "saved rows of the case for one driver fall back to both drivers' rows" -body {
    set rows [pass_rows sg13g2_inv_8]
    set file [saved [pass_rows sg13g2_buf_2]]
    list [llength [usecap::playback::saved_case $file [list $::class_corner sg13g2_IOPadOut30mA c2p switching]]] \
        [gated $rows [usecap::playback::case_class $rows $file [miss_rows sg13g2_buf_2]]]
} -result {0 {{rise fitted 0.25} {fall fitted 0.25}}}

test playback-class-no-other "without saved rows of the case, the asked driver alone fails" -body {
    set rows [miss_rows sg13g2_buf_2]
    list [catch {usecap::playback::case_class $rows [saved {}] {}} one] $one \
        [catch {usecap::playback::case_class $rows {} [pass_rows sg13g2_buf_2]} two] $two
} -result {1 {playback: class_test/sg13g2_IOPadOut30mA/c2p/switching has no saved rows of both drivers, and the rows given are of sg13g2_buf_2 alone} 1 {playback: class_test/sg13g2_IOPadOut30mA/c2p/switching has no saved rows of both drivers, and the rows given are of sg13g2_buf_2 alone}}

test playback-class-other-wrong-case "rows of the other driver from another case fail" -body {
    usecap::playback::case_class [pass_rows sg13g2_buf_2] {} [pass_rows sg13g2_inv_8 sg13g2_IOPadOut4mA]
} -returnCodes error -result {playback: a row of the other driver is of class_test/sg13g2_IOPadOut4mA/c2p/switching, not class_test/sg13g2_IOPadOut30mA/c2p/switching}

test playback-saved-none "a corner with no saved file has no saved rows" -body {
    file delete [usecap::findings::dcalc_file $::class_corner]
    usecap::playback::saved_rows $::class_corner
} -result {}

test playback-saved-garbled "a saved file that is no JSON fails naming it" -body {
    set path [usecap::findings::dcalc_file $::class_corner]
    usecap::findings::write_file $path "\[\"corner\", cut short\n"
    usecap::playback::saved_rows $::class_corner
} -returnCodes error -match glob -result {findings: */class_test/dcalc.json is no JSON*}

test playback-saved-short "a saved row without a column fails" -body {
    set path [usecap::findings::dcalc_file $::class_corner]
    set text [usecap::findings::dcalc_json [list [class_row sg13g2_buf_2 rise 0.4 0.3]]]
    usecap::findings::write_file $path [regsub {"delay_ratio"\s*:\s*[^,]+,} $text {}]
    usecap::playback::saved_rows $::class_corner
} -returnCodes error -match glob -result {findings: a row of */class_test/dcalc.json has no delay_ratio}

test playback-saved-garbled-command "dcalc_check fails on a garbled saved file before any run" -setup {
    set path [usecap::findings::dcalc_file $::corner_name]
    set runs $usecap::ngspice::runs
} -body {
    usecap::findings::write_file $path "garbled\n"
    list [catch {usecap::dcalc_check -driver sg13g2_buf_2 -load sg13g2_IOPadOut30mA/c2p -quiet} message] \
        [string match "findings: */$::corner_name/dcalc.json is no JSON*" $message] \
        [expr {$usecap::ngspice::runs - $runs}]
} -cleanup {
    file delete $path
} -result {1 1 0}

cleanupTests
