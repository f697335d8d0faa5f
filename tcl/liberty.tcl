# ------------------------------------------------------------------
# liberty.tcl    Liberty header, pin and timing reader
# ------------------------------------------------------------------

namespace eval usecap::liberty {
    namespace export read pin cross_check first_load

    variable number_re {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    variable threshold_names {
        input_threshold_pct_rise
        input_threshold_pct_fall
        output_threshold_pct_rise
        output_threshold_pct_fall
        slew_lower_threshold_pct_rise
        slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise
        slew_upper_threshold_pct_fall
    }

    variable cap_units {
        pf  1e-12
        ff  1e-15
    }
    variable time_units {
        ns  1e-9
        ps  1e-12
    }
    variable voltage_units {
        v   1.0
        mv  1e-3
    }
    variable power_units {
        w   1.0
        mw  1e-3
        uw  1e-6
        nw  1e-9
        pw  1e-12
    }

    # Relative tolerance against OpenSTA, which keeps capacitances as floats.
    variable cross_tolerance 1e-6
}

# ------------------------------------------------------------------
# Error helpers
# ------------------------------------------------------------------

proc usecap::liberty::Fail {path line message} {
    error "liberty: $path:$line: $message"
}

proc usecap::liberty::Number {path line what text} {
    variable number_re
    if {![regexp $number_re $text]} {
        Fail $path $line "$what is not a number: '$text'"
    }
    # Convert with scan rather than expr, so a leading zero is not octal.
    return [scan $text %g]
}

proc usecap::liberty::NumberList {path line what texts} {
    set numbers {}
    foreach word [regexp -all -inline {[^\s,\\]+} [join $texts ,]] {
        lappend numbers [Number $path $line $what $word]
    }
    return $numbers
}

# Divides by the whole reciprocal of the scale where there is one, so
# 39.2183 ff gives 3.92183e-14 and not 3.9218300000000005e-14.
proc usecap::liberty::Convert {value scale} {
    set divisor [expr {1.0 / $scale}]
    if {abs($divisor - round($divisor)) < 1e-9 * $divisor} {
        return [expr {$value / double(round($divisor))}]
    }
    return [expr {$value * $scale}]
}

proc usecap::liberty::Unquote {token} {
    if {[string index $token 0] ne "\""} {
        return $token
    }
    set body [string range $token 1 end-1]
    if {[string first \\ $body] >= 0} {
        regsub -all {\\[ \t\r]*\n} $body { } body
    }
    return $body
}

# ------------------------------------------------------------------
# Tokenizer
# ------------------------------------------------------------------

# Strings keep their quotes so the parser can tell them from names.
proc usecap::liberty::Tokenize {path text} {
    set pattern {"[^"]*"|/\*(?:[^*]|\*+[^*/])*\*+/|[{}();:,]|\\[ \t\r]*\n|(?:[^\s{}();:,"\\/]|/(?!\*))+|\S}

    set newlines {}
    foreach pair [regexp -all -indices -inline \n $text] {
        lappend newlines [lindex $pair 0]
    }
    lappend newlines [string length $text]

    set line     1
    set next_nl  [lindex $newlines 0]
    set nl_index 0
    set tokens   {}

    foreach pair [regexp -all -indices -inline $pattern $text] {
        lassign $pair first last
        while {$first > $next_nl} {
            incr line
            set next_nl [lindex $newlines [incr nl_index]]
        }
        set token [string range $text $first $last]

        switch -- [string index $token 0] {
            "\"" {
                if {$first == $last} {
                    Fail $path $line "unterminated string"
                }
                # A string may only run on with a line continuation.  A
                # bare newline means a lost quote, reported where it began.
                if {[string first \n $token] >= 0
                        && [string first \n [regsub -all {\\[ \t\r]*\n} $token ""]] >= 0} {
                    Fail $path $line "unterminated string"
                }
            }
            "/" {
                if {[string index $token 1] eq "*"} {
                    continue
                }
                if {$first == $last && [string index $text $last+1] eq "*"} {
                    Fail $path $line "unterminated comment"
                }
            }
            "\\" {
                if {[string index $token end] ne "\n"} {
                    Fail $path $line "backslash not at the end of a line"
                }
                continue
            }
        }
        lappend tokens $token $line
    }
    return [list $tokens $line]
}

# ------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------

# Builds the statement tree of the library group.  Every statement is
# a list:
#   A  name value line          simple attribute
#   C  name args  line          complex attribute
#   G  name args  line items    group
# With stop_at_cell set, parsing ends at the first cell group of the
# library, and with partial set an end of text inside the library
# group is accepted as well.
proc usecap::liberty::Parse {path text stop_at_cell partial} {
    lassign [Tokenize $path $text] tokens last_line
    set count [llength $tokens]

    set i       0
    set stack   {}
    set items   {}
    set library {}

    while {$i < $count} {
        set token [lindex $tokens $i]
        set line  [lindex $tokens $i+1]

        # group end
        if {$token eq "\}"} {
            if {[llength $stack] == 0} {
                Fail $path $line "unexpected '\}' outside the library group"
            }
            lassign [lindex $stack end] name arguments open_line parent
            set stack [lrange $stack 0 end-1]
            lappend parent [list G $name $arguments $open_line $items]
            set items $parent
            incr i 2
            if {[lindex $tokens $i] eq ";"} {
                incr i 2
            }
            if {[llength $stack] == 0} {
                set library [lindex $items end]
                if {$i < $count} {
                    Fail $path [lindex $tokens $i+1] "text after the end of library\
                        [lindex $library 2 0] (closed at line $line)"
                }
            }
            continue
        }

        if {[string length $token] == 1 && [string first $token "{}();:,"] >= 0} {
            Fail $path $line "unexpected '$token'"
        }
        if {[string index $token 0] eq "\""} {
            Fail $path $line "expected an attribute or group name, found $token"
        }
        set name $token
        incr i 2
        set separator [lindex $tokens $i]

        # simple attribute
        if {$separator eq ":"} {
            incr i 2
            set value [lindex $tokens $i]
            set value_line [lindex $tokens $i+1]
            if {$i >= $count || ([string length $value] == 1 && [string first $value "{}();:,"] >= 0)} {
                Fail $path $line "attribute $name has no value"
            }
            incr i 2
            if {[lindex $tokens $i] ne ";"} {
                Fail $path $value_line "missing ';' after attribute $name"
            }
            incr i 2
            if {[llength $stack] == 0} {
                Fail $path $line "attribute $name outside the library group"
            }
            lappend items [list A $name [Unquote $value] $line]
            continue
        }

        if {$separator ne "("} {
            Fail $path $line "expected ':' or '(' after '$name'"
        }

        # argument list
        set arguments {}
        while 1 {
            incr i 2
            if {$i >= $count} {
                Fail $path $last_line "end of file inside the arguments of $name (line $line)"
            }
            set argument [lindex $tokens $i]
            if {$argument eq ")"} {
                break
            }
            if {$argument eq ","} {
                continue
            }
            # bit range such as A[5:0]
            if {$argument eq ":" && [llength $arguments] > 0} {
                incr i 2
                set low [lindex $tokens $i]
                if {[string length $low] == 1 && [string first $low "{}();:,"] >= 0} {
                    Fail $path [lindex $tokens $i+1] "unexpected '$low' in the arguments of $name"
                }
                lset arguments end "[lindex $arguments end]:$low"
                continue
            }
            if {[string length $argument] == 1 && [string first $argument "{}(;:"] >= 0} {
                Fail $path [lindex $tokens $i+1] "unexpected '$argument' in the arguments of $name"
            }
            lappend arguments [Unquote $argument]
        }
        set close_line [lindex $tokens $i+1]
        incr i 2
        set after [lindex $tokens $i]

        # complex attribute
        if {$after eq ";"} {
            incr i 2
            if {[llength $stack] == 0} {
                Fail $path $line "attribute $name outside the library group"
            }
            lappend items [list C $name $arguments $line]
            continue
        }

        if {$after ne "\{"} {
            Fail $path $close_line "missing ';' after attribute $name"
        }

        # group start
        if {[llength $stack] == 0} {
            if {$name ne "library"} {
                Fail $path $line "expected a library group, found $name"
            }
        } elseif {$stop_at_cell && $name eq "cell" && [llength $stack] == 1} {
            set library [list G {*}[lrange [lindex $stack 0] 0 2] $items]
            return $library
        }
        lappend stack [list $name $arguments $line $items]
        set items {}
        incr i 2
    }

    if {[llength $stack] == 1 && $partial} {
        return [list G {*}[lrange [lindex $stack 0] 0 2] $items]
    }
    if {[llength $stack] > 0} {
        lassign [lindex $stack end] name arguments open_line
        Fail $path $last_line "end of file inside $name ([join $arguments {, }])\
            opened at line $open_line"
    }
    if {$library eq ""} {
        Fail $path $last_line "no library group"
    }
    return $library
}

# ------------------------------------------------------------------
# Units
# ------------------------------------------------------------------

proc usecap::liberty::UnitScale {path line what text table} {
    set unit_re {^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*$}
    if {![regexp $unit_re $text -> multiplier unit]
            || ![dict exists $table [string tolower $unit]]} {
        Fail $path $line "unknown $what '$text'"
    }
    return [expr {[scan $multiplier %g] * [dict get $table [string tolower $unit]]}]
}

# ------------------------------------------------------------------
# Library header
# ------------------------------------------------------------------

proc usecap::liberty::Header {path library} {
    variable threshold_names
    variable cap_units
    variable time_units
    variable voltage_units
    variable power_units

    lassign $library - - arguments library_line items
    set library_name [lindex $arguments 0]

    set simple     {}
    set complex    {}
    set conditions {}
    set rails      {}
    foreach item $items {
        lassign $item kind name value line sub
        switch -- $kind {
            A {
                dict set simple $name [list $value $line]
            }
            C {
                if {$name eq "voltage_map"} {
                    lappend rails [list $value $line]
                } else {
                    dict set complex $name [list $value $line]
                }
            }
            G {
                if {$name eq "operating_conditions"} {
                    lappend conditions $item
                }
            }
        }
    }

    set header {}

    # units
    if {![dict exists $complex capacitive_load_unit]} {
        Fail $path $library_line "library $library_name has no capacitive_load_unit"
    }
    lassign [dict get $complex capacitive_load_unit] load_unit line
    lassign $load_unit multiplier unit
    if {[llength $load_unit] != 2 || ![dict exists $cap_units [string tolower $unit]]} {
        Fail $path $line "unknown capacitive_load_unit ([join $load_unit ,])"
    }
    dict set header capacitive_load_unit $load_unit
    dict set header cap_scale [expr {[Number $path $line capacitive_load_unit $multiplier]
                                     * [dict get $cap_units [string tolower $unit]]}]

    foreach {attribute key table} [list \
            time_unit    time_scale    $time_units \
            voltage_unit voltage_scale $voltage_units] {
        if {![dict exists $simple $attribute]} {
            Fail $path $library_line "library $library_name has no $attribute"
        }
        lassign [dict get $simple $attribute] text line
        dict set header $attribute $text
        dict set header $key [UnitScale $path $line $attribute $text $table]
    }

    # supply rails
    set voltage_map {}
    foreach rail $rails {
        lassign $rail arguments line
        if {[llength $arguments] != 2} {
            Fail $path $line "voltage_map needs a rail name and a voltage"
        }
        lassign $arguments rail_name volts
        dict set voltage_map $rail_name \
            [Convert [Number $path $line "voltage_map $rail_name" $volts] \
                 [dict get $header voltage_scale]]
    }
    dict set header voltage_map $voltage_map

    # nominal corner
    foreach attribute {nom_voltage nom_temperature nom_process} {
        if {![dict exists $simple $attribute]} {
            Fail $path $library_line "library $library_name has no $attribute"
        }
        lassign [dict get $simple $attribute] text line
        dict set header $attribute [Number $path $line $attribute $text]
    }

    # operating conditions
    set default_name ""
    if {[dict exists $simple default_operating_conditions]} {
        set default_name [lindex [dict get $simple default_operating_conditions] 0]
    }
    set chosen {}
    if {$default_name ne ""} {
        foreach group $conditions {
            if {[lindex $group 2 0] eq $default_name} {
                set chosen $group
            }
        }
        if {$chosen eq ""} {
            lassign [dict get $simple default_operating_conditions] - line
            Fail $path $line "default_operating_conditions $default_name names no\
                operating_conditions group"
        }
    } elseif {[llength $conditions] == 1} {
        set chosen [lindex $conditions 0]
    } elseif {[llength $conditions] == 0} {
        Fail $path $library_line "library $library_name has no operating_conditions"
    } else {
        Fail $path $library_line "library $library_name has [llength $conditions]\
            operating_conditions groups and no default_operating_conditions"
    }
    lassign $chosen - - arguments line items
    set condition [dict create name [lindex $arguments 0]]
    foreach attribute {process temperature voltage} {
        set found 0
        foreach item $items {
            lassign $item kind name value value_line
            if {$kind eq "A" && $name eq $attribute} {
                dict set condition $attribute \
                    [Number $path $value_line $attribute $value]
                set found 1
            }
        }
        if {!$found} {
            Fail $path $line "operating_conditions [dict get $condition name] has no $attribute"
        }
    }
    dict set header operating_conditions $condition

    # thresholds
    set thresholds {}
    foreach attribute $threshold_names {
        if {![dict exists $simple $attribute]} {
            Fail $path $library_line "library $library_name has no $attribute"
        }
        lassign [dict get $simple $attribute] text line
        dict set thresholds $attribute [Number $path $line $attribute $text]
    }
    dict set header thresholds $thresholds

    # slews as stated, and the input edge
    dict set header slew_derate_from_library 1.0
    if {[dict exists $simple slew_derate_from_library]} {
        lassign [dict get $simple slew_derate_from_library] text line
        set derate [Number $path $line slew_derate_from_library $text]
        if {!($derate > 0)} {
            Fail $path $line "slew_derate_from_library $text is not positive"
        }
        dict set header slew_derate_from_library $derate
    }
    dict set header leakage_scale ""
    if {[dict exists $simple leakage_power_unit]} {
        lassign [dict get $simple leakage_power_unit] text line
        dict set header leakage_power_unit $text
        dict set header leakage_scale [UnitScale $path $line leakage_power_unit $text $power_units]
    }
    set waveforms {}
    foreach item $items {
        if {[lindex $item 0] eq "G" && [lindex $item 1] eq "normalized_driver_waveform"} {
            lappend waveforms [lindex $item 3]
        }
    }
    dict set header driver_waveforms $waveforms

    return $header
}

# ------------------------------------------------------------------
# Table templates
# ------------------------------------------------------------------

proc usecap::liberty::Templates {path library} {
    set templates {}
    foreach item [lindex $library 4] {
        lassign $item kind name arguments line items
        if {$kind ne "G" || $name ne "lu_table_template"} {
            continue
        }
        set template [dict create line $line \
            variable_1 "" variable_2 "" index_1 {} index_2 {}]
        foreach entry $items {
            lassign $entry entry_kind entry_name value entry_line
            switch -- $entry_kind/$entry_name {
                A/variable_1 - A/variable_2 {
                    dict set template $entry_name $value
                }
                C/index_1 - C/index_2 {
                    dict set template $entry_name \
                        [NumberList $path $entry_line $entry_name $value]
                }
            }
        }
        dict set templates [lindex $arguments 0] $template
    }
    return $templates
}

# ------------------------------------------------------------------
# Cells, pins and timing arcs
# ------------------------------------------------------------------

proc usecap::liberty::Table {path templates name arguments line items} {
    set template_name [lindex $arguments 0]
    if {$template_name eq "scalar"} {
        set template [dict create variable_1 "" variable_2 "" index_1 {} index_2 {}]
    } elseif {[dict exists $templates $template_name]} {
        set template [dict get $templates $template_name]
    } else {
        Fail $path $line "$name uses unknown lu_table_template '$template_name'"
    }

    set table [dict create \
        line       $line \
        template   $template_name \
        variable_1 [dict get $template variable_1] \
        variable_2 [dict get $template variable_2] \
        index_1    [dict get $template index_1] \
        index_2    [dict get $template index_2]]
    foreach entry $items {
        lassign $entry kind entry_name value entry_line
        if {$kind eq "C" && ($entry_name eq "index_1" || $entry_name eq "index_2")} {
            dict set table $entry_name [NumberList $path $entry_line $entry_name $value]
        }
        if {$kind eq "C" && $entry_name eq "values"} {
            set rows {}
            foreach row $value {
                lappend rows [NumberList $path $entry_line values [list $row]]
            }
            dict set table values $rows
        }
    }
    return $table
}

proc usecap::liberty::Timing {path templates line items} {
    set timing [dict create line $line related_pin "" timing_type "" timing_sense "" tables {}]
    foreach item $items {
        lassign $item kind name value item_line sub
        switch -- $kind {
            A {
                if {$name in {related_pin timing_type timing_sense}} {
                    dict set timing $name $value
                }
            }
            G {
                set has_values 0
                foreach entry $sub {
                    if {[lindex $entry 0] eq "C" && [lindex $entry 1] eq "values"} {
                        set has_values 1
                        break
                    }
                }
                if {$has_values} {
                    dict set timing tables $name \
                        [Table $path $templates $name $value $item_line $sub]
                }
            }
        }
    }
    return $timing
}

proc usecap::liberty::Pin {path scale templates cell_name pin_name line items} {
    set pin [dict create line $line direction "" three_state "" timing {}]
    foreach item $items {
        lassign $item kind name value item_line sub
        switch -- $kind/$name {
            A/direction - A/three_state - A/function {
                dict set pin $name $value
            }
            A/capacitance - A/rise_capacitance - A/fall_capacitance - A/max_capacitance {
                dict set pin $name [Convert [Number $path $item_line $name $value] $scale]
            }
            C/rise_capacitance_range - C/fall_capacitance_range {
                if {[llength $value] != 2} {
                    Fail $path $item_line "$name needs two values"
                }
                set range {}
                foreach bound $value {
                    lappend range [Convert [Number $path $item_line $name $bound] $scale]
                }
                dict set pin $name $range
            }
            G/timing {
                dict lappend pin timing [Timing $path $templates $item_line $sub]
            }
        }
    }
    if {[dict get $pin direction] eq ""} {
        Fail $path $line "pin $pin_name of cell $cell_name has no direction"
    }
    return $pin
}

proc usecap::liberty::Cell {path scale templates cell_name line items} {
    set pins {}
    foreach item $items {
        lassign $item kind name arguments item_line sub
        if {$kind ne "G"} {
            continue
        }
        switch -- $name {
            pin {
                foreach pin_name $arguments {
                    if {[dict exists $pins $pin_name]} {
                        Fail $path $item_line "pin $pin_name of cell $cell_name is defined twice"
                    }
                    dict set pins $pin_name \
                        [Pin $path $scale $templates $cell_name $pin_name $item_line $sub]
                }
            }
            bus - bundle {
                Fail $path $item_line "$name [join $arguments {, }] in cell $cell_name\
                    is not supported"
            }
        }
    }
    return [dict create line $line pins $pins]
}

# ------------------------------------------------------------------
# Public procs
# ------------------------------------------------------------------

proc usecap::liberty::read {path args} {
    set header_only 0
    set only_cells ""
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            -header_only { set header_only 1 }
            -cells {
                if {![llength $args]} {
                    error "liberty: option -cells needs a list of cells"
                }
                set args [lassign $args only_cells]
            }
            default {
                error "liberty: unknown option '$option', expected -header_only or -cells"
            }
        }
    }

    set path [file normalize $path]
    if {[catch {open $path r} channel]} {
        error "liberty: cannot read $path: $channel"
    }
    fconfigure $channel -encoding iso8859-1 -translation auto
    set text [::read $channel]
    close $channel

    # Parse only the text ahead of the first cell line when the header
    # is wanted.  If the cut lands inside a comment or string, the whole
    # file is parsed instead.
    set library ""
    if {$header_only && [regexp -indices -line {^[ \t]*cell[ \t]*\(} $text match]} {
        set head [string range $text 0 [lindex $match 0]-1]
        if {[catch {Parse $path $head 1 1} library]} {
            set library ""
        }
    }
    if {$library eq ""} {
        set library [Parse $path $text $header_only 0]
    }

    set header    [Header $path $library]
    set templates [Templates $path $library]
    set scale     [dict get $header cap_scale]

    # cells
    set cells {}
    if {!$header_only} {
        foreach item [lindex $library 4] {
            lassign $item kind name arguments line items
            if {$kind ne "G" || $name ne "cell"} {
                continue
            }
            set cell_name [lindex $arguments 0]
            if {$only_cells ne "" && $cell_name ni $only_cells} {
                continue
            }
            if {[dict exists $cells $cell_name]} {
                Fail $path $line "cell $cell_name is defined twice"
            }
            dict set cells $cell_name [Cell $path $scale $templates $cell_name $line $items]
        }
    }

    foreach cell_name $only_cells {
        if {![dict exists $cells $cell_name]} {
            error "liberty: $path: no cell $cell_name"
        }
    }

    return [dict create \
        file      $path \
        library   [lindex $library 2 0] \
        header    $header \
        templates $templates \
        cells     $cells]
}

proc usecap::liberty::pin {lib cell_name pin_name} {
    set path [dict get $lib file]
    if {![dict exists $lib cells $cell_name]} {
        error "liberty: $path: no cell $cell_name"
    }
    if {![dict exists $lib cells $cell_name pins $pin_name]} {
        error "liberty: $path: cell $cell_name has no pin $pin_name"
    }
    return [dict get $lib cells $cell_name pins $pin_name]
}

# Resolves each transition the way OpenSTA does: a range wins over
# rise_ or fall_capacitance, which wins over capacitance.  A transition
# with no value of its own is left out, so OpenSTA's default pin
# capacitance shows up as a mismatch.
proc usecap::liberty::CapBounds {pin} {
    set lows  {}
    set highs {}
    foreach rf {rise fall} {
        if {[dict exists $pin ${rf}_capacitance_range]} {
            lassign [dict get $pin ${rf}_capacitance_range] low high
        } elseif {[dict exists $pin ${rf}_capacitance]} {
            set low  [dict get $pin ${rf}_capacitance]
            set high $low
        } elseif {[dict exists $pin capacitance]} {
            set low  [dict get $pin capacitance]
            set high $low
        } else {
            continue
        }
        lappend lows $low
        lappend highs $high
    }
    if {[llength $lows] == 0} {
        return {}
    }
    return [list [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$highs]]
}

proc usecap::liberty::cross_check {lib args} {
    variable cross_tolerance

    set path [dict get $lib file]
    set cell_names [dict keys [dict get $lib cells]]
    foreach {option value} $args {
        if {$option ne "-cells"} {
            error "liberty: unknown option '$option', expected -cells"
        }
        set cell_names $value
    }

    # library in OpenSTA
    set library_name [dict get $lib library]
    set sta_library [sta::find_liberty $library_name]
    if {$sta_library eq "NULL"} {
        if {[catch {read_liberty $path} message]} {
            error "liberty: OpenSTA cannot read $path: $message"
        }
        set sta_library [sta::find_liberty $library_name]
        if {$sta_library eq "NULL"} {
            error "liberty: OpenSTA has no library $library_name after reading $path"
        }
    }
    set sta_path [file normalize [sta::liberty_library_property $sta_library filename]]
    if {$sta_path ne $path} {
        error "liberty: library $library_name is loaded in OpenSTA from $sta_path, not $path"
    }
    set scene [sta::cmd_scene]

    set compared 0
    foreach cell_name $cell_names {
        if {![dict exists $lib cells $cell_name]} {
            error "liberty: $path: no cell $cell_name"
        }
        set sta_cell [$sta_library find_liberty_cell $cell_name]
        if {$sta_cell eq "NULL"} {
            error "liberty: $path: OpenSTA has no cell $cell_name"
        }
        dict for {pin_name pin} [dict get $lib cells $cell_name pins] {
            set bounds [CapBounds $pin]
            if {$bounds eq ""} {
                continue
            }
            set port [$sta_cell find_liberty_port $pin_name]
            if {$port eq "NULL"} {
                error "liberty: $path: OpenSTA has no pin $pin_name in cell $cell_name"
            }
            # min and max against OpenSTA
            foreach ours $bounds min_max {min max} {
                set theirs [$port capacitance $scene $min_max]
                set limit [expr {$cross_tolerance * max(abs($ours), abs($theirs))}]
                if {abs($ours - $theirs) > $limit} {
                    error [format "liberty: %s: cell %s pin %s %s capacitance\
                        %.7g fF here, %.7g fF in OpenSTA" $path $cell_name \
                        $pin_name $min_max [expr {$ours * 1e15}] [expr {$theirs * 1e15}]]
                }
            }
            incr compared
        }
    }

    if {$compared == 0} {
        error "liberty: $path: no pin with a capacitance in\
            [llength $cell_names] cell(s), nothing compared"
    }
    return $compared
}

proc usecap::liberty::first_load {lib cell_name pin_name} {
    set pin  [pin $lib $cell_name $pin_name]
    set path [dict get $lib file]

    set direction [dict get $pin direction]
    if {$direction ne "output" && $direction ne "inout"} {
        error "liberty: $path: cell $cell_name pin $pin_name is $direction,\
            not output or inout"
    }

    # Liberty takes a timing group without timing_type as combinational.
    foreach timing [dict get $pin timing] {
        if {[dict get $timing timing_type] ni {combinational ""}} {
            continue
        }
        if {![dict exists $timing tables cell_rise]} {
            continue
        }
        set table [dict get $timing tables cell_rise]
        if {[dict get $table variable_2] ne "total_output_net_capacitance"} {
            continue
        }
        set loads [dict get $table index_2]
        if {[llength $loads] == 0} {
            continue
        }
        return [Convert [lindex $loads 0] [dict get $lib header cap_scale]]
    }
    error "liberty: $path: cell $cell_name pin $pin_name has no combinational\
        cell_rise table indexed by total_output_net_capacitance"
}
