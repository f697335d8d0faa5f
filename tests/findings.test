# ------------------------------------------------------------------
# findings.test    Audit file, reports, medians and histograms
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $project_root tcl findings.tcl]

set scratch [file join [pwd] scratch]
file delete -force $scratch
file mkdir $scratch
set usecap::build [file join $scratch build usecap]

# ------------------------------------------------------------------
# Hand-made audit
# ------------------------------------------------------------------

set corner typ_1p2V_3p3V_25C

# values in fF and ps; errors and the gap follow from them
proc row {cell pin case attribute shipped ring charge args} {
    set options [dict merge {range {} inside {} finding 0 step {} settled {} miller {}
                             shift {} convention yes} $args]
    set row [dict create corner $::corner cell $cell pin $pin case $case attribute $attribute \
                 convention [dict get $options convention] shipped ${shipped}e-15]
    lassign [dict get $options range] low high
    lassign [dict get $options inside] inside_ring inside_charge
    dict set row range_min [expr {$low eq "" ? "" : "${low}e-15"}]
    dict set row range_max [expr {$high eq "" ? "" : "${high}e-15"}]
    dict set row ring ${ring}e-15
    dict set row charge ${charge}e-15
    dict set row error_ring [expr {($shipped - $ring) / double($ring)}]
    dict set row error_charge [expr {($shipped - $charge) / double($charge)}]
    dict set row inside_ring $inside_ring
    dict set row inside_charge $inside_charge
    dict set row finding [dict get $options finding]
    dict set row gap [expr {($ring - $charge) * 1e-15}]
    dict set row step_td [dict get $options step]
    foreach key {settled miller} {
        set value [dict get $options $key]
        dict set row $key [expr {$value eq "" ? "" : "${value}e-15"}]
    }
    set shift {}
    dict for {driver figures} [dict get $options shift] {
        foreach kind {setup hold kit_setup kit_hold physical} value $figures {
            dict set shift $driver $kind [expr {$value eq "" ? "" : "${value}e-12"}]
        }
    }
    dict set row shift $shift
    return $row
}

set out sg13g2_IOPadOut30mA
set inout sg13g2_IOPadInOut30mA
set range_out {34.17 43.07}
set rows [list \
    [row $out c2p switching capacitance 39.218 37.4 37.0 finding 1 step 0.041] \
    [row $out c2p switching rise_capacitance 36.0 34.8 35.2 range $range_out inside {1 1} \
         step 0.048 settled 36.1 miller 1.2 \
         shift {sg13g2_buf_2 {3.1 -0.4 3.6 -0.7 0.8} sg13g2_inv_8 {1.5 -0.2 1.9 -0.5 {}}}] \
    [row $out c2p switching fall_capacitance 38.5 38.9 38.8 range $range_out inside {1 1} \
         step 0.036 settled 39.0 miller 0.9 \
         shift {sg13g2_buf_2 {-0.6 -2.5 -0.9 -2.8 0.1} sg13g2_inv_8 {-0.3 -1.1 -0.4 -1.3 {}}}] \
    [row $inout c2p_en c2p=0 capacitance 24.6 24.3 24.9 step 0.045] \
    [row $inout c2p_en c2p=0 rise_capacitance 24.2 24.9 24.2 range {23.0 25.5} inside {1 1} \
         step 0.050 settled 24.4] \
    [row $inout c2p_en c2p=0 fall_capacitance 25.0 23.6 25.6 range {24.0 26.0} inside {0 1} \
         step 0.038 settled 25.9]]

set header [dict create corner $corner \
                lib /kit/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib borrowed "" \
                command "usecap::audit -corner typ_1p2V_3p3V_25C" commit "" \
                date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%S] tables "kit stdcell" \
                notes [list "sg13g2_IOPadIn has no core-side capacitance"]]

proc same_row {a b} {
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} {
        return 0
    }
    dict for {key value} $a {
        set other [dict get $b $key]
        if {$key eq "shift" && $value ne ""} {
            if {$other eq "" || [lsort [dict keys $value]] ne [lsort [dict keys $other]]} {
                return 0
            }
            dict for {driver figures} $value {
                foreach kind {setup hold physical} {
                    if {[dict get $figures $kind] ne [dict get $other $driver $kind]} {
                        return 0
                    }
                }
            }
        } elseif {$value ne $other} {
            return 0
        }
    }
    return 1
}

proc same_rows {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {![same_row $x $y]} {
            return 0
        }
    }
    return 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# fields of the text line of one row, split at blanks
proc text_row {text cell case attribute} {
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $cell && [lindex $fields 2] eq $case && [lindex $fields 3] eq $attribute} {
            return $fields
        }
    }
    error "no text line for $cell $case $attribute"
}

set audit_file [file join $scratch audit.json]
usecap::findings::save $audit_file $header $rows

# ------------------------------------------------------------------
# File round trip
# ------------------------------------------------------------------

test findings-save-load "rows and header come back unchanged" -body {
    lassign [usecap::findings::load $audit_file] loaded_header loaded_rows
    list [same_rows $rows $loaded_rows] [same_row $header $loaded_header]
} -result {1 1}

test findings-null "empty values are written as null and numbers as numbers" -body {
    set text [read_text $audit_file]
    list [regexp {"commit"\s*:\s*null} $text] [regexp {"range_min"\s*:\s*null} $text] \
        [regexp {"shipped"\s*:\s*39\.218e-15} $text] [regexp {"finding"\s*:\s*1\M} $text]
} -result {1 1 1 1}

test findings-hand-file "a file written by hand, in its own key order, loads" -body {
    lassign [usecap::findings::load [case_file findings_one_row.json]] loaded_header loaded_rows
    set row [lindex $loaded_rows 0]
    list [llength $loaded_rows] [dict get $loaded_header commit] [dict get $row shipped] \
        [dict get $row miller] [dict get $row shift sg13g2_buf_2 physical]
} -result {1 {} 3.6e-14 {} {}}

test findings-json-round-trip "-format json reads back as the same audit" -body {
    set copy [file join $scratch copy.json]
    usecap::findings -file $audit_file -format json -output $copy
    lassign [usecap::findings::load $copy] copy_header copy_rows
    list [same_rows $rows $copy_rows] [same_row $header $copy_header]
} -result {1 1}

test findings-save-checks "save refuses a bad row and names the file" -body {
    set bad [lreplace $rows 2 2 [dict replace [lindex $rows 2] ring 39e-15]]
    usecap::findings::save [file join $scratch refused.json] $header $bad
} -returnCodes error -match glob \
    -result "*cannot write */refused.json, because rows\\\[2\\\] (sg13g2_IOPadOut30mA/c2p switching fall_capacitance) gives error_ring*"

test findings-save-percent "an error stored in percent fails" -body {
    set bad [lreplace $rows 0 0 [dict replace [lindex $rows 0] error_charge 5.9946]]
    usecap::findings::save [file join $scratch refused.json] $header $bad
} -returnCodes error -match glob -result "*rows\\\[0\\\] (sg13g2_IOPadOut30mA/c2p switching capacitance) gives error_charge as 5.9946, but its values give 0.0599459"

test findings-save-infinite "an infinite value is not a number" -body {
    set bad [lreplace $rows 1 1 [dict replace [lindex $rows 1] settled Inf]]
    usecap::findings::save [file join $scratch refused.json] $header $bad
} -returnCodes error -match glob -result "*rows\\\[1\\\] (sg13g2_IOPadOut30mA/c2p switching rise_capacitance) gives settled as \"Inf\", which is not a number"

# ------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------

test findings-missing "a missing file fails and names it" -body {
    usecap::findings::load [file join $scratch absent.json]
} -returnCodes error -match glob -result "findings: */absent.json does not exist"

test findings-not-json "a file that is not JSON fails and names it" -body {
    set path [file join $scratch broken.json]
    write_text $path "header: typ\nrows: none\n"
    usecap::findings::load $path
} -returnCodes error -match glob -result "findings: */broken.json does not parse as JSON"

test findings-trailing "JSON followed by other text fails" -body {
    set path [file join $scratch trailing.json]
    write_text $path "[read_text $audit_file]\nrows follow\n"
    usecap::findings::load $path
} -returnCodes error -match glob -result "findings: */trailing.json does not parse as JSON"

test findings-no-shipped "a row lacking shipped fails and names the file and the row" -body {
    set path [file join $scratch no_shipped.json]
    set text [read_text $audit_file]
    set start [string first {"shipped"} $text [string first {"rise_capacitance"} $text]]
    set line_start [string last \n $text $start]
    set line_end [string first \n $text $start]
    write_text $path [string replace $text $line_start [expr {$line_end - 1}]]
    usecap::findings::load $path
} -returnCodes error -match glob \
    -result "findings: */no_shipped.json: rows\\\[1\\\] (sg13g2_IOPadOut30mA/c2p switching rise_capacitance) lacks the key shipped"

test findings-ring-text "a ring value that is not a number fails and names the row" -body {
    set path [file join $scratch ring_text.json]
    set text [read_text $audit_file]
    set start [string first {"ring"} $text [string first {c2p=0} $text]]
    set colon [string first : $text $start]
    set comma [string first , $text $colon]
    write_text $path [string replace $text [expr {$colon + 1}] [expr {$comma - 1}] { "37.4 fF"}]
    usecap::findings::load $path
} -returnCodes error -match glob \
    -result "findings: */ring_text.json: rows\\\[3\\\] (sg13g2_IOPadInOut30mA/c2p_en c2p=0 capacitance) gives ring as \"37.4 fF\", which is not a number"

test findings-attribute "an unknown attribute fails" -body {
    set path [file join $scratch attribute.json]
    write_text $path [regsub {"fall_capacitance"} [read_text $audit_file] {"slew_capacitance"}]
    usecap::findings::load $path
} -returnCodes error -match glob \
    -result "findings: */attribute.json: rows\\\[2\\\] (sg13g2_IOPadOut30mA/c2p switching slew_capacitance) has the unknown attribute slew_capacitance"

test findings-no-rows-key "a file without rows fails" -body {
    set path [file join $scratch header_only.json]
    write_text $path {{"header": {"corner": "typ_1p2V_3p3V_25C"}}}
    usecap::findings::load $path
} -returnCodes error -match glob -result "findings: */header_only.json is not an object with a header and rows"

test findings-header-key "a header without a command fails" -body {
    set path [file join $scratch no_command.json]
    write_text $path [regsub {\n\s*"command"[^\n]*} [read_text $audit_file] {}]
    usecap::findings::load $path
} -returnCodes error -match glob -result "findings: */no_command.json: the header lacks the key command"

# ------------------------------------------------------------------
# Text report
# ------------------------------------------------------------------

set text [usecap::findings -file $audit_file -format text]

test findings-text-header "the header names corner, Liberty, command and commit" -body {
    list [string match "Pin capacitance findings, typ_1p2V_3p3V_25C*" $text] \
        [regexp {\n\s+Liberty\s+/kit/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib\n} $text] \
        [regexp {\n\s+command\s+usecap::audit -corner typ_1p2V_3p3V_25C\n} $text] \
        [regexp {\n\s+commit\s+not recorded\n} $text] \
        [regexp {\n\s+note\s+sg13g2_IOPadIn has no core-side capacitance\n} $text]
} -result {1 1 1 1 1}

test findings-text-finding "the finding row: shipped, methods, errors, mark and gap" -body {
    text_row $text $out switching capacitance
} -result {sg13g2_IOPadOut30mA c2p switching capacitance 39.218 37.400 37.000 +4.9 +6.0 - yes +0.400 0.041 - - - - - - - - - - -}

test findings-text-shift "an edge row with range, Miller part and shifts" -body {
    text_row $text $out switching rise_capacitance
} -result {sg13g2_IOPadOut30mA c2p switching rise_capacitance 36.000 34.800 35.200 +3.4 +2.3 yes/yes no -0.400 0.048 +1.200 +3.10 -0.40 +3.60 -0.70 +0.80 +1.50 -0.20 +1.90 -0.50 -}

test findings-text-outside "the row outside its range reads no for the ring" -body {
    text_row $text $inout c2p=0 fall_capacitance
} -result {sg13g2_IOPadInOut30mA c2p_en c2p=0 fall_capacitance 25.000 23.600 25.600 +5.9 -2.3 no/yes no -2.000 0.038 - - - - - - - - - - -}

test findings-text-every-row "each row has its own line" -body {
    set found 0
    foreach row $rows {
        text_row $text [dict get $row cell] [dict get $row case] [dict get $row attribute]
        incr found
    }
    set found
} -result 6

test findings-text-columns "the columns are aligned" -body {
    set starts {}
    foreach line [split $text \n] {
        if {[string match "  sg13g2_IOPad*" $line]} {
            lappend starts [string first " c2p" $line] [string length $line]
        }
    }
    llength [lsort -unique $starts]
} -result 2

test findings-text-summary "summary: counts, medians, worst gaps and mean steps" -body {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^  (rows|findings|median abs error|worst gap|mean step)} $line]} {
            lappend lines [regsub -all {\s+} [string trim $line] " "]
        }
    }
    join $lines \n
} -result {rows 6
findings 1
median abs error, ring 3.1% over 6 shipped values in the Liberty convention
median abs error, charge 1.7% over 6 shipped values in the Liberty convention
worst gap, rise +0.700 fF (+2.9% of charge) at sg13g2_IOPadInOut30mA/c2p_en c2p=0
worst gap, fall -2.000 fF (-7.8% of charge) at sg13g2_IOPadInOut30mA/c2p_en c2p=0
worst gap, capacitance -0.600 fF (-2.4% of charge) at sg13g2_IOPadInOut30mA/c2p_en c2p=0
mean step, rise 0.049 t_d over 2 rows
mean step, fall 0.037 t_d over 2 rows
mean step, capacitance 0.043 t_d over 2 rows}

test findings-text-reference "the reference step is reported beside the measured ones" -body {
    regexp {reference step\s+about 0\.125 t_d per capacitor step \("On-Chip structures for Timing Measurement and Test", section 2\)} $text
} -result 1

test findings-text-histogram "text histogram of the ring error on the capacitance attribute" -body {
    set start [string first "Error of shipped capacitance values against the ring method" $text]
    lrange [split [string range $text $start end] \n] 1 1
} -result {{  0 to 5    2  ##}}

test findings-text-gap-histogram "text histogram of the fall gap spans its two bins" -body {
    set start [string first "Gap ring - charge, fall (fF)" $text]
    lrange [split [string range $text $start end] \n] 1 6
} -result {{  -2 to -1.5    1  #} {  -1.5 to -1    0} {  -1 to -0.5    0} {  -0.5 to 0     0} {  0 to 0.5      1  #} {}}

test findings-convention "a bias outside the convention is marked and left out of the medians" -body {
    set extra [row $inout c2p c2p_en=1 capacitance 13.1 18.0 18.2 convention no finding 1]
    set path [file join $scratch convention.json]
    usecap::findings::save $path $header [concat $rows [list $extra]]
    set report [usecap::findings -file $path]
    list [lindex [text_row $report $inout c2p_en=1* capacitance] 2] \
        [regexp {\* measured in a bias that is not the Liberty convention} $report] \
        [regexp {median abs error, ring\s+3\.1% over 6 shipped values} $report] \
        [regexp {\n  findings\s+2\n} $report]
} -result {c2p_en=1* 1 1 1}

# ------------------------------------------------------------------
# CSV
# ------------------------------------------------------------------

set csv_text [usecap::findings -file $audit_file -format csv]
set csv_lines [lmap line [split $csv_text \n] {csv::split $line}]

test findings-csv-lines "a header line and one line a row" -body {
    llength $csv_lines
} -result 7

test findings-csv-header "columns carry their units and the drivers" -body {
    set columns [lindex $csv_lines 0]
    list [lrange $columns 0 10] [lrange $columns end-9 end]
} -result {{corner cell pin case attribute convention shipped_ff range_min_ff range_max_ff ring_ff charge_ff} {setup_shift_ps_sg13g2_buf_2 hold_shift_ps_sg13g2_buf_2 kit_setup_shift_ps_sg13g2_buf_2 kit_hold_shift_ps_sg13g2_buf_2 physical_shift_ps_sg13g2_buf_2 setup_shift_ps_sg13g2_inv_8 hold_shift_ps_sg13g2_inv_8 kit_setup_shift_ps_sg13g2_inv_8 kit_hold_shift_ps_sg13g2_inv_8 physical_shift_ps_sg13g2_inv_8}}

test findings-csv-values "values in fF, % and ps, empty where none applies" -body {
    set columns [lindex $csv_lines 0]
    set line [lindex $csv_lines 2]
    lmap column {shipped_ff range_min_ff error_ring_pct inside_ring finding miller_ff
                 setup_shift_ps_sg13g2_buf_2 physical_shift_ps_sg13g2_inv_8} {
        set value [lindex $line [lsearch -exact $columns $column]]
        if {[string is double -strict $value]} {
            format %.4f $value
        } else {
            string cat ( $value )
        }
    }
} -result {36.0000 34.1700 3.4483 1.0000 0.0000 1.2000 3.1000 ()}

# ------------------------------------------------------------------
# Median error for the signoff bench
# ------------------------------------------------------------------

# one row whose shipped value lies the given percent off 40 fF
proc off_by {percent} {
    set shipped [format %.4f [expr {40.0 * (1 + $percent / 100.0)}]]
    return [row cell$percent c2p test capacitance $shipped 40.0 40.0]
}

proc median_of {percents {method charge}} {
    format %.6f [usecap::findings::median_error [lmap p $percents {off_by $p}] $method]
}

test findings-median-odd "odd count takes the middle value" -body {
    list [median_of {10 25.1 40}] [median_of {40 25.1 10}]
} -result {25.100000 25.100000}

test findings-median-even "even count takes the mean of the two middle values" -body {
    list [median_of {10 20 30 40}] [median_of {40 30 20 10}]
} -result {25.000000 25.000000}

test findings-median-above "a median just past 25%" -body {
    set median [median_of {-25.1 3 60} ring]
    list $median [expr {$median > 25}]
} -result {25.100000 1}

test findings-median-below "a median just below 25%" -body {
    set median [median_of {24.9 -40 3}]
    list $median [expr {$median < 25}]
} -result {24.900000 1}

test findings-median-audit "median over the hand-made audit, every attribute" -body {
    list [format %.4f [usecap::findings::median_error $rows ring]] \
        [format %.4f [usecap::findings::median_error $rows charge]]
} -result {3.1298 1.7388}

test findings-median-empty "an empty list fails" -body {
    usecap::findings::median_error {} charge
} -returnCodes error -match glob -result "*no rows are given*"

test findings-median-missing "a row without the method's value fails and names it" -body {
    usecap::findings::median_error [list [dict replace [lindex $rows 4] ring ""]] ring
} -returnCodes error -match glob \
    -result "*rows\\\[0\\\] (sg13g2_IOPadInOut30mA/c2p_en c2p=0 rise_capacitance) has no ring value*"

# ------------------------------------------------------------------
# SVG histograms
# ------------------------------------------------------------------

# Tags must nest; returns the element names in document order.
proc xml_elements {text} {
    regsub -all {<\?[^>]*\?>} $text {} text
    regsub -all {<!--.*?-->} $text {} text
    set tag_pattern {<(/?)([A-Za-z][A-Za-z0-9:_-]*)(?:\s[^<>]*[^/<>])?(/?)>}
    set stack {}
    set names {}
    foreach {tag closing name empty} [regexp -all -inline $tag_pattern $text] {
        if {$closing eq "/"} {
            if {[lindex $stack end] ne $name} {
                error "</$name> closes <[lindex $stack end]>"
            }
            set stack [lrange $stack 0 end-1]
        } else {
            lappend names $name
            if {$empty ne "/"} {
                lappend stack $name
            }
        }
    }
    if {[llength $stack]} {
        error "unclosed: $stack"
    }

    # no markup may be left over between the tags
    regsub -all $tag_pattern $text {} rest
    if {[regexp {[<>]} $rest] || [regexp {&(?!(amp|lt|gt|quot|apos);)} $rest]} {
        error "stray markup outside the tags"
    }
    return $names
}

# bars of one panel: {bin count ...}, with the count written on each
proc panel_bars {svg id} {
    set start [string first "<g class=\"panel\" id=\"$id\"" $svg]
    if {$start < 0} {
        return absent
    }
    set panel [string range $svg $start [string first </g> $svg $start]]
    set bars {}
    foreach {match bin count} [regexp -all -inline {<rect class="bar"[^>]*><title>([^<:]*): ([0-9]+)</title></rect>} $panel] {
        lappend bars $bin $count
    }
    set written [regexp -all -inline {<text class="count"[^>]*>([0-9]+)</text>} $panel]
    if {[lmap {match count} $written {set count}] ne [lmap {bin count} $bars {set count}]} {
        error "counts on the bars of $id differ from the bars"
    }
    return $bars
}

set svg_file [file join $scratch plots findings.svg]
usecap::findings -file $audit_file -histogram $svg_file
set svg [read_text $svg_file]

test findings-svg-written "the SVG is written to the given path" -body {
    list [file exists $svg_file] [string match {<?xml*<svg xmlns="http://www.w3.org/2000/svg"*</svg>} [string trim $svg]]
} -result {1 1}

test findings-svg-xml "the SVG is well-formed" -body {
    set names [xml_elements $svg]
    list [lindex $names 0] [llength [lsearch -all $names g]]
} -result {svg 11}

test findings-svg-title "the title names the corner" -body {
    regexp {<text[^>]*>Pin capacitance findings, typ_1p2V_3p3V_25C</text>} $svg
} -result 1

test findings-svg-axes "every panel labels both axes" -body {
    list [regexp -all {>count</text>} $svg] [regexp -all {>error of shipped value \(%\)</text>} $svg] \
        [regexp -all {>ring - charge \(fF\)</text>} $svg]
} -result {11 6 3}

test findings-svg-errors "error panels: one bar a non-empty bin, with its count" -body {
    lmap id {error_ring_rise error_ring_fall error_ring_capacitance
             error_charge_rise error_charge_fall error_charge_capacitance} {
        panel_bars $svg $id
    }
} -result {{{-5 to 0} 1 {0 to 5} 1} {{-5 to 0} 1 {5 to 10} 1} {{0 to 5} 2} {{0 to 5} 2} {{-5 to 0} 2} {{-5 to 0} 1 {5 to 10} 1}}

test findings-svg-gaps "gap panels in 0.5 fF bins" -body {
    lmap id {gap_rise gap_fall gap_capacitance} {panel_bars $svg $id}
} -result {{{-0.5 to 0} 1 {0.5 to 1} 1} {{-2 to -1.5} 1 {0 to 0.5} 1} {{-1 to -0.5} 1 {0 to 0.5} 1}}

test findings-svg-miller "Miller panels for the edges that have a Miller part" -body {
    lmap id {miller_rise miller_fall miller_capacitance} {panel_bars $svg $id}
} -result {{{1 to 1.5} 1} {{0.5 to 1} 1} absent}

test findings-svg-overflow "values past the ends land in the overflow bins" -body {
    set wide [list [row $out c2p switching rise_capacitance 60.0 30.0 59.0] \
                  [row $out c2p switching fall_capacitance 10.0 30.0 10.1]]
    set path [file join $scratch wide.json]
    usecap::findings::save $path $header $wide
    set drawn [file join $scratch wide.svg]
    usecap::findings -file $path -histogram $drawn
    set picture [read_text $drawn]
    xml_elements $picture
    list [panel_bars $picture error_ring_rise] [panel_bars $picture error_ring_fall] \
        [panel_bars $picture gap_rise] [panel_bars $picture miller_rise]
} -result {{{50 and above} 1} {{below -50} 1} {{below -5} 1} absent}

# ------------------------------------------------------------------
# Command options
# ------------------------------------------------------------------

test findings-default-corner "-corner reads the audit under the build folder" -body {
    usecap::findings::save [file join $usecap::build $corner audit.json] $header $rows
    string match "Pin capacitance findings, typ_1p2V_3p3V_25C*" [usecap::findings -corner $corner]
} -result 1

test findings-every-corner "with neither -corner nor -file every stored corner is reported" -body {
    set other [dict replace $header corner typ_1p5V_3p3V_25C]
    set moved [lmap row $rows {dict replace $row corner typ_1p5V_3p3V_25C}]
    usecap::findings::save [file join $usecap::build typ_1p5V_3p3V_25C audit.json] $other $moved
    set report [usecap::findings]
    list [regexp -all -line {^Pin capacitance findings, (\S+)$} $report] \
        [llength [split [usecap::findings -format csv] \n]]
} -result {2 13}

test findings-corner-mismatch "a file of another corner fails against -corner" -body {
    usecap::findings -corner typ_1p5V_3p3V_25C -file $audit_file
} -returnCodes error -match glob -result "findings: */audit.json holds corner typ_1p2V_3p3V_25C, not typ_1p5V_3p3V_25C"

test findings-histogram-one "-histogram over several corners fails" -body {
    usecap::findings -histogram [file join $scratch both.svg]
} -returnCodes error -match glob -result "*-histogram draws one corner, but 2 audits are found*"

test findings-no-audit "an empty build folder fails" -body {
    set saved $usecap::build
    set usecap::build [file join $scratch empty]
    set status [catch {usecap::findings} message]
    set usecap::build $saved
    list $status $message
} -match glob -result "1 {findings: no audit is stored under */empty*}"

test findings-format "an unknown format fails" -body {
    usecap::findings -file $audit_file -format xml
} -returnCodes error -result "findings: -format must be text, csv or json, not xml"

test findings-output "-output writes the report and returns its path" -body {
    set path [file join $scratch report.txt]
    set returned [usecap::findings -file $audit_file -output $path]
    list [expr {$returned eq $path}] [expr {[read_text $path] eq "$text\n"}]
} -result {1 1}

# ------------------------------------------------------------------
# dcalc table and its left-out marks
# ------------------------------------------------------------------

set pending_dcalc left_out:dcalc:typ_1p2V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching
set pending_playback left_out:playback:typ_1p2V_3p3V_25C/sg13g2_inv_8/sg13g2_IOPadOut30mA/c2p/switching

# sg13g2_inv_8 into sg13g2_IOPadOut30mA/c2p, made-up figures in s and F
proc dcalc_row {slew edge left_out} {
    return [dict create corner $::corner driver sg13g2_inv_8 cell sg13g2_IOPadOut30mA pin c2p case switching \
                slew $slew edge $edge kit_load 40.59e-15 charge_load 37.36e-15 ring_load 34.75e-15 \
                kit_delay 61.2e-12 project_delay 58.1e-12 netlist_delay 45.3e-12 capacitor_delay 58.0e-12 \
                ring_delay 55.4e-12 nearer ring \
                kit_slew 80.4e-12 project_slew 77.9e-12 netlist_slew 96.2e-12 capacitor_slew 77.5e-12 \
                netlist_slew_other 128.3e-12 delay_ratio 5.651 playback_ratio 5.607 kit_ratio 6.976 \
                slew_ratio 3.805 playback_slew_ratio 3.888 deck /build/written_96600fs_rise_1.sp left_out $left_out]
}

set dcalc_rows [list \
    [dcalc_row 96.6e-12 rise [list $pending_dcalc $pending_playback]] \
    [dcalc_row 96.6e-12 fall [list $pending_dcalc]] \
    [dict remove [dcalc_row 640.8e-12 fall {}] ring_delay nearer]]

proc marks_of {rows} {
    lmap row $rows {dict get $row left_out}
}

test findings-dcalc-marks-text "each left-out row shows its keys, a kept row a dash" -body {
    set lines [lrange [split [usecap::findings::dcalc_text $dcalc_rows] \n] 5 end]
    set fields [lmap line $lines {regexp -all -inline {\S+} $line}]
    list [llength $lines] [lrange [lindex $fields 0] end-1 end] [lindex $fields 1 end] [lrange [lindex $fields 2] end-2 end]
} -result [list 3 [list "$pending_dcalc," $pending_playback] $pending_dcalc {- - -}]

test findings-dcalc-marks-heading "the last column is headed left out, pending key" -body {
    set lines [split [usecap::findings::dcalc_text $dcalc_rows] \n]
    list [lrange [lindex $lines 3] end-1 end] [lrange [lindex $lines 4] end-1 end]
} -result {{left out} {pending key}}

test findings-dcalc-marks-round-trip "save_dcalc and load_dcalc keep the marks" -body {
    usecap::findings::save_dcalc $dcalc_rows
    set loaded [usecap::findings::load_dcalc [usecap::findings::dcalc_file $corner]]
    list [llength $loaded] [expr {[marks_of $loaded] eq [marks_of $dcalc_rows]}]
} -result {3 1}

test findings-dcalc-marks-json "-format json carries the marks as arrays and reads back" -body {
    set path [file join $scratch dcalc_copy.json]
    usecap::findings -table dcalc -corner $corner -format json -output $path
    set text [read_text $path]
    list [regexp -all {"left_out"\s*:\s*\[\]} $text] [regexp -all {"left_out"\s*:\s*\["left_out:dcalc:} $text] \
        [expr {[marks_of [usecap::findings::load_dcalc $path]] eq [marks_of $dcalc_rows]}]
} -result {1 2 1}

test findings-dcalc-marks-csv "-format csv carries the marks in its last column" -body {
    set lines [split [usecap::findings -table dcalc -corner $corner -format csv] \n]
    lmap line $lines {lindex [split $line ,] end}
} -result [list left_out "$pending_dcalc $pending_playback" $pending_dcalc {}]

test findings-dcalc-marks-garbled "a left-out mark that is no pending key fails naming the file" -body {
    set path [file join $scratch dcalc_bad_mark.json]
    usecap::findings::write_file $path [usecap::findings::dcalc_json [list [dcalc_row 96.6e-12 rise {left_out:dcalc:typ_1p2V_3p3V_25C}]]]
    usecap::findings -table dcalc -file $path
} -returnCodes error -match glob \
    -result {findings: a row of */dcalc_bad_mark.json gives the left-out key "left_out:dcalc:typ_1p2V_3p3V_25C", which is no dcalc or playback pending key}

test findings-dcalc-marks-absent "a row without its left_out field fails, in memory and in a file" -body {
    set row [dict remove [dcalc_row 96.6e-12 rise {}] left_out]
    set path [file join $scratch dcalc_no_mark.json]
    write_text $path [regsub {,\s*"left_out"\s*:\s*\[\]} [usecap::findings::dcalc_json [list [dcalc_row 96.6e-12 rise {}]]] {}]
    list [catch {usecap::findings::dcalc_text [list $row]} one] $one \
        [catch {usecap::findings::load_dcalc $path} two] [string match "findings: a row of */dcalc_no_mark.json has no left_out" $two]
} -result {1 {findings: a dcalc row has no left_out} 1 1}

# ------------------------------------------------------------------
# Corner without an audit column
# ------------------------------------------------------------------

set lent {sg13g2_io_typ_1p2V_3p3V_25C sg13g2_stdcell_typ_1p20V_25C}
set sf_header [dict replace $header corner sf_1p2V_3p3V_25C borrowed $lent tables "" \
                   command "usecap::audit -corner sf_1p2V_3p3V_25C"]

# the hand-made rows as measured at sf, with the audit column empty
proc borrowing {row} {
    foreach key {shipped range_min range_max error_ring error_charge inside_ring inside_charge finding shift} {
        dict set row $key ""
    }
    return [dict replace $row corner sf_1p2V_3p3V_25C]
}
set sf_rows [lmap row $rows {borrowing $row}]
set sf_file [file join $scratch sf_audit.json]

test findings-borrowed-check "rows of a borrowing corner pass and come back unchanged" -body {
    usecap::findings::save $sf_file $sf_header $sf_rows
    lassign [usecap::findings::load $sf_file] loaded_header loaded_rows
    list [same_rows $sf_rows $loaded_rows] [dict get $loaded_header borrowed] \
        [regexp {"borrowed"\s*:\s*\[\s*"sg13g2_io_typ_1p2V_3p3V_25C",\s*"sg13g2_stdcell_typ_1p20V_25C"\s*\]} [read_text $sf_file]] \
        [regexp {"borrowed"\s*:\s*\[\s*\]} [read_text $audit_file]]
} -result [list 1 $lent 1 1]

test findings-borrowed-shipped "a shipped value at a borrowing corner fails" -body {
    set bad [lreplace $sf_rows 1 1 [dict replace [lindex $sf_rows 1] shipped 36.0e-15]]
    usecap::findings::check $sf_header $bad
} -returnCodes error \
    -result "rows\[1\] (sg13g2_IOPadOut30mA/c2p switching rise_capacitance) gives shipped, but its corner borrows the headers of sg13g2_io_typ_1p2V_3p3V_25C and sg13g2_stdcell_typ_1p20V_25C and has no audit column"

test findings-borrowed-finding "a finding flag at a borrowing corner fails" -body {
    set bad [lreplace $sf_rows 0 0 [dict replace [lindex $sf_rows 0] finding 0]]
    usecap::findings::check $sf_header $bad
} -returnCodes error -match glob -result "rows\\\[0\\\] (*) gives finding, but its corner borrows *"

test findings-borrowed-shift "a delay shift or its tables at a borrowing corner fail" -body {
    set shifted [lreplace $sf_rows 1 1 [dict replace [lindex $sf_rows 1] shift [dict get [lindex $rows 1] shift]]]
    list [catch {usecap::findings::check $sf_header $shifted} one] $one \
        [catch {usecap::findings::check [dict replace $sf_header tables "kit stdcell"] $sf_rows} two] $two
} -result {1 {rows[1] (sg13g2_IOPadOut30mA/c2p switching rise_capacitance) gives a delay shift, but its corner has no shipped load to shift from} 1 {the header gives shift tables, but a corner that borrows sg13g2_io_typ_1p2V_3p3V_25C and sg13g2_stdcell_typ_1p20V_25C has no shipped load to shift from}}

test findings-shipped-empty "a shipped corner's row without its shipped value or finding fails" -body {
    set row [lindex $rows 3]
    set no_shipped [dict replace $row shipped "" error_ring "" error_charge ""]
    list [catch {usecap::findings::check $header [list $no_shipped]} one] $one \
        [catch {usecap::findings::check $header [list [dict replace $row finding ""]]} two] $two
} -result {1 {rows[0] (sg13g2_IOPadInOut30mA/c2p_en c2p=0 capacitance) gives no shipped value} 1 {rows[0] (sg13g2_IOPadInOut30mA/c2p_en c2p=0 capacitance) gives no finding flag}}

test findings-borrowed-old-file "a file written before the borrowed key fails and says why" -body {
    set path [file join $scratch no_borrowed.json]
    write_text $path [regsub {\n\s*"borrowed"[^\n]*} [read_text $audit_file] {}]
    usecap::findings::load $path
} -returnCodes error -match glob \
    -result "findings: */no_borrowed.json: the header lacks the key borrowed, which files written before corners could borrow headers do not have, so run usecap::audit again"

set sf_text [usecap::findings -file $sf_file]

test findings-borrowed-text-header "the text names the lent headers and says there is no audit column" -body {
    list [regexp {\n\s+borrowed headers\s+sg13g2_io_typ_1p2V_3p3V_25C, sg13g2_stdcell_typ_1p20V_25C\n} $sf_text] \
        [regexp {\n  This corner has no shipped Liberty, so there is no audit column\. Rails, thresholds and units are those of sg13g2_io_typ_1p2V_3p3V_25C and sg13g2_stdcell_typ_1p20V_25C\.\n} $sf_text] \
        [regexp {\n\s+shift tables\s+none\n} $sf_text] \
        [regexp {borrowed headers} $text]
} -result {1 1 1 0}

test findings-borrowed-text-row "the rows leave out the audit columns" -body {
    list [text_row $sf_text $out switching rise_capacitance] \
        [lrange [regexp -all -inline {\S+} [lindex [split $sf_text \n] [lsearch -regexp [split $sf_text \n] {^\s+cell\s}]]] 0 end]
} -result {{sg13g2_IOPadOut30mA c2p switching rise_capacitance 34.800 35.200 -0.400 0.048 +1.200} {cell pin case attribute ring charge gap step Miller}}

test findings-borrowed-text-summary "the summary says no audit column instead of counts and medians" -body {
    set lines {}
    foreach line [split $sf_text \n] {
        if {[regexp {^  (rows|findings|median abs error)} $line]} {
            lappend lines [regsub -all {\s+} [string trim $line] " "]
        }
    }
    list $lines [regexp {Error histograms are left out, because this corner has no audit column\.} $sf_text] \
        [regexp {Error of shipped} $sf_text] [regexp {Gap ring - charge, fall \(fF\)} $sf_text]
} -result {{{rows 6} {findings none, no audit column at this corner} {median abs error, ring none, no audit column at this corner} {median abs error, charge none, no audit column at this corner}} 1 0 1}

test findings-borrowed-csv "CSV of a borrowing corner has empty audit cells" -body {
    set lines [lmap line [split [usecap::findings -file $sf_file -format csv] \n] {csv::split $line}]
    set columns [lindex $lines 0]
    lmap column {corner shipped_ff range_min_ff error_ring_pct error_charge_pct inside_ring finding ring_ff} {
        lindex $lines 2 [lsearch -exact $columns $column]
    }
} -result {sf_1p2V_3p3V_25C {} {} {} {} {} {} 34.8}

test findings-borrowed-svg "the SVG leaves out the error panels, says why and keeps the gaps" -body {
    set drawn [file join $scratch sf.svg]
    usecap::findings -file $sf_file -histogram $drawn
    set picture [read_text $drawn]
    set names [xml_elements $picture]
    list [llength [lsearch -all $names g]] [panel_bars $picture error_ring_rise] \
        [panel_bars $picture gap_fall] [panel_bars $picture miller_rise] \
        [regexp {>Error histograms are left out, because this corner has no shipped Liberty and so no audit column\.</text>} $picture]
} -result {5 absent {{-2 to -1.5} 1 {0 to 0.5} 1} {{1 to 1.5} 1} 1}

test findings-median-borrowed "the median error of rows without shipped values fails" -body {
    usecap::findings::median_error $sf_rows charge
} -returnCodes error \
    -result "findings: rows\[0\] (sg13g2_IOPadOut30mA/c2p switching capacitance) has no shipped value, as a corner without an audit column has none, so no median error against charge can be given"

# ------------------------------------------------------------------
# Shifts timed on the kit's tables alone
# ------------------------------------------------------------------

set slow_header [dict replace $header corner slow_1p08V_3p0V_125C \
                     tables "kit stdcell sg13g2_stdcell_slow_1p08V_125C.lib, as the project driver Liberty at this corner follows with release 3"]
set slow_rows [lmap row $rows {dict replace $row corner slow_1p08V_3p0V_125C shift ""}]
lset slow_rows 1 [dict replace [lindex $slow_rows 1] shift \
                      [dict create sg13g2_buf_2 {setup "" hold "" kit_setup 3.6e-12 kit_hold -0.7e-12 physical 0.8e-12}]]

test findings-kit-only-text "setup and hold are dashes and a line says why" -body {
    set path [file join $scratch slow_audit.json]
    usecap::findings::save $path $slow_header $slow_rows
    set report [usecap::findings -file $path]
    list [lrange [text_row $report $out switching rise_capacitance] end-4 end] \
        [regexp {\n\s+shift tables\s+kit stdcell sg13g2_stdcell_slow_1p08V_125C\.lib, as the project driver Liberty at this corner follows with release 3\n} $report] \
        [regexp {\n  setup and hold are empty where no project driver Liberty is written, and kit_setup and kit_hold time the kit's stdcell tables\n} $report] \
        [regexp {setup and hold are empty} $text]
} -result {{- - +3.60 -0.70 +0.80} 1 1 0}

test findings-kit-only-half "a setup shift without its hold fails" -body {
    set bad [lreplace $slow_rows 1 1 [dict replace [lindex $slow_rows 1] shift \
                 [dict create sg13g2_buf_2 {setup 3.1e-12 hold "" kit_setup 3.6e-12 kit_hold -0.7e-12 physical 0.8e-12}]]]
    usecap::findings::check $slow_header $bad
} -returnCodes error -match glob -result "rows\\\[1\\\] (*) gives only one of the setup and hold shifts of sg13g2_buf_2"

cleanupTests
