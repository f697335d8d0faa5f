# ------------------------------------------------------------------
# path.test    sg13g2_IOPadIn receiver path, OpenSTA against ngspice
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

file mkdir $usecap::build

set corner_name typ_1p2V_3p3V_25C
set slew 1.2e-9

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc corner {} {
    if {![info exists ::corner_cache]} {
        set ::corner_cache [usecap::corner_of -corner $::corner_name]
    }
    return $::corner_cache
}

proc driver_lib {} {
    return [usecap::driver_library [corner]]
}

# OpenSTA's arrivals and the written decks of the shipped column at one
# slew, in a folder of their own
proc timed {} {
    if {![info exists ::timed_cache]} {
        set folder [file join $usecap::build path_timed]
        file delete -force $folder
        usecap::path::prepare [corner] [driver_lib] $folder $usecap::path::loads
        set ::timed_cache [usecap::path::timed [corner] shipped [dict get [corner] lib] [driver_lib] \
                               $folder [list $::slew] $usecap::path::loads]
        dict set ::timed_cache folder $folder
    }
    return $::timed_cache
}

proc path_of {load edge} {
    foreach path [dict get [timed] paths] {
        if {[dict get $path load] eq $load && [dict get $path edge] eq $edge} {
            return $path
        }
    }
    error "no $load $edge path"
}

# A copy of a written deck with some text replaced, read as written.
proc edited_deck {load edge name map} {
    set written [dict get [path_of $load $edge] written]
    set path [file join [dict get [timed] folder] $name]
    usecap::deck::write $path [string map $map [usecap::deck::read_text [dict get $written path]]]
    return [usecap::playback::read_written $path]
}

# The split's nodes and levels of a written deck of one light or heavy path
proc split_of {written load start_edge end_edge} {
    set count [dict get $usecap::path::loads $load]
    return [dict create nodes [usecap::path::deck_nodes $written $load $count] \
                levels [usecap::path::split_levels [corner] [dict get [timed] thresholds] \
                            [usecap::path::thresholds_of [driver_lib]] $start_edge $end_edge $load $count]]
}

proc ps {value} {
    return [format %.2f [expr {$value * 1e12}]]
}

proc note {text} {
    puts "path: $text"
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

proc lookup {timing name slew load} {
    set table [dict get $timing tables $name]
    return [bilinear [dict get $table index_1] [dict get $table index_2] [dict get $table values] $slew $load]
}

# Crossing time of a level on a pwl, in the test only.
proc crossing {points level} {
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a t0 v0
        lassign $b t1 v1
        if {($v0 - $level) * ($v1 - $level) <= 0 && $v0 != $v1} {
            return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    error "no crossing of $level"
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

test path-ratio-positive "10% of 100 ps and a hair, on both sides" -body {
    list [format %.4f [usecap::path::ratio 110.01e-12 100e-12]] [format %.4f [usecap::path::ratio 89.99e-12 100e-12]] \
        [format %.4f [usecap::path::ratio 109.99e-12 100e-12]]
} -result {1.0010 1.0010 0.9990}

test path-ratio-negative "10% of -100 ps and a hair, on both sides" -body {
    list [format %.4f [usecap::path::ratio -110.01e-12 -100e-12]] [format %.4f [usecap::path::ratio -89.99e-12 -100e-12]] \
        [format %.4f [usecap::path::ratio -109.99e-12 -100e-12]]
} -result {1.0010 1.0010 0.9990}

test path-ratio-floor "the 2 ps floor at 20 ps, either sign, and below it" -body {
    list [format %.4f [usecap::path::ratio 22.002e-12 20e-12]] [format %.4f [usecap::path::ratio -17.998e-12 -20e-12]] \
        [format %.4f [usecap::path::ratio 7.002e-12 5e-12]] [format %.4f [usecap::path::ratio -7.002e-12 -5e-12]] \
        [format %.4f [usecap::path::ratio 2.002e-12 0.0]] [format %.4f [usecap::path::ratio -1.998e-12 0.0]]
} -result {1.0010 1.0010 1.0010 1.0010 1.0010 0.9990}

test path-ratio-garbled "a delay that is no number fails" -body {
    usecap::path::ratio fast 100e-12
} -returnCodes error -result {path: 'fast' is no delay}

test path-worst-order "the worst row, given in both orders" -body {
    set low [dict create name low error_ratio 0.4]
    set high [dict create name high error_ratio 1.3]
    list [dict get [usecap::path::worst [list $low $high]] name] \
        [dict get [usecap::path::worst [list $high $low]] name]
} -result {high high}

test path-of-column "the rows of one column keep their order, the others are dropped" -body {
    set rows [list {column shipped name a} {column project name b} {column shipped name c} {column project name d}]
    list [lmap row [usecap::path::of_column $rows project] {dict get $row name}] \
        [lmap row [usecap::path::of_column $rows shipped] {dict get $row name}] [usecap::path::of_column $rows other]
} -result {{b d} {a c} {}}

test path-worst-empty "an empty set fails" -body {
    usecap::path::worst {}
} -returnCodes error -match glob -result {*holds no row*}

# ------------------------------------------------------------------
# OpenSTA reports
# ------------------------------------------------------------------

test path-report "a report's ports, edges, arrival and fastest slew" -body {
    set reports [usecap::path::parse_output [usecap::deck::read_text [case_file path_report.txt]] path_report.txt]
    set timed [usecap::path::arrival $reports 120e-12 light rise path_report.txt]
    list [dict keys $reports] [ps [dict get $timed arrival]] [ps [dict get $timed p2c]] [dict get $timed end_edge] \
        [ps [dict get $timed fastest]]
} -result {{{120ps light rise}} 224.30 76.87 fall 30.35}

test path-report-fastest-input "the input port's slew counts where it is the fastest" -body {
    set text [string map {" 120.0000    0.0000    0.0000 ^ a_light (in)" "  20.0000    0.0000    0.0000 ^ a_light (in)"} \
                  [usecap::deck::read_text [case_file path_report.txt]]]
    set reports [usecap::path::parse_output $text edited]
    ps [dict get [usecap::path::arrival $reports 120e-12 light rise edited] fastest]
} -result 20.00

test path-report-no-slews "a report without its slew column gives no step and fails" -body {
    usecap::path::parse_output [usecap::deck::read_text [case_file path_report_noslew.txt]] path_report_noslew.txt
} -returnCodes error -result {path: path_report_noslew.txt, report 120ps light rise line 7 has no slew column, so its deck has no step}

test path-report-garbled "a garbled report fails naming its line" -body {
    usecap::path::parse_output [usecap::deck::read_text [case_file path_report_garbled.txt]] path_report_garbled.txt
} -returnCodes error -match glob -result {path: path_report_garbled.txt, report 120ps light rise line 12 is not understood: '57.6237   97.6826  174.5524 ^ buf_light/X sg13g2_buf_2'}

test path-report-sum "a report whose times do not add up fails" -body {
    set text [string map {"   97.6826  174.5524" "   96.6826  174.5524"} [usecap::deck::read_text [case_file path_report.txt]]]
    usecap::path::parse_output $text edited
} -returnCodes error -match glob -result {path: edited, report 120ps light rise gives 174.5524 at buf_light/X, where its delays add up to *}

test path-report-unended "output without its end marker fails" -body {
    set text [string map {"@@usecap end" ""} [usecap::deck::read_text [case_file path_report.txt]]]
    usecap::path::parse_output $text cut
} -returnCodes error -result {path: cut ends before its end marker}

test path-report-other-path "a report of another path fails" -body {
    set reports [usecap::path::parse_output [usecap::deck::read_text [case_file path_report.txt]] path_report.txt]
    usecap::path::arrival [dict create {120ps heavy rise} [dict get $reports {120ps light rise}]] 120e-12 heavy rise path_report.txt
} -returnCodes error -result {path: report 120ps heavy rise of path_report.txt gives start a_light, not a_heavy}

test path-report-split "OpenSTA's points of the split and its slews at the load pins of p2c" -body {
    set reports [usecap::path::parse_output [usecap::deck::read_text [case_file path_report.txt]] path_report.txt]
    set split [dict get [usecap::path::arrival $reports 120e-12 light rise path_report.txt] split]
    list [lmap pin [dict keys [dict get $split points]] {list $pin [ps [dict get $split points $pin time]] \
                                                              [ps [dict get $split points $pin slew]]}] \
        [lmap {pin value} [dict get $split loads] {list $pin [ps $value]}]
} -result {{{a_light 0.00 120.00} {pad_light/pad 0.00 120.00} {pad_light/p2c 76.87 62.01} {buf_light/X 174.55 57.62} {inv_light/Y 224.30 30.35} {y_light 224.30 40.47}} {{buf_light/A 46.51} {side_light_1/A 46.51}}}

test path-report-slews-garbled "a report_slews line that does not parse fails naming its line" -body {
    set text [string map {"side_light_1/A ^ 46.5080:46.5080 v 95.3061:95.3061" "side_light_1/A ^ 46.5080:46.5080 v 95.3061"} \
                  [usecap::deck::read_text [case_file path_report.txt]]]
    usecap::path::parse_output $text edited
} -returnCodes error -result {path: edited, report 120ps light rise line 23 follows the end of the path: 'side_light_1/A ^ 46.5080:46.5080 v 95.3061'}

test path-report-slews-range "a slew range at a load pin fails, since one analysis gives one slew" -body {
    set text [string map {"^ 46.5080:46.5080" "^ 46.5080:47.5080"} [usecap::deck::read_text [case_file path_report.txt]]]
    usecap::path::parse_output $text edited
} -returnCodes error -result {path: edited, report 120ps light rise line 23 gives side_light_1/A a slew range, where one analysis gives one slew}

test path-report-no-load-pin "a report that skips buf_2's input pin fails by name" -body {
    set text [string map {"  46.5080    0.0000   76.8699 ^ buf_light/A (sg13g2_buf_2)\n" ""} \
                  [usecap::deck::read_text [case_file path_report.txt]]]
    set reports [usecap::path::parse_output $text edited]
    usecap::path::arrival $reports 120e-12 light rise edited
} -returnCodes error -result {path: report 120ps light rise of edited does not pass buf_light/A}

# ------------------------------------------------------------------
# Stage split
# ------------------------------------------------------------------

# points {pin {time S slew S}} from times and slews in ps
proc points {pins times slews} {
    set points [dict create]
    foreach pin $pins time $times slew $slews {
        dict set points $pin [dict create time [expr {$time * 1e-12}] slew [expr {$slew * 1e-12}]]
    }
    return $points
}

test path-stages-sum "stage errors of a path add up to its path error" -body {
    set pins [usecap::path::split_pins light]
    set opensta [points $pins {0 0 434.91 554.84 604.48 604.48} {120 120 127.07 47.50 38.75 51.66}]
    set ngspice [points $pins {0 0.01 426.85 545.38 597.38 597.38} {120 120 136.87 40.72 44.30 66.15}]
    set stages [usecap::path::stages $opensta $ngspice $pins]
    set sum 0.0
    foreach stage $stages {
        set sum [expr {$sum + [dict get $stage error]}]
    }
    list [lmap stage $stages {ps [dict get $stage error]}] [ps $sum] [ps [expr {604.48e-12 - 597.38e-12}]] \
        [lmap stage $stages {usecap::path::stage_name [dict get $stage to]}]
} -result {{-0.01 8.07 1.40 -2.36 0.00} 7.10 7.10 {{input port} sg13g2_IOPadIn sg13g2_buf_2 sg13g2_inv_8 {output port}}}

test path-stages-missing "a point without a time fails by name" -body {
    set pins [usecap::path::split_pins light]
    set opensta [points $pins {0 0 434.91 554.84 604.48 604.48} {120 120 127.07 47.50 38.75 51.66}]
    set ngspice [dict remove [points $pins {0 0 426.85 545.38 597.38 597.38} {120 120 136.87 40.72 44.30 66.15}] buf_light/X]
    usecap::path::stages $opensta $ngspice $pins
} -returnCodes error -result {path: the ngspice side of the split has no time at buf_light/X}

test path-stage-worst-order "the worst stage error and the hand-on range, rows in both orders" -body {
    set pins [usecap::path::split_pins light]
    set zero [points $pins {0 0 100 200 300 300} {120 120 80 50 40 50}]
    set small [dict create edge fall stages [usecap::path::stages [points $pins {0 0 103 203 303 303} {120 120 80 50 40 50}] $zero $pins] \
                   hand_on [dict create buf_light/A [dict create term -2e-12]]]
    set large [dict create edge fall stages [usecap::path::stages [points $pins {0 0 95 195 295 295} {120 120 80 50 40 50}] $zero $pins] \
                   hand_on [dict create buf_light/A [dict create term -7e-12]]]
    lmap rows [list [list $small $large] [list $large $small]] {
        set summary [usecap::path::stage_summary $rows]
        list [ps [dict get $summary worst [list sg13g2_IOPadIn fall]]] [lmap value [dict get $summary hand_on] {ps $value}]
    }
} -result {{-5.00 {-7.00 -2.00}} {-5.00 {-7.00 -2.00}}}

test path-stage-summary-empty "no row with a split fails" -body {
    usecap::path::stage_summary {}
} -returnCodes error -result {path: no row holds a stage split}

test path-converted-slew "OpenSTA's conversion from 10-90% to 20-80%, and with a derate" -body {
    set from {slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 90 slew_derate_from_library 1}
    set to {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 slew_derate_from_library 1}
    set derated {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 slew_derate_from_library 0.5}
    list [ps [usecap::path::converted_slew 100e-12 rise $from $to]] [ps [usecap::path::converted_slew 100e-12 rise $to $from]] \
        [ps [usecap::path::converted_slew 100e-12 rise $from $derated]]
} -result {75.00 133.33 150.00}

# The hand-on term on two edges with known shapes: a straight ramp,
# where 20-80% is 0.75 of 10-90%, and an RC step, where it is
# ln(4) / ln(9) = 0.631, against OpenSTA's 0.75.
proc hand_on_edge {name source resistance} {
    set folder [file join $usecap::build path_hand_on_$name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder edge.sp]
    usecap::deck::write $deck [join [list "* usecapcheck hand-on edge $name" $source "rin in out $resistance" "cout out 0 100f" ".end"] \n]\n
    set session [usecap::ngspice::start $folder [dict create cell "hand-on $name"]]
    set status [catch {
        usecap::ngspice::load session edge $deck
        set entries [dict create \
            wide   [dict create edge rise low 0.1 high 0.9] \
            narrow [dict create edge rise low 0.2 high 0.8]]
        set outcome [usecap::ngspice::run session {step 1e-12 stop 3e-9} [list apply {{entries sessionVar} {
            upvar 1 $sessionVar session
            set values {}
            dict for {name entry} $entries {
                dict set values $name [usecap::ngspice::meas session $name [usecap::path::slew_spec out $entry]]
            }
            return $values
        }} $entries]]
    } message options]
    usecap::ngspice::stop session
    if {$status} {
        return -options $options $message
    }
    set wide [dict get $outcome values wide]
    set narrow [dict get $outcome values narrow]
    set handed [usecap::path::converted_slew $wide rise \
                    {slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 90 slew_derate_from_library 1} \
                    {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 slew_derate_from_library 1}]
    set term [dict get [usecap::path::hand_on [dict create pin $handed] [dict create pin $narrow]] pin term]
    return [list [format %.4f [expr {$narrow / $wide}]] [format %.4f [expr {$term / $wide}]]]
}

test path-hand-on-ramp "the hand-on term of a straight ramp is zero" -body {
    # a 1 V ramp of 2 ns behind 1 ps of RC
    hand_on_edge ramp "vin in 0 pwl(0 0 0.1n 0 2.1n 1 3n 1)" 10
} -result {0.7500 0.0000}

test path-hand-on-rc "the hand-on term of an RC edge matches the hand value" -body {
    set hand [expr {log(4) / log(9)}]
    lassign [hand_on_edge rc "vin in 0 pwl(0 0 0.1n 0 0.1001n 1 3n 1)" 1k] ratio term
    list [expr {abs($ratio - $hand) < 2e-3}] [expr {abs($term - (0.75 - $hand)) < 2e-3}] [format %.3f $hand]
} -result {1 1 0.631}

test path-deck-no-side-node "a written deck without a side load of the path fails by name" -body {
    set written [edited_deck heavy rise no_side.sp {"xside_heavy_4 " "* xside_heavy_4 " "R5 pad_heavy/p2c side_heavy_4/A" "* R5"}]
    usecap::path::deck_nodes $written heavy 4
} -returnCodes error -match glob -result {path: written deck */no_side.sp has no node side_heavy_4/A of the path}

test path-deck-no-path-node "a written deck without a point of the split fails by name" -body {
    set written [edited_deck light rise no_mid.sp {"buf_light/X" "buf_light/Z"}]
    usecap::path::deck_nodes $written light 1
} -returnCodes error -match glob -result {path: written deck */no_mid.sp has no node buf_light/X of the path}

test path-deck-nodes "the spice node of each point and load pin" -body {
    usecap::path::deck_nodes [dict get [path_of heavy rise] written] heavy 4
} -result {a_heavy a_heavy pad_heavy/pad pad_heavy/pad pad_heavy/p2c pad_heavy/p2c buf_heavy/X buf_heavy/X inv_heavy/Y inv_heavy/Y y_heavy y_heavy buf_heavy/A buf_heavy/A side_heavy_1/A xstage2.side_heavy_1/A side_heavy_2/A xstage2.side_heavy_2/A side_heavy_3/A xstage2.side_heavy_3/A side_heavy_4/A xstage2.side_heavy_4/A}

# ------------------------------------------------------------------
# Written decks
# ------------------------------------------------------------------

test path-no-path "write_path_spice on a path that does not exist fails" -body {
    set folder [dict get [timed] folder]
    set script [file join $folder no_path.tcl]
    usecap::deck::write $script [join [list \
        [list read_liberty [dict get [corner] lib]] [list read_liberty [driver_lib]] \
        [list read_verilog [file join $folder path.v]] "link_design usecap_path" \
        [list write_path_spice -path_args {-rise_from a_light -to y_heavy -unconstrained} \
             -spice_file [file join $folder no_path] -lib_subckt_file [file join $folder ports.subckt] \
             -model_file [file join $folder models.sp] -power iovdd -ground iovss]] \n]
    usecap::dcalc::run_sta $script
} -returnCodes error -match glob -result {*OpenSTA failed on */no_path.tcl:*No paths found*}

test path-written-no-path "a written deck that holds no path fails naming it" -body {
    usecap::playback::read_written [case_file path_no_path_1.sp]
} -returnCodes error -match glob -result {playback: written deck */path_no_path_1.sp has no source at its start node a_light}

# write_path_spice takes the swing from the rails of the library read
# first and the 10-90% conversion from its thresholds, so with the pad
# Liberty first the source runs 0 V to iovdd.
test path-ramp "the pad source swings 0 V to iovdd, 1.2 ns from 10% to 90%" -body {
    set iovdd [dict get [corner] iovdd]
    lmap edge {rise fall} {
        set written [dict get [path_of light $edge] written]
        set points {}
        set inside 0
        foreach line [dict get $written lines] {
            if {[regexp {^v\S+ a_light 0 pwl\($} $line]} {
                set inside 1
            } elseif {$inside && $line eq "+)"} {
                break
            } elseif {$inside && [regexp {^\+(\S+) (\S+)$} $line -> time volts]} {
                lappend points [list $time $volts]
            }
        }
        set volts [lmap point $points {lindex $point 1}]
        set between [expr {abs([crossing $points [expr {0.9 * $iovdd}]] - [crossing $points [expr {0.1 * $iovdd}]])}]
        set checked [usecap::path::check_ramp $written $iovdd [dict get [timed] thresholds] $::slew]
        list $edge [format %.3f [lindex $volts 0]] [format %.3f [lindex $volts end]] [ps $between] [ps [dict get $checked slew]]
    }
} -result {{rise 0.000 3.300 1200.00 1200.00} {fall 3.300 0.000 1200.00 1200.00}}

test path-ramp-core "a source that swings to vdd, as with the stdcell Liberty first, fails" -body {
    set written [edited_deck light rise core_ramp_1.sp {"+1.500e-09 3.300e+00" "+2.000e-09 1.200e+00" "+3.000e-09 3.300e+00" "+3.000e-09 1.200e+00"}]
    usecap::path::check_ramp $written [dict get [corner] iovdd] [dict get [timed] thresholds] $::slew
} -returnCodes error -match glob -result {path: the pad source of */core_ramp_1.sp reaches 1.200e+00 V, which is neither rail of 0 V and 3.3 V}

test path-ramp-slew "a source at the wrong slew fails" -body {
    set written [edited_deck light rise slow_ramp_1.sp {"+1.500e-09 3.300e+00" "+2.000e-09 3.300e+00"}]
    usecap::path::check_ramp $written [dict get [corner] iovdd] [dict get [timed] thresholds] $::slew
} -returnCodes error -match glob -result {path: the pad source of */slow_ramp_1.sp takes 1600 ps between the slew thresholds, not 1200 ps}

test path-supplies "every rail of the pad and the stdcells at the corner's level" -body {
    set found [usecap::path::supplies [dict get [path_of light rise] written] [corner]]
    list [lsort [lsearch -all -inline $found pad_light/*]] [lsort [lsearch -all -inline $found buf_light/*]] [llength $found]
} -result {{pad_light/iovdd pad_light/iovss pad_light/vdd pad_light/vss} {buf_light/VDD buf_light/VSS} 10}

test path-supplies-wrong "a pad fed at the wrong level fails naming it" -body {
    set written [edited_deck light rise low_iovdd_1.sp {"v4 pad_light/iovdd 0 3.300" "v4 pad_light/iovdd 0 1.200"}]
    usecap::path::supplies $written [corner]
} -returnCodes error -match glob -result {path: written deck */low_iovdd_1.sp feeds pad_light/iovdd from 1.200 V, where iovdd is 3.3 V at typ_1p2V_3p3V_25C}

test path-run-deck "the run deck takes the kit's netlists, loads the output and waits for both ends" -body {
    set path [path_of light rise]
    set written [dict get $path written]
    set levels [usecap::path::levels [corner] [dict get [timed] thresholds] \
                    [dict get [usecap::liberty::read [driver_lib] -header_only] header thresholds] rise fall]
    set split [split_of $written light rise fall]
    set deck [usecap::path::run_deck $written [file join [dict get [timed] folder] run_deck.sp] [corner] test 64e-15 $levels $split]
    set text [usecap::deck::read_text $deck]
    list [regexp {\.subckt"} $text] [regexp {\.include "[^"]*sg13g2_stdcell\.spice"} $text] \
        [regexp {\.include "[^"]*sg13g2_io\.spi"} $text] [regexp {(?n)^\* \.print tran} $text] \
        [regexp {(?n)^vsub sub! 0 0$} $text] [regexp {(?n)^cload y_light 0 6\.4e-14$} $text] \
        [regexp {(?n)^\.meas tran usecap_ramp when v\(a_light\)=3\.135 rise=1$} $text] \
        [regexp {(?n)^\.meas tran usecap_done when v\(y_light\)=0\.18 fall=1$} $text] \
        [regexp {(?n)^\.meas tran usecap_far\d+ when v\(xstage2\.side_light_1/A\)=1\.02 rise=1$} $text] \
        [regexp {(?n)^\.meas tran usecap_far\d+ when v\(y_light\)=0\.06 fall=1$} $text]
} -result {0 1 1 1 1 1 1 1 1 1}

test path-deck-fails "a path deck that fails in ngspice names the deck" -body {
    set folder [file join $usecap::build path_cases]
    usecap::deck::prepare $folder [corner]
    usecap::playback::model_file [file join $folder models.sp] [corner]
    file copy -force [case_file path_unknown_cell_1.sp] $folder
    set written [usecap::playback::read_written [file join $folder path_unknown_cell_1.sp]]
    set levels [usecap::path::levels [corner] [dict get [timed] thresholds] \
                    [dict get [usecap::liberty::read [driver_lib] -header_only] header thresholds] rise fall]
    set split [split_of $written light rise fall]
    set deck [usecap::path::run_deck $written [file join $folder unknown_run.sp] [corner] unknown 64e-15 $levels $split]
    set session [usecap::ngspice::start $folder {kit ihp-sg13g2 cell unknown}]
    set status [catch {usecap::path::simulate session unknown $deck $written pad_light/p2c $levels $split 30e-9 30e-12} message]
    usecap::ngspice::stop session
    list $status $message
} -match glob -result {1 {path: deck */unknown_run.sp failed: *sg13g2_nocell_in*}}

# ------------------------------------------------------------------
# One path by hand
# ------------------------------------------------------------------

# OpenSTA without parasitics looks each arc up in its table at the
# total pin load, and carries the p2c slew from the pad library's 10-90%
# thresholds over to the stdcells' 20-80% ones.
test path-by-hand "the light rise path at 1.2 ns against the sum of its arcs' tables" -body {
    set pad [usecap::liberty::read [dict get [corner] lib] -cells sg13g2_IOPadIn]
    set drivers [usecap::liberty::read [driver_lib] -cells {sg13g2_buf_2 sg13g2_inv_8}]
    set pad_header [dict get $pad header]
    set driver_header [dict get $drivers header]
    set buffer_cap [dict get $drivers cells sg13g2_buf_2 pins A rise_capacitance]
    set inverter_cap [dict get $drivers cells sg13g2_inv_8 pins A rise_capacitance]
    set pad_timing [lindex [dict get $pad cells sg13g2_IOPadIn pins p2c timing] 0]
    set buffer_timing [lindex [dict get $drivers cells sg13g2_buf_2 pins X timing] 0]
    set inverter_timing [lindex [dict get $drivers cells sg13g2_inv_8 pins Y timing] 0]

    set pad_slew [expr {$::slew / [dict get $pad_header time_scale]}]
    set p2c_load [expr {($buffer_cap + $inverter_cap) / [dict get $pad_header cap_scale]}]
    set pad_delay [lookup $pad_timing cell_rise $pad_slew $p2c_load]
    set p2c_slew [lookup $pad_timing rise_transition $pad_slew $p2c_load]

    set pad_thresholds [dict get $pad_header thresholds]
    set driver_thresholds [dict get $driver_header thresholds]
    set share [expr {double([dict get $driver_thresholds slew_upper_threshold_pct_rise] - [dict get $driver_thresholds slew_lower_threshold_pct_rise])
                     / ([dict get $pad_thresholds slew_upper_threshold_pct_rise] - [dict get $pad_thresholds slew_lower_threshold_pct_rise])}]
    set buffer_slew [expr {$p2c_slew * [dict get $pad_header time_scale] * $share / [dict get $driver_header time_scale]}]
    set buffer_load [expr {$inverter_cap / [dict get $driver_header cap_scale]}]
    set buffer_delay [lookup $buffer_timing cell_rise $buffer_slew $buffer_load]
    set inverter_slew [lookup $buffer_timing rise_transition $buffer_slew $buffer_load]
    set inverter_delay [lookup $inverter_timing cell_fall $inverter_slew [expr {$usecap::path::output_load / [dict get $driver_header cap_scale]}]]

    set hand [expr {$pad_delay * [dict get $pad_header time_scale]
                    + ($buffer_delay + $inverter_delay) * [dict get $driver_header time_scale]}]
    set opensta [dict get [path_of light rise] arrival]
    note "light rise at 1.2 ns: by hand [ps $hand] ps (pad [format %.2f [expr {$pad_delay * 1e3}]], buffer [format %.2f [expr {$buffer_delay * 1e3}]], inverter [format %.2f [expr {$inverter_delay * 1e3}]]), OpenSTA [ps $opensta] ps"
    expr {abs($hand - $opensta) < 0.01e-12 ? "ok" : "hand [ps $hand] ps, OpenSTA [ps $opensta] ps"}
} -result ok

# ------------------------------------------------------------------
# Hand interpolation of the test, on a table whose corners all differ
# ------------------------------------------------------------------

set grid_1 {1.0 2.0 4.0}
set grid_2 {10.0 20.0 40.0}
set grid {{1.0 2.0 5.0} {3.0 7.0 11.0} {13.0 17.0 29.0}}

test path-bilinear-off-grid "off the grid in both axes" -body {
    format %.4f [bilinear $grid_1 $grid_2 $grid 1.5 15.0]
} -result 3.2500

test path-bilinear-last "in the last interval of both axes" -body {
    format %.4f [bilinear $grid_1 $grid_2 $grid 3.0 30.0]
} -result 16.0000

test path-bilinear-grid "on a grid point it gives the entry" -body {
    format %.4f [bilinear $grid_1 $grid_2 $grid 2.0 40.0]
} -result 11.0000

test path-circuit-stop "decks that differ in their stop alone hold one circuit, a changed ramp another" -body {
    set folder [file join $usecap::build circuit_cases]
    file mkdir $folder
    set body {* title
* written as one
.tran 1e-13 @STOP@
v1 a 0 pwl(
+0.000e+00 3.300e+00
+1.500e-10 @END@
+@STOP@ 0.000e+00
+)
r1 a b 1
}
    foreach {name stop end} {one 1.035e-09 0.000e+00 two 1.086e-09 0.000e+00 ramp 1.035e-09 1.000e+00} {
        usecap::deck::write [file join $folder $name.sp] [string map [list @STOP@ $stop @END@ $end] $body]
    }
    set one [usecap::path::circuit [file join $folder one.sp]]
    list [expr {$one eq [usecap::path::circuit [file join $folder two.sp]]}] \
        [expr {$one eq [usecap::path::circuit [file join $folder ramp.sp]]}] \
        [regexp {1\.500e-10 0\.000e\+00\n\+\)} $one]
} -result {1 0 1}

# ------------------------------------------------------------------
# Both tools at one slew
# ------------------------------------------------------------------

# Two columns on the same Liberty write decks of one circuit, so each
# circuit runs once and both columns take its figures.
test path-check "four paths a column at 1.2 ns, each circuit run once" -body {
    set lib [dict get [corner] lib]
    set rows [usecap::path::check [corner] [dict create shipped $lib again $lib] [driver_lib] [list $::slew]]
    foreach row $rows {
        note [format "%s %s %s: OpenSTA %s ps, ngspice %s ps, ratio %.3f" [dict get $row column] [dict get $row load] \
                  [dict get $row edge] [ps [dict get $row opensta]] [ps [dict get $row ngspice]] [dict get $row error_ratio]]
    }
    set shared [lmap row $rows {string match *written_shipped_* [file tail [dict get $row simulated]]}]
    set light [lindex $rows 0]
    list [lmap row $rows {list [dict get $row column] [dict get $row load] [dict get $row edge] [dict get $row end_edge]}] \
        [lsort -unique $shared] [expr {abs([dict get $light ngspice]) < 100e-12}] \
        [expr {[dict get $light ngspice] == [dict get [lindex $rows 4] ngspice]}]
} -result {{{shipped light rise fall} {shipped light fall rise} {shipped heavy rise fall} {shipped heavy fall rise} {again light rise fall} {again light fall rise} {again heavy rise fall} {again heavy fall rise}} 1 1 1}

cleanupTests
