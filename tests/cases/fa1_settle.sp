xor2_1 and fa_1 delays from A with 10 fF loads and a 50 ps input ramp
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 125

* A rises at t1 and falls half a window later
.param vdd=0.9 half=10n t1=1n ramp=50p
.param t2={t1+half} mid={vdd/2} upper={0.9*vdd} lower={0.1*vdd}

Vpwr vpwr 0 {vdd}
Vhigh high 0 {vdd}
Va a 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)

* X follows A with B low, X inverts A with B high
Xxor0 a 0 0 0 vpwr vpwr x0 sky130_fd_sc_hd__xor2_1
Xxor1 a high 0 0 vpwr vpwr x1 sky130_fd_sc_hd__xor2_1
Cx0 x0 0 10f
Cx1 x1 0 10f

* COUT follows A and SUM inverts A with B CIN at 01 and at 10
Xfa01 a 0 high 0 0 vpwr vpwr cout01 sum01 sky130_fd_sc_hd__fa_1
Xfa10 a high 0 0 0 vpwr vpwr cout10 sum10 sky130_fd_sc_hd__fa_1
Cc01 cout01 0 10f
Cs01 sum01 0 10f
Cc10 cout10 0 10f
Cs10 sum10 0 10f

.tran {half/20000} {t2+half} 0 {half/4000}

* 50 % DELAYS
* each measure is named by its output and the edge of A
.meas tran x0_rise trig v(a) val={mid} rise=1 targ v(x0) val={mid} td={t1} cross=1
.meas tran x0_fall trig v(a) val={mid} fall=1 targ v(x0) val={mid} td={t2} cross=1
.meas tran x1_rise trig v(a) val={mid} rise=1 targ v(x1) val={mid} td={t1} cross=1
.meas tran x1_fall trig v(a) val={mid} fall=1 targ v(x1) val={mid} td={t2} cross=1
.meas tran cout01_rise trig v(a) val={mid} rise=1 targ v(cout01) val={mid} td={t1} cross=1
.meas tran cout01_fall trig v(a) val={mid} fall=1 targ v(cout01) val={mid} td={t2} cross=1
.meas tran sum01_rise trig v(a) val={mid} rise=1 targ v(sum01) val={mid} td={t1} cross=1
.meas tran sum01_fall trig v(a) val={mid} fall=1 targ v(sum01) val={mid} td={t2} cross=1
.meas tran cout10_rise trig v(a) val={mid} rise=1 targ v(cout10) val={mid} td={t1} cross=1
.meas tran cout10_fall trig v(a) val={mid} fall=1 targ v(cout10) val={mid} td={t2} cross=1
.meas tran sum10_rise trig v(a) val={mid} rise=1 targ v(sum10) val={mid} td={t1} cross=1
.meas tran sum10_fall trig v(a) val={mid} fall=1 targ v(sum10) val={mid} td={t2} cross=1

* SETTLING TO 10 % OF THE RAIL
.meas tran cout01_rise_settle trig v(a) val={mid} rise=1 targ v(cout01) val={upper} td={t1} rise=1
.meas tran cout01_fall_settle trig v(a) val={mid} fall=1 targ v(cout01) val={lower} td={t2} fall=1
.meas tran sum01_rise_settle trig v(a) val={mid} rise=1 targ v(sum01) val={lower} td={t1} fall=1
.meas tran sum01_fall_settle trig v(a) val={mid} fall=1 targ v(sum01) val={upper} td={t2} rise=1
.meas tran cout10_rise_settle trig v(a) val={mid} rise=1 targ v(cout10) val={upper} td={t1} rise=1
.meas tran cout10_fall_settle trig v(a) val={mid} fall=1 targ v(cout10) val={lower} td={t2} fall=1
.meas tran sum10_rise_settle trig v(a) val={mid} rise=1 targ v(sum10) val={lower} td={t1} fall=1
.meas tran sum10_fall_settle trig v(a) val={mid} fall=1 targ v(sum10) val={upper} td={t2} rise=1

.end
