* irvex path @DESIGN@ from @START@ @EDGE@ at @CORNER@, the whole mapped netlist
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option reltol=1e-4

* SUPPLIES
@SUPPLIES@

* INPUTS
@INPUTS@

* INSTANCES
@INSTANCES@

* NET LOADS
@NET_LOADS@

* OUTPUT LOAD
cload @OUTPUT@ 0 @LOAD@

.control
@CONTROL@
.endc
.end
