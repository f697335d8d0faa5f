# ------------------------------------------------------------------
# audit.tcl    Method agreement over a fixed pin set
# ------------------------------------------------------------------

namespace eval usecap {}

# Worst gap between the methods on the capacitance attribute, over a
# set of results. Returns {ratio R result RESULT}; an empty set fails.
proc usecap::worst_gap {results} {
    if {![llength $results]} {
        error "audit: the pin set is empty, so no method gap can be given"
    }
    set worst ""
    foreach result $results {
        set ring [value $result ring capacitance]
        set charge [value $result charge capacitance]
        if {$ring eq "" || $charge eq ""} {
            error "audit: [result_name $result] lacks a ring or charge capacitance"
        }
        set ratio [gap_ratio $ring $charge]
        if {$worst eq "" || $ratio > [dict get $worst ratio]} {
            set worst [dict create ratio $ratio result $result]
        }
    }
    return $worst
}

proc usecap::result_name {result} {
    return "[dict get $result cell]/[dict get $result pin] [dict get $result case]"
}
