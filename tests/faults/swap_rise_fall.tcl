# ------------------------------------------------------------------
# swap_rise_fall.tcl    Deliberate test bug: rise and fall swapped
# ------------------------------------------------------------------
# This is a deliberate test bug. It writes a copy of the shipped pad
# Liberty into the build folder in which the rise and fall capacitance
# of one pin, and their ranges, are swapped. The pin is the first one
# of the clean baseline whose shipped rise and fall differ by more than
# 5% or 0.5 fF.

source [file join [file dirname [file normalize [info script]]] .. .. usecap.tcl]

set corner_name typ_1p2V_3p3V_25C
set rows [usecap::baseline::read [usecap::baseline::path $corner_name]]
lassign [lindex [usecap::baseline::rise_fall_apart $rows] 0] cell pin
set kit_lib [dict get [usecap::corner::resolve -corner $corner_name] lib]

set f [open $kit_lib r]
set text [read $f]
close $f

# the pin group inside the cell group
set cell_at [string first "cell ($cell)" $text]
set pin_at [string first "pin ($pin)" $text $cell_at]
set end_at [string first "\}" $text $pin_at]
if {$cell_at < 0 || $pin_at < 0 || $end_at < 0} {
    error "swap_rise_fall: $cell/$pin not found in $kit_lib"
}
set group [string range $text $pin_at $end_at]
set swapped [string map {rise_capacitance fall_capacitance fall_capacitance rise_capacitance} $group]
set text [string replace $text $pin_at $end_at $swapped]

set copy [file join build faults liberty [file tail $kit_lib]]
file mkdir [file dirname $copy]
set f [open $copy w]
puts -nonewline $f $text
close $f
puts "swapped rise and fall of $cell/$pin in $copy"
