# ------------------------------------------------------------------
# usecap.tcl    Pad pin capacitance audit, sourced in sta
# ------------------------------------------------------------------

namespace eval usecap {
    variable root [file dirname [file normalize [info script]]]
}

foreach part {liberty corner deck netlist ngspice store jobs ring charge waveform fit measure pad pad_shift study audit findings dcalc baseline characterise libwrite receiver left_out playback path load_model} {
    source [file join $usecap::root tcl $part.tcl]
}
unset part

package provide usecap 0.1
