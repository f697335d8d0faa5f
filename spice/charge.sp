* usecapcheck charge @LABEL@
* ----------------------------------------------------------------
* charge.sp    pin driven by a ramp source through a sense source
* ----------------------------------------------------------------

* models
@MODELS@
.include @STD_NETLIST@
@IO_NETLIST@
@TEMP@

* supplies
vdd   vdd   0 @VDD@
vss   vss   0 0

* substrate of the kit's pad resistors, named sub! as a CDL global
.global sub!
vsub  sub!  0 0

* rise at t0, fall at t1, each over the full swing in equal pieces
vdrive drive 0 pwl(@DRIVE@)
vsense drive pin 0
@DEVICE@
.end
