# ------------------------------------------------------------------
# dcalc_left_out_slew.tcl    A row whose slew carries its unit
# ------------------------------------------------------------------

set dcalc_left_out {
    {dcalc typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA c2p switching 96.6ps fall 1.889}
}
