# ------------------------------------------------------------------
# left_out_cases.tcl    Two cases left out of the methods set
# ------------------------------------------------------------------

set left_out {
    {sg13g2_IOPadInOut30mA c2p    c2p_en=1 "driver on"}
    {sg13g2_IOPadInOut30mA c2p_en c2p=1    "c2p high"}
}
