* nor3_4 A to Y rise at cold_1v2 after a 3 ns hold and from the DC point, apart from the deck writer
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp -40
.option reltol=1e-4 gmin=1e-12

* The 53.1329 ps slew is 20 to 80 %, so the full ramp lasts 88.555 ps.
.param vdd=1.2 ramp=88.555p td=10p hold=3n first=0
v_VPWR VPWR 0 {vdd}
v_VPB VPB 0 {vdd}
v_VGND VGND 0 0
v_VNB VNB 0 0
v_A A 0 pwl(0 {first} {td} {first} {td+ramp} {vdd} {td+ramp+hold} {vdd} {td+2*ramp+hold} 0)
v_B B 0 0
v_C C 0 0
x_cell A B C VGND VNB VPB VPWR Y sky130_fd_sc_hd__nor3_4
cload Y 0 1.2991f

.control
* AFTER THE HOLD
tran 0.25p 5n 0 0.25p
meas tran delay trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
echo second hold $&delay
destroy all

* FROM THE DC OPERATING POINT
alterparam first = 1.2
reset
tran 0.25p 5n 0 0.25p
meas tran delay trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
echo second rule $&delay
.endc
.end
