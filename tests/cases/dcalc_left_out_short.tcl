# ------------------------------------------------------------------
# dcalc_left_out_short.tcl    A row without its edge
# ------------------------------------------------------------------

set dcalc_left_out {
    {dcalc typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA c2p switching 9.66e-11 fall 1.889}
    {dcalc typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA c2p switching 9.66e-11 2.879}
}
