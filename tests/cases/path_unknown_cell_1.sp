* Path from a_light ^ to y_light v
.include "models.sp"
.include "path_unknown_cell_1.subckt"
.tran 1e-13 3e-09

.print tran v(a_light) v(pad_light/pad) v(pad_light/p2c) v(buf_light/A) v(buf_light/X) v(inv_light/A) v(inv_light/Y) v(y_light)

**************
* Input source
**************

v1 a_light 0 pwl(
+0.000e+00 0.000e+00
+1.500e-09 3.300e+00
+3.000e-09 3.300e+00
+)

*****************
* Stage instances
*****************

xstage1 a_light pad_light/pad stage1
xstage2 pad_light/pad pad_light/p2c buf_light/A stage2
xstage3 buf_light/A buf_light/X inv_light/A stage3
xstage4 inv_light/A inv_light/Y y_light stage4

***************
* Stage subckts
***************

.subckt stage1 a_light pad_light/pad
* Net a_light
* Net has no parasitics.
R1 a_light pad_light/pad 1.000e-04
.ends

.subckt stage2 pad_light/pad pad_light/p2c buf_light/A
* Gate pad_light pad -> p2c
xpad_light pad_light/vss pad_light/vdd pad_light/iovss pad_light/iovdd pad_light/p2c pad_light/pad sg13g2_nocell_in
v1 pad_light/vss 0 0.000
v2 pad_light/vdd 0 1.200
v3 pad_light/iovss 0 0.000
v4 pad_light/iovdd 0 3.300

* Load pins
xside_light_1 side_light_1/Y side_light_1/A side_light_1/VDD side_light_1/VSS sg13g2_inv_8
v5 side_light_1/VDD 0 1.200
v6 side_light_1/VSS 0 0.000

* Net p2c_light
* Net has no parasitics.
R1 pad_light/p2c buf_light/A 1.000e-04
R2 pad_light/p2c side_light_1/A 1.000e-04
.ends

.subckt stage3 buf_light/A buf_light/X inv_light/A
* Gate buf_light A -> X
xbuf_light buf_light/X buf_light/A buf_light/VDD buf_light/VSS sg13g2_buf_2
v1 buf_light/VDD 0 1.200
v2 buf_light/VSS 0 0.000

* Load pins
* Net mid_light
* Net has no parasitics.
R1 buf_light/X inv_light/A 1.000e-04
.ends

.subckt stage4 inv_light/A inv_light/Y y_light
* Gate inv_light A -> Y
xinv_light inv_light/Y inv_light/A inv_light/VDD inv_light/VSS sg13g2_inv_8
v1 inv_light/VDD 0 1.200
v2 inv_light/VSS 0 0.000

* Load pins
* Net y_light
* Net has no parasitics.
R1 inv_light/Y y_light 1.000e-04
.ends

.end
