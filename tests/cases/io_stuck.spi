* ----------------------------------------------------------------
* io_stuck.spi    sg13g2_IOPadIn whose p2c lies behind 1 GOhm
* ----------------------------------------------------------------

* p2c holds its level at DC, where no current flows, and takes
* microseconds to follow the pad into any load.
.subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad
Xn_hvinv padres_n pad vss vss sg13_hv_nmos l=0.45um w=2.65um
Xp_hvinv padres_n pad vdd vdd sg13_hv_pmos l=0.45um w=4.65um
Xn_lvinv inner padres_n vss vss sg13_lv_nmos l=0.13um w=2.75um
Xp_lvinv inner padres_n vdd vdd sg13_lv_pmos l=0.13um w=4.75um
R0 inner p2c 1e9
.ends
