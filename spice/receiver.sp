* usecapcheck receiver @LABEL@
* ----------------------------------------------------------------
* receiver.sp    one pad cell per load, driven by one pad edge
* ----------------------------------------------------------------

* models
@MODELS@
.include @IO_NETLIST@
.temp @TEMP@

* substrate of the kit's pad resistors, named sub! as a CDL global
.global sub!
vsub  sub!  0 0

* pad rises at t0 and falls at t1, each a straight ramp from 0 V to iovdd
vpad  pad   0 pwl(0 0 @T0@ 0 @T0_END@ @IOVDD@ @T1@ @IOVDD@ @T1_END@ 0)

* instances, each with its own supplies and load
@INSTANCES@
.end
