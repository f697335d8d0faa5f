# ------------------------------------------------------------------
# baseline.test    Clean baseline with and without shipped values
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set scratch [file join [pwd] scratch]
file delete -force $scratch
file mkdir $scratch

# audit rows of one pin in farads, shipped empty at a borrowing corner
proc audit_rows {corner shipped ring charge} {
    set rows {}
    foreach attribute {capacitance rise_capacitance fall_capacitance} value $shipped \
        measured_ring $ring measured_charge $charge {
        lappend rows [dict create corner $corner cell sg13g2_IOPadOut30mA pin c2p case switching \
                          attribute $attribute shipped [expr {$value eq "" ? "" : $value * 1e-15}] \
                          ring [expr {$measured_ring * 1e-15}] charge [expr {$measured_charge * 1e-15}] \
                          settled "" miller ""]
    }
    return $rows
}

set ring   {37.4 34.8 38.9}
set charge {37.0 35.2 38.8}
set sf_rows  [audit_rows sf_1p2V_3p3V_25C {"" "" ""} $ring $charge]
set typ_rows [audit_rows typ_1p2V_3p3V_25C {39.218 36.0 38.5} $ring $charge]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------
# Borrowing corner
# ------------------------------------------------------------------

test baseline-borrowed-round-trip "empty shipped values are written, read back and skipped" -body {
    set path [usecap::baseline::write [file join $scratch sf.csv] $sf_rows "baseline.test"]
    set base [usecap::baseline::read $path]
    list [lmap row $base {dict get $row shipped_ff}] [lmap row $base {dict get $row ring_ff}] \
        [usecap::baseline::compare $base $sf_rows]
} -result {{{} {} {}} {37.4000 34.8000 38.9000} {}}

test baseline-borrowed-moved "a measured value that moved is still reported" -body {
    set base [usecap::baseline::read [file join $scratch sf.csv]]
    usecap::baseline::compare $base [audit_rows sf_1p2V_3p3V_25C {"" "" ""} {37.4 34.8 38.9} {37.0 38.0 38.8}]
} -result {{sg13g2_IOPadOut30mA/c2p switching rise_capacitance charge: baseline 35.2000 fF, now 38.0000 fF}}

test baseline-shipped-now "a shipped value now against none in the baseline fails" -body {
    usecap::baseline::compare [usecap::baseline::read [file join $scratch sf.csv]] $typ_rows
} -returnCodes error \
    -result "baseline: sg13g2_IOPadOut30mA/c2p switching capacitance has a shipped value now but none in the baseline"

test baseline-shipped-before "a shipped value in the baseline against none now fails" -body {
    set path [usecap::baseline::write [file join $scratch typ.csv] $typ_rows "baseline.test"]
    usecap::baseline::compare [usecap::baseline::read $path] $sf_rows
} -returnCodes error \
    -result "baseline: sg13g2_IOPadOut30mA/c2p switching capacitance has a shipped value in the baseline but none now"

test baseline-shipped-round-trip "a shipped corner still compares its shipped values" -body {
    set base [usecap::baseline::read [file join $scratch typ.csv]]
    list [usecap::baseline::compare $base $typ_rows] \
        [usecap::baseline::compare $base [audit_rows typ_1p2V_3p3V_25C {39.218 36.0 41.0} $ring $charge]]
} -result {{} {{sg13g2_IOPadOut30mA/c2p switching fall_capacitance shipped: baseline 38.5000 fF, now 41.0000 fF}}}

test baseline-mixed "a baseline with shipped values on some rows only fails" -body {
    set path [file join $scratch mixed.csv]
    write_text $path "corner,cell,pin,case,attribute,shipped_ff,ring_ff,charge_ff,settled_ff,miller_ff
typ_1p2V_3p3V_25C,sg13g2_IOPadOut30mA,c2p,switching,capacitance,39.2180,37.4000,37.0000,,
typ_1p2V_3p3V_25C,sg13g2_IOPadOut30mA,c2p,switching,rise_capacitance,,34.8000,35.2000,,
"
    usecap::baseline::read $path
} -returnCodes error -match glob -result "baseline: */mixed.csv gives shipped_ff on 1 of 2 rows, not on every row or none"

test baseline-borrowed-apart "rise and fall apart cannot be judged without shipped values" -body {
    usecap::baseline::rise_fall_apart [usecap::baseline::read [file join $scratch sf.csv]]
} -returnCodes error \
    -result "baseline: sg13g2_IOPadOut30mA/c2p has no shipped rise and fall values, as at a corner without an audit column"

cleanupTests
