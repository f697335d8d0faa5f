# ------------------------------------------------------------------
# setup.tcl    Common set-up of the tcltest files
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose {body error pass skip}

set test_root [file dirname [file normalize [info script]]]
set project_root [file dirname $test_root]
source [file join $project_root usecap.tcl]

# run folders of the tests go under the current folder
set usecap::build [file join [pwd] build usecap]

proc case_file {name} {
    return [file join $::test_root cases $name]
}

proc kit_root {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

proc pad_lib {corner} {
    return [file join [kit_root] libs.ref sg13g2_io lib sg13g2_io_$corner.lib]
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}
