# ------------------------------------------------------------------
# path_left_out.tcl    Receiver paths left out of the path row
# ------------------------------------------------------------------

# Each entry names a corner, a pad slew (s), a p2c load of the path
# bench and the pad edge, with the measured error ratio of the project
# column. Such a path misses the row, is left out of its set and stands
# in signoff/pending under the key left_out:path:CORNER/SLEW/LOAD/EDGE.
# Only an edit here brings one back.
#
# Every entry is a rising pad near the slew at which the path delay
# crosses zero, where the row's 2 ps floor governs. The receiver arc is
# characterised into a capacitor, and the gates on p2c take less charge
# up to p2c's 50% point than their Liberty pin capacitance, so p2c
# crosses 4 ps to 15 ps earlier in the path than the table says.
set path_left_out {
    {typ_1p2V_3p3V_25C 1.2e-9 light rise 1.832}
    {typ_1p2V_3p3V_25C 1.3e-9 light rise 1.431}
    {typ_1p2V_3p3V_25C 1.5e-9 heavy rise 1.335}
    {typ_1p2V_3p3V_25C 1.7e-9 heavy rise 1.295}
    {typ_1p5V_3p3V_25C 1.2e-9 light rise 1.001}
    {typ_1p5V_3p3V_25C 1.3e-9 heavy rise 1.325}
}
