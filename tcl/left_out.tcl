# ------------------------------------------------------------------
# left_out.tcl    Left-out cases and rows by pending key
# ------------------------------------------------------------------

namespace eval usecap::left_out {
    variable methods_file [file join $usecap::root bench left_out.tcl]
    variable rows_file    [file join $usecap::root bench dcalc_left_out.tcl]
    variable paths_file   [file join $usecap::root bench path_left_out.tcl]
    variable row_sets     {dcalc playback}

    # lists as read, by file
    variable lists
}

# ------------------------------------------------------------------
# Bench files
# ------------------------------------------------------------------

# Each list file is evaluated in a safe interpreter of its own, so that
# nothing it defines besides its list reaches the package or the bench.
# who: the word that starts each error.
proc usecap::left_out::read_list {path name {who left_out}} {
    if {![file readable $path]} {
        error "$who: $path is missing"
    }
    set text [usecap::deck::read_text $path]
    set child [interp create -safe]
    set status [catch {$child eval $text} message]
    if {!$status} {
        set status [catch {$child eval [list set $name]} message]
        if {$status} {
            set message "it sets no list $name"
        }
    }
    interp delete $child
    if {$status} {
        error "$who: $path cannot be read, because $message"
    }
    if {![string is list $message]} {
        error "$who: $path gives $name as no Tcl list"
    }
    return $message
}

proc usecap::left_out::entry_name {path index entry} {
    return "left_out: $path entry [expr {$index + 1}] ($entry)"
}

# {corner cell pin case ratio} an entry
proc usecap::left_out::read_methods {path} {
    set entries [read_list $path left_out]
    set index 0
    foreach entry $entries {
        set name [entry_name $path $index $entry]
        if {![string is list $entry] || [llength $entry] != 5} {
            error "$name does not hold the 5 fields corner, cell, pin, case and ratio"
        }
        foreach field [lrange $entry 0 3] key {corner cell pin case} {
            if {$field eq "" || [llength $field] != 1} {
                error "$name gives no single word as its $key"
            }
        }
        set ratio [lindex $entry 4]
        if {!([string is double -strict $ratio] && $ratio > 1)} {
            error "$name gives the ratio '$ratio', which is no methods gap ratio above 1"
        }
        incr index
    }
    return $entries
}

# {set corner driver cell pin case slew edge ratio} an entry
proc usecap::left_out::read_rows {path} {
    variable row_sets
    set entries [read_list $path dcalc_left_out]
    set index 0
    foreach entry $entries {
        set name [entry_name $path $index $entry]
        if {![string is list $entry] || [llength $entry] != 9} {
            error "$name does not hold the 9 fields set, corner, driver, cell, pin, case, slew, edge and ratio"
        }
        lassign $entry row_set corner driver cell pin case slew edge ratio
        if {$row_set ni $row_sets} {
            error "$name names the set '$row_set', not [join $row_sets { or }]"
        }
        foreach key {corner driver cell pin case} {
            if {[llength [set $key]] != 1} {
                error "$name gives no single word as its $key"
            }
        }
        if {!([string is double -strict $slew] && $slew > 0)} {
            error "$name gives the slew '$slew', which is not a slew in seconds"
        }
        if {$edge ni {rise fall}} {
            error "$name gives the edge '$edge', not rise or fall"
        }
        if {![string is double -strict $ratio]} {
            error "$name gives the ratio '$ratio', which is not a number"
        }
        incr index
    }
    return $entries
}

# {corner slew load edge ratio} an entry
proc usecap::left_out::read_paths {path} {
    set entries [read_list $path path_left_out]
    set index 0
    foreach entry $entries {
        set name [entry_name $path $index $entry]
        if {![string is list $entry] || [llength $entry] != 5} {
            error "$name does not hold the 5 fields corner, slew, load, edge and ratio"
        }
        lassign $entry corner slew load edge ratio
        foreach key {corner load} {
            if {[llength [set $key]] != 1} {
                error "$name gives no single word as its $key"
            }
        }
        if {!([string is double -strict $slew] && $slew > 0)} {
            error "$name gives the slew '$slew', which is not a slew in seconds"
        }
        if {$edge ni {rise fall}} {
            error "$name gives the edge '$edge', not rise or fall"
        }
        if {!([string is double -strict $ratio] && $ratio > 1)} {
            error "$name gives the ratio '$ratio', which is no error ratio above 1"
        }
        incr index
    }
    return $entries
}

# Each list is read once a process.
proc usecap::left_out::cached {path reader} {
    variable lists
    if {![info exists lists($path)]} {
        set lists($path) [$reader $path]
    }
    return $lists($path)
}

proc usecap::left_out::methods {} {
    variable methods_file
    return [cached $methods_file read_methods]
}

proc usecap::left_out::paths {} {
    variable paths_file
    return [cached $paths_file read_paths]
}

proc usecap::left_out::rows {} {
    variable rows_file
    return [cached $rows_file read_rows]
}

# ------------------------------------------------------------------
# Pending keys
# ------------------------------------------------------------------

# The key of a case on the methods list at its corner, or "" where the
# case is kept.
proc usecap::left_out::methods_key {corner cell pin case} {
    foreach entry [methods] {
        if {[lrange $entry 0 3] eq [list $corner $cell $pin $case]} {
            return "left_out:$corner/$cell/$pin/$case"
        }
    }
    return ""
}

# The methods entries of one corner.
proc usecap::left_out::methods_at {corner} {
    set found {}
    foreach entry [methods] {
        if {[lindex $entry 0] eq $corner} {
            lappend found $entry
        }
    }
    return $found
}

# The key of a dcalc row in one set, or "" where the row is kept.
proc usecap::left_out::row_key {row_set row} {
    variable row_sets
    if {$row_set ni $row_sets} {
        error "left_out: no row set $row_set (sets: [join $row_sets {, }])"
    }
    foreach key {corner driver cell pin case slew edge} {
        if {![dict exists $row $key]} {
            error "left_out: a dcalc row has no $key"
        }
    }
    set slew [dict get $row slew]
    if {![string is double -strict $slew]} {
        error "left_out: a dcalc row gives the slew '$slew', which is not a number"
    }
    set wanted [lmap key {corner driver cell pin case edge} {dict get $row $key}]
    foreach entry [rows] {
        lassign $entry name corner driver cell pin case entry_slew edge
        if {$name eq $row_set && [list $corner $driver $cell $pin $case $edge] eq $wanted
            && abs($entry_slew - $slew) <= 1e-3 * $entry_slew} {
            return "left_out:$row_set:$corner/$driver/$cell/$pin/$case"
        }
    }
    return ""
}

proc usecap::left_out::row_keys {row} {
    variable row_sets
    set keys {}
    foreach row_set $row_sets {
        set key [row_key $row_set $row]
        if {$key ne ""} {
            lappend keys $key
        }
    }
    return $keys
}

# The key of a receiver path row, or "" where the row is kept.
proc usecap::left_out::path_key {row} {
    foreach key {corner slew load edge} {
        if {![dict exists $row $key]} {
            error "left_out: a path row has no $key"
        }
    }
    set slew [dict get $row slew]
    if {![string is double -strict $slew]} {
        error "left_out: a path row gives the slew '$slew', which is not a number"
    }
    foreach entry [paths] {
        lassign $entry corner entry_slew load edge
        if {[list $corner $load $edge] eq [lmap key {corner load edge} {dict get $row $key}]
            && abs($entry_slew - $slew) <= 1e-3 * $entry_slew} {
            return [format "left_out:path:%s/%.0fps/%s/%s" $corner [expr {$slew * 1e12}] $load $edge]
        }
    }
    return ""
}

# ------------------------------------------------------------------
# Sets less their left-out rows
# ------------------------------------------------------------------

# The rows of the dcalc or playback set less those on the list.
# Returns {kept ROWS left {{KEY ROW} ...}}.
proc usecap::left_out::split_rows {row_set rows} {
    set kept {}
    set left {}
    foreach row $rows {
        set key [row_key $row_set $row]
        if {$key eq ""} {
            lappend kept $row
        } else {
            lappend left [list $key $row]
        }
    }
    return [dict create kept $kept left $left]
}

# The same for receiver path rows.
proc usecap::left_out::split_paths {rows} {
    set kept {}
    set left {}
    foreach row $rows {
        set key [path_key $row]
        if {$key eq ""} {
            lappend kept $row
        } else {
            lappend left [list $key $row]
        }
    }
    return [dict create kept $kept left $left]
}
