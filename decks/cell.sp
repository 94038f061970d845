@MODELS@
.include "@NETLIST@"
.temp @TEMP@
* At -40 C gmin, not leakage, sets part of the DC voltage of a floating stack node, so it is fixed here.
.option reltol=1e-4 gmin=1e-12

.param vdd=@VDD@ slew=1e-11 td=@TD@
.param ramp={slew*@RAMP@}

* SUPPLIES
@SUPPLIES@

* INPUTS
@INPUTS@

* CELL AND LOADS
@INSTANCE@
@LOADS@

.control
rusage all
@CASES@
rusage all
.endc
.end
