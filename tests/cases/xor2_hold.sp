* xor2_1 rise delay against the hold of the state before the edge
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 125
.option reltol=1e-4 gmin=1e-12

* B rises from first, is held, then falls with A high; X rises on the second edge.
.param vdd=1.2 slew=374.4e-12 td=1e-11 hold=1n first=0
.param ramp={slew/0.6}
v_VPWR VPWR 0 {vdd}
v_VPB VPB 0 {vdd}
v_VGND VGND 0 0
v_VNB VNB 0 0
v_A A 0 {vdd}
v_B B 0 pwl(0 {first} {td} {first} {td+ramp} {vdd} {td+hold} {vdd} {td+hold+ramp} 0)
x_cell A B VGND VNB VPB VPWR X sky130_fd_sc_hd__xor2_1
cload X 0 0.6643f

.control
foreach hold 1e-9 1e-8 1e-7
 alterparam hold = $hold
 reset
 let stop = $hold + 2e-9
 set stop = "$&stop"
 tran 1p $stop 0 1p
 meas tran delay trig v(B) val=0.6 fall=1 targ v(X) val=0.6 rise=1
 meas tran slew trig v(X) val=0.24 rise=1 targ v(X) val=0.96 rise=1
 echo hold $hold delay $&delay slew $&slew
 destroy all
end

* FROM THE DC OPERATING POINT
alterparam first = 1.2
alterparam hold = 1e-9
reset
tran 1p 3n 0 1p
meas tran delay trig v(B) val=0.6 fall=1 targ v(X) val=0.6 rise=1
meas tran slew trig v(X) val=0.24 rise=1 targ v(X) val=0.96 rise=1
echo hold dc delay $&delay slew $&slew
.endc
.end
