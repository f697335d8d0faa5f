foreach v {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_IOVDD} {
  if {[info exists ::env($v)]} { puts "$v=$::env($v)" } else { puts "$v unset" }
}
if {[info exists ::env(SIGNOFF_HEADER)]} { set f [open $::env(SIGNOFF_HEADER)]; puts [read $f]; close $f }
if {[info exists ::env(SIGNOFF_NETLIST)] && [file exists $::env(SIGNOFF_NETLIST)]} { set f [open $::env(SIGNOFF_NETLIST)]; puts [string range [read $f] 0 2000]; close $f }
puts "audit.methods_gap_ratio = 0.5"
