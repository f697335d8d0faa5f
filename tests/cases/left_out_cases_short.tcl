# ------------------------------------------------------------------
# left_out_cases_short.tcl    A case without its reason
# ------------------------------------------------------------------

set left_out {
    {sg13g2_IOPadInOut30mA c2p    c2p_en=1 "driver on"}
    {sg13g2_IOPadInOut30mA c2p_en c2p=1}
}
