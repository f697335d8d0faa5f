* usecapcheck ladder @LABEL@
* ----------------------------------------------------------------
* ladder.sp    41-stage inverter ring with a rung capacitor at n5
* ----------------------------------------------------------------

* models
@MODELS@
.include @STD_NETLIST@
@TEMP@

* supplies
vdd   vdd   0 @VDD@
vss   vss   0 0

* ring
@RING@

* rung, set with alter
crung n5 0 0

* start and stop
.ic v(n0)=0
.options autostop
.meas tran stop when v(n0)=@VTH@ rise=@PERIODS@
.end
