# ------------------------------------------------------------------
# dcalc_left_out_rows.tcl    Rows left out of one set or both
# ------------------------------------------------------------------

# fall in dcalc only, rise in playback only, the slow slew in both
set dcalc_left_out {
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA c2p switching 9.66e-11  fall 1.889}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA c2p switching 9.66e-11  rise 2.912}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA c2p switching 6.408e-10 rise 3.024}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA c2p switching 6.408e-10 rise 3.061}
}
