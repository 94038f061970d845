constant-current threshold of sg13_lv_pmos and sg13_lv_nmos, W 1 um, L 0.13 um
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.temp 27

Xp dp gp 0 0 sg13_lv_pmos w=1u l=0.13u ng=1
Vdp dp 0 -0.05
Vgp gp 0 0
Xn dn gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Vdn dn 0 0.05
Vgn gn 0 0

* |Id| = 100 nA * W/L at each |Vds|
.control
let target = 100n * 1 / 0.13
foreach vds 0.05 0.6 0.8 1.0 1.2
    alter Vdp dc = -$vds
    alter Vdn dc = $vds
    dc Vgp 0 -1.2 -1m
    meas dc pfet_vth find v(gp) when i(Vdp)=target cross=1
    echo pfet vds $vds vth $&pfet_vth
    dc Vgn 0 1.2 1m
    let in = -i(Vdn)
    meas dc nfet_vth find v(gn) when in=target cross=1
    echo nfet vds $vds vth $&nfet_vth
end
quit
.endc
.end
