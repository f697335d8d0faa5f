# ------------------------------------------------------------------
# findings.tcl    Audit reports as text, csv, json and SVG
# ------------------------------------------------------------------

package require json
package require json::write
package require csv

namespace eval usecap {}

namespace eval usecap::findings {
    variable header_keys {corner lib borrowed command commit date tables merge_check notes}
    variable row_keys    {corner cell measured_as pin case attribute convention shipped range_min range_max
                          ring charge error_ring error_charge inside_ring inside_charge finding
                          gap step_td settled miller shift shift_load}
    variable number_keys {shipped range_min range_max ring charge error_ring error_charge
                          inside_ring inside_charge finding gap step_td settled miller}
    variable text_keys   {corner cell pin case attribute convention}
    variable positive    {shipped range_min range_max ring charge settled}
    variable flags       {inside_ring inside_charge finding}
    variable shift_keys  {setup hold kit_setup kit_hold physical}
    variable shift_loads {charge fitted netlist c1}
    variable audit_keys  {shipped range_min range_max error_ring error_charge
                          inside_ring inside_charge finding}
    variable merge_keys  {cell pin case representative figure ratio bound}

    # keys that older audit files lack, and what came with each
    variable later_keys {
        borrowed     "corners could borrow headers"
        merge_check  "the merge check became a table"
        measured_as  "rows named the cell they were measured as"
        shift_load   "the delay shift named the load of its measured side"
    }

    variable attributes  {capacitance rise_capacitance fall_capacitance}
    variable edges       {rise_capacitance rise fall_capacitance fall capacitance capacitance}
    variable methods     {ring charge}

    # Stored errors and gaps are recomputed on reading. These bounds let
    # values rounded to four digits pass and still catch a percent stored
    # as a fraction or an error of the wrong sign.
    variable error_tolerance 1e-3
    variable gap_tolerance   1e-3

    # histogram bins: low, high, width, bins between axis labels
    variable error_bins  {-50 50  5   5}
    variable gap_bins    {-5  5   0.5 5}
    variable miller_bins {-5  10  0.5 5}

    # "On-Chip structures for Timing Measurement and Test", section 2
    variable reference_step  0.125
    variable reference_title "On-Chip structures for Timing Measurement and Test"

    # SVG panel geometry in pixels
    variable panel_width   380
    variable panel_height  240
    variable plot_left     48
    variable plot_right    12
    variable plot_top      34
    variable plot_bottom   58
    variable page_margin   20
    variable page_title    40

    variable colours {error_ring #4e79a7 error_charge #f28e2b gap #7f7f7f miller #59a14f}
}

# ------------------------------------------------------------------
# Checks of a header and its rows
# ------------------------------------------------------------------

proc usecap::findings::row_name {index row} {
    set parts {}
    foreach key {cell pin} {
        if {[catch {dict get $row $key} value] || $value eq ""} {
            set value ?
        }
        lappend parts $value
    }
    set name "rows\[$index\] ([join $parts /]"
    foreach key {case attribute} {
        if {![catch {dict get $row $key} value] && $value ne ""} {
            append name " $value"
        }
    }
    return "$name)"
}

# Inf and NaN pass string is double but are no capacitance and have no
# JSON form.
proc usecap::findings::is_number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {abs($value) < Inf}} finite] && $finite}]
}

proc usecap::findings::check_header {header} {
    variable header_keys
    if {[catch {dict size $header}]} {
        error "the header is not an object"
    }
    foreach key [dict keys $header] {
        if {$key ni $header_keys} {
            error "the header has an unknown key $key"
        }
    }
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            error [lacks "the header" $key]
        }
    }
    if {[dict get $header corner] eq ""} {
        error "the header names no corner"
    }
    foreach key {notes borrowed merge_check} {
        if {![string is list [dict get $header $key]]} {
            error "the header's $key are not a list"
        }
    }
    check_merge [dict get $header merge_check]

    # a borrowing corner names its lent pad and stdcell headers
    set borrowed [dict get $header borrowed]
    foreach name $borrowed {
        if {![regexp {^\S+$} $name]} {
            error "the header's borrowed list holds \"$name\", which is no Liberty name"
        }
    }
    if {[llength $borrowed] && [dict get $header tables] ne ""} {
        error "the header gives shift tables, but a corner that borrows [join $borrowed { and }] has no shipped load to shift from"
    }
}

proc usecap::findings::lacks {name key} {
    variable later_keys
    if {[dict exists $later_keys $key]} {
        return "$name lacks the key $key, which files written before [dict get $later_keys $key] do not have, so run usecap::audit again"
    }
    return "$name lacks the key $key"
}

# Rows of the merge check table: each merged case measured in full, its
# worst figure ("" where every figure is equal) and that figure's
# difference as a ratio to the bound.
proc usecap::findings::check_merge {rows} {
    variable merge_keys
    set bounds {}
    set index 0
    foreach row $rows {
        set name "the header's merge_check\[$index\]"
        if {[catch {dict size $row}] || [lsort [dict keys $row]] ne [lsort $merge_keys]} {
            error "$name does not hold exactly the keys [join $merge_keys {, }]"
        }
        foreach key {cell pin case representative} {
            if {![regexp {^\S+$} [dict get $row $key]]} {
                error "$name gives no $key"
            }
        }
        if {[dict get $row representative] eq [dict get $row cell]} {
            error "$name gives [dict get $row cell] as its own representative"
        }
        foreach key {ratio bound} {
            set value [dict get $row $key]
            if {![is_number $value] || $value < 0 || ($key eq "bound" && $value == 0)} {
                error "$name gives $key as \"$value\", which is no [expr {$key eq "bound" ? "positive capacitance" : "ratio"}]"
            }
        }
        set figure [dict get $row figure]
        if {$figure eq "" && [dict get $row ratio] > 0} {
            error "$name gives a ratio of [dict get $row ratio] but no figure"
        }
        if {$figure ne "" && $figure ni [usecap::merge_figure_names]} {
            error "$name gives the figure '$figure', which is not a merge figure"
        }
        lappend bounds [dict get $row bound]
        incr index
    }
    if {[llength [lsort -unique -real $bounds]] > 1} {
        error "the header's merge_check rows give the bounds [join [lsort -unique -real $bounds] {, }], not one"
    }
}

proc usecap::findings::check_row {index row corner borrowed} {
    variable row_keys
    variable number_keys
    variable text_keys
    variable positive
    variable flags
    variable shift_keys
    variable shift_loads
    variable audit_keys
    variable attributes
    variable methods
    variable error_tolerance
    variable gap_tolerance

    if {[catch {dict size $row}]} {
        error "rows\[$index\] is not an object"
    }
    set name [row_name $index $row]
    foreach key [dict keys $row] {
        if {$key ni $row_keys} {
            error "$name has an unknown key $key"
        }
    }
    foreach key $row_keys {
        if {![dict exists $row $key]} {
            error [lacks $name $key]
        }
    }

    # names and kinds
    foreach key $text_keys {
        if {[dict get $row $key] eq ""} {
            error "$name gives no $key"
        }
    }
    if {[dict get $row corner] ne $corner} {
        error "$name is of corner [dict get $row corner], but the header gives $corner"
    }
    if {[dict get $row attribute] ni $attributes} {
        error "$name has the unknown attribute [dict get $row attribute]"
    }
    if {[dict get $row convention] ni {yes no}} {
        error "$name gives convention [dict get $row convention], which is neither yes nor no"
    }
    set representative [dict get $row measured_as]
    if {$representative ne "" && (![regexp {^\S+$} $representative] || $representative eq [dict get $row cell])} {
        error "$name gives measured_as \"$representative\", which is no other cell"
    }

    # numbers
    foreach key $number_keys {
        set value [dict get $row $key]
        if {$value ne "" && ![is_number $value]} {
            error "$name gives $key as \"$value\", which is not a number"
        }
    }
    foreach key $positive {
        set value [dict get $row $key]
        if {$value ne "" && $value <= 0} {
            error "$name gives $key as $value, but a capacitance must be positive"
        }
    }
    foreach key $flags {
        if {[dict get $row $key] ni {"" 0 1}} {
            error "$name gives $key as [dict get $row $key], which is neither 1 nor 0"
        }
    }

    # audit column, which a borrowing corner has none of
    if {[llength $borrowed]} {
        foreach key $audit_keys {
            if {[dict get $row $key] ne ""} {
                error "$name gives $key, but its corner borrows the headers of [join $borrowed { and }] and has no audit column"
            }
        }
        if {[dict get $row shift] ne ""} {
            error "$name gives a delay shift, but its corner has no shipped load to shift from"
        }
    } else {
        if {[dict get $row shipped] eq ""} {
            error "$name gives no shipped value"
        }
        if {[dict get $row finding] eq ""} {
            error "$name gives no finding flag"
        }
    }

    # derived fields against the values they come from
    set shipped [dict get $row shipped]
    foreach method $methods {
        set measured [dict get $row $method]
        set given [dict get $row error_$method]
        if {$measured eq "" || $shipped eq ""} {
            if {$given ne ""} {
                error "$name gives error_$method but no $method value"
            }
            continue
        }
        set expected [expr {($shipped - $measured) / $measured}]
        if {$given eq "" || abs($given - $expected) > $error_tolerance} {
            error [format "%s gives error_%s as %s, but its values give %.6g" $name $method $given $expected]
        }
    }
    set ring [dict get $row ring]
    set charge [dict get $row charge]
    set gap [dict get $row gap]
    if {$ring ne "" && $charge ne ""} {
        set bound [expr {$gap_tolerance * max(abs($ring), abs($charge))}]
        if {$gap eq "" || abs($gap - ($ring - $charge)) > $bound} {
            error [format "%s gives gap as %s, but ring - charge is %.6g" $name $gap [expr {$ring - $charge}]]
        }
    } elseif {$gap ne ""} {
        error "$name gives a gap without both methods' values"
    }

    # shifts: driver -> setup, hold, the kit's setup and hold, physical,
    # and the load of each driver's measured side
    set shift [dict get $row shift]
    set shift_load [dict get $row shift_load]
    if {$shift eq ""} {
        if {$shift_load ne ""} {
            error "$name gives the load of a shift, but no shift"
        }
        return
    }
    if {[catch {dict size $shift}]} {
        error "$name gives a shift that is not an object of drivers"
    }
    if {[catch {dict size $shift_load}] || [lsort [dict keys $shift_load]] ne [lsort [dict keys $shift]]} {
        error "$name gives the load of a shift for drivers other than its shift's ([join [dict keys $shift] {, }])"
    }
    dict for {driver load} $shift_load {
        if {$load ni $shift_loads} {
            error "$name gives the load of the shift of $driver as \"$load\", not [join $shift_loads {, }]"
        }
    }
    dict for {driver figures} $shift {
        if {[catch {dict size $figures}] || [lsort [dict keys $figures]] ne [lsort $shift_keys]} {
            error "$name gives shift of $driver without exactly the keys [join $shift_keys {, }]"
        }
        dict for {key value} $figures {
            if {$value ne "" && ![is_number $value]} {
                error "$name gives the $key shift of $driver as \"$value\", which is not a number"
            }
        }
        foreach {setup hold} {setup hold kit_setup kit_hold} {
            if {([dict get $figures $setup] eq "") != ([dict get $figures $hold] eq "")} {
                error "$name gives only one of the $setup and $hold shifts of $driver"
            }
        }
    }
}

proc usecap::findings::check {header rows} {
    check_header $header
    set index 0
    foreach row $rows {
        check_row $index $row [dict get $header corner] [dict get $header borrowed]
        incr index
    }
}

# ------------------------------------------------------------------
# JSON file
# ------------------------------------------------------------------

# A Tcl number that is not JSON grammar (0x1f, .5) is written as its
# double, and a value with no JSON form (Inf, NaN) fails.
proc usecap::findings::json_number {value} {
    set grammar {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$}
    if {$value eq ""} {
        return null
    }
    if {[regexp $grammar $value]} {
        return $value
    }
    if {[is_number $value]} {
        set double [expr {double($value)}]
        if {[regexp $grammar $double]} {
            return $double
        }
    }
    error "$value has no JSON number form"
}

proc usecap::findings::json_string {value} {
    if {$value eq ""} {
        return null
    }
    return [json::write string $value]
}

proc usecap::findings::json_row {row} {
    variable row_keys
    variable number_keys
    variable shift_keys
    set fields {}
    foreach key $row_keys {
        set value [dict get $row $key]
        if {$key eq "shift"} {
            if {$value eq ""} {
                lappend fields $key null
                continue
            }
            set drivers {}
            dict for {driver figures} $value {
                set items {}
                foreach name $shift_keys {
                    lappend items $name [json_number [dict get $figures $name]]
                }
                lappend drivers $driver [json::write object {*}$items]
            }
            lappend fields $key [json::write object {*}$drivers]
        } elseif {$key eq "shift_load"} {
            if {$value eq ""} {
                lappend fields $key null
                continue
            }
            lappend fields $key [json::write object {*}[dict map {driver load} $value {json_string $load}]]
        } elseif {$key in $number_keys} {
            lappend fields $key [json_number $value]
        } else {
            lappend fields $key [json_string $value]
        }
    }
    return [json::write object {*}$fields]
}

proc usecap::findings::json_strings {items} {
    return [json::write array {*}[lmap item $items {json::write string $item}]]
}

# The header as stored, or as a report shows it (report 1): the
# Liberty named as usecap::report_path names it and the bound in fF.
proc usecap::findings::json_header {header {report 0}} {
    variable header_keys
    variable merge_keys
    set fields {}
    foreach key $header_keys {
        set value [dict get $header $key]
        switch -- $key {
            notes - borrowed {
                lappend fields $key [json_strings $value]
            }
            merge_check {
                set objects {}
                foreach row $value {
                    set items {}
                    foreach name $merge_keys {
                        set item [dict get $row $name]
                        if {$name in {ratio bound}} {
                            if {$name eq "bound" && $report} {
                                lappend items bound_ff [json_number [csv_value $item 1e15]]
                            } else {
                                lappend items $name [json_number $item]
                            }
                        } else {
                            lappend items $name [json_string $item]
                        }
                    }
                    lappend objects [json::write object {*}$items]
                }
                lappend fields $key [json::write array {*}$objects]
            }
            lib {
                lappend fields $key [json_string [expr {$report ? [usecap::report_path $value] : $value}]]
            }
            default {
                lappend fields $key [json_string $value]
            }
        }
    }
    return [json::write object {*}$fields]
}

proc usecap::findings::json_audit {header rows} {
    set items [lmap row $rows {json_row $row}]
    return [json::write object header [json_header $header] rows [json::write array {*}$items]]
}

# The json report: the header as a report shows it and the rows in the
# columns of the csv report.
proc usecap::findings::json_report {header rows} {
    set columns [report_columns $rows]
    set objects {}
    foreach row $rows {
        set fields {}
        foreach {name key scale} $columns value [report_values $row $columns] {
            lappend fields $name [expr {$scale in {"" load} ? [json_string $value] : [json_number $value]}]
        }
        lappend objects [json::write object {*}$fields]
    }
    return [json::write object header [json_header $header 1] rows [json::write array {*}$objects]]
}

proc usecap::findings::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc usecap::findings::save {file header rows} {
    if {[catch {check $header $rows} message]} {
        error "findings: cannot write $file, because $message"
    }
    write_file $file "[json_audit $header $rows]\n"
    return $file
}

# json2dict reads JSON null as the word null, which stands for an
# empty value in every field of this format.
proc usecap::findings::empty_null {value} {
    if {$value eq "null"} {
        return ""
    }
    return $value
}

proc usecap::findings::load {file} {
    variable header_keys
    variable row_keys

    if {![file exists $file]} {
        error "findings: $file does not exist"
    }
    set channel [open $file r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    # json2dict accepts trailing text, so validate the whole file first
    if {![json::validate $text] || [catch {json::json2dict $text} data]} {
        error "findings: $file does not parse as JSON"
    }
    if {[catch {dict size $data}] || ![dict exists $data header] || ![dict exists $data rows]} {
        error "findings: $file is not an object with a header and rows"
    }

    set given [dict get $data header]
    if {[catch {dict size $given}]} {
        error "findings: $file: the header is not an object"
    }
    set header [dict create]
    dict for {key value} $given {
        dict set header $key [empty_null $value]
    }
    if {[dict exists $header merge_check] && [string is list [dict get $header merge_check]]} {
        set merged {}
        foreach row [dict get $header merge_check] {
            if {![catch {dict size $row}]} {
                set row [dict map {key value} $row {empty_null $value}]
            }
            lappend merged $row
        }
        dict set header merge_check $merged
    }

    set rows {}
    set index 0
    foreach given [dict get $data rows] {
        if {[catch {dict size $given}]} {
            error "findings: $file: rows\[$index\] is not an object"
        }
        set row [dict create]
        dict for {key value} $given {
            if {$key eq "shift" && $value ne "null" && ![catch {dict size $value}]} {
                set shift [dict create]
                dict for {driver figures} $value {
                    if {[catch {dict size $figures}]} {
                        dict set shift $driver $figures
                        continue
                    }
                    dict for {name figure} $figures {
                        dict set shift $driver $name [empty_null $figure]
                    }
                }
                set value $shift
            }
            if {$key eq "shift_load" && $value ne "null" && ![catch {dict size $value}]} {
                dict set row $key $value
                continue
            }
            dict set row $key [empty_null $value]
        }
        lappend rows $row
        incr index
    }

    if {[catch {check $header $rows} message]} {
        error "findings: $file: $message"
    }

    # rows in the order of the format
    set ordered {}
    foreach row $rows {
        set copy [dict create]
        foreach key $row_keys {
            dict set copy $key [dict get $row $key]
        }
        lappend ordered $copy
    }
    set copy [dict create]
    foreach key $header_keys {
        dict set copy $key [dict get $header $key]
    }
    return [list $copy $ordered]
}

# ------------------------------------------------------------------
# Figures over rows
# ------------------------------------------------------------------

proc usecap::findings::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Median of abs(shipped - measured) / measured in percent.
proc usecap::findings::median_error {rows method} {
    variable methods
    if {$method ni $methods} {
        error "findings: method must be ring or charge, not $method"
    }
    if {![llength $rows]} {
        error "findings: no rows are given, so no median error against $method can be given"
    }
    set errors {}
    set index 0
    foreach row $rows {
        if {[dict exists $row shipped] && [dict get $row shipped] eq ""} {
            error "findings: [row_name $index $row] has no shipped value, as a corner without an audit column has none, so no median error against $method can be given"
        }
        foreach key [list shipped $method] {
            if {![dict exists $row $key] || ![is_number [dict get $row $key]]} {
                error "findings: [row_name $index $row] has no $key value, so no median error against $method can be given"
            }
        }
        set shipped [dict get $row shipped]
        set measured [dict get $row $method]
        if {$measured <= 0} {
            error "findings: [row_name $index $row] gives $method as $measured, which is not a capacitance"
        }
        lappend errors [expr {100.0 * abs($shipped - $measured) / $measured}]
        incr index
    }
    return [median $errors]
}

proc usecap::findings::edge_of {row} {
    variable edges
    return [dict get $edges [dict get $row attribute]]
}

proc usecap::findings::rows_of {rows args} {
    set found {}
    foreach row $rows {
        set match 1
        foreach {key value} $args {
            if {$key eq "edge"} {
                set match [expr {[edge_of $row] eq $value}]
            } elseif {[dict get $row $key] ne $value} {
                set match 0
            }
            if {!$match} break
        }
        if {$match} {
            lappend found $row
        }
    }
    return $found
}

proc usecap::findings::values {rows key scale} {
    set found {}
    foreach row $rows {
        set value [dict get $row $key]
        if {$value ne ""} {
            lappend found [expr {$value * $scale}]
        }
    }
    return $found
}

proc usecap::findings::drivers {rows} {
    set found {}
    foreach row $rows {
        set shift [dict get $row shift]
        if {$shift ne ""} {
            lappend found {*}[dict keys $shift]
        }
    }
    return [lsort -unique $found]
}

# The load of a driver's measured side, or a dash where none is given.
proc usecap::findings::shift_load_of {row driver} {
    set loads [dict get $row shift_load]
    if {$loads eq "" || ![dict exists $loads $driver]} {
        return -
    }
    return [dict get $loads $driver]
}

proc usecap::findings::shift_of {row driver kind} {
    set shift [dict get $row shift]
    if {$shift eq "" || ![dict exists $shift $driver $kind]} {
        return ""
    }
    return [dict get $shift $driver $kind]
}

# Counts of underflow, each regular bin and overflow. A value on a bin
# edge goes to the upper bin, also when rounding leaves it just below.
proc usecap::findings::histogram {values bins} {
    lassign $bins low high width
    set count [expr {int(round(($high - $low) / $width))}]
    set counts [lrepeat [expr {$count + 2}] 0]
    foreach value $values {
        set position [expr {($value - $low) / $width + 1e-9}]
        if {$position < 0} {
            set index 0
        } elseif {$position >= $count} {
            set index [expr {$count + 1}]
        } else {
            set index [expr {1 + int(floor($position))}]
        }
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    return $counts
}

proc usecap::findings::bin_label {bins index} {
    lassign $bins low high width
    set count [expr {int(round(($high - $low) / $width))}]
    if {$index == 0} {
        return "below [format %g $low]"
    }
    if {$index == $count + 1} {
        return "[format %g $high] and above"
    }
    set from [expr {$low + ($index - 1) * $width}]
    return "[format %g $from] to [format %g [expr {$from + $width}]]"
}

# ------------------------------------------------------------------
# Number formats
# ------------------------------------------------------------------

proc usecap::findings::show {value format scale} {
    if {$value eq ""} {
        return -
    }
    return [format $format [expr {$value * $scale}]]
}

proc usecap::findings::csv_value {value scale} {
    if {$value eq ""} {
        return ""
    }
    return [format %.9g [expr {$value * $scale}]]
}

proc usecap::findings::yes_no {value} {
    return [dict get {"" - 1 yes 0 no} $value]
}

proc usecap::findings::short_driver {driver} {
    regsub {^sg13g2_} $driver {} short
    return $short
}

# ------------------------------------------------------------------
# Text report
# ------------------------------------------------------------------

# headings: {top bottom align} a column; rows: lists of cells
proc usecap::findings::align {headings rows indent} {
    set widths {}
    foreach heading $headings {
        lassign $heading top bottom
        lappend widths [expr {max([string length $top], [string length $bottom])}]
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set lines {}
    foreach level {0 1} {
        set cells {}
        foreach heading $headings width $widths {
            lappend cells [format %-*s $width [lindex $heading $level]]
        }
        lappend lines [string trimright "$indent[join $cells {  }]"]
    }
    foreach row $rows {
        set cells {}
        foreach cell $row heading $headings width $widths {
            set flag [expr {[lindex $heading 2] eq "left" ? "-" : ""}]
            lappend cells [format %${flag}*s $width $cell]
        }
        lappend lines [string trimright "$indent[join $cells {  }]"]
    }
    return $lines
}

proc usecap::findings::row_cells {row drivers} {
    set case [dict get $row case]
    if {[dict get $row convention] eq "no"} {
        append case *
    }
    set inside -
    if {[dict get $row inside_ring] ne "" || [dict get $row inside_charge] ne ""} {
        set inside "[yes_no [dict get $row inside_ring]]/[yes_no [dict get $row inside_charge]]"
    }
    set representative [dict get $row measured_as]
    set cells [list [dict get $row cell] [expr {$representative eq "" ? "-" : $representative}] \
                   [dict get $row pin] $case [dict get $row attribute] \
                   [show [dict get $row shipped] %.3f 1e15] \
                   [show [dict get $row ring] %.3f 1e15] \
                   [show [dict get $row charge] %.3f 1e15] \
                   [show [dict get $row error_ring] %+.1f 100] \
                   [show [dict get $row error_charge] %+.1f 100] \
                   $inside \
                   [yes_no [dict get $row finding]] \
                   [show [dict get $row gap] %+.3f 1e15] \
                   [show [dict get $row step_td] %.3f 1] \
                   [show [dict get $row miller] %+.3f 1e15]]
    foreach driver $drivers {
        foreach kind $usecap::findings::shift_keys {
            lappend cells [show [shift_of $row $driver $kind] %+.2f 1e12]
        }
        lappend cells [shift_load_of $row $driver]
    }
    return $cells
}

# Without an audit column the columns marked audit are dropped.
proc usecap::findings::text_table {rows {audit 1}} {
    set drivers [drivers $rows]
    set headings {
        {cell       ""          left}
        {measured   as          left}
        {pin        ""          left}
        {case       ""          left}
        {attribute  ""          left}
        {shipped    fF          right  audit}
        {ring       fF          right}
        {charge     fF          right}
        {error      "ring %"    right  audit}
        {error      "charge %"  right  audit}
        {"in range" ring/charge left   audit}
        {finding    ""          left   audit}
        {gap        fF          right}
        {step       t_d         right}
        {Miller     fF          right}
    }
    foreach driver $drivers {
        foreach kind $usecap::findings::shift_keys {
            lappend headings [list [short_driver $driver] "$kind ps" right]
        }
        lappend headings [list [short_driver $driver] "load" left]
    }
    set cells {}
    foreach row $rows {
        lappend cells [row_cells $row $drivers]
    }
    if {!$audit} {
        set kept {}
        set column 0
        foreach heading $headings {
            if {[lindex $heading 3] ne "audit"} {
                lappend kept $column
            }
            incr column
        }
        set headings [lmap column $kept {lindex $headings $column}]
        set cells [lmap line $cells {lmap column $kept {lindex $line $column}}]
    }
    set lines [align $headings $cells "  "]
    if {[llength [rows_of $rows convention no]]} {
        lappend lines "  * measured in a bias that is not the Liberty convention"
    }
    if {[kit_only $rows]} {
        lappend lines "  setup and hold are empty where no project driver Liberty is written, and kit_setup and kit_hold time the kit's stdcell tables"
    }
    if {[pad_shifted $rows]} {
        lappend lines "  a pad pin's shifts (load c1) time the kit's output pads on the shipped pad Liberty, from the shipped load to C1 at each pad's ramps"
    }
    return $lines
}

# Whether some shift is a pad pin's, whose measured side is C1.
proc usecap::findings::pad_shifted {rows} {
    foreach row $rows {
        dict for {driver load} [dict get $row shift_load] {
            if {$load eq "c1"} {
                return 1
            }
        }
    }
    return 0
}

# Whether some shift was timed on the kit's tables alone.
proc usecap::findings::kit_only {rows} {
    foreach row $rows {
        set shift [dict get $row shift]
        if {$shift eq ""} continue
        dict for {driver figures} $shift {
            if {[dict get $figures setup] eq "" && [dict get $figures kit_setup] ne ""} {
                return 1
            }
        }
    }
    return 0
}

proc usecap::findings::summary {rows {audit 1}} {
    variable methods
    variable reference_step
    variable reference_title

    set lines [list Summary]
    set none "none, no audit column at this corner"
    set items [list rows [llength $rows] \
                   findings [expr {$audit ? [llength [rows_of $rows finding 1]] : $none}]]

    # medians over the rows in the Liberty convention
    set convention [rows_of $rows convention yes]
    foreach method $methods {
        set measured {}
        foreach row $convention {
            if {[dict get $row $method] ne ""} {
                lappend measured $row
            }
        }
        if {!$audit} {
            set text $none
        } elseif {[llength $measured]} {
            set text [format "%.1f%% over %d shipped values in the Liberty convention" \
                          [median_error $measured $method] [llength $measured]]
        } else {
            set text "none, no shipped value in the Liberty convention has a $method value"
        }
        lappend items "median abs error, $method" $text
    }

    # worst gap between the methods, per edge
    foreach edge {rise fall capacitance} {
        set worst ""
        foreach row [rows_of $rows edge $edge] {
            set gap [dict get $row gap]
            if {$gap ne "" && ($worst eq "" || abs($gap) > abs([dict get $worst gap]))} {
                set worst $row
            }
        }
        if {$worst eq ""} {
            set text "none, no $edge row has both methods' values"
        } else {
            set text [format "%+.3f fF (%+.1f%% of charge) at %s/%s %s" \
                          [expr {[dict get $worst gap] * 1e15}] \
                          [expr {100.0 * [dict get $worst gap] / [dict get $worst charge]}] \
                          [dict get $worst cell] [dict get $worst pin] [dict get $worst case]]
        }
        lappend items "worst gap, $edge" $text
    }

    # ring step per rung, reported beside the reference's figure
    foreach edge {rise fall capacitance} {
        set steps [values [rows_of $rows edge $edge] step_td 1]
        if {[llength $steps]} {
            set mean [expr {[tcl::mathop::+ {*}$steps] / double([llength $steps])}]
            set text [format "%.3f t_d over %d rows" $mean [llength $steps]]
        } else {
            set text "none, no $edge row has a ring step"
        }
        lappend items "mean step, $edge" $text
    }
    lappend items "reference step" \
        [format "about %.3f t_d per capacitor step (\"%s\", section 2), reported and not judged" \
             $reference_step $reference_title]

    set width 0
    foreach {key value} $items {
        set width [expr {max($width, [string length $key])}]
    }
    foreach {key value} $items {
        lappend lines [format "  %-*s  %s" $width $key $value]
    }
    return $lines
}

proc usecap::findings::text_histogram {title values bins} {
    set lines [list $title]
    set counts [histogram $values $bins]
    set used {}
    set index 0
    foreach count $counts {
        if {$count} {
            lappend used $index
        }
        incr index
    }
    if {![llength $used]} {
        lappend lines "  no values"
        return $lines
    }
    set labels {}
    for {set index [lindex $used 0]} {$index <= [lindex $used end]} {incr index} {
        lappend labels [bin_label $bins $index]
    }
    set width [tcl::mathfunc::max {*}[lmap label $labels {string length $label}]]
    foreach label $labels count [lrange $counts [lindex $used 0] [lindex $used end]] {
        lappend lines [string trimright [format "  %-*s  %3d  %s" $width $label \
                                             $count [string repeat # $count]]]
    }
    return $lines
}

proc usecap::findings::histogram_lines {rows {audit 1}} {
    variable methods
    variable error_bins
    variable gap_bins
    set lines {}
    set convention [rows_of $rows convention yes]
    if {$audit} {
        foreach method $methods {
            foreach edge {rise fall capacitance} {
                set errors [values [rows_of $convention edge $edge] error_$method 100]
                lappend lines "" {*}[text_histogram \
                    "Error of shipped $edge values against the $method method (%)" $errors $error_bins]
            }
        }
    } else {
        lappend lines "" "Error histograms are left out, because this corner has no audit column."
    }
    foreach edge {rise fall capacitance} {
        set gaps [values [rows_of $rows edge $edge] gap 1e15]
        lappend lines "" {*}[text_histogram "Gap ring - charge, $edge (fF)" $gaps $gap_bins]
    }
    return $lines
}

# Each merged case measured again in full, beside its representative.
proc usecap::findings::merge_lines {rows} {
    if {![llength $rows]} {
        return [list "Merge check" "  No case of the set is merged."]
    }
    set bound [format %g [expr {[dict get [lindex $rows 0] bound] * 1e15}]]
    set headings [list {cell "" left} {pin "" left} {case "" left} {representative "" left} \
                      {"worst figure" "" left} [list ratio "to $bound fF"]]
    set cells {}
    foreach row $rows {
        set figure [dict get $row figure]
        lappend cells [list [dict get $row cell] [dict get $row pin] [dict get $row case] \
                           [dict get $row representative] [expr {$figure eq "" ? "-" : $figure}] \
                           [format %.2f [dict get $row ratio]]]
    }
    return [list "Merge check" \
                "  Each merged case is measured once more in full, and every figure must lie within $bound fF of its representative's." \
                "" {*}[align $headings $cells "  "]]
}

# A note as lines of at most width characters, continued by a deeper
# indent.
proc usecap::findings::note_lines {note width} {
    set lines {}
    set line ""
    foreach word [split $note " "] {
        set indent [expr {[llength $lines] ? "    " : "  "}]
        if {$line ne "" && [string length "$indent$line $word"] > $width} {
            lappend lines "$indent$line"
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines "[expr {[llength $lines] ? "    " : "  "}]$line"
    return $lines
}

proc usecap::findings::text {header rows} {
    set borrowed [dict get $header borrowed]
    set audit [expr {[llength $borrowed] ? 0 : 1}]

    # header lines
    set lines [list "Pin capacitance findings, [dict get $header corner]" ""]
    set items [list Liberty [usecap::report_path [dict get $header lib]] corner [dict get $header corner]]
    if {!$audit} {
        lappend items "borrowed headers" [join $borrowed ", "]
    }
    foreach {label key} {command command commit commit date date "shift tables" tables} {
        set value [dict get $header $key]
        if {$value eq ""} {
            set value [expr {$key eq "tables" && !$audit ? "none" : "not recorded"}]
        }
        lappend items $label $value
    }
    set width [tcl::mathfunc::max {*}[lmap {label value} $items {string length $label}]]
    foreach {label value} $items {
        lappend lines [format "  %-*s  %s" $width $label $value]
    }
    if {!$audit} {
        lappend lines "" [format "  This corner has no shipped Liberty, so there is no audit column. Rails, thresholds and units are those of %s." \
                              [join $borrowed " and "]]
    }
    lappend lines ""

    # findings, summary and merge check
    if {[llength $rows]} {
        lappend lines {*}[text_table $rows $audit]
    } else {
        lappend lines "  The audit holds no rows."
    }
    lappend lines "" {*}[summary $rows $audit]
    if {[llength [dict get $header merge_check]]} {
        lappend lines "" {*}[merge_lines [dict get $header merge_check]]
    }

    # histograms, then the notes
    lappend lines {*}[histogram_lines $rows $audit]
    if {[llength [dict get $header notes]]} {
        lappend lines "" Notes
        foreach note [dict get $header notes] {
            lappend lines {*}[note_lines $note 100]
        }
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------
# CSV and json report
# ------------------------------------------------------------------

# Columns of the csv and json reports as {name key scale}, a shift
# column keyed by its driver and kind, and a text column unscaled.
proc usecap::findings::report_columns {rows} {
    variable shift_keys
    set columns {
        corner            corner         ""
        cell              cell           ""
        measured_as       measured_as    ""
        pin               pin            ""
        case              case           ""
        attribute         attribute      ""
        convention        convention     ""
        shipped_ff        shipped        1e15
        range_min_ff      range_min      1e15
        range_max_ff      range_max      1e15
        ring_ff           ring           1e15
        charge_ff         charge         1e15
        error_ring_pct    error_ring     100
        error_charge_pct  error_charge   100
        inside_ring       inside_ring    1
        inside_charge     inside_charge  1
        finding           finding        1
        gap_ff            gap            1e15
        step_td           step_td        1
        settled_ff        settled        1e15
        miller_ff         miller         1e15
    }
    foreach driver [drivers $rows] {
        foreach kind $shift_keys {
            lappend columns ${kind}_shift_ps_$driver [list $driver $kind] 1e12
        }
        lappend columns shift_load_$driver [list $driver] load
    }
    return $columns
}

proc usecap::findings::report_values {row columns} {
    set values {}
    foreach {name key scale} $columns {
        if {$scale eq "load"} {
            set load [shift_load_of $row $key]
            lappend values [expr {$load eq "-" ? "" : $load}]
        } elseif {[llength $key] == 2} {
            lappend values [csv_value [shift_of $row {*}$key] $scale]
        } elseif {$scale eq ""} {
            lappend values [dict get $row $key]
        } else {
            lappend values [csv_value [dict get $row $key] $scale]
        }
    }
    return $values
}

proc usecap::findings::csv_text {rows} {
    set columns [report_columns $rows]
    set lines [list [csv::join [lmap {name key scale} $columns {set name}]]]
    foreach row $rows {
        lappend lines [csv::join [report_values $row $columns]]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------
# SVG histograms
# ------------------------------------------------------------------

proc usecap::findings::xml {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc usecap::findings::svg_panel {id title axis values bins colour x y} {
    variable panel_width
    variable panel_height
    variable plot_left
    variable plot_right
    variable plot_top
    variable plot_bottom

    lassign $bins low high width every
    set counts [histogram $values $bins]
    set slots [llength $counts]
    set plot_width [expr {$panel_width - $plot_left - $plot_right}]
    set plot_height [expr {$panel_height - $plot_top - $plot_bottom}]
    set slot [expr {double($plot_width) / $slots}]
    set base [expr {$plot_top + $plot_height}]

    # count axis in whole steps
    set most [tcl::mathfunc::max 0 {*}$counts]
    set step [expr {max(1, int(ceil($most / 4.0)))}]
    set top [expr {max($step, $step * int(ceil($most / double($step))))}]
    set scale [expr {double($plot_height) / $top}]

    set lines [list [format {<g class="panel" id="%s" transform="translate(%d,%d)">} $id $x $y]]
    lappend lines [format {<text x="%d" y="16" font-size="12" font-weight="bold">%s</text>} \
                       $plot_left [xml $title]]
    lappend lines [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="black"/>} \
                       $plot_left $base [expr {$plot_left + $plot_width}] $base]
    lappend lines [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="black"/>} \
                       $plot_left $plot_top $plot_left $base]

    # count ticks
    for {set tick 0} {$tick <= $top} {incr tick $step} {
        set ty [expr {$base - $tick * $scale}]
        lappend lines [format {<line x1="%d" y1="%.1f" x2="%d" y2="%.1f" stroke="black"/>} \
                           [expr {$plot_left - 4}] $ty $plot_left $ty]
        lappend lines [format {<text x="%d" y="%.1f" font-size="9" text-anchor="end">%d</text>} \
                           [expr {$plot_left - 6}] [expr {$ty + 3}] $tick]
    }
    lappend lines [format {<text x="0" y="0" font-size="10" text-anchor="middle" transform="translate(14,%.1f) rotate(-90)">count</text>} \
                       [expr {$plot_top + $plot_height / 2.0}]]

    # bin edges, labelled every few bins, and the overflow bins
    set regular [expr {$slots - 2}]
    for {set edge 0} {$edge <= $regular} {incr edge $every} {
        set ex [expr {$plot_left + ($edge + 1) * $slot}]
        lappend lines [format {<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="black"/>} \
                           $ex $base $ex [expr {$base + 4}]]
        lappend lines [format {<text x="%.1f" y="%d" font-size="9" text-anchor="middle">%s</text>} \
                           $ex [expr {$base + 14}] [format %g [expr {$low + $edge * $width}]]]
    }
    foreach {index label} [list 0 under [expr {$slots - 1}] over] {
        lappend lines [format {<text x="%.1f" y="%d" font-size="8" text-anchor="middle">%s</text>} \
                           [expr {$plot_left + ($index + 0.5) * $slot}] [expr {$base + 26}] $label]
    }
    lappend lines [format {<text x="%.1f" y="%d" font-size="10" text-anchor="middle">%s</text>} \
                       [expr {$plot_left + $plot_width / 2.0}] [expr {$base + 42}] [xml $axis]]

    # one bar a non-empty bin
    set index 0
    foreach count $counts {
        if {$count} {
            set bx [expr {$plot_left + $index * $slot + 1}]
            set height [expr {$count * $scale}]
            lappend lines [format {<rect class="bar" x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="%s"><title>%s: %d</title></rect>} \
                               $bx [expr {$base - $height}] [expr {$slot - 2}] $height $colour \
                               [xml [bin_label $bins $index]] $count]
            lappend lines [format {<text class="count" x="%.1f" y="%.1f" font-size="9" text-anchor="middle">%d</text>} \
                               [expr {$bx + ($slot - 2) / 2.0}] [expr {$base - $height - 3}] $count]
        }
        incr index
    }
    if {![llength $values]} {
        lappend lines [format {<text x="%.1f" y="%.1f" font-size="10" text-anchor="middle" fill="#7f7f7f">no values</text>} \
                           [expr {$plot_left + $plot_width / 2.0}] [expr {$plot_top + $plot_height / 2.0}]]
    }
    lappend lines </g>
    return $lines
}

proc usecap::findings::svg {header rows} {
    variable methods
    variable error_bins
    variable gap_bins
    variable miller_bins
    variable colours
    variable panel_width
    variable panel_height
    variable page_margin
    variable page_title

    # panel rows of rise, fall and capacitance columns
    set audit [expr {[llength [dict get $header borrowed]] ? 0 : 1}]
    set convention [rows_of $rows convention yes]
    set panels {}
    if {$audit} {
        foreach method $methods {
            foreach edge {rise fall capacitance} {
                lappend panels error_$method $edge "Shipped against $method, $edge" \
                    "error of shipped value (%)" \
                    [values [rows_of $convention edge $edge] error_$method 100] $error_bins
            }
        }
    }
    foreach edge {rise fall capacitance} {
        lappend panels gap $edge "Ring less charge, $edge" "ring - charge (fF)" \
            [values [rows_of $rows edge $edge] gap 1e15] $gap_bins
    }
    if {[llength [values $rows miller 1]]} {
        foreach edge {rise fall capacitance} {
            set parts [values [rows_of $rows edge $edge] miller 1e15]
            if {[llength $parts]} {
                lappend panels miller $edge "Miller part, $edge" "switching - held (fF)" $parts $miller_bins
            }
        }
    }

    set kinds {}
    foreach {kind edge title axis values bins} $panels {
        if {$kind ni $kinds} {
            lappend kinds $kind
        }
    }
    set width [expr {2 * $page_margin + 3 * $panel_width}]
    set height [expr {2 * $page_margin + $page_title + [llength $kinds] * $panel_height}]

    set lines [list {<?xml version="1.0" encoding="UTF-8"?>}]
    lappend lines [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d" font-family="sans-serif">} \
                       $width $height $width $height]
    lappend lines [format {<rect x="0" y="0" width="%d" height="%d" fill="white"/>} $width $height]
    lappend lines [format {<text x="%d" y="%d" font-size="16" font-weight="bold">Pin capacitance findings, %s</text>} \
                       $page_margin [expr {$page_margin + 16}] [xml [dict get $header corner]]]
    if {!$audit} {
        lappend lines [format {<text x="%d" y="%d" font-size="11">%s</text>} $page_margin [expr {$page_margin + 32}] \
                           [xml "Error histograms are left out, because this corner has no shipped Liberty and so no audit column."]]
    }
    foreach {kind edge title axis values bins} $panels {
        set x [expr {$page_margin + [lsearch {rise fall capacitance} $edge] * $panel_width}]
        set y [expr {$page_margin + $page_title + [lsearch $kinds $kind] * $panel_height}]
        lappend lines {*}[svg_panel ${kind}_$edge $title $axis $values $bins \
                              [dict get $colours $kind] $x $y]
    }
    lappend lines </svg>
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------
# usecap::findings
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# dcalc table
# ------------------------------------------------------------------

namespace eval usecap::findings {
    variable dcalc_keys {
        corner driver cell pin case slew edge
        kit_load charge_load ring_load
        kit_delay project_delay netlist_delay capacitor_delay ring_delay nearer
        kit_slew project_slew netlist_slew capacitor_slew netlist_slew_other
        delay_ratio playback_ratio kit_ratio slew_ratio playback_slew_ratio
        fitted_load fitted_delay fitted_capacitor_delay fitted_slew fitted_capacitor_slew
        fitted_delay_ratio fitted_playback_ratio load_model gated_delay_ratio gated_playback_ratio
        deck left_out
    }
    variable dcalc_key_pattern {^left_out:(dcalc|playback):[^/\s]+(/[^/\s]+){4}$}
}

# A value of a row, or "" where the row has none (ring_delay and
# nearer exist only where the methods differ on that edge).
proc usecap::findings::dcalc_value {row key} {
    if {[dict exists $row $key]} {
        return [dict get $row $key]
    }
    if {$key in {ring_delay nearer}} {
        return ""
    }
    error "findings: a dcalc row has no $key"
}

proc usecap::findings::dcalc_text {rows} {
    set headings {
        {driver  ""           left}
        {cell    ""           left}
        {pin     ""           left}
        {case    ""           left}
        {slew    (ps)}
        {edge    ""           left}
        {load    kit/charge}
        {delay   kit}
        {delay   project}
        {delay   netlist}
        {delay   capacitor}
        {ratio   dcalc}
        {ratio   playback}
        {ratio   kit}
        {slew    project}
        {slew    netlist}
        {ratio   slew}
        {ring    delay}
        {nearer  ""           left}
        {load    fitted}
        {delay   "fitted STA"}
        {delay   "fitted cap"}
        {ratio   "fitted dcalc"}
        {ratio   "fitted playback"}
        {gated   on           left}
        {"left out" "pending key" left}
    }
    set lines {}
    foreach row $rows {
        set ring [dcalc_value $row ring_delay]
        set pending [dcalc_value $row left_out]
        lappend lines [list [short_driver [dict get $row driver]] [dict get $row cell] [dict get $row pin] \
            [dict get $row case] [show [dict get $row slew] %.1f 1e12] [dict get $row edge] \
            "[show [dict get $row kit_load] %.2f 1e15]/[show [dict get $row charge_load] %.2f 1e15]" \
            [show [dict get $row kit_delay] %.2f 1e12] [show [dict get $row project_delay] %.2f 1e12] \
            [show [dict get $row netlist_delay] %.2f 1e12] [show [dict get $row capacitor_delay] %.2f 1e12] \
            [show [dict get $row delay_ratio] %.3f 1] [show [dict get $row playback_ratio] %.3f 1] \
            [show [dict get $row kit_ratio] %.3f 1] \
            [show [dict get $row project_slew] %.2f 1e12] [show [dict get $row netlist_slew] %.2f 1e12] \
            [show [dict get $row slew_ratio] %.3f 1] \
            [show $ring %.2f 1e12] [expr {$ring eq "" ? "-" : [dict get $row nearer]}] \
            [show [dict get $row fitted_load] %.2f 1e15] [show [dict get $row fitted_delay] %.2f 1e12] \
            [show [dict get $row fitted_capacitor_delay] %.2f 1e12] \
            [show [dict get $row fitted_delay_ratio] %.3f 1] [show [dict get $row fitted_playback_ratio] %.3f 1] \
            [dict get $row load_model] \
            [expr {[llength $pending] ? [join $pending ", "] : "-"}]]
    }
    set text [list "Driver into pad pin: OpenSTA against ngspice on the written path" \
                  "(delays and slews in ps, loads in fF; ratio is abs(value - netlist) / max(5% of netlist, 2 ps))" \
                  "(fitted: C1 of each edge at the ring's ramps; a case whose capacitor rows miss is gated on it)" ""]
    return [join [concat $text [align $headings $lines "  "]] \n]
}

proc usecap::findings::dcalc_csv {rows} {
    variable dcalc_keys
    set lines [list [join $dcalc_keys ,]]
    foreach row $rows {
        set cells {}
        foreach key $dcalc_keys {
            set value [dcalc_value $row $key]
            if {$key eq "left_out"} {
                lappend cells [join $value " "]
            } else {
                lappend cells [expr {[is_number $value] ? [format %.9g $value] : $value}]
            }
        }
        lappend lines [join $cells ,]
    }
    return [join $lines \n]
}

proc usecap::findings::dcalc_json {rows} {
    variable dcalc_keys
    set objects {}
    foreach row $rows {
        set fields {}
        foreach key $dcalc_keys {
            set value [dcalc_value $row $key]
            if {$key eq "left_out"} {
                lappend fields $key [json::write array {*}[lmap pending $value {json::write string $pending}]]
            } elseif {$value eq ""} {
                lappend fields $key null
            } elseif {[is_number $value]} {
                lappend fields $key [format %.9g $value]
            } else {
                lappend fields $key [json::write string $value]
            }
        }
        lappend objects [json::write object {*}$fields]
    }
    return [json::write array {*}$objects]
}

proc usecap::findings::dcalc_file {corner} {
    return [file join $usecap::build $corner dcalc.json]
}

# Rows are kept by corner, driver, pin, case, slew and edge, and a new
# row replaces the stored one of the same key.
proc usecap::findings::save_dcalc {rows} {
    set by_corner [dict create]
    foreach row $rows {
        dict lappend by_corner [dict get $row corner] $row
    }
    dict for {corner new} $by_corner {
        set path [dcalc_file $corner]
        set kept [dict create]
        if {[file exists $path]} {
            foreach row [load_dcalc $path] {
                dict set kept [usecap::row_key $row] $row
            }
        }
        foreach row $new {
            dict set kept [usecap::row_key $row] $row
        }
        file mkdir [file dirname $path]
        write_file $path "[dcalc_json [dict values $kept]]\n"
    }
}

proc usecap::findings::load_dcalc {path} {
    variable dcalc_keys
    variable dcalc_key_pattern
    if {![file readable $path]} {
        error "findings: dcalc rows $path are missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} objects]} {
        error "findings: $path is no JSON: $objects"
    }
    set rows {}
    foreach object $objects {
        set row [dict create]
        foreach key $dcalc_keys {
            if {![dict exists $object $key]} {
                error "findings: a row of $path has no $key"
            }
            set value [dict get $object $key]
            if {$key eq "left_out"} {
                if {$value eq "null"} {
                    set value {}
                }
                foreach pending $value {
                    if {![regexp $dcalc_key_pattern $pending]} {
                        error "findings: a row of $path gives the left-out key \"$pending\", which is no dcalc or playback pending key"
                    }
                }
                dict set row $key $value
                continue
            }
            if {$value eq "null"} {
                if {$key ni {ring_delay nearer}} {
                    error "findings: a row of $path has no value of $key"
                }
                continue
            }
            if {$key eq "load_model" && $value ni {capacitor fitted}} {
                error "findings: a row of $path gives the load model \"$value\", not capacitor or fitted"
            }
            if {$key ni {corner driver cell pin case edge nearer deck load_model} && ![is_number $value]} {
                error "findings: a row of $path gives $key as \"$value\", which is not a number"
            }
            dict set row $key $value
        }
        lappend rows $row
    }
    return $rows
}

# ------------------------------------------------------------------
# Receiver path table
# ------------------------------------------------------------------

namespace eval usecap::findings {
    variable path_keys {corner column slew load p2c_load edge opensta ngspice error_ratio}
}

proc usecap::findings::path_file {corner} {
    return [file join $usecap::build $corner path.json]
}

proc usecap::findings::path_json {rows} {
    variable path_keys
    set objects {}
    foreach row $rows {
        set fields {}
        foreach key $path_keys {
            if {![dict exists $row $key]} {
                error "findings: a path row has no $key"
            }
            set value [dict get $row $key]
            if {$key in {corner column load edge}} {
                lappend fields $key [json::write string $value]
            } elseif {[is_number $value]} {
                lappend fields $key [format %.9g $value]
            } else {
                error "findings: a path row gives $key as \"$value\", which is not a number"
            }
        }
        lappend objects [json::write object {*}$fields]
    }
    return [json::write array {*}$objects]
}

proc usecap::findings::save_path {corner rows} {
    set path [path_file $corner]
    file mkdir [file dirname $path]
    write_file $path "[path_json $rows]\n"
    return $path
}

proc usecap::findings::load_path {path} {
    variable path_keys
    if {![file readable $path]} {
        error "findings: path rows $path are missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} objects]} {
        error "findings: $path is no JSON: $objects"
    }
    if {![llength $objects]} {
        error "findings: $path holds no path row"
    }
    set rows {}
    foreach object $objects {
        set row [dict create]
        foreach key $path_keys {
            if {![dict exists $object $key]} {
                error "findings: a row of $path has no $key"
            }
            set value [dict get $object $key]
            if {$key ni {corner column load edge} && ![is_number $value]} {
                error "findings: a row of $path gives $key as \"$value\", which is not a number"
            }
            dict set row $key $value
        }
        lappend rows $row
    }
    return $rows
}

# One line a pad slew, p2c load and pad edge, with OpenSTA's path delay
# of each column beside ngspice's, which every column shares.
proc usecap::findings::path_text {rows} {
    set columns {}
    set points [dict create]
    foreach row $rows {
        set column [dict get $row column]
        if {$column ni $columns} {
            lappend columns $column
        }
        set key [list [dict get $row corner] [dict get $row slew] [dict get $row load] [dict get $row edge]]
        if {[dict exists $points $key $column]} {
            error "findings: two path rows of column $column at [join $key {, }]"
        }
        dict set points $key $column $row
    }
    set headings [list {corner "" left} {slew (ps)} {load ""} {p2c (fF)} {edge "" left} {ngspice (ps)}]
    foreach column $columns {
        lappend headings [list $column (ps)] [list $column ratio]
    }
    set lines {}
    dict for {key by_column} $points {
        lassign $key corner slew load edge
        set first [lindex [dict values $by_column] 0]
        set line [list $corner [show $slew %.1f 1e12] $load [show [dict get $first p2c_load] %.1f 1e15] $edge \
                      [show [dict get $first ngspice] %.2f 1e12]]
        foreach column $columns {
            if {![dict exists $by_column $column]} {
                error "findings: column $column has no path row at [join $key {, }]"
            }
            set row [dict get $by_column $column]
            if {abs([dict get $row ngspice] - [dict get $first ngspice]) > 1e-15} {
                error "findings: the columns' ngspice delays differ at [join $key {, }]"
            }
            lappend line [show [dict get $row opensta] %.2f 1e12] [show [dict get $row error_ratio] %.3f 1]
        }
        lappend lines $line
    }
    set text [list "Receiver path through sg13g2_IOPadIn: OpenSTA by the pad Liberty of each column against ngspice on the written path" \
                  "(ratio is abs(OpenSTA - ngspice) / max(10% of abs(ngspice), 2 ps))" ""]
    return [join [concat $text [align $headings $lines "  "]] \n]
}

proc usecap::findings::path_report {corner file format output} {
    if {$file ne ""} {
        set files [list $file]
    } elseif {$corner ne ""} {
        set files [list [path_file $corner]]
    } else {
        set files [lsort [glob -nocomplain -types f -directory $usecap::build */path.json]]
        if {![llength $files]} {
            error "findings: no path rows are stored under $usecap::build, so run the path bench or give -file"
        }
    }
    set rows {}
    foreach path $files {
        lappend rows {*}[load_path $path]
    }
    switch -- $format {
        text { set text [path_text $rows] }
        json { set text [path_json $rows] }
        csv {
            variable path_keys
            set lines [list [join $path_keys ,]]
            foreach row $rows {
                lappend lines [join [lmap key $path_keys {dict get $row $key}] ,]
            }
            set text [join $lines \n]
        }
    }
    if {$output ne ""} {
        write_file $output "$text\n"
        return $output
    }
    return $text
}

proc usecap::findings::audit_files {corner file} {
    if {$file ne ""} {
        return [list $file]
    }
    if {$corner ne ""} {
        return [list [file join $usecap::build $corner audit.json]]
    }
    set found [lsort [glob -nocomplain -types f -directory $usecap::build */audit.json]]
    if {![llength $found]} {
        error "findings: no audit is stored under $usecap::build, so run usecap::audit or give -file"
    }
    return $found
}

usecap::define_command usecap::findings \
    {[-corner corner|-file audit_json] [-table audit|dcalc|path] [-format text|csv|json] [-output file] [-histogram file.svg]}

proc usecap::findings {args} {
    set options [parse_options usecap::findings {-corner "" -file "" -table audit -format text -output "" -histogram ""} $args]
    set format [dict get $options -format]
    if {$format ni {text csv json}} {
        error "findings: -format must be text, csv or json, not $format"
    }
    set corner [dict get $options -corner]
    switch -- [dict get $options -table] {
        audit {}
        dcalc {
            return [findings::dcalc_report $corner [dict get $options -file] $format [dict get $options -output]]
        }
        path {
            return [findings::path_report $corner [dict get $options -file] $format [dict get $options -output]]
        }
        default {
            error "findings: -table must be audit, dcalc or path, not [dict get $options -table]"
        }
    }

    set audits {}
    foreach file [findings::audit_files $corner [dict get $options -file]] {
        set audit [findings::load $file]
        set found [dict get [lindex $audit 0] corner]
        if {$corner ne "" && $found ne $corner} {
            error "findings: $file holds corner $found, not $corner"
        }
        lappend audits $audit
    }

    if {[dict get $options -histogram] ne ""} {
        if {[llength $audits] != 1} {
            error "findings: -histogram draws one corner, but [llength $audits] audits are found, so give -corner or -file"
        }
        lassign [lindex $audits 0] header rows
        findings::write_file [dict get $options -histogram] [findings::svg $header $rows]
    }

    switch -- $format {
        text {
            set parts {}
            foreach audit $audits {
                lappend parts [findings::text {*}$audit]
            }
            set text [join $parts \n\n]
        }
        csv {
            set rows {}
            foreach audit $audits {
                lappend rows {*}[lindex $audit 1]
            }
            set text [findings::csv_text $rows]
        }
        json {
            set parts {}
            foreach audit $audits {
                lappend parts [findings::json_report {*}$audit]
            }
            if {[llength $parts] == 1} {
                set text [lindex $parts 0]
            } else {
                set text [json::write array {*}$parts]
            }
        }
    }

    if {[dict get $options -output] ne ""} {
        findings::write_file [dict get $options -output] "$text\n"
        return [dict get $options -output]
    }
    return $text
}

# The dcalc table of one corner, or of every corner stored.
proc usecap::findings::dcalc_report {corner file format output} {
    if {$file ne ""} {
        set files [list $file]
    } elseif {$corner ne ""} {
        set files [list [dcalc_file $corner]]
    } else {
        set files [lsort [glob -nocomplain -types f -directory $usecap::build */dcalc.json]]
        if {![llength $files]} {
            error "findings: no dcalc rows are stored under $usecap::build, so run usecap::dcalc_check or give -file"
        }
    }
    set rows {}
    foreach path $files {
        foreach row [load_dcalc $path] {
            lappend rows [dict replace $row deck [usecap::report_path [dict get $row deck]]]
        }
    }
    switch -- $format {
        text { set text [dcalc_text $rows] }
        csv  { set text [dcalc_csv $rows] }
        json { set text [dcalc_json $rows] }
    }
    if {$output ne ""} {
        write_file $output "$text\n"
        return $output
    }
    return $text
}

# ------------------------------------------------------------------
# Pad pin shift table
# ------------------------------------------------------------------

namespace eval usecap::findings {
    variable pad_shift_keys {driver edge slew load shipped measured shipped_delay measured_delay
                             shift max_capacitance over_max}
}

# The rows of usecap::pad_shifts as a table, a line an output pad and
# edge under two heading lines. A load above the driver's
# max_capacitance is timed all the same and named in its line.
proc usecap::findings::pad_shift_text {rows} {
    variable pad_shift_keys
    set headings {
        {driver  ""          left}
        {edge    ""          left}
        {slew    (ps)}
        {wire    (fF)}
        {pin     shipped}
        {pin     measured}
        {delay   shipped}
        {delay   measured}
        {shift   (ps)}
        {max     capacitance}
        {note    ""          left}
    }
    set lines {}
    foreach row $rows {
        foreach key $pad_shift_keys {
            if {![dict exists $row $key]} {
                error "findings: a pad shift row has no $key"
            }
        }
        set note -
        if {[dict get $row over_max]} {
            set heaviest [expr {[dict get $row load] + max([dict get $row shipped], [dict get $row measured])}]
            set note [format "The load with the pin (%.2f fF) is above the max_capacitance of %s." \
                          [expr {$heaviest * 1e15}] [dict get $row driver]]
        }
        lappend lines [list [dict get $row driver] [dict get $row edge] \
            [show [dict get $row slew] %.1f 1e12] [show [dict get $row load] %.2f 1e15] \
            [show [dict get $row shipped] %.2f 1e15] [show [dict get $row measured] %.2f 1e15] \
            [show [dict get $row shipped_delay] %.2f 1e12] [show [dict get $row measured_delay] %.2f 1e12] \
            [show [dict get $row shift] %+.2f 1e12] [show [dict get $row max_capacitance] %.2f 1e15] \
            $note]
    }
    return [join [align $headings $lines "  "] \n]
}
