* Path from a ^ to pad/c2p v
.include "models.sp"
.tran 1e-13 3.22e-10

.print tran v(a) v(drv/A) v(drv/Y) v(pad/c2p)

**************
* Input source
**************

v1 a 0 pwl(
+0.000e+00 0.000e+00
+1.610e-10 1.200e+00
+3.220e-10 1.200e+00
+)

*****************
* Stage instances
*****************

xstage1 a drv/A stage1
xstage2 drv/A drv/Y pad/c2p stage2

***************
* Stage subckts
***************

.subckt stage1 a drv/A
* Net a
* Net has no parasitics.
R1 a drv/A 1.000e-04
.ends

.subckt stage2 drv/A drv/Y pad/c2p
* Gate drv A -> Y
xdrv drv/Y drv/A drv/VDD drv/VSS sg13g2_inv_8
v1 drv/VDD 0 1.200
v2 drv/VSS 0 0.000

* Load pins
* Net load
* Net has no parasitics.
R1 drv/Y pad/c2p 1.000e-04
.ends

.end
