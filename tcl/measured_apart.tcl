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

# release run of slow_1p08V_3p0V_125C, against sg13g2_IOPadOut4mA,
# 1.02 times the bound (reproduced with usecap::merge_differences)
lappend measured_apart {slow_1p08V_3p0V_125C sg13g2_IOPadOut30mA c2p switching {ring fall_capacitance} 0.051}
