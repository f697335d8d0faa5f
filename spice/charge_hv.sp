* usecapcheck hv charge @LABEL@
* ----------------------------------------------------------------
* charge_hv.sp    pad pin driven by an iovdd ramp through a sense source
* ----------------------------------------------------------------

* models
@MODELS@
@IO_NETLIST@
@TEMP@

* supplies
vdd    vdd    0 @VDD@
vss    vss    0 0
viovdd iovdd  0 @IOVDD@
viovss iovss  0 0

* substrate of the kit's pad resistors, named sub! as a CDL global
.global sub!
vsub   sub!   0 0

* rise at t0, fall at t1, each from 0 V to iovdd in equal pieces
vdrive drive 0 pwl(@DRIVE@)
vsense drive pin 0
@DEVICE@
.end
