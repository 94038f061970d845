dict set kit name sky130A
dict set kit liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
dict set kit netlist [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
dict set kit lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]

# MODELS
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
dict set kit models [dict create \
    tt [list [list $models tt]] \
    ss [list [list $models ss]] \
    ff [list [list $models ff]]]
unset models

dict set kit spiceinit {
    set ngbehavior=hsa
    set ng_nomodcheck
}

# SUPPLIES
# Supply and bias levels
dict set kit supplies {VPWR vdd VPB vdd VGND 0 VNB 0}

# KIT CORNERS
dict set kit corners {
    tt_025C_1v80 {process tt temp 25 vdd 1.8}
    ss_100C_1v60 {process ss temp 100 vdd 1.6}
    ff_n40C_1v95 {process ff temp -40 vdd 1.95}
}

# The models are qualified from -40 to 125 C, so hotter corners are marked as extrapolation.
dict set kit qualified_temps {-40 125}

# WINDOWS
# A window is two ramps plus window_factor C V / I_on, with C the load plus self_capacitance. Both
# values were chosen on sky130_fd_sc_hd cells, so another kit sets its own.
dict set kit window_factor 6
dict set kit self_capacitance 2e-15

# SUM of fa_1 switches through two inner stages before its output inverter, and at cold_1v2 with the least slew and
# load it took 1.8 ns against a first window of 0.24 ns, settling only on the fourth and last doubling. A larger
# self capacitance for fa_1 lengthens its windows by an amount that scales with each corner's drive. We took 10 fF
# because 20 fF coarsened the step enough to move the fastest COUT slew at tt_025C_1v80 by 0.8 %.
dict set kit cell_self_capacitance {
    sky130_fd_sc_hd__fa_1 1e-14
}

# SCHEDULING
# Mean ngspice time of one transient in the CI sample
dict set kit seconds_per_transient 0.078

# fa_1 has 28 devices and its transients took 0.149 s against 0.068 s for a21oi_2 and mux2_1 at tt_025C_1v80, so
# the planner counts each of them twice.
dict set kit transient_weights {
    sky130_fd_sc_hd__fa_1 2
}

# INDEX REFINEMENT
# Every interval of the kit's 7x7 index is split at its midpoint on both axes, and those of the
# inverters twice, because the kit's index cannot be interpolated within the arcs bound at
# tt_025C_1v80. The figures are in the characterisation note, section Index.
dict set kit index_halvings {
    default 1
    sky130_fd_sc_hd__inv_1 2
    sky130_fd_sc_hd__inv_8 2
}

# INPUT CAPACITANCE
# Cells whose inputs load a net heavily, eight to a driver in the path playback note's bench. Their rise and fall
# capacitance lean toward the charge up to the delay threshold (characterisation note, section "Input capacitance").
dict set kit heavy_input_cells {sky130_fd_sc_hd__inv_8}

# ALPHA-POWER FIT
# -40 C keeps only 1.2 and 1.8 V of the requirements' grid above the pull-up threshold, so the fit adds two supplies
# at every temperature. Neither is a Liberty corner.
dict set kit fit_supplies {1.35 1.65}
dict set kit unseen_supplies {1.05 1.5}
dict set kit threshold_deck [file join $::irvex::root tests cases sky130_threshold.sp]
dict set kit threshold_device pfet

# The largest net of parity4 is an XOR output driving the next XOR's A pin, 3.84 fF in our tt_025C_1v80 library.
# The fit runs up to the first index load at or above it, which covers every instance load that the noise model reads.
dict set kit path_load 4e-15
dict set kit fit_load 4e-15

# PATHS
# Kit-neutral cells of the path netlists in tests/cases, with their pins unchanged
dict set kit cell_map {
    XOR2 sky130_fd_sc_hd__xor2_1
    INV sky130_fd_sc_hd__inv_1
    NAND2 sky130_fd_sc_hd__nand2_1
    BUF sky130_fd_sc_hd__buf_1
    INV8 sky130_fd_sc_hd__inv_8
    NOR3 sky130_fd_sc_hd__nor3_4
}

# The fourth input slew of the kit's index for xor2_1 and inv_1
dict set kit path_slew 1.224745e-10

# NOISE
# Default corner of irvex noise, the corner of parity4's playback in make check
dict set kit noise_corner hot_1v2
