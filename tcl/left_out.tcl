# ------------------------------------------------------------------
# left_out.tcl    Left-out rows of signoff/pending
# ------------------------------------------------------------------

namespace eval usecap::left_out {
    variable pending_file [file join $usecap::root signoff pending]
    variable row_sets     {dcalc playback}

    # row text of each set, before its points
    variable row_words {dcalc {project against netlist} playback {capacitor against netlist}}

    # entries by file, once read and once named against the kit
    variable read_cache
    variable named_cache

    # cells of each kit Liberty, by file
    variable kit_cells
}

# ------------------------------------------------------------------
# Reading the rows
# ------------------------------------------------------------------

proc usecap::left_out::row_name {path entry} {
    return "left_out: $path line [dict get $entry line] ([dict get $entry key])"
}

proc usecap::left_out::number {text} {
    return [expr {[string is double -strict $text] ? $text : ""}]
}

# A ratio that a left-out row records must miss its limit.
proc usecap::left_out::missed {name text} {
    if {!([string is double -strict $text] && $text > 1)} {
        error "$name gives the ratio '$text', which does not miss its limit"
    }
    return $text
}

# {kind methods key K line N text T corner C cell C pin P case C ratio R}
proc usecap::left_out::methods_entry {name entry parts text} {
    lassign $parts corner cell pin case
    set figure {-?[0-9]+(?:\.[0-9]+)?}
    if {![regexp "^(?:\[^:\]+: )?ring ($figure) fF, charge ($figure) fF, gap ratio (\\S+) \\(rise ($figure), fall ($figure)\\)(, measured apart)?\$" \
              $text -> ring charge ratio rise fall apart]} {
        error "$name does not read 'ring R fF, charge C fF, gap ratio G (rise G, fall G)'"
    }
    return [dict merge $entry [dict create kind methods corner $corner cell $cell pin $pin case $case \
                                    ratio [missed $name $ratio] ring_ff $ring charge_ff $charge]]
}

# {kind dcalc|playback ... driver D cell C pin P case C points {{SLEW_PS EDGE RATIO} ...}}
proc usecap::left_out::rows_entry {name entry row_set parts text} {
    variable row_words
    lassign $parts corner driver cell pin case
    set words [dict get $row_words $row_set]
    if {![regexp "^$words ratio by slew and edge: (.+)\$" $text -> listed]} {
        error "$name does not read '$words ratio by slew and edge: S ps EDGE G, ...'"
    }
    set points {}
    foreach item [split $listed ,] {
        set item [string trim $item]
        if {![regexp {^([0-9]+\.[0-9]) ps (rise|fall) (\S+)(?: \(capacitor (\S+)\))?$} $item -> slew edge ratio capacitor]} {
            error "$name gives the point '$item', which does not read 'S ps EDGE G' with the slew to 0.1 ps"
        }
        if {$capacitor ne "" && ![string is double -strict $capacitor]} {
            error "$name gives the capacitor ratio '$capacitor' of $slew ps $edge, which is not a number"
        }
        foreach point $points {
            if {[lrange $point 0 1] eq [list $slew $edge]} {
                error "$name gives $slew ps $edge twice"
            }
        }
        lappend points [list $slew $edge [missed $name $ratio]]
    }
    return [dict merge $entry [dict create kind $row_set corner $corner driver $driver cell $cell pin $pin \
                                    case $case points $points]]
}

# {kind path ... slew SECONDS load L edge E ratio R}
proc usecap::left_out::path_entry {name entry parts text} {
    lassign $parts corner slew_ps load edge
    if {![regexp {^OpenSTA (-?[0-9.]+) ps, ngspice (-?[0-9.]+) ps, ratio (\S+)$} $text -> opensta ngspice ratio]} {
        error "$name does not read 'OpenSTA D ps, ngspice D ps, ratio G'"
    }
    return [dict merge $entry [dict create kind path corner $corner slew [expr {$slew_ps * 1e-12}] load $load \
                                    edge $edge ratio [missed $name $ratio]]]
}

# Every left_out row of a pending file, checked for form alone. Any key
# given twice fails, whatever its kind.
proc usecap::left_out::read_pending {path} {
    variable row_sets
    if {![file readable $path]} {
        error "left_out: $path is missing"
    }
    set text [usecap::deck::read_text $path]
    set word {[^/\s:]+}
    set seen [dict create]
    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(\S.*?)\s*$} $line -> key text]} {
            error "left_out: $path line $number ([string trim $line]) gives a key and no text"
        }
        if {[dict exists $seen $key]} {
            error "left_out: $path line $number gives the key $key a second time (first at line [dict get $seen $key])"
        }
        dict set seen $key $number
        if {![string match left_out:* $key]} continue

        set entry [dict create key $key line $number text $text]
        set name "left_out: $path line $number ($key)"
        if {[regexp "^left_out:([join $row_sets |]):($word)/($word)/($word)/($word)/($word)\$" $key -> row_set corner driver cell pin case]} {
            lappend entries [rows_entry $name $entry $row_set [list $corner $driver $cell $pin $case] $text]
        } elseif {[regexp "^left_out:path:($word)/(\[0-9\]+)ps/($word)/(rise|fall)\$" $key -> corner slew load edge]} {
            lappend entries [path_entry $name $entry [list $corner $slew $load $edge] $text]
        } elseif {[regexp "^left_out:($word)/($word)/($word)/($word)\$" $key -> corner cell pin case]} {
            lappend entries [methods_entry $name $entry [list $corner $cell $pin $case] $text]
        } else {
            error "$name is no left_out key of a form that the file's head comment gives"
        }
    }
    return $entries
}

# ------------------------------------------------------------------
# Names against the kit
# ------------------------------------------------------------------

proc usecap::left_out::stdcell_has {path cell} {
    variable kit_cells
    if {![info exists kit_cells($path)]} {
        set kit_cells($path) [regexp -all -inline {\ycell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} [usecap::deck::read_text $path]]
    }
    return [expr {[lsearch -exact $kit_cells($path) $cell] >= 0}]
}

# Corner, pad cell, pin, bias case and driver of every entry must be the
# kit's. The pad cells are read from the corner's pad Liberty, whose cell
# list is the same at every corner.
proc usecap::left_out::check_names {path entries corner} {
    set library [dict get $corner library]
    set corners [usecap::corner::names [dict get $corner kit]]
    foreach entry $entries {
        set name [row_name $path $entry]
        set corner_name [dict get $entry corner]
        if {$corner_name ni $corners} {
            error "$name names the corner $corner_name, which the kit does not have"
        }
        if {[dict get $entry kind] eq "path"} continue

        set cell [dict get $entry cell]
        if {![dict exists $library cells $cell]} {
            error "$name names the cell $cell, which the kit does not have ([usecap::report_path [dict get $corner lib]])"
        }
        set pin [dict get $entry pin]
        set pins [usecap::audit_pins $library $cell]
        if {$pin ni $pins} {
            error "$name names the pin $pin, which is no pin of $cell with a capacitance ([join $pins {, }])"
        }
        set cases [usecap::audit_cases $library $cell $pin]
        if {[dict get $entry case] ni $cases} {
            error "$name names the case [dict get $entry case], which $cell/$pin does not have ([join $cases {, }])"
        }
        if {[dict exists $entry driver] && ![stdcell_has [dict get $corner stdcell_lib] [dict get $entry driver]]} {
            error "$name names the driver [dict get $entry driver], which the kit does not have\
                   ([usecap::report_path [dict get $corner stdcell_lib]])"
        }
    }
}

# The entries of the pending file, read and named once a process.
proc usecap::left_out::entries {corner} {
    variable pending_file
    variable read_cache
    variable named_cache
    set path $pending_file
    if {![info exists read_cache($path)]} {
        set read_cache($path) [read_pending $path]
    }
    if {![info exists named_cache($path)]} {
        check_names $path $read_cache($path) $corner
        set named_cache($path) 1
    }
    return $read_cache($path)
}

proc usecap::left_out::of_kind {corner kind} {
    set found {}
    foreach entry [entries $corner] {
        if {[dict get $entry kind] eq $kind && [dict get $entry corner] eq [dict get $corner name]} {
            lappend found $entry
        }
    }
    return $found
}

# ------------------------------------------------------------------
# Methods set
# ------------------------------------------------------------------

# The key of a case at the corner, or "" where the case is kept.
proc usecap::left_out::methods_key {corner cell pin case} {
    foreach entry [of_kind $corner methods] {
        if {[list [dict get $entry cell] [dict get $entry pin] [dict get $entry case]] eq [list $cell $pin $case]} {
            return [dict get $entry key]
        }
    }
    return ""
}

proc usecap::left_out::methods_at {corner} {
    return [of_kind $corner methods]
}

# The items of a whole set less those that rows of one kind leave out.
# Returns {kept ITEMS left {{KEY ITEM} ...}}. A row of the corner that
# names no item of the set fails.
proc usecap::left_out::split_whole {corner kind items key_of what} {
    set kept {}
    set left {}
    foreach item $items {
        set key [$key_of $corner $item]
        if {$key eq ""} {
            lappend kept $item
        } else {
            lappend left [list $key $item]
        }
    }
    set named [lmap pair $left {lindex $pair 0}]
    foreach entry [of_kind $corner $kind] {
        if {[dict get $entry key] ni $named} {
            error "[row_name $usecap::left_out::pending_file $entry] names no $what at [dict get $corner name]"
        }
    }
    return [dict create kept $kept left $left]
}

proc usecap::left_out::item_key {corner item} {
    return [methods_key $corner {*}$item]
}

# Cases {cell pin case} of the methods set.
proc usecap::left_out::split_methods {corner items} {
    return [split_whole $corner methods $items item_key "case of the methods set"]
}

# ------------------------------------------------------------------
# dcalc and playback sets
# ------------------------------------------------------------------

# The point of an entry that a row matches, as its index, or -1. Slews
# are given to 0.1 ps.
proc usecap::left_out::point_of {entry row} {
    foreach field {driver cell pin case} {
        if {[dict get $entry $field] ne [dict get $row $field]} {
            return -1
        }
    }
    set slew_ps [expr {[dict get $row slew] * 1e12}]
    set index 0
    foreach point [dict get $entry points] {
        lassign $point slew edge
        if {$edge eq [dict get $row edge] && abs($slew - $slew_ps) <= 0.05 + 1e-9} {
            return $index
        }
        incr index
    }
    return -1
}

proc usecap::left_out::check_row {row} {
    foreach key {corner driver cell pin case slew edge} {
        if {![dict exists $row $key]} {
            error "left_out: a dcalc row has no $key"
        }
    }
    set slew [dict get $row slew]
    if {![string is double -strict $slew]} {
        error "left_out: a dcalc row gives the slew '$slew', which is not a number"
    }
}

# The key of a dcalc row in one set, or "" where the row is kept.
proc usecap::left_out::row_key {corner row_set row} {
    variable row_sets
    if {$row_set ni $row_sets} {
        error "left_out: no row set $row_set (sets: [join $row_sets {, }])"
    }
    check_row $row
    if {[dict get $row corner] ne [dict get $corner name]} {
        error "left_out: a dcalc row of [dict get $row corner] is split at [dict get $corner name]"
    }
    foreach entry [of_kind $corner $row_set] {
        if {[point_of $entry $row] >= 0} {
            return [dict get $entry key]
        }
    }
    return ""
}

proc usecap::left_out::row_keys {corner row} {
    variable row_sets
    set keys {}
    foreach row_set $row_sets {
        set key [row_key $corner $row_set $row]
        if {$key ne ""} {
            lappend keys $key
        }
    }
    return $keys
}

# The rows of a whole dcalc or playback set less those left out.
# Returns {kept ROWS left {{KEY ROW} ...}}. A point of a row of the
# corner that no row of the set matches fails.
proc usecap::left_out::split_rows {corner row_set rows} {
    set kept {}
    set left {}
    set matched {}
    foreach row $rows {
        set key [row_key $corner $row_set $row]
        if {$key eq ""} {
            lappend kept $row
            continue
        }
        lappend left [list $key $row]
        foreach entry [of_kind $corner $row_set] {
            set index [point_of $entry $row]
            if {$index >= 0} {
                lappend matched [list [dict get $entry key] $index]
            }
        }
    }
    foreach entry [of_kind $corner $row_set] {
        set index 0
        foreach point [dict get $entry points] {
            if {[list [dict get $entry key] $index] ni $matched} {
                lassign $point slew edge
                error "[row_name $usecap::left_out::pending_file $entry] names $slew ps $edge, which is no row of the $row_set set at [dict get $corner name]"
            }
            incr index
        }
    }
    return [dict create kept $kept left $left]
}

# ------------------------------------------------------------------
# Receiver path set
# ------------------------------------------------------------------

proc usecap::left_out::path_key {corner row} {
    foreach key {corner slew load edge} {
        if {![dict exists $row $key]} {
            error "left_out: a path row has no $key"
        }
    }
    set slew [dict get $row slew]
    if {![string is double -strict $slew]} {
        error "left_out: a path row gives the slew '$slew', which is not a number"
    }
    foreach entry [of_kind $corner path] {
        if {[dict get $entry corner] eq [dict get $row corner] && [dict get $entry load] eq [dict get $row load]
            && [dict get $entry edge] eq [dict get $row edge] && abs([dict get $entry slew] - $slew) <= 0.5e-12} {
            return [dict get $entry key]
        }
    }
    return ""
}

# The rows of a whole receiver path column.
proc usecap::left_out::split_paths {corner rows} {
    return [split_whole $corner path $rows path_key "path of the set"]
}

# ------------------------------------------------------------------
# Rows as the pending file gives them
# ------------------------------------------------------------------

proc usecap::left_out::methods_row {corner cell pin case ring charge ratio rise fall {apart 0}} {
    set label [dict get {c2p_en=1 {driver on} c2p=1 {c2p high} c2p_en=0 {driver off} c2p=0 {c2p low} switching switching
                         p2c_open {p2c open}} $case]
    if {$pin eq "pad"} {
        set label "pad pin, $label"
    }
    return [format "%-72s %s: ring %.3f fF, charge %.3f fF, gap ratio %.3f (rise %.3f, fall %.3f)%s" \
                "left_out:[dict get $corner name]/$cell/$pin/$case" $label [expr {$ring * 1e15}] [expr {$charge * 1e15}] \
                $ratio $rise $fall [expr {$apart ? ", measured apart" : ""}]]
}

# One row a driver, pin and case, with each missed slew and edge. A
# point {SLEW_PS EDGE RATIO ?CAPACITOR?} of a row gated on the fitted
# load gives the capacitor's ratio too.
proc usecap::left_out::rows_row {row_set key points} {
    variable row_words
    set items [lmap point $points {
        set item [format "%.1f ps %s %.3f" {*}[lrange $point 0 2]]
        if {[llength $point] > 3} {
            append item [format " (capacitor %.3f)" [lindex $point 3]]
        }
        set item
    }]
    return [format "%-90s %s ratio by slew and edge: %s" $key [dict get $row_words $row_set] [join $items {, }]]
}

proc usecap::left_out::path_row {row} {
    return [format "%-55s OpenSTA %.2f ps, ngspice %.2f ps, ratio %.3f" \
                [format "left_out:path:%s/%.0fps/%s/%s" [dict get $row corner] [expr {[dict get $row slew] * 1e12}] \
                     [dict get $row load] [dict get $row edge]] \
                [expr {[dict get $row opensta] * 1e12}] [expr {[dict get $row ngspice] * 1e12}] [dict get $row error_ratio]]
}
