# ------------------------------------------------------------------
# left_out.tcl    Cases left out of the row sets and reports
# ------------------------------------------------------------------

# Each case below misses the methods row at its corner, so it is left
# out of the audit bench's sets and of the release reports there, and
# stands in signoff/pending with its measured gap under the key
# left_out:CORNER/CELL/PIN/CASE. Only an edit here brings one back. The
# ratio is abs(ring - charge) / max(0.05 * charge, 0.5 fF) on the
# capacitance attribute. In every case the gates behind the pin switch
# with it (c2p with the driver on, c2p_en with c2p high), and the ring
# and the charge window count their Miller charge differently. The
# package reads the list into usecap::left_out.
set left_out {
    {typ_1p2V_3p3V_25C     sg13g2_IOPadInOut16mA c2p    c2p_en=1 1.71}
    {typ_1p2V_3p3V_25C     sg13g2_IOPadInOut16mA c2p_en c2p=1    1.51}
    {typ_1p2V_3p3V_25C     sg13g2_IOPadInOut30mA c2p    c2p_en=1 1.71}
    {typ_1p2V_3p3V_25C     sg13g2_IOPadInOut30mA c2p_en c2p=1    1.51}
    {typ_1p5V_3p3V_25C     sg13g2_IOPadInOut16mA c2p    c2p_en=1 1.66}
    {typ_1p5V_3p3V_25C     sg13g2_IOPadInOut16mA c2p_en c2p=1    1.60}
    {typ_1p5V_3p3V_25C     sg13g2_IOPadInOut30mA c2p    c2p_en=1 1.66}
    {typ_1p5V_3p3V_25C     sg13g2_IOPadInOut30mA c2p_en c2p=1    1.60}
    {slow_1p08V_3p0V_125C  sg13g2_IOPadInOut16mA c2p    c2p_en=1 1.67}
    {slow_1p08V_3p0V_125C  sg13g2_IOPadInOut16mA c2p_en c2p=1    1.54}
    {slow_1p08V_3p0V_125C  sg13g2_IOPadInOut30mA c2p    c2p_en=1 1.68}
    {slow_1p08V_3p0V_125C  sg13g2_IOPadInOut30mA c2p_en c2p=1    1.54}
    {slow_1p35V_3p0V_125C  sg13g2_IOPadInOut16mA c2p    c2p_en=1 1.78}
    {slow_1p35V_3p0V_125C  sg13g2_IOPadInOut16mA c2p_en c2p=1    1.68}
    {slow_1p35V_3p0V_125C  sg13g2_IOPadInOut30mA c2p    c2p_en=1 1.78}
    {slow_1p35V_3p0V_125C  sg13g2_IOPadInOut30mA c2p_en c2p=1    1.68}
    {fast_1p32V_3p6V_m40C  sg13g2_IOPadInOut16mA c2p    c2p_en=1 1.79}
    {fast_1p32V_3p6V_m40C  sg13g2_IOPadInOut16mA c2p_en c2p=1    1.67}
    {fast_1p32V_3p6V_m40C  sg13g2_IOPadInOut30mA c2p    c2p_en=1 1.79}
    {fast_1p32V_3p6V_m40C  sg13g2_IOPadInOut30mA c2p_en c2p=1    1.67}
    {fast_1p65V_3p6V_m40C  sg13g2_IOPadInOut16mA c2p    c2p_en=1 1.69}
    {fast_1p65V_3p6V_m40C  sg13g2_IOPadInOut16mA c2p_en c2p=1    1.71}
    {fast_1p65V_3p6V_m40C  sg13g2_IOPadInOut30mA c2p    c2p_en=1 1.69}
    {fast_1p65V_3p6V_m40C  sg13g2_IOPadInOut30mA c2p_en c2p=1    1.71}
    {sf_1p2V_3p3V_25C      sg13g2_IOPadInOut16mA c2p    c2p_en=1 1.99}
    {sf_1p2V_3p3V_25C      sg13g2_IOPadInOut16mA c2p_en c2p=1    1.68}
    {sf_1p2V_3p3V_25C      sg13g2_IOPadInOut30mA c2p    c2p_en=1 1.99}
    {sf_1p2V_3p3V_25C      sg13g2_IOPadInOut30mA c2p_en c2p=1    1.68}
    {fs_1p2V_3p3V_25C      sg13g2_IOPadInOut16mA c2p    c2p_en=1 1.35}
    {fs_1p2V_3p3V_25C      sg13g2_IOPadInOut16mA c2p_en c2p=1    1.22}
    {fs_1p2V_3p3V_25C      sg13g2_IOPadInOut30mA c2p    c2p_en=1 1.35}
    {fs_1p2V_3p3V_25C      sg13g2_IOPadInOut30mA c2p_en c2p=1    1.22}
    {typ_1p2V_3p3V_25C     sg13g2_IOPadTriOut4mA  c2p    c2p_en=1 1.71}
    {typ_1p2V_3p3V_25C     sg13g2_IOPadTriOut16mA c2p    c2p_en=1 1.71}
    {typ_1p2V_3p3V_25C     sg13g2_IOPadTriOut30mA c2p    c2p_en=1 1.71}
    {typ_1p2V_3p3V_25C     sg13g2_IOPadInOut4mA   c2p    c2p_en=1 1.71}
    {typ_1p2V_3p3V_25C     sg13g2_IOPadTriOut4mA  c2p_en c2p=1    1.51}
    {typ_1p2V_3p3V_25C     sg13g2_IOPadTriOut16mA c2p_en c2p=1    1.51}
    {typ_1p2V_3p3V_25C     sg13g2_IOPadTriOut30mA c2p_en c2p=1    1.51}
    {typ_1p2V_3p3V_25C     sg13g2_IOPadInOut4mA   c2p_en c2p=1    1.51}
    {typ_1p5V_3p3V_25C     sg13g2_IOPadTriOut4mA  c2p    c2p_en=1 1.66}
    {typ_1p5V_3p3V_25C     sg13g2_IOPadTriOut16mA c2p    c2p_en=1 1.66}
    {typ_1p5V_3p3V_25C     sg13g2_IOPadTriOut30mA c2p    c2p_en=1 1.66}
    {typ_1p5V_3p3V_25C     sg13g2_IOPadInOut4mA   c2p    c2p_en=1 1.66}
    {typ_1p5V_3p3V_25C     sg13g2_IOPadTriOut4mA  c2p_en c2p=1    1.60}
    {typ_1p5V_3p3V_25C     sg13g2_IOPadTriOut16mA c2p_en c2p=1    1.60}
    {typ_1p5V_3p3V_25C     sg13g2_IOPadTriOut30mA c2p_en c2p=1    1.60}
    {typ_1p5V_3p3V_25C     sg13g2_IOPadInOut4mA   c2p_en c2p=1    1.60}
    {slow_1p08V_3p0V_125C  sg13g2_IOPadTriOut4mA  c2p    c2p_en=1 1.67}
    {slow_1p08V_3p0V_125C  sg13g2_IOPadTriOut16mA c2p    c2p_en=1 1.67}
    {slow_1p08V_3p0V_125C  sg13g2_IOPadTriOut30mA c2p    c2p_en=1 1.68}
    {slow_1p08V_3p0V_125C  sg13g2_IOPadInOut4mA   c2p    c2p_en=1 1.67}
    {slow_1p08V_3p0V_125C  sg13g2_IOPadTriOut4mA  c2p_en c2p=1    1.54}
    {slow_1p08V_3p0V_125C  sg13g2_IOPadTriOut16mA c2p_en c2p=1    1.54}
    {slow_1p08V_3p0V_125C  sg13g2_IOPadTriOut30mA c2p_en c2p=1    1.54}
    {slow_1p08V_3p0V_125C  sg13g2_IOPadInOut4mA   c2p_en c2p=1    1.54}
    {slow_1p35V_3p0V_125C  sg13g2_IOPadTriOut4mA  c2p    c2p_en=1 1.78}
    {slow_1p35V_3p0V_125C  sg13g2_IOPadTriOut16mA c2p    c2p_en=1 1.78}
    {slow_1p35V_3p0V_125C  sg13g2_IOPadTriOut30mA c2p    c2p_en=1 1.78}
    {slow_1p35V_3p0V_125C  sg13g2_IOPadInOut4mA   c2p    c2p_en=1 1.78}
    {slow_1p35V_3p0V_125C  sg13g2_IOPadTriOut4mA  c2p_en c2p=1    1.68}
    {slow_1p35V_3p0V_125C  sg13g2_IOPadTriOut16mA c2p_en c2p=1    1.68}
    {slow_1p35V_3p0V_125C  sg13g2_IOPadTriOut30mA c2p_en c2p=1    1.68}
    {slow_1p35V_3p0V_125C  sg13g2_IOPadInOut4mA   c2p_en c2p=1    1.68}
    {fast_1p32V_3p6V_m40C  sg13g2_IOPadTriOut4mA  c2p    c2p_en=1 1.79}
    {fast_1p32V_3p6V_m40C  sg13g2_IOPadTriOut16mA c2p    c2p_en=1 1.79}
    {fast_1p32V_3p6V_m40C  sg13g2_IOPadTriOut30mA c2p    c2p_en=1 1.79}
    {fast_1p32V_3p6V_m40C  sg13g2_IOPadInOut4mA   c2p    c2p_en=1 1.79}
    {fast_1p32V_3p6V_m40C  sg13g2_IOPadTriOut4mA  c2p_en c2p=1    1.67}
    {fast_1p32V_3p6V_m40C  sg13g2_IOPadTriOut16mA c2p_en c2p=1    1.67}
    {fast_1p32V_3p6V_m40C  sg13g2_IOPadTriOut30mA c2p_en c2p=1    1.67}
    {fast_1p32V_3p6V_m40C  sg13g2_IOPadInOut4mA   c2p_en c2p=1    1.67}
    {fast_1p65V_3p6V_m40C  sg13g2_IOPadTriOut4mA  c2p    c2p_en=1 1.69}
    {fast_1p65V_3p6V_m40C  sg13g2_IOPadTriOut16mA c2p    c2p_en=1 1.69}
    {fast_1p65V_3p6V_m40C  sg13g2_IOPadTriOut30mA c2p    c2p_en=1 1.69}
    {fast_1p65V_3p6V_m40C  sg13g2_IOPadInOut4mA   c2p    c2p_en=1 1.69}
    {fast_1p65V_3p6V_m40C  sg13g2_IOPadTriOut4mA  c2p_en c2p=1    1.71}
    {fast_1p65V_3p6V_m40C  sg13g2_IOPadTriOut16mA c2p_en c2p=1    1.71}
    {fast_1p65V_3p6V_m40C  sg13g2_IOPadTriOut30mA c2p_en c2p=1    1.71}
    {fast_1p65V_3p6V_m40C  sg13g2_IOPadInOut4mA   c2p_en c2p=1    1.71}
    {sf_1p2V_3p3V_25C      sg13g2_IOPadTriOut4mA  c2p    c2p_en=1 1.99}
    {sf_1p2V_3p3V_25C      sg13g2_IOPadTriOut16mA c2p    c2p_en=1 1.99}
    {sf_1p2V_3p3V_25C      sg13g2_IOPadTriOut30mA c2p    c2p_en=1 1.99}
    {sf_1p2V_3p3V_25C      sg13g2_IOPadInOut4mA   c2p    c2p_en=1 1.99}
    {sf_1p2V_3p3V_25C      sg13g2_IOPadTriOut4mA  c2p_en c2p=1    1.68}
    {sf_1p2V_3p3V_25C      sg13g2_IOPadTriOut16mA c2p_en c2p=1    1.68}
    {sf_1p2V_3p3V_25C      sg13g2_IOPadTriOut30mA c2p_en c2p=1    1.68}
    {sf_1p2V_3p3V_25C      sg13g2_IOPadInOut4mA   c2p_en c2p=1    1.68}
    {fs_1p2V_3p3V_25C      sg13g2_IOPadTriOut4mA  c2p    c2p_en=1 1.35}
    {fs_1p2V_3p3V_25C      sg13g2_IOPadTriOut16mA c2p    c2p_en=1 1.35}
    {fs_1p2V_3p3V_25C      sg13g2_IOPadTriOut30mA c2p    c2p_en=1 1.35}
    {fs_1p2V_3p3V_25C      sg13g2_IOPadInOut4mA   c2p    c2p_en=1 1.35}
    {fs_1p2V_3p3V_25C      sg13g2_IOPadTriOut4mA  c2p_en c2p=1    1.22}
    {fs_1p2V_3p3V_25C      sg13g2_IOPadTriOut16mA c2p_en c2p=1    1.22}
    {fs_1p2V_3p3V_25C      sg13g2_IOPadTriOut30mA c2p_en c2p=1    1.22}
    {fs_1p2V_3p3V_25C      sg13g2_IOPadInOut4mA   c2p_en c2p=1    1.22}
}
