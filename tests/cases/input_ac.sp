* @CELL@ input @RELATED@ admittance along its transfer curve
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
* Same options as decks/cell.sp, so both decks find the same DC states.
.option reltol=1e-4 gmin=1e-12

.param vdd=@VDD@ bias=0

* SUPPLIES
@SUPPLIES@

* INPUTS
v_@RELATED@ @RELATED@ 0 dc {bias} ac 1
@SIDES@

* CELL AND LOADS
@INSTANCE@
@LOADS@

.control
* We probe at 1 kHz because leakage alone holds the stack node of nand2_1 with B low, and at 100 kHz that node
* no longer follows the bias. Its admittance then misses 0.4 % of the charge that B draws between DC states.
foreach bias @BIASES@
 alterparam bias = $bias
 reset
 ac lin 1 1k 1k
 let capacitance = -imag(i(v_@RELATED@))/(2*pi*1e3)
 echo irvex_ac $bias $&capacitance
 destroy all
end
.endc
.end
