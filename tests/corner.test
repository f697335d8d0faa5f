# ------------------------------------------------------------------
# corner.test    Corner selection from kit Liberty files
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc std_lib {name} {
    return [file join [kit_root] libs.ref sg13g2_stdcell lib $name.lib]
}

# the figures that decks and runs take from a corner
proc summary {corner} {
    list [dict get $corner name] [dict get $corner vdd] [dict get $corner iovdd] \
        [dict get $corner temperature] [file tail [dict get $corner stdcell_lib]]
}

set typ_1p5 {typ_1p5V_3p3V_25C 1.5 3.3 25.0 sg13g2_stdcell_typ_1p50V_25C.lib}

# ------------------------------------------------------------------
# Typical 1.2 V corner
# ------------------------------------------------------------------

test corner-tt-file "mos_tt selects the typical 1.2 V pad file" -body {
    set corner [usecap::corner::resolve -corner mos_tt]
    list [dict get $corner name] [dict get $corner liberty] [dict get $corner process] \
        [expr {[dict get $corner lib] eq [file normalize [pad_lib typ_1p2V_3p3V_25C]]}]
} -result {typ_1p2V_3p3V_25C sg13g2_io_typ_1p2V_3p3V_25C typ 1}

test corner-tt-supplies "rails and temperature of mos_tt" -body {
    set corner [usecap::corner::resolve -corner mos_tt]
    list [dict get $corner vdd] [dict get $corner iovdd] [dict get $corner temperature]
} -result {1.2 3.3 25.0}

test corner-tt-sections "model sections of mos_tt" -body {
    set sections [dict get [usecap::corner::resolve -corner mos_tt] sections]
    list [dict get $sections mos] [dict get $sections res] \
        [dict get $sections cap] [dict get $sections dio]
} -result {mos_tt res_typ cap_typ dio_tt}

test corner-tt-stdcell "stdcell file and its 20/80 slew thresholds" -body {
    set corner [usecap::corner::resolve -corner mos_tt]
    set thresholds [dict get $corner stdcell thresholds]
    list [expr {[dict get $corner stdcell_lib] eq [std_lib sg13g2_stdcell_typ_1p20V_25C]}] \
        [dict get $thresholds slew_lower_threshold_pct_rise] \
        [dict get $thresholds slew_upper_threshold_pct_rise] \
        [dict get $thresholds slew_lower_threshold_pct_fall] \
        [dict get $thresholds slew_upper_threshold_pct_fall]
} -result {1 20.0 80.0 20.0 80.0}

# ------------------------------------------------------------------
# Typical 1.5 V corner by each name
# ------------------------------------------------------------------

test corner-name-short "corner name without the library prefix" -body {
    summary [usecap::corner::resolve -corner typ_1p5V_3p3V_25C]
} -result $typ_1p5

test corner-name-full "Liberty name with the library prefix" -body {
    summary [usecap::corner::resolve -corner sg13g2_io_typ_1p5V_3p3V_25C]
} -result $typ_1p5

test corner-lib-path "-lib takes the Liberty file itself" -body {
    set corner [usecap::corner::resolve -lib [pad_lib typ_1p5V_3p3V_25C]]
    list {*}[summary $corner] [dict get $corner sections mos]
} -result [list {*}$typ_1p5 mos_tt]

test corner-lib-agrees "-lib with a -corner naming the same file" -body {
    summary [usecap::corner::resolve -lib [pad_lib typ_1p5V_3p3V_25C] -corner typ_1p5V_3p3V_25C]
} -result $typ_1p5

test corner-lib-contradicts "-lib with another process in -corner fails" -body {
    usecap::corner::resolve -lib [pad_lib typ_1p5V_3p3V_25C] -corner mos_ss
} -returnCodes error -result "corner: -corner mos_ss does not match the Liberty sg13g2_io_typ_1p5V_3p3V_25C"

test corner-lib-other-supply "-lib with the 1.2 V corner name fails" -body {
    usecap::corner::resolve -lib [pad_lib typ_1p5V_3p3V_25C] -corner typ_1p2V_3p3V_25C
} -returnCodes error -match glob -result "*-corner typ_1p2V_3p3V_25C does not match*"

test corner-section-lowest "a section alone takes the lowest vdd of its process" -body {
    list [summary [usecap::corner::resolve -corner mos_ss]] \
        [summary [usecap::corner::resolve -corner mos_ff]]
} -result {{slow_1p08V_3p0V_125C 1.08 3.0 125.0 sg13g2_stdcell_slow_1p08V_125C.lib}\
    {fast_1p32V_3p6V_m40C 1.32 3.6 -40.0 sg13g2_stdcell_fast_1p32V_m40C.lib}}

# ------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------

test corner-unknown-name "an unknown corner fails naming it" -body {
    usecap::corner::resolve -corner nocorner
} -returnCodes error -match glob -result "corner: unknown corner nocorner *"

test corner-unknown-kit "a kit other than ihp-sg13g2 fails naming it" -body {
    usecap::corner::resolve -kit nokit -corner mos_tt
} -returnCodes error -match glob -result "corner: unknown kit nokit *"

test corner-lib-missing "a Liberty path that does not exist fails" -body {
    set path [file join [pwd] corner_missing.lib]
    file delete $path
    usecap::corner::resolve -lib $path
} -returnCodes error -match glob -result "corner: Liberty file */corner_missing.lib is missing"

test corner-none "neither -corner nor -lib fails" -body {
    usecap::corner::resolve
} -returnCodes error -result "corner: give -corner or -lib"

# ------------------------------------------------------------------
# Slow and fast corners
# ------------------------------------------------------------------

test corner-slow-fast "the four slow and fast files by name, with their sections" -body {
    lmap name {slow_1p08V_3p0V_125C slow_1p35V_3p0V_125C fast_1p32V_3p6V_m40C fast_1p65V_3p6V_m40C} {
        set corner [usecap::corner::resolve -corner $name]
        list {*}[summary $corner] [dict get $corner sections mos] [dict get $corner sections dio] \
            [dict get $corner audit]
    }
} -result {{slow_1p08V_3p0V_125C 1.08 3.0 125.0 sg13g2_stdcell_slow_1p08V_125C.lib mos_ss dio_ss 1}\
    {slow_1p35V_3p0V_125C 1.35 3.0 125.0 sg13g2_stdcell_slow_1p35V_125C.lib mos_ss dio_ss 1}\
    {fast_1p32V_3p6V_m40C 1.32 3.6 -40.0 sg13g2_stdcell_fast_1p32V_m40C.lib mos_ff dio_ff 1}\
    {fast_1p65V_3p6V_m40C 1.65 3.6 -40.0 sg13g2_stdcell_fast_1p65V_m40C.lib mos_ff dio_ff 1}}

# ------------------------------------------------------------------
# Skewed sections with borrowed headers
# ------------------------------------------------------------------

# mos_sf and mos_fs have no shipped Liberty, so they take the typical
# 1.2 V headers and the typical RES, CAP and DIO sections.
test corner-sf-borrows "mos_sf borrows the typical 1.2 V headers" -body {
    set corner [usecap::corner::resolve -corner mos_sf]
    list {*}[summary $corner] [dict get $corner liberty] [dict get $corner borrowed] \
        [dict get $corner sections] [dict get $corner audit]
} -result {sf_1p2V_3p3V_25C 1.2 3.3 25.0 sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_io_typ_1p2V_3p3V_25C\
    {sg13g2_io_typ_1p2V_3p3V_25C sg13g2_stdcell_typ_1p20V_25C}\
    {mos mos_sf res res_typ cap cap_typ dio dio_tt} 0}

test corner-fs-name "fs_1p2V_3p3V_25C by name" -body {
    set corner [usecap::corner::resolve -corner fs_1p2V_3p3V_25C]
    list {*}[summary $corner] [dict get $corner sections mos] [dict get $corner audit]
} -result {fs_1p2V_3p3V_25C 1.2 3.3 25.0 sg13g2_stdcell_typ_1p20V_25C.lib mos_fs 0}

test corner-typ-audits "a shipped corner has an audit column and borrows nothing" -body {
    set corner [usecap::corner::resolve -corner typ_1p2V_3p3V_25C]
    list [dict get $corner audit] [dict get $corner borrowed]
} -result {1 {}}

test corner-lib-borrowed "-lib with a skewed section in -corner fails" -body {
    usecap::corner::resolve -lib [pad_lib typ_1p2V_3p3V_25C] -corner mos_sf
} -returnCodes error -result "corner: -corner mos_sf does not match the Liberty sg13g2_io_typ_1p2V_3p3V_25C"

test corner-no-lender "a skewed corner whose supply no typical file has fails" -body {
    usecap::corner::resolve -corner sf_1p08V_3p0V_125C
} -returnCodes error -match glob -result "corner: unknown corner sf_1p08V_3p0V_125C for kit ihp-sg13g2 *"

# ------------------------------------------------------------------
# A kit with parts missing
# ------------------------------------------------------------------

# A copy of the kit's folders as links, less one stdcell Liberty or
# with a corner file that lacks a section.
proc partial_kit {name args} {
    set options [dict merge {-drop_std "" -drop_section ""} $args]
    set root [file join [pwd] kits $name]
    file delete -force $root
    set kit [file join $root ihp-sg13g2]
    set source [kit_root]
    foreach folder {libs.ref/sg13g2_io libs.ref/sg13g2_stdcell/spice libs.ref/sg13g2_stdcell/lef} {
        file mkdir [file dirname [file join $kit $folder]]
        file link -symbolic [file join $kit $folder] [file join $source $folder]
    }
    file mkdir [file join $kit libs.ref sg13g2_stdcell lib] [file join $kit libs.tech ngspice models]
    foreach path [glob [file join $source libs.ref sg13g2_stdcell lib *.lib]] {
        if {[file tail $path] ne [dict get $options -drop_std]} {
            file link -symbolic [file join $kit libs.ref sg13g2_stdcell lib [file tail $path]] $path
        }
    }
    file link -symbolic [file join $kit libs.tech ngspice .spiceinit] [file join $source libs.tech ngspice .spiceinit]
    lassign [dict get $options -drop_section] drop_file drop_section
    foreach path [glob [file join $source libs.tech ngspice models *]] {
        set target [file join $kit libs.tech ngspice models [file tail $path]]
        if {[file tail $path] eq $drop_file} {
            set text [usecap::deck::read_text $path]
            regsub -all -line -nocase "^(\\s*\\.lib\\s+)$drop_section\\s*$" $text {\1removed_section} text
            usecap::deck::write $target $text
        } else {
            file link -symbolic $target $path
        }
    }
    return $root
}

proc with_kit {root script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set status [catch {uplevel 1 $script} result options]
    set ::env(PDK_ROOT) $saved
    return -options $options $result
}

test corner-kit-complete "the linked copy of the kit resolves a slow corner" -body {
    with_kit [partial_kit complete] {
        summary [usecap::corner::resolve -corner slow_1p08V_3p0V_125C]
    }
} -result {slow_1p08V_3p0V_125C 1.08 3.0 125.0 sg13g2_stdcell_slow_1p08V_125C.lib}

test corner-stdcell-missing "a corner whose stdcell Liberty is missing fails" -body {
    with_kit [partial_kit no_std -drop_std sg13g2_stdcell_slow_1p08V_125C.lib] {
        usecap::corner::resolve -corner slow_1p08V_3p0V_125C
    }
} -returnCodes error -match glob \
  -result "corner: kit ihp-sg13g2 has no stdcell Liberty of process slow at 1.08 V and 125.0 C in *"

test corner-section-missing "a corner whose DIO section the kit lacks fails" -body {
    with_kit [partial_kit no_dio -drop_section {cornerDIO.lib dio_ff}] {
        usecap::corner::resolve -corner fast_1p65V_3p6V_m40C
    }
} -returnCodes error \
  -result "corner: kit ihp-sg13g2 has no section dio_ff in cornerDIO.lib, which corner fast_1p65V_3p6V_m40C needs"

test corner-section-missing-skewed "a skewed corner whose MOS section the kit lacks fails" -body {
    with_kit [partial_kit no_fs -drop_section {cornerMOShv.lib mos_fs}] {
        usecap::corner::resolve -corner fs_1p2V_3p3V_25C
    }
} -returnCodes error \
  -result "corner: kit ihp-sg13g2 has no section mos_fs in cornerMOShv.lib, which corner fs_1p2V_3p3V_25C needs"

test corner-kit-nokit "a corner of the kit nokit fails naming it" -body {
    usecap::corner::resolve -kit nokit -corner slow_1p08V_3p0V_125C
} -returnCodes error -match glob -result "corner: unknown kit nokit *"

# ------------------------------------------------------------------
# Faulty Liberty headers
# ------------------------------------------------------------------

test corner-lib-no-process "a library name without typ, slow or fast fails" -body {
    usecap::corner::resolve -lib [case_file usecap_typical_noword.lib]
} -returnCodes error -match glob \
  -result "corner: library usecap_typical_1p2V_3p3V_25C in */usecap_typical_noword.lib names no process*"

test corner-lib-no-rail "a library without an iovdd voltage_map fails" -body {
    usecap::corner::resolve -lib [case_file usecap_typ_noiovdd.lib]
} -returnCodes error -match glob -result "corner: */usecap_typ_noiovdd.lib has no voltage_map for iovdd"

cleanupTests
