* ----------------------------------------------------------------
* io_nomodel.spi    sg13g2_IOPadIn on a device model that no kit has
* ----------------------------------------------------------------

.subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad
Xn_hvinv vss pad padres_n vss nomodel_nmos l=0.45um w=2.65um
Xp_hvinv vdd pad padres_n vdd nomodel_pmos l=0.45um w=4.65um
Xn_lvinv p2c padres_n vss vss sg13_lv_nmos l=0.13um w=2.75um
Xp_lvinv p2c padres_n vdd vdd sg13_lv_pmos l=0.13um w=4.75um
.ends
