* inv_1 input admittance along its transfer curve
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp @TEMP@

.param vdd=@VDD@ bias=0
v_VPWR VPWR 0 {vdd}
v_VPB VPB 0 {vdd}
v_VGND VGND 0 0
v_VNB VNB 0 0
v_A A 0 dc {bias} ac 1
x_cell A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1
cload Y 0 @LOAD@

.control
foreach bias @BIASES@
 alterparam bias = $bias
 reset
 ac lin 1 100k 100k
 let capacitance = -imag(i(v_A))/(2*pi*100e3)
 echo irvex_ac $bias $&capacitance
 destroy all
end
.endc
.end
