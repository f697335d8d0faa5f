# ------------------------------------------------------------------
# predriver_length.tcl    Deliberate test bug: predriver length doubled
# ------------------------------------------------------------------
# This is a deliberate test bug. It writes a copy of the kit's pad
# netlist into the build folder in which the first predriver transistor
# of c2p in the Out cells, Xn_i_inv of sg13g2_LevelUpInv, has twice its
# drawn length.

source [file join [file dirname [file normalize [info script]]] .. .. usecap.tcl]

set netlist [dict get [usecap::corner::kit_files ihp-sg13g2] io_netlist]
set f [open $netlist r]
set text [read $f]
close $f

set start [string first ".subckt sg13g2_LevelUpInv " $text]
set stop [string first ".ends sg13g2_LevelUpInv" $text $start]
if {$start < 0 || $stop < 0} {
    error "predriver_length: no sg13g2_LevelUpInv in $netlist"
}
set body [string range $text $start $stop]
if {[regsub -line {^(Xn_i_inv .* l=)0\.13um} $body {\10.26um} body] != 1} {
    error "predriver_length: no Xn_i_inv with l=0.13um in sg13g2_LevelUpInv"
}
set text [string replace $text $start $stop $body]

set copy [file join build faults netlist [file tail $netlist]]
file mkdir [file dirname $copy]
set f [open $copy w]
puts -nonewline $f $text
close $f
puts "doubled the length of Xn_i_inv in sg13g2_LevelUpInv in $copy"
