# ------------------------------------------------------------------
# sets.tcl    Fixed pin, corner and driver sets of the benches
# ------------------------------------------------------------------

set pins {
    {sg13g2_IOPadOut4mA     c2p    switching}
    {sg13g2_IOPadOut30mA    c2p    switching}
    {sg13g2_IOPadInOut16mA  c2p    c2p_en=0}
    {sg13g2_IOPadInOut16mA  c2p    c2p_en=1}
    {sg13g2_IOPadInOut16mA  c2p_en c2p=0}
    {sg13g2_IOPadInOut16mA  c2p_en c2p=1}
    {sg13g2_IOPadInOut30mA  c2p    c2p_en=0}
    {sg13g2_IOPadInOut30mA  c2p    c2p_en=1}
    {sg13g2_IOPadInOut30mA  c2p_en c2p=0}
    {sg13g2_IOPadInOut30mA  c2p_en c2p=1}
    {sg13g2_IOPadOut16mA    c2p    switching}
    {sg13g2_IOPadTriOut4mA  c2p    c2p_en=0}
    {sg13g2_IOPadTriOut4mA  c2p    c2p_en=1}
    {sg13g2_IOPadTriOut4mA  c2p_en c2p=0}
    {sg13g2_IOPadTriOut4mA  c2p_en c2p=1}
    {sg13g2_IOPadTriOut16mA c2p    c2p_en=0}
    {sg13g2_IOPadTriOut16mA c2p    c2p_en=1}
    {sg13g2_IOPadTriOut16mA c2p_en c2p=0}
    {sg13g2_IOPadTriOut16mA c2p_en c2p=1}
    {sg13g2_IOPadTriOut30mA c2p    c2p_en=0}
    {sg13g2_IOPadTriOut30mA c2p    c2p_en=1}
    {sg13g2_IOPadTriOut30mA c2p_en c2p=0}
    {sg13g2_IOPadTriOut30mA c2p_en c2p=1}
    {sg13g2_IOPadInOut4mA   c2p    c2p_en=0}
    {sg13g2_IOPadInOut4mA   c2p    c2p_en=1}
    {sg13g2_IOPadInOut4mA   c2p_en c2p=0}
    {sg13g2_IOPadInOut4mA   c2p_en c2p=1}
}

# The pad pins swing to iovdd and are measured on the hv ring. The Out
# cells' pad carries no capacitance and has no case.
set pad_pins {
    {sg13g2_IOPadIn         pad    p2c_open}
    {sg13g2_IOPadInOut16mA  pad    c2p_en=0}
    {sg13g2_IOPadInOut30mA  pad    c2p_en=0}
    {sg13g2_IOPadTriOut4mA  pad    c2p_en=0}
    {sg13g2_IOPadTriOut16mA pad    c2p_en=0}
    {sg13g2_IOPadTriOut30mA pad    c2p_en=0}
    {sg13g2_IOPadInOut4mA   pad    c2p_en=0}
}

# The methods and shipped rows take every core-side pin and bias case of
# the nine signal pads that have one and the seven pad pins, less those that a left_out row of
# signoff/pending names at the corner. The dcalc and playback sets hold at every corner
# with a shipped Liberty, where the project driver Liberty is written.
# They are written on their own and take every case, both drivers, both
# edges and two input slews that the pin measurement never uses (its
# ramps come from the ring's slews at n5). A row leaves them only by a
# left_out:dcalc or left_out:playback row of the pending file. The skewed corners have no shipped
# Liberty, so they hold the methods row alone.
set liberty_corners {
    typ_1p2V_3p3V_25C    typ_1p5V_3p3V_25C
    slow_1p08V_3p0V_125C slow_1p35V_3p0V_125C
    fast_1p32V_3p6V_m40C fast_1p65V_3p6V_m40C
}
set skewed  {sf_1p2V_3p3V_25C fs_1p2V_3p3V_25C}
set drivers {sg13g2_inv_8 sg13g2_buf_2}
set slews   $usecap::playback::slews
