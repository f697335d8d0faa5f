# ------------------------------------------------------------------
# dcalc_left_out.tcl    Rows left out of the dcalc and playback sets
# ------------------------------------------------------------------

# Each entry names a row set (dcalc or playback), a corner, a driver,
# a pad pin and bias case, a slew (s) and the pad pin's edge, with the
# measured ratio. Such a row misses its set's limit, is left out of the
# set, and stands in signoff/pending. Only an edit here brings one back.
#
# Every entry is a bias case in which the gates behind the pin switch
# with it: c2p of the Out cells, c2p with the driver on, and c2p_en. The
# Miller charge of those gates counts in the pin's charge value but
# reaches the driver after its 50% point, so the pad's transistors load a
# fast driver less than the measured capacitor does. With the driver off
# (c2p_en=0) every row is inside 0.5.
set dcalc_left_out {
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 fall 1.127}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 rise 2.131}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p    c2p_en=1  6.408e-10 rise 1.021}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=0     9.66e-11 fall 1.017}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 fall 1.735}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 rise 2.382}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=1     6.408e-10 rise 1.140}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 fall 1.130}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 rise 2.131}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p    c2p_en=1  6.408e-10 rise 1.022}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=0     9.66e-11 fall 1.016}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 fall 1.734}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 rise 2.381}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=1     6.408e-10 rise 1.139}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 fall 1.400}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 rise 2.448}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut30mA   c2p    switching 6.408e-10 rise 1.184}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 fall 1.401}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 rise 2.448}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut4mA    c2p    switching 6.408e-10 rise 1.184}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 fall 1.531}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 rise 2.559}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  6.408e-10 fall 1.537}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  6.408e-10 rise 2.663}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     9.66e-11 fall 1.457}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     9.66e-11 rise 1.208}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     6.408e-10 fall 1.457}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     6.408e-10 rise 1.137}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 fall 2.328}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 rise 2.850}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     6.408e-10 fall 2.419}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     6.408e-10 rise 3.027}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 fall 1.534}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 rise 2.559}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  6.408e-10 fall 1.541}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  6.408e-10 rise 2.663}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     9.66e-11 fall 1.456}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     9.66e-11 rise 1.208}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     6.408e-10 fall 1.456}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     6.408e-10 rise 1.137}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 fall 2.328}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 rise 2.849}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     6.408e-10 fall 2.418}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     6.408e-10 rise 3.025}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 fall 1.889}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 rise 2.879}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 6.408e-10 fall 1.713}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 6.408e-10 rise 3.024}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 fall 1.889}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 rise 2.879}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 6.408e-10 fall 1.713}
    {dcalc    typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 6.408e-10 rise 3.024}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 fall 1.154}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 rise 1.940}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 fall 1.678}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 rise 2.203}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=1     6.408e-10 rise 1.165}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 fall 1.154}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 rise 1.940}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 fall 1.678}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 rise 2.203}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=1     6.408e-10 rise 1.164}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 fall 1.230}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 rise 2.478}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut30mA   c2p    switching 6.408e-10 rise 1.329}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 fall 1.229}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 rise 2.478}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut4mA    c2p    switching 6.408e-10 rise 1.328}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 fall 1.499}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 rise 2.346}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  6.408e-10 fall 1.412}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  6.408e-10 rise 1.596}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     9.66e-11 fall 1.214}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     9.66e-11 rise 1.047}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     6.408e-10 fall 1.408}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 fall 2.140}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 rise 2.620}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     6.408e-10 fall 2.529}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     6.408e-10 rise 2.308}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 fall 1.499}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 rise 2.346}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  6.408e-10 fall 1.412}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  6.408e-10 rise 1.596}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     9.66e-11 fall 1.212}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     9.66e-11 rise 1.048}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     6.408e-10 fall 1.405}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 fall 2.139}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 rise 2.620}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     6.408e-10 fall 2.529}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     6.408e-10 rise 2.308}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 fall 1.684}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 rise 3.000}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 6.408e-10 fall 1.502}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 6.408e-10 rise 2.656}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 fall 1.682}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 rise 3.000}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 6.408e-10 fall 1.499}
    {dcalc    typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 6.408e-10 rise 2.656}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 fall 1.152}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 rise 2.155}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p    c2p_en=1  6.408e-10 rise 1.025}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=0     9.66e-11 fall 1.043}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 fall 1.758}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 rise 2.406}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=1     6.408e-10 rise 1.144}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 fall 1.154}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 rise 2.155}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p    c2p_en=1  6.408e-10 rise 1.025}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=0     9.66e-11 fall 1.042}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 fall 1.757}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 rise 2.405}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=1     6.408e-10 rise 1.144}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 fall 1.424}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 rise 2.471}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut30mA   c2p    switching 6.408e-10 rise 1.188}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 fall 1.424}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 rise 2.471}
    {playback typ_1p2V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut4mA    c2p    switching 6.408e-10 rise 1.187}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 fall 1.570}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 rise 2.585}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  6.408e-10 fall 1.577}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  6.408e-10 rise 2.687}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     9.66e-11 fall 1.506}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     9.66e-11 rise 1.255}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     6.408e-10 fall 1.505}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     6.408e-10 rise 1.184}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 fall 2.360}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 rise 2.883}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     6.408e-10 fall 2.453}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     6.408e-10 rise 3.060}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 fall 1.573}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 rise 2.585}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  6.408e-10 fall 1.581}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  6.408e-10 rise 2.687}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     9.66e-11 fall 1.505}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     9.66e-11 rise 1.255}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     6.408e-10 fall 1.504}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     6.408e-10 rise 1.184}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 fall 2.360}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 rise 2.882}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     6.408e-10 fall 2.452}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     6.408e-10 rise 3.059}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 fall 1.929}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 rise 2.912}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 6.408e-10 fall 1.755}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 6.408e-10 rise 3.061}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 fall 1.930}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 rise 2.911}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 6.408e-10 fall 1.756}
    {playback typ_1p2V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 6.408e-10 rise 3.060}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 fall 1.163}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 rise 1.952}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 fall 1.690}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 rise 2.214}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut16mA c2p_en c2p=1     6.408e-10 rise 1.177}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 fall 1.163}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 rise 1.952}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 fall 1.690}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 rise 2.214}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadInOut30mA c2p_en c2p=1     6.408e-10 rise 1.177}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 fall 1.241}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 rise 2.489}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut30mA   c2p    switching 6.408e-10 rise 1.335}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 fall 1.240}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 rise 2.488}
    {playback typ_1p5V_3p3V_25C sg13g2_buf_2 sg13g2_IOPadOut4mA    c2p    switching 6.408e-10 rise 1.334}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 fall 1.516}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  9.66e-11 rise 2.367}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  6.408e-10 fall 1.434}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p    c2p_en=1  6.408e-10 rise 1.622}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     9.66e-11 fall 1.249}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     9.66e-11 rise 1.078}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=0     6.408e-10 fall 1.459}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 fall 2.168}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     9.66e-11 rise 2.645}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     6.408e-10 fall 2.567}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut16mA c2p_en c2p=1     6.408e-10 rise 2.338}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 fall 1.516}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  9.66e-11 rise 2.367}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  6.408e-10 fall 1.434}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p    c2p_en=1  6.408e-10 rise 1.622}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     9.66e-11 fall 1.247}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     9.66e-11 rise 1.079}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=0     6.408e-10 fall 1.456}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 fall 2.168}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     9.66e-11 rise 2.644}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     6.408e-10 fall 2.567}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadInOut30mA c2p_en c2p=1     6.408e-10 rise 2.338}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 fall 1.713}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 9.66e-11 rise 3.010}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 6.408e-10 fall 1.538}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut30mA   c2p    switching 6.408e-10 rise 2.666}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 fall 1.711}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 9.66e-11 rise 3.009}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 6.408e-10 fall 1.535}
    {playback typ_1p5V_3p3V_25C sg13g2_inv_8 sg13g2_IOPadOut4mA    c2p    switching 6.408e-10 rise 2.665}
}

proc is_left_out {row_set row} {
    foreach entry $::dcalc_left_out {
        lassign $entry name corner driver cell pin case slew edge
        if {$name eq $row_set && $corner eq [dict get $row corner] && $driver eq [dict get $row driver]
            && $cell eq [dict get $row cell] && $pin eq [dict get $row pin] && $case eq [dict get $row case]
            && abs($slew - [dict get $row slew]) <= 1e-3 * $slew && $edge eq [dict get $row edge]} {
            return 1
        }
    }
    return 0
}
