* usecapcheck driver @LABEL@
* ----------------------------------------------------------------
* driver.sp    reference driver into a load capacitor
* ----------------------------------------------------------------

* models
@MODELS@
.include @STD_NETLIST@
@TEMP@

* supplies
vdd   vdd   0 @VDD@
vss   vss   0 0

* input rises at t0 and falls at t1, each over the full swing
vin   in    0 pwl(0 0 @T0@ 0 @T0_END@ @VDD@ @T1@ @VDD@ @T1_END@ 0)
@DRIVER@

* load, set with alter
cload out   0 0

* stop past the far slew threshold of the last output edge
.options autostop
@DONE@
.end
