# ------------------------------------------------------------------
# left_out_cases.tcl    Three cases left out of the methods set
# ------------------------------------------------------------------

set left_out {
    {typ_1p2V_3p3V_25C    sg13g2_IOPadInOut30mA c2p    c2p_en=1 1.68}
    {typ_1p5V_3p3V_25C    sg13g2_IOPadInOut30mA c2p_en c2p=1    1.66}
    {slow_1p08V_3p0V_125C sg13g2_IOPadInOut30mA c2p_en c2p=1    1.54}
}
