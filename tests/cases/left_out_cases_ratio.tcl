# ------------------------------------------------------------------
# left_out_cases_ratio.tcl    A case whose ratio meets the row
# ------------------------------------------------------------------

set left_out {
    {typ_1p2V_3p3V_25C sg13g2_IOPadInOut30mA c2p c2p_en=0 0.10}
}
