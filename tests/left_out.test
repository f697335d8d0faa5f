# ------------------------------------------------------------------
# left_out.test    Left-out rows of the pending file
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set committed $usecap::left_out::pending_file
set typ [usecap::corner_of -corner typ_1p2V_3p3V_25C]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc forget {} {
    array unset usecap::left_out::read_cache
    array unset usecap::left_out::named_cache
}

proc use_file {path} {
    forget
    set usecap::left_out::pending_file $path
}

proc use_cases {} {
    use_file [case_file pending_rows]
}

proc use_committed {} {
    use_file $::committed
}

# The hand-made rows with lines added, in a file of the run folder.
proc pending_with {name lines} {
    set path [file join $usecap::build pending_cases $name]
    file mkdir [file dirname $path]
    usecap::deck::write $path "[usecap::deck::read_text [case_file pending_rows]][join $lines \n]\n"
    return $path
}

# The error of reading such a file, with its folder cut.
proc read_error {name lines} {
    set path [pending_with $name $lines]
    use_file $path
    set status [catch {usecap::left_out::entries $::typ} message]
    use_committed
    return [list $status [expr {$status ? [string map [list $path PENDING] $message] : ""}]]
}

# sg13g2_inv_8 into sg13g2_IOPadOut30mA/c2p at typ 1.2 V, 96.6 ps fall
proc dcalc_row {args} {
    return [dict merge [dict create corner typ_1p2V_3p3V_25C driver sg13g2_inv_8 cell sg13g2_IOPadOut30mA \
                            pin c2p case switching slew 96.6e-12 edge fall] [dict create {*}$args]]
}

proc path_row {args} {
    return [dict merge [dict create corner typ_1p2V_3p3V_25C slew 1.2e-9 load light edge rise] [dict create {*}$args]]
}

# every row that the hand-made file names, and the others of the set
proc listed_rows {} {
    return [list [dcalc_row] [dcalc_row edge rise] [dcalc_row slew 640.8e-12 edge rise] [dcalc_row slew 640.8e-12]]
}

# ------------------------------------------------------------------
# Reading the rows
# ------------------------------------------------------------------

test left-out-read "each left_out form is read with its figures, other rows are passed over" -setup use_cases -body {
    lmap entry [usecap::left_out::entries $typ] {
        switch -- [dict get $entry kind] {
            methods          { list methods [dict get $entry cell] [dict get $entry case] [dict get $entry ratio] }
            dcalc - playback { list [dict get $entry kind] [dict get $entry driver] [dict get $entry points] }
            path             { list path [format %.4g [dict get $entry slew]] [dict get $entry load] [dict get $entry ratio] }
        }
    }
} -cleanup use_committed -result {{methods sg13g2_IOPadInOut30mA c2p_en=1 1.712} {methods sg13g2_IOPadInOut30mA c2p=1 1.540} {dcalc sg13g2_inv_8 {{96.6 fall 1.889} {640.8 rise 3.024}}} {playback sg13g2_inv_8 {{96.6 rise 2.912} {640.8 rise 3.061}}} {path 1.2e-09 light 1.820} {path 1.3e-09 light 1.419}}

test left-out-missing "a missing pending file fails naming it" -body {
    use_file [case_file pending_none]
    catch {usecap::left_out::entries $typ} message
    use_committed
    string match "left_out: */pending_none is missing" $message
} -result 1

test left-out-twice "a key given twice fails naming both lines, whatever its kind" -body {
    list [read_error twice_left [list "left_out:path:typ_1p2V_3p3V_25C/1200ps/light/rise   OpenSTA 1.00 ps, ngspice 2.00 ps, ratio 1.500"]] \
        [read_error twice_design [list "design:pin:sg13g2_IOPadIn/pad   again"]]
} -result {{1 {left_out: PENDING line 14 gives the key left_out:path:typ_1p2V_3p3V_25C/1200ps/light/rise a second time (first at line 12)}} {1 {left_out: PENDING line 14 gives the key design:pin:sg13g2_IOPadIn/pad a second time (first at line 4)}}}

# Each line is added to the hand-made rows as line 14.
test left-out-garbled "a row of no left_out form fails naming its line and key" -body {
    set lines {
        {left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=1}
        {left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p    driver on: ring 1.000 fF, charge 2.000 fF, gap ratio 1.100 (rise 1.100, fall 1.100)}
        {left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=1    driver on: ring 1.000 fF, charge 2.000 fF, gap 1.100}
        {left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching    capacitor against netlist ratio by slew and edge: 96.6 ps fall 1.100}
        {left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching    project against netlist ratio by slew and edge: 96.60 ps fall 1.100}
        {left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching    project against netlist ratio by slew and edge: 96.6 ps up 1.100}
        {left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching    project against netlist ratio by slew and edge: 96.6 ps fall 1.100, 96.6 ps fall 1.200}
        {left_out:path:typ_1p5V_3p3V_25C/1200ps/light/rise    OpenSTA 1.00 ps, ratio 1.500}
        {left_out:path:typ_1p5V_3p3V_25C/1.2ns/light/rise    OpenSTA 1.00 ps, ngspice 2.00 ps, ratio 1.500}
    }
    set index 0
    lmap line $lines {
        lindex [read_error garbled_[incr index] [list $line]] 1
    }
} -result {{left_out: PENDING line 14 (left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=1) gives a key and no text} {left_out: PENDING line 14 (left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p) is no left_out key of a form that the file's head comment gives} {left_out: PENDING line 14 (left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=1) does not read 'ring R fF, charge C fF, gap ratio G (rise G, fall G)'} {left_out: PENDING line 14 (left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching) does not read 'project against netlist ratio by slew and edge: S ps EDGE G, ...'} {left_out: PENDING line 14 (left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching) gives the point '96.60 ps fall 1.100', which does not read 'S ps EDGE G' with the slew to 0.1 ps} {left_out: PENDING line 14 (left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching) gives the point '96.6 ps up 1.100', which does not read 'S ps EDGE G' with the slew to 0.1 ps} {left_out: PENDING line 14 (left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching) gives 96.6 ps fall twice} {left_out: PENDING line 14 (left_out:path:typ_1p5V_3p3V_25C/1200ps/light/rise) does not read 'OpenSTA D ps, ngspice D ps, ratio G'} {left_out: PENDING line 14 (left_out:path:typ_1p5V_3p3V_25C/1.2ns/light/rise) is no left_out key of a form that the file's head comment gives}}

test left-out-ratio-met "a row whose ratio meets its limit fails, one just past it reads" -body {
    list [read_error met_methods {{left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=1    driver on: ring 1.000 fF, charge 2.000 fF, gap ratio 1.000 (rise 1.100, fall 1.100)}}] \
        [read_error met_dcalc {{left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching    project against netlist ratio by slew and edge: 96.6 ps fall 1.001, 640.8 ps fall 0.999}}] \
        [read_error met_path {{left_out:path:typ_1p5V_3p3V_25C/1200ps/light/rise    OpenSTA 1.00 ps, ngspice 2.00 ps, ratio 1.001}}]
} -result {{1 {left_out: PENDING line 14 (left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=1) gives the ratio '1.000', which does not miss its limit}} {1 {left_out: PENDING line 14 (left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching) gives the ratio '0.999', which does not miss its limit}} {0 {}}}

# ------------------------------------------------------------------
# Names against the kit
# ------------------------------------------------------------------

test left-out-names "a corner, cell, pin, case or driver that the kit does not have fails by name" -body {
    set lines {
        {left_out:typ_1p9V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=1    driver on: ring 1.000 fF, charge 2.000 fF, gap ratio 1.100 (rise 1.100, fall 1.100)}
        {left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut99mA/c2p/c2p_en=1    driver on: ring 1.000 fF, charge 2.000 fF, gap ratio 1.100 (rise 1.100, fall 1.100)}
        {left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadOut30mA/pad/switching    pad: ring 1.000 fF, charge 2.000 fF, gap ratio 1.100 (rise 1.100, fall 1.100)}
        {left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut30mA/pad/c2p_en=1    pad: ring 1.000 fF, charge 2.000 fF, gap ratio 1.100 (rise 1.100, fall 1.100)}
        {left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=2    driver on: ring 1.000 fF, charge 2.000 fF, gap ratio 1.100 (rise 1.100, fall 1.100)}
        {left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_99/sg13g2_IOPadOut30mA/c2p/switching    project against netlist ratio by slew and edge: 96.6 ps fall 1.100}
        {left_out:playback:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut99mA/c2p/switching    capacitor against netlist ratio by slew and edge: 96.6 ps fall 1.100}
        {left_out:path:typ_1p9V_3p3V_25C/1200ps/light/rise    OpenSTA 1.00 ps, ngspice 2.00 ps, ratio 1.500}
    }
    set index 0
    lmap line $lines {
        regsub {\(\$PDK_ROOT/\S+\)} [lindex [read_error names_[incr index] [list $line]] 1] (KIT) message
        set message
    }
} -result {{left_out: PENDING line 14 (left_out:typ_1p9V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=1) names the corner typ_1p9V_3p3V_25C, which the kit does not have} {left_out: PENDING line 14 (left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut99mA/c2p/c2p_en=1) names the cell sg13g2_IOPadInOut99mA, which the kit does not have (KIT)} {left_out: PENDING line 14 (left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadOut30mA/pad/switching) names the pin pad, which is no pin of sg13g2_IOPadOut30mA with a capacitance (c2p)} {left_out: PENDING line 14 (left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut30mA/pad/c2p_en=1) names the case c2p_en=1, which sg13g2_IOPadInOut30mA/pad does not have (c2p_en=0)} {left_out: PENDING line 14 (left_out:typ_1p5V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=2) names the case c2p_en=2, which sg13g2_IOPadInOut30mA/c2p does not have (c2p_en=0, c2p_en=1)} {left_out: PENDING line 14 (left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_99/sg13g2_IOPadOut30mA/c2p/switching) names the driver sg13g2_inv_99, which the kit does not have (KIT)} {left_out: PENDING line 14 (left_out:playback:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut99mA/c2p/switching) names the cell sg13g2_IOPadOut99mA, which the kit does not have (KIT)} {left_out: PENDING line 14 (left_out:path:typ_1p9V_3p3V_25C/1200ps/light/rise) names the corner typ_1p9V_3p3V_25C, which the kit does not have}}

# ------------------------------------------------------------------
# Methods set
# ------------------------------------------------------------------

test left-out-methods-key "a listed case gets its key at its own corner alone" -setup use_cases -body {
    set slow [usecap::corner_of -corner slow_1p08V_3p0V_125C]
    list [usecap::left_out::methods_key $typ sg13g2_IOPadInOut30mA c2p c2p_en=1] \
        [usecap::left_out::methods_key $slow sg13g2_IOPadInOut30mA c2p c2p_en=1] \
        [usecap::left_out::methods_key $slow sg13g2_IOPadInOut30mA c2p_en c2p=1] \
        [usecap::left_out::methods_key $typ sg13g2_IOPadInOut16mA c2p c2p_en=1]
} -cleanup use_committed -result {left_out:typ_1p2V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=1 {} left_out:slow_1p08V_3p0V_125C/sg13g2_IOPadInOut30mA/c2p_en/c2p=1 {}}

test left-out-split-methods "a listed case leaves the set in order, and a row that names no case of the set fails" -setup use_cases -body {
    set items {{sg13g2_IOPadInOut30mA c2p c2p_en=0} {sg13g2_IOPadInOut30mA c2p c2p_en=1} {sg13g2_IOPadInOut16mA c2p c2p_en=1}}
    set split [usecap::left_out::split_methods $typ $items]
    set status [catch {usecap::left_out::split_methods $typ [lrange $items 0 0]} message]
    list [dict get $split kept] [dict get $split left] $status [string map [list [case_file pending_rows] PENDING] $message]
} -cleanup use_committed -result {{{sg13g2_IOPadInOut30mA c2p c2p_en=0} {sg13g2_IOPadInOut16mA c2p c2p_en=1}} {{left_out:typ_1p2V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=1 {sg13g2_IOPadInOut30mA c2p c2p_en=1}}} 1 {left_out: PENDING line 6 (left_out:typ_1p2V_3p3V_25C/sg13g2_IOPadInOut30mA/c2p/c2p_en=1) names no case of the methods set at typ_1p2V_3p3V_25C}}

# ------------------------------------------------------------------
# dcalc and playback sets
# ------------------------------------------------------------------

test left-out-row-keys "a row gets the key of each set that lists its slew and edge" -setup use_cases -body {
    lmap row [listed_rows] {
        lmap key [usecap::left_out::row_keys $typ $row] {lindex [split $key :] 1}
    }
} -cleanup use_committed -result {dcalc playback {dcalc playback} {}}

# Slews are given to 0.1 ps, so 96.65 ps is the last that matches 96.6 ps.
test left-out-row-kept "rows that differ in slew past 0.05 ps, edge, driver, cell or case get no key" -setup use_cases -body {
    list [llength [usecap::left_out::row_keys $typ [dcalc_row slew 96.649e-12]]] \
        [lmap change {{slew 96.651e-12} {slew 96.549e-12} {edge rise slew 97.0e-12} {driver sg13g2_buf_2}
                      {cell sg13g2_IOPadOut4mA} {case c2p_en=1}} {
            llength [usecap::left_out::row_keys $typ [dcalc_row {*}$change]]
        }]
} -cleanup use_committed -result {1 {0 0 0 0 0 0}}

test left-out-row-set "an unknown set fails, and so does a row of another corner" -setup use_cases -body {
    list [catch {usecap::left_out::row_key $typ methods [dcalc_row]} one] $one \
        [catch {usecap::left_out::row_key $typ dcalc [dcalc_row corner typ_1p5V_3p3V_25C]} two] $two \
        [catch {usecap::left_out::row_key $typ dcalc [dict remove [dcalc_row] slew]} three] $three
} -cleanup use_committed -result {1 {left_out: no row set methods (sets: dcalc, playback)} 1 {left_out: a dcalc row of typ_1p5V_3p3V_25C is split at typ_1p2V_3p3V_25C} 1 {left_out: a dcalc row has no slew}}

test left-out-split-rows "listed rows leave a set with their keys, the rest stay in order" -setup use_cases -body {
    set rows [concat [listed_rows] [list [dcalc_row driver sg13g2_buf_2]]]
    set split [usecap::left_out::split_rows $typ dcalc $rows]
    list [lmap row [dict get $split kept] {list [dict get $row driver] [dict get $row edge] [format %.1f [expr {[dict get $row slew] * 1e12}]]}] \
        [lmap pair [dict get $split left] {list [dict get [lindex $pair 1] edge] [format %.1f [expr {[dict get [lindex $pair 1] slew] * 1e12}]]}]
} -cleanup use_committed -result {{{sg13g2_inv_8 rise 96.6} {sg13g2_inv_8 fall 640.8} {sg13g2_buf_2 fall 96.6}} {{fall 96.6} {rise 640.8}}}

test left-out-split-unmatched "a listed slew and edge that no row of the set has fails by name" -setup use_cases -body {
    set status [catch {usecap::left_out::split_rows $typ playback [lrange [listed_rows] 0 1]} message]
    list $status [string map [list [case_file pending_rows] PENDING] $message]
} -cleanup use_committed -result {1 {left_out: PENDING line 10 (left_out:playback:typ_1p2V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching) names 640.8 ps rise, which is no row of the playback set at typ_1p2V_3p3V_25C}}

# The figure that a bench prints is the worst of the kept rows, in
# either order of the rows. A row 0.001 past the limit stands in it
# unless the pending file leaves it out, and one 0.001 inside needs none.
test left-out-limit "a case at 1.001 is the set's figure unless left out, one at 0.999 is kept" -body {
    set past [dcalc_row driver sg13g2_buf_2 delay_ratio 1.001]
    set other [dcalc_row driver sg13g2_buf_2 edge rise delay_ratio 0.5]
    set inside [dcalc_row driver sg13g2_buf_2 delay_ratio 0.999]
    set folder [file join $usecap::build pending_cases]
    file mkdir $folder
    usecap::deck::write [file join $folder limit_none] "# no left_out row\n"
    usecap::deck::write [file join $folder limit_row] "left_out:dcalc:typ_1p2V_3p3V_25C/sg13g2_buf_2/sg13g2_IOPadOut30mA/c2p/switching\
        project against netlist ratio by slew and edge: 96.6 ps fall 1.001\n"
    set figures {}
    foreach file {limit_none limit_row} {
        use_file [file join $folder $file]
        foreach rows [list [list $past $other] [list $other $past]] {
            set kept [dict get [usecap::left_out::split_rows $typ dcalc $rows] kept]
            lappend figures [dict get [usecap::playback::worst $kept delay_ratio] delay_ratio]
        }
    }
    use_file [file join $folder limit_none]
    foreach rows [list [list $inside $other] [list $other $inside]] {
        set kept [dict get [usecap::left_out::split_rows $typ dcalc $rows] kept]
        lappend figures [dict get [usecap::playback::worst $kept delay_ratio] delay_ratio]
    }
    set figures
} -cleanup use_committed -result {1.001 1.001 0.5 0.5 0.999 0.999}

# ------------------------------------------------------------------
# Receiver path set
# ------------------------------------------------------------------

test left-out-path-key "a listed path gets its key, one that differs in slew, load, edge or corner none" -setup use_cases -body {
    list [usecap::left_out::path_key $typ [path_row]] \
        [usecap::left_out::path_key $typ [path_row slew 1.2004e-9]] \
        [lmap change {{slew 1.2006e-9} {slew 0.9e-9} {load heavy} {edge fall} {corner typ_1p5V_3p3V_25C}} {
            usecap::left_out::path_key $typ [path_row {*}$change]
        }]
} -cleanup use_committed -result {left_out:path:typ_1p2V_3p3V_25C/1200ps/light/rise left_out:path:typ_1p2V_3p3V_25C/1200ps/light/rise {{} {} {} {} {}}}

test left-out-split-paths "a listed path leaves the set with its key, and one that the set lacks fails" -setup use_cases -body {
    set split [usecap::left_out::split_paths $typ [list [path_row] [path_row load heavy] [path_row slew 1.3e-9]]]
    set status [catch {usecap::left_out::split_paths $typ [list [path_row] [path_row load heavy]]} message]
    list [lmap row [dict get $split kept] {list [dict get $row slew] [dict get $row load]}] \
        [lmap pair [dict get $split left] {lindex $pair 0}] $status [string map [list [case_file pending_rows] PENDING] $message]
} -cleanup use_committed -result {{{1.2e-9 heavy}} {left_out:path:typ_1p2V_3p3V_25C/1200ps/light/rise left_out:path:typ_1p2V_3p3V_25C/1300ps/light/rise} 1 {left_out: PENDING line 13 (left_out:path:typ_1p2V_3p3V_25C/1300ps/light/rise) names no path of the set at typ_1p2V_3p3V_25C}}

test left-out-path-row "a path row without its slew fails" -setup use_cases -body {
    usecap::left_out::path_key $typ [dict remove [path_row] slew]
} -cleanup use_committed -returnCodes error -result {left_out: a path row has no slew}

# ------------------------------------------------------------------
# Rows as the benches print them
# ------------------------------------------------------------------

test left-out-printed "rows printed by the release benches read back with their figures" -body {
    set lines [list \
        [usecap::left_out::methods_row $typ sg13g2_IOPadTriOut4mA c2p_en c2p=1 31.1971e-15 33.7412e-15 1.5086 2.3512 3.4899 1] \
        [usecap::left_out::rows_row dcalc left_out:dcalc:typ_1p2V_3p3V_25C/sg13g2_buf_2/sg13g2_IOPadOut4mA/c2p/switching \
             {{96.6 fall 1.4004} {640.8 rise 1.1799}}] \
        [usecap::left_out::path_row [dict create corner typ_1p2V_3p3V_25C slew 1.7e-9 load heavy edge rise \
                                          opensta -25.634e-12 ngspice -22.681e-12 error_ratio 1.3021]]]
    set path [file join $usecap::build pending_cases printed]
    usecap::deck::write $path "[join $lines \n]\n"
    use_file $path
    set entries [usecap::left_out::entries $typ]
    list [dict get [lindex $entries 0] ratio] [dict get [lindex $entries 0] ring_ff] [string match "*, measured apart" [dict get [lindex $entries 0] text]] \
        [dict get [lindex $entries 1] points] [dict get [lindex $entries 2] key] [dict get [lindex $entries 2] ratio]
} -cleanup use_committed -result {1.509 31.197 1 {{96.6 fall 1.400} {640.8 rise 1.180}} left_out:path:typ_1p2V_3p3V_25C/1700ps/heavy/rise 1.302}

test left-out-printed-pad "a pad case's row names the pad and its bias, and reads back" -body {
    set lines [list \
        [usecap::left_out::methods_row $typ sg13g2_IOPadIn pad p2c_open 77.084e-15 92.293e-15 3.296 5.568 2.240] \
        [usecap::left_out::methods_row $typ sg13g2_IOPadInOut4mA pad c2p_en=0 96.309e-15 110.489e-15 2.567 4.408 1.588]]
    set path [file join $usecap::build pending_cases printed_pad]
    usecap::deck::write $path "[join $lines \n]\n"
    use_file $path
    set entries [usecap::left_out::entries $typ]
    list [regsub -all { +} [lindex $lines 0] " "] [lmap entry $entries {list [dict get $entry case] [dict get $entry charge_ff]}]
} -cleanup use_committed -result {{left_out:typ_1p2V_3p3V_25C/sg13g2_IOPadIn/pad/p2c_open pad pin, p2c open: ring 77.084 fF, charge 92.293 fF, gap ratio 3.296 (rise 5.568, fall 2.240)} {{p2c_open 92.293} {c2p_en=0 110.489}}}

test left-out-fitted-point "a point gated on the fitted load gives both ratios and reads back" -body {
    set line [usecap::left_out::rows_row playback left_out:playback:typ_1p2V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching \
                  {{640.8 rise 1.0144 3.0140} {96.6 rise 1.2 2.9}}]
    set path [file join $usecap::build pending_cases fitted]
    usecap::deck::write $path "$line\n"
    use_file $path
    set entry [lindex [usecap::left_out::entries $typ] 0]
    list [string range $line [string first capacitor $line] end] [dict get $entry points] \
        [read_error fitted_garbled {{left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching    project against netlist ratio by slew and edge: 96.6 ps fall 1.100 (capacitor x)}}]
} -cleanup use_committed -result {{capacitor against netlist ratio by slew and edge: 640.8 ps rise 1.014 (capacitor 3.014), 96.6 ps rise 1.200 (capacitor 2.900)} {{640.8 rise 1.014} {96.6 rise 1.200}} {1 {left_out: PENDING line 14 (left_out:dcalc:typ_1p5V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching) gives the capacitor ratio 'x' of 96.6 ps fall, which is not a number}}}

# ------------------------------------------------------------------
# The committed pending file
# ------------------------------------------------------------------

# Every left_out row of signoff/pending must read, name the kit's cells
# and name a case, slew or path of the benches' sets at its corner.
test left-out-committed "the committed rows read and each names a case of its set" -body {
    use_committed
    source [file join $project_root bench sets.tcl]
    set counts {}
    foreach name [concat $liberty_corners $skewed] {
        set corner [usecap::corner_of -corner $name]
        set methods_set [concat $pins $pad_pins]
        set methods [dict get [usecap::left_out::split_methods $corner $methods_set] left]
        if {$name in $skewed} {
            lappend counts [llength $methods]
            continue
        }
        set planned {}
        foreach driver $drivers {
            foreach item $pins {
                lassign $item cell pin case
                foreach slew $slews {
                    foreach edge {rise fall} {
                        lappend planned [dict create corner $name driver $driver cell $cell pin $pin case $case slew $slew edge $edge]
                    }
                }
            }
        }
        set paths {}
        foreach slew $usecap::path::slews {
            foreach load [dict keys $usecap::path::loads] {
                foreach edge {rise fall} {
                    lappend paths [dict create corner $name slew $slew load $load edge $edge]
                }
            }
        }
        lappend counts [llength $methods] \
            [llength [dict get [usecap::left_out::split_rows $corner dcalc $planned] left]] \
            [llength [dict get [usecap::left_out::split_rows $corner playback $planned] left]] \
            [llength [dict get [usecap::left_out::split_paths $corner $paths] left]]
    }
    expr {[llength $counts] == 6 * 4 + 2}
} -result 1

cleanupTests
