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
# crosses zero, where the row's 2 ps floor governs. The entries are
# those that bench/left_out_rows.tcl printed from the path release
# reports (bench/path_release.tcl) at commit da6b197. The receiver arc is
# characterised into a capacitor, and the gates on p2c take less charge
# up to p2c's 50% point than their Liberty pin capacitance, so p2c
# crosses 4 ps to 15 ps earlier in the path than the table says.
set path_left_out {
    {typ_1p2V_3p3V_25C    1.2e-09 light rise 1.820}
    {typ_1p2V_3p3V_25C    1.3e-09 light rise 1.419}
    {typ_1p2V_3p3V_25C    1.5e-09 heavy rise 1.340}
    {typ_1p2V_3p3V_25C    1.7e-09 heavy rise 1.302}
    {typ_1p5V_3p3V_25C    1.3e-09 heavy rise 1.329}
    {slow_1p08V_3p0V_125C 2.4e-09 light rise 1.789}
    {slow_1p35V_3p0V_125C 1.7e-09 light rise 1.069}
}
