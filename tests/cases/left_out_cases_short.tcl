# ------------------------------------------------------------------
# left_out_cases_short.tcl    A case without its ratio
# ------------------------------------------------------------------

set left_out {
    {typ_1p2V_3p3V_25C sg13g2_IOPadInOut30mA c2p    c2p_en=1 1.68}
    {typ_1p2V_3p3V_25C sg13g2_IOPadInOut30mA c2p_en c2p=1}
}
