* irvex path @DESIGN@ from @START@ @EDGE@ at @CORNER@, played back from write_path_spice
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option reltol=1e-4

* STAGES
@STAGES@

* OUTPUT LOAD
cload @OUTPUT@ 0 @LOAD@

.control
@CONTROL@
.endc
.end
