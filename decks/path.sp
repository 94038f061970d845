* irvex path @DESIGN@ from @START@ @EDGE@ at @CORNER@, played back from write_path_spice
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option reltol=1e-4

* write_path_spice hangs each load pin of a net from its driver by 0.1 mOhm, and nothing else holds it at DC.
* With several load pins the operating point then fails, so every node gets a 1 TOhm shunt of picoamperes.
.option rshunt=1e12

* STAGES
@STAGES@

* OUTPUT LOAD
cload @OUTPUT@ 0 @LOAD@

.control
@CONTROL@
.endc
.end
