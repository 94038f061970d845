package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]

set kit [::irvex::kit::load sky130A]

# LOADING

test corners-1.1 {an unknown kit is refused by name} -body {
    ::irvex::kit::load nokit
} -returnCodes error -match glob -result {irvex: unknown kit 'nokit' (known: *sky130A*)}

test corners-1.2 {a kit name with a path in it is refused} -body {
    ::irvex::kit::load ../kits/sky130A
} -returnCodes error -match glob -result {irvex: unknown kit*}

test corners-1.3 {the sky130A files are readable} -body {
    concat [lmap key {liberty netlist lef} {file readable [dict get $kit $key]}] \
        [lmap pair [::irvex::kit::models $kit [::irvex::kit::corner $kit tt_025C_1v80]] {file readable [lindex $pair 0]}]
} -result {1 1 1 1}

test corners-1.4 {a kit without a deck setting is refused by the setting's name} -body {
    ::irvex::kit::check nokit [dict remove $kit self_capacitance]
} -returnCodes error -result {irvex: kit nokit sets no self_capacitance}

test corners-1.5 {a deck setting that is not a positive number is refused} -body {
    lmap value {0 -6 6x} {
        catch {::irvex::kit::check nokit [dict replace $kit window_factor $value]} message
        set message
    }
} -result {{irvex: kit nokit: window_factor '0' is not a positive number} {irvex: kit nokit: window_factor '-6' is not a positive number} {irvex: kit nokit: window_factor '6x' is not a positive number}}

test corners-1.6 {a model entry that is not a file and a section, or an unreadable file, is refused} -body {
    set lone [dict replace $kit models [dict create tt [list [list /nowhere]]]]
    set missing [dict replace $kit models [dict create tt [list [list /nowhere/models.lib tt]]]]
    list [catch {::irvex::kit::check nokit $lone} first] $first [catch {::irvex::kit::check nokit $missing} second] $second
} -result {1 {irvex: kit nokit: process tt model entry '/nowhere' is not a file and a section} 1 {irvex: kit nokit: cannot read its model file /nowhere/models.lib}}

test corners-1.7 {every model file of a process reaches the deck, each with its section} -body {
    set two [dict replace $kit models [dict create tt [list [lindex [dict get $kit models tt] 0] \
        [list [dict get $kit netlist] extra]]]]
    set corner [::irvex::kit::corner $two tt_025C_1v80]
    set fields [::irvex::deck::netlist_fields $two $corner [::irvex::liberty::read_header [dict get $kit liberty]] \
        sky130_fd_sc_hd__inv_1 [::irvex::liberty::read_cell [dict get $kit liberty] sky130_fd_sc_hd__inv_1]]
    lmap {line file section} [regexp -all -inline -line {^\.lib "[^"]*/([^/"]+)" (\S+)$} [dict get $fields MODELS]] {
        list $file $section
    }
} -result {{sky130.lib.spice tt} {sky130_fd_sc_hd.spice extra}}

# CORNER NAMES

test corners-2.1 {grid corners are named by temperature and supply} -body {
    lmap {temp vdd} {-40 0.6 27 0.9 125 1.2 150 1.8 125 1.0 27 1.05} {
        dict get [::irvex::kit::grid_corner $kit $temp $vdd] name
    }
} -result {cold_0v6 room_0v9 hot_1v2 hot150_1v8 hot_1v0 room_1v05}

test corners-2.2 {a grid corner name reads back to its temperature and supply} -body {
    set corner [::irvex::kit::corner $kit hot150_1v8]
    list [dict get $corner temp] [dict get $corner vdd] [dict get $corner process] [dict get $corner extrapolated]
} -result {150 1.8 tt 1}

test corners-2.3 {kit corners come from the kit file} -body {
    set corner [::irvex::kit::corner $kit ss_100C_1v60]
    list [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] [::irvex::kit::models $kit $corner]
} -match glob -result {ss 100 1.6 {{*/sky130.lib.spice ss}}}

test corners-2.4 {125 C is the last qualified temperature} -body {
    list [dict get [::irvex::kit::grid_corner $kit 125 1.2] extrapolated] \
        [dict get [::irvex::kit::grid_corner $kit 126 1.2] extrapolated] \
        [dict get [::irvex::kit::grid_corner $kit -40 1.2] extrapolated] \
        [dict get [::irvex::kit::grid_corner $kit -41 1.2] extrapolated]
} -result {0 1 0 1}

test corners-2.5 {an unknown corner is refused} -body {
    ::irvex::kit::corner $kit warm_1v2
} -returnCodes error -result {irvex: unknown corner 'warm_1v2' for kit sky130A}

test corners-2.6 {a corner written two ways is refused} -body {
    ::irvex::kit::corner $kit hot_1v20
} -returnCodes error -result {irvex: corner 'hot_1v20' should be written hot_1v2}

test corners-2.7 {a supply just past 2 V is refused} -body {
    ::irvex::kit::grid_corner $kit 27 2.01
} -returnCodes error -match glob -result {irvex: supply '2.01' *}

test corners-2.8 {a supply of 2 V is taken} -body {
    dict get [::irvex::kit::grid_corner $kit 27 2.0] name
} -result room_2v0

test corners-2.9 {a garbled temperature is refused} -body {
    ::irvex::kit::grid_corner $kit 2x7 1.2
} -returnCodes error -match glob -result {irvex: temperature '2x7' *}

test corners-2.10 {a temperature just past 175 C is refused} -body {
    ::irvex::kit::grid_corner $kit 176 1.2
} -returnCodes error -match glob -result {irvex: temperature '176' *}

test corners-2.11 {a temperature just below -55 C is refused and -55 C is taken} -body {
    list [catch {::irvex::kit::grid_corner $kit -56 1.2} message] $message \
        [dict get [::irvex::kit::grid_corner $kit -55 1.2] name]
} -result {1 {irvex: temperature '-56' is not a whole number of degrees from -55 to 175} tm55_1v2}

test corners-2.12 {a supply of 0 V or below is refused} -body {
    lmap vdd {0 0.0 -1.2} {
        catch {::irvex::kit::grid_corner $kit 27 $vdd} message
        set message
    }
} -result {{irvex: supply '0' is not a voltage above 0 and up to 2.0} {irvex: supply '0.0' is not a voltage above 0 and up to 2.0} {irvex: supply '-1.2' is not a voltage above 0 and up to 2.0}}

# A supply is run at its own value but merged under its name, so the two must agree.
test corners-2.13 {a supply that its name would round is refused} -body {
    lmap vdd {1.234 1.005 0.004} {
        catch {::irvex::kit::grid_corner $kit 27 $vdd} message
        set message
    }
} -result {{irvex: supply '1.234' would be named 1v23, which reads back as 1.23 V; give the supply in steps of 10 mV} {irvex: supply '1.005' would be named 1v0, which reads back as 1.0 V; give the supply in steps of 10 mV} {irvex: supply '0.004' would be named 0v0, which reads back as 0.0 V; give the supply in steps of 10 mV}}

test corners-2.14 {every supply of both grids reads back from its name} -body {
    lmap vdd {0.6 0.8 0.9 1.0 1.05 1.2 1.35 1.5 1.65 1.8} {
        set corner [::irvex::kit::corner $kit [dict get [::irvex::kit::grid_corner $kit 125 $vdd] name]]
        expr {[dict get $corner vdd] == $vdd}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

# CELL VIEWS

test corners-3.1 {area comes from the LEF size} -body {
    format %.4f [::irvex::kit::area $kit sky130_fd_sc_hd__xor2_1]
} -result [format %.4f [expr {3.22 * 2.72}]]

test corners-3.2 {the netlist gives the port order} -body {
    ::irvex::kit::ports $kit sky130_fd_sc_hd__xor2_1
} -result {A B VGND VNB VPB VPWR X}

test corners-3.3 {a cell missing from the netlist is refused} -body {
    ::irvex::kit::ports $kit sky130_fd_sc_hd__nokit_1
} -returnCodes error -match glob -result {irvex: kit sky130A netlist has no subcircuit sky130_fd_sc_hd__nokit_1}

test corners-3.4 {a cell missing from the LEF is refused} -body {
    ::irvex::kit::area $kit sky130_fd_sc_hd__nokit_1
} -returnCodes error -match glob -result {irvex: kit sky130A LEF has no macro *}

test corners-3.5 {a macro name that only starts like the cell is not taken} -body {
    format %.4f [::irvex::kit::area $kit sky130_fd_sc_hd__inv_1]
} -result [format %.4f [expr {1.38 * 2.72}]]

# PER-CELL VALUES

test corners-4.1 {fa_1 takes its own self capacitance and weight, other cells the kit's} -body {
    list [::irvex::kit::self_capacitance $kit sky130_fd_sc_hd__fa_1] [::irvex::kit::self_capacitance $kit sky130_fd_sc_hd__inv_1] \
        [::irvex::kit::transient_weight $kit sky130_fd_sc_hd__fa_1] [::irvex::kit::transient_weight $kit sky130_fd_sc_hd__inv_1]
} -result {1e-14 2e-15 2 1}

test corners-4.2 {a per-cell value that is not a positive number, or not a dict, is refused} -body {
    lmap {key value} {cell_self_capacitance {sky130_fd_sc_hd__fa_1 0} transient_weights {sky130_fd_sc_hd__fa_1 -2}
            transient_weights {sky130_fd_sc_hd__fa_1 two} cell_self_capacitance {sky130_fd_sc_hd__fa_1}} {
        catch {::irvex::kit::check nokit [dict replace $kit $key $value]} message
        set message
    }
} -result {{irvex: kit nokit: cell_self_capacitance of sky130_fd_sc_hd__fa_1, '0', is not a positive number} {irvex: kit nokit: transient_weights of sky130_fd_sc_hd__fa_1, '-2', is not a positive number} {irvex: kit nokit: transient_weights of sky130_fd_sc_hd__fa_1, 'two', is not a positive number} {irvex: kit nokit: cell_self_capacitance is not a dict of cells and values}}

test corners-4.3 {the window of a fa_1 edge uses its own self capacitance} -body {
    set header [::irvex::liberty::read_header [dict get $kit liberty]]
    set adder sky130_fd_sc_hd__fa_1
    set data [::irvex::liberty::read_cell [dict get $kit liberty] $adder]
    set case [dict create related A output SUM side {B 0 CIN 0} sense positive_unate]
    set text [::irvex::deck::arc $kit [::irvex::kit::corner $kit tt_025C_1v80] $header $adder $data [list $case] {1e-11} {5e-16}]
    regexp -all {\(\$c \+ 1e-14\)} $text
} -result 2

# IHP KIT

set ihp [::irvex::kit::load ihp-sg13g2]

test corners-5.1 {the IHP kit corners, their supplies and model sections} -body {
    lmap name {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C hot_1v0 cold_0v6 hot150_1v2} {
        set corner [::irvex::kit::corner $ihp $name]
        set models [::irvex::kit::models $ihp $corner]
        list $name [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] [dict get $corner extrapolated] \
            [lmap pair $models {list [file tail [lindex $pair 0]] [lindex $pair 1]}]
    }
} -result {{typ_1p20V_25C tt 25 1.2 0 {{cornerMOSlv.lib mos_tt}}} {slow_1p08V_125C ss 125 1.08 0 {{cornerMOSlv.lib mos_ss}}} {fast_1p32V_m40C ff -40 1.32 0 {{cornerMOSlv.lib mos_ff}}} {hot_1v0 tt 125 1.0 0 {{cornerMOSlv.lib mos_tt}}} {cold_0v6 tt -40 0.6 0 {{cornerMOSlv.lib mos_tt}}} {hot150_1v2 tt 150 1.2 1 {{cornerMOSlv.lib mos_tt}}}}

test corners-5.2 {every IHP model section is in the kit's corner library} -body {
    set text [::irvex::read_file [lindex [dict get $ihp models tt] 0 0]]
    lmap section {mos_tt mos_ss mos_ff} {regexp -line -nocase "^\\.lib\\s+$section\\s*\$" $text}
} -result {1 1 1}

test corners-5.3 {IHP cells take VDD and VSS as supplies, in netlist order} -body {
    set header [::irvex::liberty::read_header [dict get $ihp liberty]]
    set cell sg13g2_xor2_1
    set fields [::irvex::deck::netlist_fields $ihp [::irvex::kit::corner $ihp hot_1v0] $header $cell \
        [::irvex::liberty::read_cell [dict get $ihp liberty] $cell]]
    list [::irvex::kit::ports $ihp $cell] [dict get $fields SUPPLIES] [dict get $fields INSTANCE] [dict get $fields VDD]
} -result {{X A B VDD VSS} {v_VDD VDD 0 {vdd}
v_VSS VSS 0 0} {x_cell X A B VDD VSS sg13g2_xor2_1} 1}

test corners-5.4 {an IHP deck folder gets one thread and the kit's own .spiceinit, and ngspice gets PDK} -body {
    set lines [split [::irvex::deck::spiceinit $ihp] \n]
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^osdi\s.*\$PDK_ROOT/\$PDK/.*psp103\.osdi}]] \
        [::irvex::kit::environment $ihp] [::irvex::kit::environment $kit]
} -result {{set num_threads=1} 1 {PDK ihp-sg13g2} {}}

test corners-5.5 {a .spiceinit variable that neither the shell nor the kit sets fails with its name} -body {
    set saved [array get ::env PDK]
    array unset ::env PDK
    try {
        catch {::irvex::kit::check nokit [dict remove $ihp environment]} message
    } finally {
        array set ::env $saved
    }
    set message
} -result {irvex: kit nokit: its .spiceinit reads $PDK, which is not set}

test corners-5.6 {the shell's PDK stands in where the kit sets none} -body {
    set saved [array get ::env PDK]
    set ::env(PDK) ihp-sg13g2
    try {
        ::irvex::kit::check nokit [dict remove $ihp environment]
    } finally {
        array unset ::env PDK
        array set ::env $saved
    }
} -result {}

test corners-5.7 {a missing .spiceinit and an environment that is not a dict are refused} -body {
    lmap {key value} {spiceinit_file /nowhere/.spiceinit environment {PDK}} {
        catch {::irvex::kit::check nokit [dict replace $ihp $key $value]} message
        set message
    }
} -result {{irvex: kit nokit: cannot read its .spiceinit /nowhere/.spiceinit} {irvex: kit nokit: environment is not a dict of names and values}}

test corners-5.8 {a kit load without PDK_ROOT fails with its name} -body {
    set saved [array get ::env PDK_ROOT]
    array unset ::env PDK_ROOT
    array unset ::irvex::kit::cache ihp-sg13g2
    try {
        catch {::irvex::kit::load ihp-sg13g2} message
    } finally {
        array set ::env $saved
    }
    set message
} -result {irvex: PDK_ROOT is not set}

test corners-5.9 {the IHP area comes from its LEF} -body {
    format %.4f [::irvex::kit::area $ihp sg13g2_inv_1]
} -result [format %.4f [expr {1.44 * 3.78}]]

test corners-5.10 {supply pins take the corner's supply or their fixed level} -body {
    set sky [::irvex::kit::load sky130A]
    list [::irvex::kit::supply_level $sky VPWR 1.2] [::irvex::kit::supply_level $sky VPB 0.6] \
        [::irvex::kit::supply_level $sky VGND 1.2] [::irvex::kit::supply_level $ihp VDD 1.08]
} -result {1.2 0.6 0.0 1.08}

test corners-5.11 {a pin that is no supply fails} -body {
    catch {::irvex::kit::supply_level $ihp A 1.2} message
    set message
} -result {irvex: kit ihp-sg13g2 has no supply pin A}

cleanupTests
