* usecapcheck arcs @LABEL@
* ----------------------------------------------------------------
* arcs.sp    one cell instance per load, driven by one input edge
* ----------------------------------------------------------------

* models
@MODELS@
.include @STD_NETLIST@
.temp @TEMP@

* input rises at t0 and falls at t1, each a straight ramp over the full swing
vin   in    0 pwl(0 0 @T0@ 0 @T0_END@ @VDD@ @T1@ @VDD@ @T1_END@ 0)

* instances, each with its own supply, input sense and load
@INSTANCES@
.end
