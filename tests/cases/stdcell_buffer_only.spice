* ----------------------------------------------------------------
* stdcell_buffer_only.spice    Netlist that lacks sg13g2_inv_8
* ----------------------------------------------------------------

.subckt sg13g2_buf_2 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XN1 X net1 VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2
XP1 X net1 VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2
.ends
