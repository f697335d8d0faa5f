# ------------------------------------------------------------------
# path_table.test    Receiver path rows in the findings report
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc path_row {column slew load edge opensta ngspice} {
    set ratio [expr {abs($opensta - $ngspice) / max(0.1 * abs($ngspice), 2e-12)}]
    return [dict create corner typ_1p2V_3p3V_25C column $column slew $slew load $load p2c_load 30e-15 \
                edge $edge opensta $opensta ngspice $ngspice error_ratio $ratio]
}

set rows [list \
    [path_row shipped 1.2e-9 light rise 150e-12 -60e-12] \
    [path_row project 1.2e-9 light rise -58e-12 -60e-12] \
    [path_row shipped 1.2e-9 light fall 900e-12 880e-12] \
    [path_row project 1.2e-9 light fall 884e-12 880e-12]]

test path-table-text "one line a point, each column's delay and ratio beside ngspice" -body {
    set lines [split [usecap::findings::path_text $rows] \n]
    list [llength $lines] [regexp {rise\s+-60\.00\s+150\.00\s+35\.000\s+-58\.00\s+0\.333} [lindex $lines 5]] \
        [regexp {fall\s+880\.00\s+900\.00\s+0\.227\s+884\.00\s+0\.045} [lindex $lines 6]]
} -result {7 1 1}

test path-table-round-trip "rows saved as JSON read back equal" -body {
    set path [file join [pwd] path_rows.json]
    usecap::findings::write_file $path "[usecap::findings::path_json $rows]\n"
    set back [usecap::findings::load_path $path]
    list [llength $back] [dict get [lindex $back 1] column] [format %.3g [dict get [lindex $back 1] opensta]]
} -cleanup {
    file delete [file join [pwd] path_rows.json]
} -result {4 project -5.8e-11}

test path-table-missing-column "a point that one column lacks fails" -body {
    usecap::findings::path_text [lrange $rows 0 2]
} -returnCodes error -match glob -result "findings: column project has no path row at *fall"

test path-table-ngspice-differs "columns whose ngspice delays differ fail" -body {
    usecap::findings::path_text [list [lindex $rows 0] [path_row project 1.2e-9 light rise -58e-12 -61e-12]]
} -returnCodes error -match glob -result "findings: the columns' ngspice delays differ at *"

test path-table-twice "two rows of one column at one point fail" -body {
    usecap::findings::path_text [list [lindex $rows 0] [lindex $rows 0]]
} -returnCodes error -match glob -result "findings: two path rows of column shipped at *"

test path-table-garbled "a garbled file fails naming it" -body {
    set path [file join [pwd] path_garbled.json]
    usecap::findings::write_file $path {[{"corner": "typ_1p2V_3p3V_25C", "column": "shipped"}]}
    usecap::findings::load_path $path
} -cleanup {
    file delete [file join [pwd] path_garbled.json]
} -returnCodes error -match glob -result "findings: a row of */path_garbled.json has no slew"

test path-table-not-number "a delay that is no number fails" -body {
    usecap::findings::path_json [list [dict replace [lindex $rows 0] opensta fast]]
} -returnCodes error -result {findings: a path row gives opensta as "fast", which is not a number}

test path-table-missing "missing path rows fail" -body {
    usecap::findings::load_path [file join [pwd] path_none.json]
} -returnCodes error -match glob -result "findings: path rows */path_none.json are missing"

cleanupTests
