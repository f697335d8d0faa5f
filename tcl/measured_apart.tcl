# ------------------------------------------------------------------
# measured_apart.tcl    Merged cases measured on their own
# ------------------------------------------------------------------

# Each case below shares its representative's core-side netlist, but
# its full measurement in a release run missed the 0.05 fF merge bound
# at that corner. It is measured on its own there, and merged as before
# at every other corner. Only an edit here brings it back.
#
# An entry is {corner cell pin case figure difference}, where figure is
# a name of usecap::merge_figures and difference is the measured
# abs(member - representative) in fF. usecap::netlist::apart reads the
# list, and usecap::measure_set applies it.
set measured_apart {}

# release runs of the slow and fast corners (commit 5dacf4c), against
# sg13g2_IOPadOut4mA, 1.02 times the bound; reproduced with
# usecap::merge_differences at 90f1f38
lappend measured_apart {slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p switching {ring fall_capacitance} 0.051}

# release run of slow_1p08V_3p0V_125C at commit aac6d71, against
# sg13g2_IOPadOut4mA and sg13g2_IOPadInOut16mA
lappend measured_apart {slow_1p08V_3p0V_125C sg13g2_IOPadOut16mA    c2p switching {ring fall_capacitance} 0.0677}
lappend measured_apart {slow_1p08V_3p0V_125C sg13g2_IOPadInOut30mA  c2p c2p_en=1  {settled fall}          0.0501}
lappend measured_apart {slow_1p08V_3p0V_125C sg13g2_IOPadTriOut30mA c2p c2p_en=1  {settled fall}          0.0501}

# release run of sf_1p2V_3p3V_25C at commit aac6d71, against
# sg13g2_IOPadOut4mA
lappend measured_apart {sf_1p2V_3p3V_25C     sg13g2_IOPadOut16mA    c2p switching {ring fall_capacitance} 0.0651}
