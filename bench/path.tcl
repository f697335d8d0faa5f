# ------------------------------------------------------------------
# path.tcl    Signoff bench of the sg13g2_IOPadIn path row
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. usecap.tcl]
source [file join $here common.tcl]
set bench_name path

# ------------------------------------------------------------------
# Corners and columns
# ------------------------------------------------------------------

# USECAP_PATH_LIB: the project's sg13g2_IOPadIn Liberty, where the word
# CORNER stands for the corner's name. USECAP_PATH_GATED: the column
# whose worst row is the figure, project (the default) or shipped.
proc parameter {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set corner [signoff_corner]
set corner_name [dict get $corner name]

set columns [dict create shipped [dict get $corner lib]]
set project [parameter USECAP_PATH_LIB ""]
if {$project ne ""} {
    set project [string map [list CORNER $corner_name] $project]
    if {![file readable $project]} {
        fail "the project's sg13g2_IOPadIn Liberty $project is missing"
    }
    dict set columns project [file normalize $project]
}
set gated [parameter USECAP_PATH_GATED project]
if {$gated ni {shipped project}} {
    fail "USECAP_PATH_GATED is '$gated', not shipped or project"
}
if {![dict exists $columns $gated]} {
    fail "the $gated column is gated, but USECAP_PATH_LIB names no Liberty for it"
}

# the pending file's rows, so that a garbled one fails before the runs
if {[catch {usecap::left_out::entries $corner} message]} {
    fail $message
}

# the driver Liberty that CI has just written
if {[catch {usecap::driver_library $corner [file join [pwd] build liberty]} driver_lib]} {
    fail $driver_lib
}

# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------

dict for {column library} $columns {
    puts "path: $column column reads $library"
}
puts "path: drivers from $driver_lib"
if {[catch {usecap::path::check $corner $columns $driver_lib} rows]} {
    fail $rows
}
set expected [expr {[dict size $columns] * [llength $usecap::path::slews] * [dict size $usecap::path::loads] * 2}]
if {[llength $rows] != $expected} {
    fail "[llength $rows] rows for $expected paths"
}
set p2c_loads [usecap::path::p2c_loads $driver_lib $usecap::path::loads]
dict for {name count} $usecap::path::loads {
    puts [format "path: p2c load %s is sg13g2_buf_2 and %d sg13g2_inv_8, %.2f fF rise and %.2f fF fall" \
              $name $count [expr {[dict get $p2c_loads $name rise] * 1e15}] [expr {[dict get $p2c_loads $name fall] * 1e15}]]
}
puts [format "path: output load %.1f fF, slews 10%% to 90%% of iovdd" [expr {$usecap::path::output_load * 1e15}]]
puts [usecap::path::table $rows]
if {[catch {usecap::findings::save_path $corner_name $rows} saved]} {
    fail $saved
}
puts [usecap::findings::path_text $rows]
foreach column [dict keys $columns] {
    if {[catch {usecap::path::stage_summary [usecap::path::of_column $rows $column]} summary]} {
        fail $summary
    }
    dict for {key error} [dict get $summary worst] {
        puts [format "path: %s column, worst %s stage error of %s: %.2f ps" $column [lindex $key 1] [lindex $key 0] \
                  [expr {$error * 1e12}]]
    }
    puts [format "path: %s column, hand-on term from %.2f ps to %.2f ps" $column \
              {*}[lmap value [dict get $summary hand_on] {expr {$value * 1e12}}]]
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# Paths that signoff/pending leaves out leave the gated column's set.
dict for {column library} $columns {
    set rows_of_column [usecap::path::of_column $rows $column]
    set kept $rows_of_column
    if {$column eq $gated} {
        if {[catch {usecap::left_out::split_paths $corner $rows_of_column} split]} {
            fail $split
        }
        foreach pair [dict get $split left] {
            lassign $pair pending row
            puts [format "path: %s is left out of the set as %s, %.3f" [usecap::path::row_text $row] $pending [dict get $row error_ratio]]
        }
        set kept [dict get $split kept]
        puts "path: [llength $kept] paths of [llength $rows_of_column] kept in the $column column's set"
    }
    if {[catch {usecap::path::worst $kept} worst]} {
        fail $worst
    }
    puts "path: worst of the $column column: [usecap::path::row_text $worst]"
    figure [expr {$column eq $gated ? "error_ratio" : "${column}_error_ratio"}] [dict get $worst error_ratio]
}

# this process's and its children's CPU time, for the budget
figure cpu_seconds [usecap::study::cpu_seconds]
