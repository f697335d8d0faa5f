# ------------------------------------------------------------------
# corner.tcl    Liberty file to models, rails and temperature
# ------------------------------------------------------------------

namespace eval usecap::corner {
    variable kits {ihp-sg13g2}

    # model sections by the process word of the corner name
    variable sections {
        typ  {mos mos_tt res res_typ cap cap_typ dio dio_tt}
        slow {mos mos_ss res res_wcs cap cap_wcs dio dio_ss}
        fast {mos mos_ff res res_bcs cap cap_bcs dio dio_ff}
        sf   {mos mos_sf res res_typ cap cap_typ dio dio_tt}
        fs   {mos mos_fs res res_typ cap cap_typ dio dio_tt}
    }

    # The kit ships no Liberty for the skewed sections, so these corners
    # borrow the headers of the typical files and have no audit column.
    variable borrows {sf typ fs typ}

    # corner files that hold each kind of section
    variable section_files {
        mos {cornerMOSlv.lib cornerMOShv.lib}
        res {cornerRES.lib}
        cap {cornerCAP.lib}
        dio {cornerDIO.lib}
    }
}

# ------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------

proc usecap::corner::kit_root {kit} {
    variable kits
    if {$kit ni $kits} {
        error "corner: unknown kit $kit (known: [join $kits {, }])"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "corner: PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        error "corner: kit $kit is not installed at $root"
    }
    return $root
}

proc usecap::corner::kit_files {kit} {
    set root [kit_root $kit]
    set files [dict create \
        root        $root \
        models      [file join $root libs.tech ngspice models] \
        spiceinit   [file join $root libs.tech ngspice .spiceinit] \
        io_netlist  [file join $root libs.ref sg13g2_io spice sg13g2_io.spi] \
        std_netlist [file join $root libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] \
        std_lef     [file join $root libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef] \
        io_libs     [file join $root libs.ref sg13g2_io lib] \
        std_libs    [file join $root libs.ref sg13g2_stdcell lib]]
    dict for {key path} $files {
        if {![file exists $path]} {
            error "corner: kit $kit has no $key at $path"
        }
    }
    return $files
}

proc usecap::corner::pad_libraries {kit} {
    set dir [dict get [kit_files $kit] io_libs]
    set found {}
    foreach path [lsort [glob -nocomplain -directory $dir sg13g2_io_*.lib]] {
        if {[process_word [file rootname [file tail $path]]] ne ""} {
            lappend found $path
        }
    }
    return $found
}

# Corners go by the Liberty name without the library prefix, as the
# signoff configuration names them.
proc usecap::corner::short_name {name} {
    regsub {^sg13g2_io_} $name {} name
    return $name
}

proc usecap::corner::process_word {name} {
    variable sections
    foreach word [dict keys $sections] {
        if {[regexp "_${word}_" "_${name}_"]} {
            return $word
        }
    }
    return ""
}

# The name of a borrowing corner: the lender's short name with its
# process word replaced.
proc usecap::corner::borrowed_name {word lender} {
    variable borrows
    set name [short_name $lender]
    regsub "^[dict get $borrows $word]_" $name "${word}_" name
    return $name
}

# Every corner name that find_library takes, model sections aside.
proc usecap::corner::names {kit} {
    variable borrows
    set libs [pad_libraries $kit]
    set names [lmap path $libs {short_name [file rootname [file tail $path]]}]
    dict for {word lender} $borrows {
        foreach path $libs {
            set name [file rootname [file tail $path]]
            if {[process_word $name] eq $lender} {
                lappend names [borrowed_name $word $name]
            }
        }
    }
    return $names
}

# ------------------------------------------------------------------
# Corner selection
# ------------------------------------------------------------------

proc usecap::corner::vdd_of {path} {
    set header [dict get [usecap::liberty::read $path -header_only] header]
    return [dict get $header voltage_map vdd]
}

# The file of a process with the lowest vdd, which is the core's
# nominal supply.
proc usecap::corner::lowest_vdd {libs word} {
    set best ""
    set best_vdd ""
    foreach path $libs {
        if {[process_word [file rootname [file tail $path]]] ne $word} continue
        set vdd [vdd_of $path]
        if {$best eq "" || $vdd < $best_vdd} {
            set best $path
            set best_vdd $vdd
        }
    }
    return $best
}

# Accepts a Liberty path, a corner name (the Liberty's own name, or a
# borrowing corner's) or a MOS model section, and returns the pad
# Liberty and the process word. A section alone selects the file of
# that process with the lowest vdd.
proc usecap::corner::find_library {kit corner} {
    variable sections
    variable borrows
    if {[file isfile $corner]} {
        set path [file normalize $corner]
        return [list $path [process_word [file rootname [file tail $path]]]]
    }
    set libs [pad_libraries $kit]
    foreach path $libs {
        set name [file rootname [file tail $path]]
        if {$name eq $corner || [short_name $name] eq $corner} {
            return [list $path [process_word $name]]
        }
    }
    dict for {word lender} $borrows {
        foreach path $libs {
            set name [file rootname [file tail $path]]
            if {[process_word $name] eq $lender && [borrowed_name $word $name] eq $corner} {
                return [list $path $word]
            }
        }
    }

    set word ""
    dict for {key value} $sections {
        if {[dict get $value mos] eq $corner} {
            set word $key
        }
    }
    if {$word eq ""} {
        error "corner: unknown corner $corner for kit $kit (pad Liberty files: [join [lmap path $libs {short_name [file rootname [file tail $path]]}] {, }])"
    }
    set lender [expr {[dict exists $borrows $word] ? [dict get $borrows $word] : $word}]
    set best [lowest_vdd $libs $lender]
    if {$best eq ""} {
        error "corner: model section $corner has no shipped Liberty in kit $kit"
    }
    return [list $best $word]
}

proc usecap::corner::has_section {path section} {
    set text [usecap::deck::read_text $path]
    return [regexp -line -nocase -- "^\\s*\\.lib\\s+[string map {. \\.} $section]\\s*$" $text]
}

proc usecap::corner::model_section {kit section} {
    set path [file join [dict get [kit_files $kit] models] cornerMOSlv.lib]
    return [has_section $path $section]
}

# Every section of a corner in each of its kit corner files.
proc usecap::corner::check_sections {kit name chosen} {
    variable section_files
    set models [dict get [kit_files $kit] models]
    dict for {kind files} $section_files {
        set section [dict get $chosen $kind]
        foreach file $files {
            set path [file join $models $file]
            if {![file readable $path]} {
                error "corner: kit $kit has no corner file $path, which corner $name needs"
            }
            if {![has_section $path $section]} {
                error "corner: kit $kit has no section $section in $file, which corner $name needs"
            }
        }
    }
}

# Standard-cell Liberty of the same process, supply and temperature.
proc usecap::corner::stdcell_library {kit word vdd temperature} {
    set dir [dict get [kit_files $kit] std_libs]
    set found {}
    foreach path [lsort [glob -nocomplain -directory $dir sg13g2_stdcell_*.lib]] {
        set name [file rootname [file tail $path]]
        if {[process_word $name] ne $word} continue
        set header [dict get [usecap::liberty::read $path -header_only] header]
        set conditions [dict get $header operating_conditions]
        if {abs([dict get $conditions voltage] - $vdd) < 1e-6
            && abs([dict get $conditions temperature] - $temperature) < 1e-6} {
            lappend found $path
        }
    }
    if {![llength $found]} {
        error "corner: kit $kit has no stdcell Liberty of process $word at $vdd V and $temperature C in $dir"
    }
    if {[llength $found] > 1} {
        error "corner: [llength $found] stdcell Liberty files of kit $kit match $word, $vdd V, $temperature C: [join [lmap path $found {file tail $path}] {, }]"
    }
    return [lindex $found 0]
}

proc usecap::corner::resolve {args} {
    variable sections
    variable borrows
    set options [dict merge {-kit ihp-sg13g2 -corner "" -lib ""} $args]
    set kit [dict get $options -kit]
    set files [kit_files $kit]
    set asked [dict get $options -corner]
    if {[dict get $options -lib] ne ""} {
        set path [dict get $options -lib]
        if {![file isfile $path]} {
            error "corner: Liberty file $path is missing"
        }
        set path [file normalize $path]
        set word ""
    } elseif {$asked ne ""} {
        lassign [find_library $kit $asked] path word
    } else {
        error "corner: give -corner or -lib"
    }

    set library [usecap::liberty::read $path]
    set liberty [dict get $library library]
    set lender [process_word $liberty]
    if {$lender eq "" || [dict exists $borrows $lender]} {
        error "corner: library $liberty in $path names no process (typ, slow or fast)"
    }
    if {$word eq ""} {
        set word $lender
    }
    set name [expr {$word eq $lender ? [short_name $liberty] : [borrowed_name $word $liberty]}]
    if {$asked ne "" && [dict get $options -lib] ne ""} {
        set mos [dict get $sections $word mos]
        if {$asked ni [list $liberty [short_name $liberty] $mos]} {
            error "corner: -corner $asked does not match the Liberty $liberty"
        }
    }

    set header [dict get $library header]
    set rails [dict get $header voltage_map]
    foreach rail {vdd iovdd vss iovss} {
        if {![dict exists $rails $rail]} {
            error "corner: $path has no voltage_map for $rail"
        }
    }
    set temperature [dict get $header operating_conditions temperature]
    set vdd [dict get $rails vdd]
    set stdcell [stdcell_library $kit $lender $vdd $temperature]
    set std_header [dict get [usecap::liberty::read $stdcell -header_only] header]
    set chosen [dict get $sections $word]
    check_sections $kit $name $chosen

    # a borrowing corner names its lender's files and has no audit column
    set borrowed {}
    if {$word ne $lender} {
        set borrowed [list $liberty [file rootname [file tail $stdcell]]]
    }

    return [dict create \
        kit         $kit \
        name        $name \
        liberty     $liberty \
        lib         $path \
        library     $library \
        process     $word \
        sections    $chosen \
        borrowed    $borrowed \
        audit       [expr {$borrowed eq "" ? 1 : 0}] \
        rails       $rails \
        vdd         $vdd \
        iovdd       [dict get $rails iovdd] \
        temperature $temperature \
        stdcell_lib $stdcell \
        stdcell     $std_header \
        files       $files]
}
