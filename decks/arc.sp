* irvex arc @CELL@ related @RELATED@ at @CORNER@
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.option reltol=1e-4

.param vdd=@VDD@ slew=1e-11 wrise=1e-9 wfall=1e-9 td=@TD@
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
