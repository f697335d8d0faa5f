* usecapcheck leakage @LABEL@
* ----------------------------------------------------------------
* leakage.sp    one cell instance per input state, at DC
* ----------------------------------------------------------------

* models
@MODELS@
.include @STD_NETLIST@
.temp @TEMP@

* instances, each with its own supply and input source
@INSTANCES@
.end
