* @CELL@ input @RELATED@ admittance along its transfer curve
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
* Same options as decks/cell.sp, so both decks find the same DC states.
.option reltol=1e-4 gmin=1e-12

.param vdd=@VDD@

* SUPPLIES
@SUPPLIES@

* INPUTS
v_@RELATED@ @RELATED@ 0 dc 0 ac 1
@SIDES@

* CELL AND LOADS
@INSTANCE@
@LOADS@

.control
* We probe at 10 Hz because leakage alone holds some stack nodes, and a faster probe leaves them behind the bias.
* At 100 kHz nand2_1 B with A high integrates 0.4 % low, and at 1 kHz fa_1 A integrates 0.04 % low. inv_1 and
* nand2_1 move by less than 0.001 % between 1 kHz and 10 Hz.
* We set each bias with alter, which needs no reset. With alterparam and a reset at every point the fa_1 A deck took
* 20 s against 4.4 s and gave the same integral.
foreach bias @BIASES@
 alter v_@RELATED@ dc = $bias
 ac lin 1 10 10
 let capacitance = -imag(i(v_@RELATED@))/(2*pi*10)
 echo irvex_ac $bias $&capacitance
 destroy all
end
.endc
.end
