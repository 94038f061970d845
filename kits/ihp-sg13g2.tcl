dict set kit name ihp-sg13g2
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
dict set kit liberty [file join $cells lib sg13g2_stdcell_typ_1p20V_25C.lib]
dict set kit netlist [file join $cells spice sg13g2_stdcell.spice]
dict set kit lef [file join $cells lef sg13g2_stdcell.lef]
unset cells

# MODELS
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
dict set kit models [dict create \
    tt [list [list $models mos_tt]] \
    ss [list [list $models mos_ss]] \
    ff [list [list $models mos_ff]]]
unset models

# The kit's .spiceinit loads the PSP OSDI files from $PDK_ROOT/$PDK, so every deck folder takes a copy of it and
# ngspice runs with PDK set to this kit, whatever the shell's PDK names.
dict set kit spiceinit_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
dict set kit spiceinit {}
dict set kit environment {PDK ihp-sg13g2}

# SUPPLIES
dict set kit supplies {VDD vdd VSS 0}

# KIT CORNERS
dict set kit corners {
    typ_1p20V_25C {process tt temp 25 vdd 1.2}
    slow_1p08V_125C {process ss temp 125 vdd 1.08}
    fast_1p32V_m40C {process ff temp -40 vdd 1.32}
}

dict set kit qualified_temps {-40 125}

# WINDOWS
# We kept the values of sky130A. In the CI sample 68 of 44,934 transients needed a doubled window, and none stayed
# unsettled.
dict set kit window_factor 6
dict set kit self_capacitance 2e-15

# SCHEDULING
# Mean ngspice time of one transient in the CI sample
dict set kit seconds_per_transient 0.1

# INDEX REFINEMENT
# Every interval of the kit's 7x7 index is split at its midpoint on both axes. On the kit's own index 17 of 300
# points between the grid points missed the arcs bound, by up to 14 % (nor3_2 C to Y fall at hot_1v0).
dict set kit index_halvings {
    default 1
}

# On that index five points still missed at hot_1v0, all in the first load interval, by up to 8.5 % (nor3_2 C to
# Y fall at 796 ps and 12.45 fF). There the delay at a slow input grows faster with the load than the line between
# the two loads, while along the slew it stays within 0.7 % of the line (nand2_1 A to Y rise at 6.6 fF). A further
# halving of the load axis only halved such errors, so the first load interval is split into five intervals of one
# ratio, 1.65 on the cells of drive 1.
dict set kit first_load_points 4

# INPUT CAPACITANCE
# Cells whose inputs load a net heavily, eight to a driver in the path playback note's bench. Their rise and fall
# capacitance lean toward the charge up to the delay threshold (characterisation note, section "Input capacitance").
dict set kit heavy_input_cells {sg13g2_inv_8}

# ALPHA-POWER FIT
dict set kit fit_supplies {}
dict set kit unseen_supplies {0.7 0.9 1.1}
dict set kit threshold_deck [file join $::irvex::root tests cases ihp_threshold.sp]
dict set kit threshold_device pfet
dict set kit path_load 4e-15

# The noise model reads T_s at each instance's load. In parity4 an XOR output drives the next XOR's A pin, 5.70 fF
# in our hot_1v0 library, so the fit runs past the 4 fF path load to the index load of 7.4 fF.
dict set kit fit_load 6e-15

# PATHS
# Kit-neutral cells of tests/cases/parity4.v and nand2_fanout.v, with their pins unchanged
dict set kit cell_map {
    XOR2 sg13g2_xor2_1
    INV sg13g2_inv_1
    NAND2 sg13g2_nand2_1
    BUF sg13g2_buf_1
    INV8 sg13g2_inv_8
}

# The second input slew of the kit's index
dict set kit path_slew 9.66e-11

# NOISE
# Default corner of irvex noise, the corner of parity4's playback in make check
dict set kit noise_corner hot_1v0
