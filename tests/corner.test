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

# mos_sf is a section of the kit's cornerMOSlv.lib, so it must be told
# apart from a misspelt name.
test corner-section-unshipped "mos_sf has no shipped Liberty" -body {
    usecap::corner::resolve -corner mos_sf
} -returnCodes error -match glob -result "*mos_sf has no shipped Liberty*"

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
