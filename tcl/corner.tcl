# ------------------------------------------------------------------
# corner.tcl    Liberty file to models, rails and temperature
# ------------------------------------------------------------------

namespace eval usecap::corner {
    variable kits {ihp-sg13g2}

    # model sections by the process word of the Liberty name
    variable sections {
        typ  {mos mos_tt res res_typ cap cap_typ dio dio_tt}
        slow {mos mos_ss res res_wcs cap cap_wcs dio dio_ss}
        fast {mos mos_ff res res_bcs cap cap_bcs dio dio_ff}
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

# ------------------------------------------------------------------
# Corner selection
# ------------------------------------------------------------------

# Accepts a Liberty path, a corner name (the Liberty's own name) or a
# MOS model section. A section alone selects the file of that process
# with the lowest vdd, which is the core's nominal supply.
proc usecap::corner::find_library {kit corner} {
    variable sections
    if {[file isfile $corner]} {
        return [file normalize $corner]
    }
    set libs [pad_libraries $kit]
    foreach path $libs {
        set name [file rootname [file tail $path]]
        if {$name eq $corner || [short_name $name] eq $corner} {
            return $path
        }
    }
    set word ""
    dict for {key value} $sections {
        if {[dict get $value mos] eq $corner} {
            set word $key
        }
    }
    if {$word eq ""} {
        if {[model_section $kit $corner]} {
            error "corner: model section $corner has no shipped Liberty in kit $kit"
        }
        error "corner: unknown corner $corner for kit $kit"
    }
    set best ""
    set best_vdd ""
    foreach path $libs {
        set name [file rootname [file tail $path]]
        if {[process_word $name] ne $word} continue
        set header [dict get [usecap::liberty::read $path -header_only] header]
        set vdd [dict get $header voltage_map vdd]
        if {$best eq "" || $vdd < $best_vdd} {
            set best $path
            set best_vdd $vdd
        }
    }
    if {$best eq ""} {
        error "corner: model section $corner has no shipped Liberty in kit $kit"
    }
    return $best
}

proc usecap::corner::model_section {kit section} {
    set path [file join [dict get [kit_files $kit] models] cornerMOSlv.lib]
    set f [open $path r]
    set text [read $f]
    close $f
    return [regexp -line -nocase -- "^\\s*\\.lib\\s+$section\\s*$" $text]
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
    if {[llength $found] != 1} {
        error "corner: [llength $found] stdcell Liberty files match $word, $vdd V, $temperature C in kit $kit"
    }
    return [lindex $found 0]
}

proc usecap::corner::resolve {args} {
    variable sections
    set options [dict merge {-kit ihp-sg13g2 -corner "" -lib ""} $args]
    set kit [dict get $options -kit]
    set files [kit_files $kit]
    if {[dict get $options -lib] ne ""} {
        set path [dict get $options -lib]
        if {![file isfile $path]} {
            error "corner: Liberty file $path is missing"
        }
        set path [file normalize $path]
    } elseif {[dict get $options -corner] ne ""} {
        set path [find_library $kit [dict get $options -corner]]
    } else {
        error "corner: give -corner or -lib"
    }

    set library [usecap::liberty::read $path]
    set name [dict get $library library]
    set word [process_word $name]
    if {$word eq ""} {
        error "corner: library $name in $path names no process (typ, slow or fast)"
    }
    if {[dict get $options -corner] ne "" && [dict get $options -lib] ne ""} {
        set asked [dict get $options -corner]
        set mos [dict get $sections $word mos]
        if {$asked ni [list $name [short_name $name] $mos]} {
            error "corner: -corner $asked does not match the Liberty $name"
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
    set stdcell [stdcell_library $kit $word $vdd $temperature]
    set std_header [dict get [usecap::liberty::read $stdcell -header_only] header]

    return [dict create \
        kit         $kit \
        name        [short_name $name] \
        liberty     $name \
        lib         $path \
        library     $library \
        process     $word \
        sections    [dict get $sections $word] \
        rails       $rails \
        vdd         $vdd \
        iovdd       [dict get $rails iovdd] \
        temperature $temperature \
        stdcell_lib $stdcell \
        stdcell     $std_header \
        files       $files]
}
