* usecapcheck ring @LABEL@
* ----------------------------------------------------------------
* ring.sp    41-stage inverter ring with the pin under test at n5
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
