constant-current threshold of pfet_01v8_hvt and nfet_01v8, W 1 um, L 0.15 um
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27

* sizes are in microns because the models set scale=1u, as in the cell netlists
Xp dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Vdp dp 0 -0.05
Vgp gp 0 0
Xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Vdn dn 0 0.05
Vgn gn 0 0

* |Id| = 100 nA * W/L at each |Vds|
.control
let target = 100n * 1 / 0.15
foreach vds 0.05 0.6 0.9 1.2 1.35 1.65 1.8
    alter Vdp dc = -$vds
    alter Vdn dc = $vds
    dc Vgp 0 -1.8 -1m
    meas dc pfet_vth find v(gp) when i(Vdp)=target cross=1
    echo pfet vds $vds vth $&pfet_vth
    dc Vgn 0 1.8 1m
    let in = -i(Vdn)
    meas dc nfet_vth find v(gn) when in=target cross=1
    echo nfet vds $vds vth $&nfet_vth
end
quit
.endc
.end
