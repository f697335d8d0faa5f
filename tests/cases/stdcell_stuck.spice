* ----------------------------------------------------------------
* stdcell_stuck.spice    sg13g2_inv_8 whose output lies behind 1 GOhm
* ----------------------------------------------------------------

* The output holds its level at DC, where no current flows, and takes
* microseconds to follow the input into any load.
.subckt sg13g2_inv_8 Y A VDD VSS
XN0 inner A VSS VSS sg13_lv_nmos w=5.92u l=130.00n ng=8
XP0 inner A VDD VDD sg13_lv_pmos w=8.96u l=130.00n ng=8
R0  inner Y 1e9
.ends
