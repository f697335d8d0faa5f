* ----------------------------------------------------------------
* stdcell_nomodel.spice    sg13g2_inv_8 on a device model that no kit has
* ----------------------------------------------------------------

.subckt sg13g2_inv_8 Y A VDD VSS
XN0 Y A VSS VSS nomodel_nmos w=5.92u l=130.00n ng=8
XP0 Y A VDD VDD nomodel_pmos w=8.96u l=130.00n ng=8
.ends
