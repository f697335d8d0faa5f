* usecapcheck hv ring @LABEL@
* ----------------------------------------------------------------
* ring_hv.sp    iovdd-domain inverter ring with a pad pin at n5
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

* ring
@RING@

* pin under test
vsense n5 pin 0
@DEVICE@

* start and stop
.ic v(n0)=0
.options autostop
.meas tran stop when v(n0)=@VTH@ rise=@PERIODS@
.end
