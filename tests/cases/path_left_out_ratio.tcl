# ------------------------------------------------------------------
# path_left_out_ratio.tcl    A path whose ratio meets the row
# ------------------------------------------------------------------

set path_left_out {
    {typ_1p2V_3p3V_25C 1.2e-9 light rise 0.95}
}
