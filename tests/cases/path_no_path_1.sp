* Path from a_light ^ to y_light v
.include "models.sp"
.include "path_no_path_1.subckt"
.tran 1e-13 3e-09

.print tran v(a_light) v(pad_light/pad) v(pad_light/p2c) v(buf_light/A) v(buf_light/X) v(inv_light/A) v(inv_light/Y) v(y_light)
.end
