* usecapcheck hv ladder @LABEL@
* ----------------------------------------------------------------
* ladder_hv.sp    iovdd-domain inverter ring with a rung at n5
* ----------------------------------------------------------------

* models
@MODELS@
@TEMP@

* supplies
viovdd iovdd  0 @IOVDD@
viovss iovss  0 0

* ring
@RING@

* rung, set with alter
crung n5 0 0

* start and stop
.ic v(n0)=0
.options autostop
.meas tran stop when v(n0)=@VTH@ rise=@PERIODS@
.end
