package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]

set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex_libwrite_[pid]]
file delete -force $work
file mkdir $work

# KIT HEADER AND CORNERS

set kit_header {
    library sky130_fd_sc_hd__tt_025C_1v80
    time_unit 1e-9 capacitance_unit 1e-12 voltage_unit 1.0 current_unit 1e-3
    leakage_power_unit 1e-9 pulling_resistance_unit 1e3
    text_units {
        time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW
        pulling_resistance_unit 1kohm capacitive_load_unit {1.0000000000 pf}
    }
    thresholds {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
    }
    slew_derate 1.0
    templates {
        del_1_7_7 {
            variable_1 input_net_transition variable_2 total_output_net_capacitance
            index_1 {1 2 3 4 5 6 7} index_2 {1 2 3 4 5 6 7}
        }
        constraint_3_0_1 {variable_1 related_pin_transition index_1 {1 2 3}}
    }
    delay_model table_lookup default_max_transition 1.5
}

proc corner {name temp vdd extrapolated} {
    dict create name $name process tt vdd $vdd temp $temp extrapolated $extrapolated \
        voltage_map [dict create VPWR $vdd VGND 0 VPB $vdd VNB 0] templates del_1_7_7
}

# CELLS

set pg_pins {
    {name VGND pg_type primary_ground voltage_name VGND related_bias_pin VNB physical_connection ""}
    {name VNB pg_type pwell voltage_name VNB related_bias_pin "" physical_connection device_layer}
    {name VPB pg_type nwell voltage_name VPB related_bias_pin "" physical_connection device_layer}
    {name VPWR pg_type primary_power voltage_name VPWR related_bias_pin VPB physical_connection ""}
}

set slews {1e-11 3e-10 1.5e-9}
set loads {5e-16 2e-14 1.8e-13}
set delays {{2e-11 5e-11 3.1e-10} {7e-11 9.5e-11 3.6e-10} {2.1e-10 2.4e-10 5.2e-10}}

proc scaled_table {table factor} {
    set rows {}
    foreach row $table {
        set values {}
        foreach value $row {
            lappend values [expr {$value * $factor}]
        }
        lappend rows $values
    }
    return $rows
}

proc arc {related sense when} {
    global slews loads delays
    dict create related_pin $related timing_sense $sense timing_type combinational when $when \
        template del_1_7_7 index_1 $slews index_2 $loads \
        cell_rise $delays cell_fall [scaled_table $delays 0.8] \
        rise_transition [scaled_table $delays 1.3] fall_transition [scaled_table $delays 0.9]
}

proc input_pin {capacitance} {
    dict create direction input capacitance $capacitance rise_capacitance [expr {$capacitance * 1.05}] \
        fall_capacitance [expr {$capacitance * 0.95}] max_transition 1.5e-9 \
        related_power_pin VPWR related_ground_pin VGND
}

proc output_pin {function arcs} {
    dict create direction output function $function max_transition 1.5e-9 max_capacitance 1.8e-13 \
        related_power_pin VPWR related_ground_pin VGND timing $arcs
}

proc inverter {} {
    global pg_pins
    dict create name irvex_test_inv area 3.7536 footprint irvex_test_inv pg_pins $pg_pins \
        units {time 1e-9 capacitance 1e-12} \
        pins [dict create A [input_pin 2.3e-15] Y [output_pin (!A) [list [arc A negative_unate ""]]]]
}

proc xor2 {} {
    global pg_pins
    set arcs [list \
        [arc A positive_unate !B] [arc A negative_unate B] \
        [arc B positive_unate !A] [arc B negative_unate A]]
    dict create name irvex_test_xor2 area 8.7584 footprint "" pg_pins $pg_pins \
        units {time 1e-9 capacitance 1e-12} \
        pins [dict create A [input_pin 4.4e-15] B [input_pin 4.6e-15] X [output_pin {(A&!B) | (!A&B)} $arcs]]
}

proc and2 {} {
    global pg_pins
    dict create name irvex_test_and2 area 6.256 footprint "" pg_pins $pg_pins \
        units {time 1e-9 capacitance 1e-12} \
        pins [dict create A [input_pin 1.5e-15] B [input_pin 1.6e-15] \
                  X [output_pin (A&B) [list [arc A positive_unate ""] [arc B positive_unate ""]]]]
}

proc change_arc {cell pin index key value} {
    set arcs [dict get $cell pins $pin timing]
    set arc [lindex $arcs $index]
    if {$value eq "-unset"} {
        dict unset arc $key
    } else {
        dict set arc $key $value
    }
    dict set cell pins $pin timing [lreplace $arcs $index $index $arc]
}

# Write a merged library of the given cells and return its path
proc library {name corner_name temp vdd extrapolated cells} {
    global work kit_header
    set folder [file join $work $name]
    file mkdir $folder
    ::irvex::libwrite::write_file [file join $folder header.lib] \
        [::irvex::libwrite::header $kit_header [corner $corner_name $temp $vdd $extrapolated] irvex_sky130A_$corner_name]
    set fragments {}
    foreach cell $cells {
        set path [file join $folder [dict get $cell name].lib]
        ::irvex::libwrite::write_file $path [::irvex::libwrite::cell $cell]
        lappend fragments $path
    }
    set out [file join $folder irvex_sky130A_$corner_name.lib]
    ::irvex::merge::join_fragments [file join $folder header.lib] $fragments $out
    return $out
}

# A missing tool or a non-zero exit gives text that every tool test rejects
proc run {program args} {
    if {[auto_execok $program] eq ""} {
        return "Error: $program is not on PATH"
    }
    if {[catch {exec $program {*}$args 2>@1} output options]} {
        return "Error: $program failed: $output"
    }
    return $output
}

proc complaints {output} {
    lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}
}

proc sta_script {name text} {
    global work
    set path [file join $work $name.tcl]
    ::irvex::libwrite::write_file $path $text
    return $path
}

# NUMBERS

test libwrite-1.1 {six significant digits} -body {
    lmap value {1.23456789 123.456789 0.000123456789 -9.87654321} {::irvex::libwrite::number $value}
} -result {1.23457 123.457 0.000123457 -9.87654}

test libwrite-1.2 {trailing zeros and exact values} -body {
    lmap value {2.5 100 0.1 1.0 1e-6 1.5e-7 1234567 1e15 -2e-20} {::irvex::libwrite::number $value}
} -result {2.5 100 0.1 1 0.000001 1.5e-7 1234570 1e15 -2e-20}

test libwrite-1.3 {rounding that carries into the next decade} -body {
    lmap value {9.9999996 0.00099999996 999999.7 -99.99999} {::irvex::libwrite::number $value}
} -result {10 0.001 1000000 -100}

test libwrite-1.4 {no negative zero} -body {
    lmap value [list 0 0.0 -0.0 -0 [expr {-1.0 * 0.0}] -0e5] {::irvex::libwrite::number $value}
} -result {0 0 0 0 0 0}

test libwrite-1.5 {same text when written again} -body {
    set changed {}
    foreach value {0.1 0.0230506 1.81284e-13 3e-10 -4.5e-17 123456.7 7.000001 1e-7} {
        set text [::irvex::libwrite::number $value]
        if {[::irvex::libwrite::number $text] ne $text || [::irvex::libwrite::number $value] ne $text} {
            lappend changed $value
        }
    }
    set changed
} -result {}

test libwrite-1.6 {division noise is hidden} -body {
    list [::irvex::libwrite::number [expr {1e-10 / 1e-9}]] [::irvex::libwrite::number [expr {0.1 + 0.2}]]
} -result {0.1 0.3}

test libwrite-1.7 {text that is no number fails} -body {
    ::irvex::libwrite::number 1.2ns
} -returnCodes error -match glob -result {irvex: *not a finite number*1.2ns*}

test libwrite-1.8 {infinity fails} -body {
    ::irvex::libwrite::number 1e400
} -returnCodes error -match glob -result {irvex: *not a finite number*}

test libwrite-1.9 {empty text fails} -body {
    ::irvex::libwrite::number ""
} -returnCodes error -match glob -result {irvex: *not a finite number*}

# HEADER

test libwrite-2.1 {header of a kit corner, closed here to compare} -body {
    return "[::irvex::libwrite::header $kit_header [corner tt_025C_1v80 25 1.8 0] irvex_sky130A_tt_025C_1v80]\}"
} -result {library ("irvex_sky130A_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
}}

test libwrite-2.2 {extrapolated corner carries a comment line and attribute} -body {
    set text [::irvex::libwrite::header $kit_header [corner hot150_1v8 150 1.8 1] irvex_sky130A_hot150_1v8]
    lsearch -all -inline -regexp [split $text \n] {extrapolation}
} -result {{    /* The corner hot150_1v8 at 150 C lies beyond the qualified range of the device models (model extrapolation). */} {    comment : "The corner hot150_1v8 at 150 C lies beyond the qualified range of the device models (model extrapolation)";}}

test libwrite-2.3 {corner within the model range has no comment} -body {
    set text [::irvex::libwrite::header $kit_header [corner cold_0v6 -40 0.6 0] irvex_sky130A_cold_0v6]
    list [string first comment $text] [regexp {temperature : -40;} $text] [regexp {nom_voltage : 0.6;} $text]
} -result {-1 1 1}

test libwrite-2.4 {missing threshold fails} -body {
    ::irvex::libwrite::header [dict remove $kit_header slew_derate] [corner tt_025C_1v80 25 1.8 0] irvex_test
} -returnCodes error -match glob -result {irvex: *kit header has no slew_derate*}

test libwrite-2.5 {missing percent threshold fails} -body {
    set header $kit_header
    dict unset header thresholds slew_upper_threshold_pct_fall
    ::irvex::libwrite::header $header [corner tt_025C_1v80 25 1.8 0] irvex_test
} -returnCodes error -match glob -result {irvex: *thresholds has no slew_upper_threshold_pct_fall*}

test libwrite-2.6 {template the kit does not define fails} -body {
    ::irvex::libwrite::header $kit_header [dict replace [corner tt_025C_1v80 25 1.8 0] templates {del_1_7_7 del_1_9_9}] irvex_test
} -returnCodes error -match glob -result {irvex: *template del_1_9_9 is not in the kit header*}

test libwrite-2.7 {template with other variables fails} -body {
    ::irvex::libwrite::header $kit_header [dict replace [corner tt_025C_1v80 25 1.8 0] templates constraint_3_0_1] irvex_test
} -returnCodes error -match glob -result {irvex: *template constraint_3_0_1 has no variable_2*}

test libwrite-2.8 {template with swapped variables fails} -body {
    set header $kit_header
    dict set header templates del_1_7_7 variable_1 total_output_net_capacitance
    dict set header templates del_1_7_7 variable_2 input_net_transition
    ::irvex::libwrite::header $header [corner tt_025C_1v80 25 1.8 0] irvex_test
} -returnCodes error -match glob -result {irvex: *template del_1_7_7 has variables*}

test libwrite-2.9 {extrapolated flag other than 0 or 1 fails} -body {
    ::irvex::libwrite::header $kit_header [corner tt_025C_1v80 25 1.8 yes] irvex_test
} -returnCodes error -match glob -result {irvex: *extrapolated must be 0 or 1*}

test libwrite-2.10 {library name with a quote fails} -body {
    ::irvex::libwrite::header $kit_header [corner tt_025C_1v80 25 1.8 0] {irvex"test}
} -returnCodes error -match glob -result {irvex: *library name cannot be written*}

test libwrite-2.11 {garbled capacitive load unit fails} -body {
    set header $kit_header
    dict set header text_units capacitive_load_unit pf
    ::irvex::libwrite::header $header [corner tt_025C_1v80 25 1.8 0] irvex_test
} -returnCodes error -match glob -result {irvex: *capacitive_load_unit is not*}

test libwrite-2.12 {non-numeric supply fails} -body {
    ::irvex::libwrite::header $kit_header [corner tt_025C_1v80 25 1v8 0] irvex_test
} -returnCodes error -match glob -result {irvex: *not a finite number*1v8*}

test libwrite-2.13 {garbled voltage map fails} -body {
    ::irvex::libwrite::header $kit_header [dict replace [corner tt_025C_1v80 25 1.8 0] voltage_map {VPWR 1.8 VGND}] irvex_test
} -returnCodes error -match glob -result {irvex: *corner voltage_map is not a dict*}

# CELLS

test libwrite-3.1 {table in seconds is written in nanoseconds} -body {
    set cell [inverter]
    set cell [change_arc $cell Y 0 cell_rise {{1e-10 2e-10 3e-10} {4e-10 5e-10 6e-10} {7e-10 8e-10 9e-10}}]
    set text [::irvex::libwrite::cell $cell]
    regexp {cell_rise \("del_1_7_7"\) \{\s*index_1 \(([^)]*)\);\s*index_2 \(([^)]*)\);\s*values \(([^)]*)\);} $text -> index_1 index_2 values
    list $index_1 $index_2 [string map [list "\\\n" "" " " ""] $values]
} -result {{"0.01, 0.3, 1.5"} {"0.0005, 0.02, 0.18"} {"0.1,0.2,0.3","0.4,0.5,0.6","0.7,0.8,0.9"}}

test libwrite-3.2 {capacitance in farads is written in picofarads} -body {
    set cell [inverter]
    dict set cell pins A capacitance 2e-15
    set cell [change_arc $cell Y 0 index_2 {2e-15 4e-15 8e-15}]
    set text [::irvex::libwrite::cell $cell]
    list [regexp {\n            capacitance : 0.002;\n} $text] [regexp {index_2 \("0.002, 0.004, 0.008"\);} $text]
} -result {1 1}

test libwrite-3.3 {other kit units scale the same numbers} -body {
    set cell [inverter]
    dict set cell units {time 1e-12 capacitance 1e-15}
    dict set cell pins A capacitance 2e-15
    set cell [change_arc $cell Y 0 cell_rise {{1e-10 2e-10 3e-10} {4e-10 5e-10 6e-10} {7e-10 8e-10 9e-10}}]
    set text [::irvex::libwrite::cell $cell]
    list [regexp {\n            capacitance : 2;\n} $text] [regexp {values \("100, 200, 300", } $text]
} -result {1 1}

test libwrite-3.4 {pg_pins in kit style} -body {
    set text [::irvex::libwrite::cell [inverter]]
    string range $text [string first "        pg_pin (\"VNB\")" $text] [string first "        pg_pin (\"VPWR\")" $text]-1
} -result {        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
}

test libwrite-3.5 {input pin as given} -body {
    set cell [inverter]
    dict set cell pins A related_power_pin KAPWR
    dict set cell pins A related_ground_pin VSS
    set text [::irvex::libwrite::cell $cell]
    string range $text [string first "        pin (\"A\")" $text] [string first "        pin (\"Y\")" $text]-1
} -result {        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
            rise_capacitance : 0.002415;
            fall_capacitance : 0.002185;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VSS";
        }
}

test libwrite-3.6 {pin without supply pins writes none} -body {
    set cell [inverter]
    dict set cell pg_pins {}
    dict set cell pins A related_power_pin ""
    dict set cell pins A related_ground_pin ""
    dict unset cell pins Y related_power_pin
    dict unset cell pins Y related_ground_pin
    regexp {related_power_pin|related_ground_pin|pg_pin} [::irvex::libwrite::cell $cell]
} -result 0

test libwrite-3.7 {conditional arc keeps its when} -body {
    set text [::irvex::libwrite::cell [xor2]]
    regexp -all -inline {when : "[^"]*";} $text
} -result {{when : "!B";} {when : "B";} {when : "!A";} {when : "A";}}

test libwrite-3.8 {same cell gives the same text} -body {
    string equal [::irvex::libwrite::cell [xor2]] [::irvex::libwrite::cell [xor2]]
} -result 1

test libwrite-3.9 {short table row fails} -body {
    set cell [inverter]
    set cell [change_arc $cell Y 0 cell_fall {{1e-11 2e-11 3e-11} {4e-11 5e-11} {7e-11 8e-11 9e-11}}]
    ::irvex::libwrite::cell $cell
} -returnCodes error -match glob -result {irvex: *row 1 has 2 values for 3 index_2 points*}

test libwrite-3.10 {missing table fails} -body {
    set cell [inverter]
    set cell [change_arc $cell Y 0 fall_transition -unset]
    ::irvex::libwrite::cell $cell
} -returnCodes error -match glob -result {irvex: *timing group of pin Y has no fall_transition*}

test libwrite-3.11 {non-numeric table value fails} -body {
    set cell [inverter]
    set cell [change_arc $cell Y 0 rise_transition {{1e-11 2e-11 3e-11} {4e-11 failed 6e-11} {7e-11 8e-11 9e-11}}]
    ::irvex::libwrite::cell $cell
} -returnCodes error -match glob -result {irvex: *non-numeric value 'failed'*}

test libwrite-3.12 {index points that six digits merge fail} -body {
    set cell [inverter]
    set cell [change_arc $cell Y 0 index_1 {1e-11 1.0000001e-11 1.5e-9}]
    ::irvex::libwrite::cell $cell
} -returnCodes error -match glob -result {irvex: *index_1 as written is not strictly increasing*}

test libwrite-3.13 {unknown timing sense fails} -body {
    set cell [inverter]
    set cell [change_arc $cell Y 0 timing_sense negative]
    ::irvex::libwrite::cell $cell
} -returnCodes error -match glob -result {irvex: *timing_sense 'negative'*}

test libwrite-3.14 {unknown direction fails} -body {
    set cell [inverter]
    dict set cell pins A direction in
    ::irvex::libwrite::cell $cell
} -returnCodes error -match glob -result {irvex: *pin A has direction 'in'*}

test libwrite-3.15 {input pin without rise capacitance fails} -body {
    set cell [inverter]
    dict unset cell pins A rise_capacitance
    ::irvex::libwrite::cell $cell
} -returnCodes error -match glob -result {irvex: *pin A has no rise_capacitance*}

test libwrite-3.16 {garbled capacitance fails} -body {
    set cell [inverter]
    dict set cell pins A fall_capacitance 2.2f
    ::irvex::libwrite::cell $cell
} -returnCodes error -match glob -result {irvex: *fall_capacitance is not a finite number*}

test libwrite-3.17 {zero time unit fails} -body {
    set cell [inverter]
    dict set cell units time 0
    ::irvex::libwrite::cell $cell
} -returnCodes error -match glob -result {irvex: *has time unit '0'*}

test libwrite-3.18 {function with a quote fails} -body {
    set cell [inverter]
    dict set cell pins Y function {"!A"}
    ::irvex::libwrite::cell $cell
} -returnCodes error -match glob -result {irvex: *function cannot be written*}

# TOOLS READ THE LIBRARY

test libwrite-4.1 {OpenSTA reads the library without warning} -body {
    set path [library tools hot150_1v8 150 1.8 1 [list [inverter] [xor2]]]
    set script [sta_script read [join [list \
        "read_liberty $path" \
        {puts "cells [llength [get_lib_cells */*]]"} \
        {report_lib_cell [get_lib_cells */irvex_test_xor2]}] \n]]
    set output [run sta -no_init -exit $script]
    concat [complaints $output] [lsearch -all -inline -regexp [split $output \n] {^cells |^  when }]
} -result {{cells 2} {  when !B} {  when B} {  when !A} {  when A}}

test libwrite-4.2 {Yosys reads the library without warning} -body {
    set path [file join $work tools irvex_sky130A_hot150_1v8.lib]
    run yosys -q -p "read_liberty -lib $path"
} -result {}

test libwrite-4.3 {Yosys imports both cells} -body {
    set path [file join $work tools irvex_sky130A_hot150_1v8.lib]
    set output [run yosys -p "read_liberty -lib $path"]
    concat [complaints $output] [lsearch -all -inline -regexp [split $output \n] {^Imported}]
} -result {{Imported 2 cell types from liberty file.}}

test libwrite-4.4 {OpenSTA looks up the written tables as table::lookup does} -body {
    set path [library lookup tt_025C_1v80 25 1.8 0 [list [inverter]]]
    ::irvex::libwrite::write_file [file join $work lookup top.v] [join {
        {module top (a, y);}
        {  input a;}
        {  output y;}
        {  irvex_test_inv u1 (.A(a), .Y(y));}
        endmodule
    } \n]
    set mismatches {}
    foreach {slew load} {0.6 0.1 0.02 0.005 2.0 0.25} {
        set script [sta_script dcalc [join [list \
            "read_liberty $path" \
            "read_verilog [file join $work lookup top.v]" \
            "link_design top" \
            "set_input_transition $slew \[get_ports a\]" \
            "set_load $load \[get_ports y\]" \
            "report_dcalc -from u1/A -to u1/Y -digits 6"] \n]]
        set output [run sta -no_init -exit $script]
        set found [regexp -all -inline {Table value = ([-0-9.e]+)} $output]
        set reported [lmap {line value} $found {set value}]
        set arc [arc A negative_unate ""]
        set expected {}
        foreach kind {cell_fall fall_transition cell_rise rise_transition} {
            lappend expected [expr {[::irvex::table::lookup $slews $loads [dict get $arc $kind] \
                                         [expr {$slew * 1e-9}] [expr {$load * 1e-12}]] / 1e-9}]
        }
        if {[llength $reported] != 4 || [llength [complaints $output]] > 0} {
            lappend mismatches [list $slew $load $output]
            continue
        }
        foreach got $reported want $expected {
            if {abs($got - $want) > 2e-6 + 1e-5 * abs($want)} {
                lappend mismatches [list $slew $load $got $want]
            }
        }
    }
    set mismatches
} -result {}

test libwrite-3.19 {an area with the noise of its width times height is written in six digits} -body {
    set cell [inverter]
    dict set cell area [expr {3.22 * 2.72}]
    regexp -inline {area : [^;]*;} [::irvex::libwrite::cell $cell]
} -result {{area : 8.7584;}}

# LOOKUP OF A WRITTEN TABLE

# Three slews by four loads, with no two corners equal, so a swap of the axes or of an edge shows.
proc lookup_cell {} {
    global pg_pins
    set slews {1e-11 3e-10 1.5e-9}
    set loads {5e-16 2e-14 8e-14 1.8e-13}
    set rise {{2e-11 5e-11 1.2e-10 3.1e-10} {7e-11 9.5e-11 1.7e-10 3.6e-10} {2.1e-10 2.4e-10 3.3e-10 5.2e-10}}
    set arc [dict create related_pin A timing_sense negative_unate timing_type combinational when "" \
        template del_1_7_7 index_1 $slews index_2 $loads \
        cell_rise $rise cell_fall [scaled_table $rise 0.5] \
        rise_transition [scaled_table $rise 2.0] fall_transition [scaled_table $rise 3.0]]
    dict create name irvex_test_lookup area 3.7536 footprint "" pg_pins $pg_pins \
        units {time 1e-9 capacitance 1e-12} \
        pins [dict create A [input_pin 2.3e-15] Y [output_pin (!A) [list $arc]]]
}

set lookup_library [library lookup_table tt_025C_1v80 25 1.8 0 [list [lookup_cell]]]

proc lookup {table slew load args} {
    ::irvex::library::lookup $::lookup_library irvex_test_lookup Y A "" $table $slew $load {*}$args
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected) ? "agrees" : "$value against $expected"}
}

# Slew 0.2 ns lies 19/29 of the way from 0.01 to 0.3 ns and load 10 fF 19/39 of the way from 0.5 to 20 fF, so
# the value is (10*20*20 + 10*19*50 + 19*20*70 + 19*19*95) / (29*39) = 74395 / 1131 ps.
test libwrite-6.1 {a point off the grid on both axes gives the hand bilinear value} -body {
    near [lookup cell_rise 0.2n 10f] [expr {74395.0 / 1131 * 1e-12}]
} -result agrees

# Slew 1.0 ns lies 7/12 of the way from 0.3 to 1.5 ns and load 150 fF 7/10 of the way from 80 to 180 fF, so
# the value is (5*3*170 + 5*7*360 + 7*3*330 + 7*7*520) / 120 = 47560 / 120 ps.
test libwrite-6.2 {a point in the last interval of both axes gives the hand bilinear value} -body {
    near [lookup cell_rise 1.0e-9 1.5e-13] [expr {47560.0 / 120 * 1e-12}]
} -result agrees

test libwrite-6.3 {each table of the arc is its own} -body {
    lmap {table factor} {cell_fall 0.5 rise_transition 2.0 fall_transition 3.0} {
        near [lookup $table 0.2n 10f] [expr {$factor * 74395.0 / 1131 * 1e-12}]
    }
} -result {agrees agrees agrees}

test libwrite-6.4 {the four corners come back in seconds} -body {
    lmap {slew load expected} {10p 0.5f 2e-11 1.5n 180f 5.2e-10 1.5n 0.5f 2.1e-10 10p 180f 3.1e-10} {
        near [lookup cell_rise $slew $load] $expected
    }
} -result {agrees agrees agrees agrees}

test libwrite-6.5 {the command takes and prints SI units} -body {
    set output [exec [info nameofexecutable] [file join $::irvex::root bin irvex] lookup -lib $lookup_library \
        -cell irvex_test_lookup -pin Y -related A -table cell_rise -slew 0.2n -load 10f]
    near $output [expr {74395.0 / 1131 * 1e-12}]
} -result agrees

test libwrite-6.6 {a table related to another pin is refused} -body {
    ::irvex::library::lookup $lookup_library irvex_test_lookup Y B "" cell_rise 0.2n 10f
} -returnCodes error -result {irvex: irvex_test_lookup pin Y has no cell_rise table related to B}

test libwrite-6.7 {a sense the cell does not have is refused} -body {
    lookup cell_rise 0.2n 10f
    ::irvex::library::lookup $lookup_library irvex_test_lookup Y A positive_unate cell_rise 0.2n 10f
} -returnCodes error -result {irvex: irvex_test_lookup pin Y has no cell_rise table related to A with positive_unate}

test libwrite-6.8 {an unknown table, cell or garbled point is refused} -body {
    list [catch {lookup rise_power 0.2n 10f} one] $one \
        [catch {::irvex::library::lookup $lookup_library irvex_test_nokit Y A "" cell_rise 0.2n 10f} two] $two \
        [catch {lookup cell_rise 0.2x 10f} three] $three
} -result {1 {irvex: irvex_test_lookup pin Y has no rise_power table related to A} 1 {irvex: no cell irvex_test_nokit} 1 {irvex: not a number: '0.2x'}}

# MERGE AND FILES

test libwrite-5.1 {merge puts cells in name order and closes the library} -body {
    set folder [file join $work order]
    file mkdir $folder
    ::irvex::libwrite::write_file [file join $folder header.lib] \
        [::irvex::libwrite::header $kit_header [corner tt_025C_1v80 25 1.8 0] irvex_sky130A_tt_025C_1v80]
    set fragments {}
    foreach cell [list [xor2] [inverter] [and2]] {
        set path [file join $folder [dict get $cell name].lib]
        ::irvex::libwrite::write_file $path [::irvex::libwrite::cell $cell]
        lappend fragments $path
    }
    ::irvex::merge::join_fragments [file join $folder header.lib] $fragments [file join $folder out.lib]
    set text [::irvex::read_file [file join $folder out.lib]]
    list [lmap {match name} [regexp -all -inline {\n    cell \("([^"]+)"\)} $text] {set name}] \
        [string range $text end-2 end] [lindex [::irvex::merge::braces $text] 0] \
        [file exists [file join $folder out.lib.tmp]]
} -result [list {irvex_test_and2 irvex_test_inv irvex_test_xor2} "\n\}\n" 0 0]

test libwrite-5.2 {merged text is the header then the cells} -body {
    set folder [file join $work order]
    set text [::irvex::read_file [file join $folder out.lib]]
    set header [::irvex::read_file [file join $folder header.lib]]
    set last "[::irvex::libwrite::cell [xor2]]\}\n"
    list [string equal -length [string length $header] $header $text] \
        [string equal [string range $text end-[expr {[string length $last] - 1}] end] $last]
} -result {1 1}

test libwrite-5.3 {truncated fragment fails and leaves no library} -body {
    set folder [file join $work truncated]
    file mkdir $folder
    ::irvex::libwrite::write_file [file join $folder header.lib] \
        [::irvex::libwrite::header $kit_header [corner tt_025C_1v80 25 1.8 0] irvex_sky130A_tt_025C_1v80]
    set text [::irvex::libwrite::cell [inverter]]
    ::irvex::libwrite::write_file [file join $folder inv.lib] $text
    ::irvex::libwrite::write_file [file join $folder xor2.lib] [string range [::irvex::libwrite::cell [xor2]] 0 end-7]
    list [catch {
        ::irvex::merge::join_fragments [file join $folder header.lib] \
            [list [file join $folder inv.lib] [file join $folder xor2.lib]] [file join $folder out.lib]
    } message] $message [file exists [file join $folder out.lib]] [file exists [file join $folder out.lib.tmp]]
} -match glob -result {1 {irvex: *xor2.lib does not end in a complete cell group} 0 0}

test libwrite-5.4 {failed merge keeps the previous library} -body {
    set folder [file join $work truncated]
    ::irvex::libwrite::write_file [file join $folder out.lib] previous
    catch {
        ::irvex::merge::join_fragments [file join $folder header.lib] \
            [list [file join $folder inv.lib] [file join $folder xor2.lib]] [file join $folder out.lib]
    }
    ::irvex::read_file [file join $folder out.lib]
} -result previous

test libwrite-5.5 {fragment cut mid-line fails} -body {
    set folder [file join $work truncated]
    set text [::irvex::libwrite::cell [inverter]]
    ::irvex::libwrite::write_file [file join $folder half.lib] [string range $text 0 [expr {[string length $text] / 2}]]
    ::irvex::merge::join_fragments [file join $folder header.lib] [list [file join $folder half.lib]] [file join $folder half_out.lib]
} -returnCodes error -match glob -result {irvex: *half.lib does not end in a complete cell group}

test libwrite-5.6 {text after the cell group fails} -body {
    set folder [file join $work truncated]
    ::irvex::libwrite::write_file [file join $folder tail.lib] "[::irvex::libwrite::cell [inverter]]    cell (\"irvex_test_buf\") \{\n"
    ::irvex::merge::join_fragments [file join $folder header.lib] [list [file join $folder tail.lib]] [file join $folder tail_out.lib]
} -returnCodes error -match glob -result {irvex: *tail.lib does not end in a complete cell group}

test libwrite-5.7 {two complete cells in one fragment fail} -body {
    set folder [file join $work truncated]
    ::irvex::libwrite::write_file [file join $folder two.lib] "[::irvex::libwrite::cell [inverter]][::irvex::libwrite::cell [and2]]"
    ::irvex::merge::join_fragments [file join $folder header.lib] [list [file join $folder two.lib]] [file join $folder two_out.lib]
} -returnCodes error -match glob -result {irvex: *two.lib does not end in a complete cell group}

test libwrite-5.8 {fragment that is no cell group fails} -body {
    set folder [file join $work truncated]
    ::irvex::libwrite::write_file [file join $folder pin.lib] "pin (\"A\") \{\n    direction : input;\n\}\n"
    ::irvex::merge::join_fragments [file join $folder header.lib] [list [file join $folder pin.lib]] [file join $folder pin_out.lib]
} -returnCodes error -match glob -result {irvex: *pin.lib does not begin with a cell group}

test libwrite-5.9 {same cell twice fails} -body {
    set folder [file join $work truncated]
    ::irvex::libwrite::write_file [file join $folder inv_again.lib] [::irvex::libwrite::cell [inverter]]
    ::irvex::merge::join_fragments [file join $folder header.lib] \
        [list [file join $folder inv.lib] [file join $folder inv_again.lib]] [file join $folder twice.lib]
} -returnCodes error -match glob -result {irvex: *cell irvex_test_inv is in both*}

test libwrite-5.10 {missing fragment fails} -body {
    set folder [file join $work truncated]
    ::irvex::merge::join_fragments [file join $folder header.lib] [list [file join $folder none.lib]] [file join $folder none_out.lib]
} -returnCodes error -match glob -result {irvex: *cannot read*none.lib}

test libwrite-5.11 {closed header fails} -body {
    set folder [file join $work truncated]
    ::irvex::libwrite::write_file [file join $folder closed.lib] "[::irvex::read_file [file join $folder header.lib]]\}\n"
    ::irvex::merge::join_fragments [file join $folder closed.lib] [list [file join $folder inv.lib]] [file join $folder closed_out.lib]
} -returnCodes error -match glob -result {irvex: *closed.lib is not an open library group}

test libwrite-5.12 {merge without fragments fails} -body {
    set folder [file join $work truncated]
    ::irvex::merge::join_fragments [file join $folder header.lib] {} [file join $folder empty_out.lib]
} -returnCodes error -match glob -result {irvex: *no cell fragments*}

test libwrite-5.13 {write_file leaves no temporary file} -body {
    set path [file join $work files fragment.lib]
    ::irvex::libwrite::write_file $path "cell (x) \{\n\}\n"
    list [::irvex::read_file $path] [file exists $path.tmp]
} -result [list "cell (x) \{\n\}\n" 0]

test libwrite-5.14 {write_file that cannot write keeps the old file} -body {
    set path [file join $work files blocked.lib]
    ::irvex::libwrite::write_file $path previous
    file mkdir $path.tmp
    list [catch {::irvex::libwrite::write_file $path replacement} message] $message [::irvex::read_file $path]
} -match glob -result {1 {irvex: cannot write *blocked.lib*} previous}

# MERGE OF A RUN

# A build with fragments of the inverter and the XOR at tt_025C_1v80, of which the last fit ran only those named.
proc run_build {name cells} {
    global work
    set build [file join $work $name]
    set kit [::irvex::kit::load sky130A]
    set corner [::irvex::kit::corner $kit tt_025C_1v80]
    foreach cell [list [inverter] [xor2]] {
        set path [::irvex::characterise::fragment_path $build $kit $corner [dict get $cell name]]
        ::irvex::write_file $path [string map {del_1_7_7 irvex_delay_3x3} [::irvex::libwrite::cell $cell]]
    }
    ::irvex::merge::write_manifest $build $kit $corner $cells
    list $build $kit $corner
}

test libwrite-7.1 {merge takes the cells of the last fit and names a stale fragment} -body {
    lassign [run_build stale irvex_test_inv] build kit corner
    lassign [::irvex::merge::library $build $kit $corner] path stale
    set text [::irvex::read_file $path]
    list [lmap {match name} [regexp -all -inline {\n    cell \("([^"]+)"\)} $text] {set name}] $stale
} -result {irvex_test_inv irvex_test_xor2}

test libwrite-7.2 {a cell of the last fit with no fragment fails the merge} -body {
    lassign [run_build missing {irvex_test_inv irvex_test_and2}] build kit corner
    ::irvex::merge::library $build $kit $corner
} -returnCodes error -match glob -result {irvex: irvex_test_and2 was characterised at tt_025C_1v80 in the last fit but has no fragment *}

test libwrite-7.3 {a build with no manifest is refused} -body {
    lassign [run_build unlisted irvex_test_inv] build kit corner
    file delete [::irvex::merge::manifest_path $build $kit $corner]
    ::irvex::merge::library $build $kit $corner
} -returnCodes error -match glob -result {irvex: no manifest *: run irvex fit for tt_025C_1v80 first}

test libwrite-7.4 {a garbled or empty manifest is refused} -body {
    lassign [run_build garbled irvex_test_inv] build kit corner
    set path [::irvex::merge::manifest_path $build $kit $corner]
    ::irvex::write_file $path "irvex_test_inv\nirvex test xor2\n"
    set one [catch {::irvex::merge::library $build $kit $corner} first]
    ::irvex::write_file $path "\n"
    set two [catch {::irvex::merge::library $build $kit $corner} second]
    list $one $first $two $second
} -match glob -result {1 {irvex: *manifest: 'irvex test xor2' is not a cell name, or is repeated} 1 {irvex: *manifest names no cell}}

test libwrite-7.5 {a cell whose fit failed is left out with the fit's message} -body {
    lassign [run_build failed {irvex_test_inv irvex_test_xor2}] build kit corner
    file delete [::irvex::characterise::fragment_path $build $kit $corner irvex_test_xor2]
    ::irvex::write_file [::irvex::characterise::failure_path $build $kit $corner irvex_test_xor2] "unsettled at cold_0v6\n"
    lassign [::irvex::merge::library $build $kit $corner] path stale left_out
    set text [::irvex::read_file $path]
    list [lmap {match name} [regexp -all -inline {\n    cell \("([^"]+)"\)} $text] {set name}] $left_out
} -result {irvex_test_inv {irvex_test_xor2 {its fit failed: unsettled at cold_0v6}}}

test libwrite-7.6 {a corner where every cell failed writes no library} -body {
    lassign [run_build all_failed {irvex_test_inv irvex_test_xor2}] build kit corner
    foreach cell {irvex_test_inv irvex_test_xor2} {
        ::irvex::write_file [::irvex::characterise::failure_path $build $kit $corner $cell] "unsettled\n"
    }
    set result [list [catch {::irvex::merge::library $build $kit $corner} message] $message]
    lappend result [file exists [::irvex::library::path $build $kit $corner]]
} -result {1 {irvex: every cell of the last fit at tt_025C_1v80 failed: irvex_test_inv, irvex_test_xor2} 0}

test libwrite-7.7 {a cell named to be left out is not merged, and one the fit did not run is refused} -body {
    lassign [run_build excluded {irvex_test_inv irvex_test_xor2}] build kit corner
    lassign [::irvex::merge::library $build $kit $corner irvex_test_xor2] path stale left_out
    set text [::irvex::read_file $path]
    list [lmap {match name} [regexp -all -inline {\n    cell \("([^"]+)"\)} $text] {set name}] $left_out \
        [catch {::irvex::merge::library $build $kit $corner irvex_test_and2} message] $message
} -result {irvex_test_inv {irvex_test_xor2 {its model misses at tt_025C_1v80 and stands on signoff/pending}} 1 {irvex: irvex_test_and2 is to be left out at tt_025C_1v80, but the last fit there did not run it}}

# SDF CONDITIONS

proc scaled_arc {related sense when factor} {
    set arc [arc $related $sense $when]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        dict set arc $kind [scaled_table [dict get $arc $kind] $factor]
    }
    return $arc
}

# XOR with the timing groups of the IHP kit, or of sky130A, and unequal tables throughout
proc sdf_xor2 {name kit} {
    global pg_pins
    if {$kit eq "ihp-sg13g2"} {
        set arcs [list [scaled_arc A positive_unate !B 1.0] [scaled_arc A non_unate "" 1.4] \
            [scaled_arc A negative_unate B 0.7] [scaled_arc B positive_unate !A 0.9] \
            [scaled_arc B non_unate "" 1.3] [scaled_arc B negative_unate A 0.6]]
    } else {
        set arcs [list [scaled_arc A positive_unate "" 1.0] [scaled_arc A negative_unate "" 0.7] \
            [scaled_arc B positive_unate "" 0.9] [scaled_arc B negative_unate "" 0.6]]
    }
    dict create name $name area 8.7584 footprint "" pg_pins $pg_pins units {time 1e-9 capacitance 1e-12} \
        pins [dict create A [input_pin 4.4e-15] B [input_pin 4.6e-15] X [output_pin (A^B) $arcs]]
}

# Conditions and order of model::sdf_conditions on the groups of a made-up cell
proc with_conditions {cell} {
    set ordered {}
    foreach group [::irvex::model::sdf_conditions [dict get $cell name] [::irvex::arcs::groups $cell]] {
        foreach arc [dict get $cell pins X timing] {
            if {[dict get $arc related_pin] eq [dict get $group related_pin]
                    && [dict get $arc timing_sense] eq [dict get $group timing_sense]
                    && [dict get $arc when] eq [dict get $group when]} {
                lappend ordered [dict replace $arc sdf_cond [dict get $group sdf_cond]]
            }
        }
    }
    dict set cell pins X timing $ordered
    return $cell
}

proc group_lines {text} {
    lmap line [lsearch -all -inline -regexp [split $text \n] {^ +(related_pin|timing_sense|timing_type|when|sdf_cond) :}] {
        string trim $line
    }
}

test libwrite-8.1 {sdf_cond follows when, or timing_type where there is no when} -body {
    set cell [inverter]
    set cell [change_arc $cell Y 0 sdf_cond "A == 1'b1"]
    set with [group_lines [::irvex::libwrite::cell $cell]]
    set cell [change_arc $cell Y 0 when B]
    list $with [group_lines [::irvex::libwrite::cell $cell]]
} -result {{{related_pin : "A";} {timing_sense : "negative_unate";} {timing_type : "combinational";} {sdf_cond : "A == 1'b1";}} {{related_pin : "A";} {timing_sense : "negative_unate";} {timing_type : "combinational";} {when : "B";} {sdf_cond : "A == 1'b1";}}}

test libwrite-8.2 {an empty or missing sdf_cond writes none} -body {
    set cell [change_arc [inverter] Y 0 sdf_cond ""]
    list [regexp sdf_cond [::irvex::libwrite::cell $cell]] [regexp sdf_cond [::irvex::libwrite::cell [inverter]]]
} -result {0 0}

test libwrite-8.3 {an sdf_cond with a quote fails} -body {
    ::irvex::libwrite::cell [change_arc [inverter] Y 0 sdf_cond {A == "1"}]
} -returnCodes error -result {irvex: sdf_cond cannot be written as a Liberty string: 'A == "1"'}

# Tables of each side state, a constant that grows with the state's place in the plan
proc state_edges {plan} {
    set edges [dict create]
    set rows [llength [dict get $plan slews]]
    set step 0
    foreach related [dict keys [dict get $plan cases]] {
        foreach output [::irvex::characterise::outputs $plan $related] {
            set columns [llength [dict get $plan output_loads $output]]
            foreach case [::irvex::characterise::output_cases $plan $related $output] {
                incr step
                set table [lrepeat $rows [lrepeat $columns [expr {$step * 1e-11}]]]
                foreach edge {rise fall} {
                    dict set edges $related [::irvex::model::state_key $output [dict get $case side]] $edge \
                        [dict create delay $table slew $table]
                }
            }
        }
    }
    return $edges
}

proc model_text {kit_name cell} {
    set kit [::irvex::kit::load $kit_name]
    set plan [::irvex::characterise::prepare $kit $cell]
    set capacitances [dict create A {rise 1e-15 fall 1e-15 swing {rise 1e-15 fall 1e-15}} B {rise 1e-15 fall 1e-15 swing {rise 1e-15 fall 1e-15}}]
    ::irvex::libwrite::cell [::irvex::model::cell $kit $plan [state_edges $plan] $capacitances]
}

test libwrite-8.4 {model::cell writes the IHP xor2 whens with their sdf_cond and each default last} -body {
    group_lines [model_text ihp-sg13g2 sg13g2_xor2_1]
} -result {{related_pin : "A";} {timing_sense : "positive_unate";} {timing_type : "combinational";} {when : "!B";} {sdf_cond : "B == 1'b0";} {related_pin : "A";} {timing_sense : "negative_unate";} {timing_type : "combinational";} {when : "B";} {sdf_cond : "B == 1'b1";} {related_pin : "A";} {timing_sense : "non_unate";} {timing_type : "combinational";} {related_pin : "B";} {timing_sense : "positive_unate";} {timing_type : "combinational";} {when : "!A";} {sdf_cond : "A == 1'b0";} {related_pin : "B";} {timing_sense : "negative_unate";} {timing_type : "combinational";} {when : "A";} {sdf_cond : "A == 1'b1";} {related_pin : "B";} {timing_sense : "non_unate";} {timing_type : "combinational";}}

test libwrite-8.5 {model::cell writes the side state of each sky130 xor2 group} -body {
    group_lines [model_text sky130A sky130_fd_sc_hd__xor2_1]
} -result {{related_pin : "A";} {timing_sense : "positive_unate";} {timing_type : "combinational";} {sdf_cond : "B == 1'b0";} {related_pin : "A";} {timing_sense : "negative_unate";} {timing_type : "combinational";} {sdf_cond : "B == 1'b1";} {related_pin : "B";} {timing_sense : "positive_unate";} {timing_type : "combinational";} {sdf_cond : "A == 1'b0";} {related_pin : "B";} {timing_sense : "negative_unate";} {timing_type : "combinational";} {sdf_cond : "A == 1'b1";}}

test libwrite-8.6 {our readers take a library with sdf_cond} -body {
    set path [library sdf_read tt_025C_1v80 25 1.8 0 [list [with_conditions [sdf_xor2 irvex_test_ihp_xor2 ihp-sg13g2]]]]
    set tree [::irvex::liberty::parse [::irvex::read_file $path]]
    set cell_group [::irvex::library::find_group [dict get [lindex $tree 0] body] cell irvex_test_ihp_xor2]
    set pin_group [::irvex::library::find_group [dict get $cell_group body] pin X]
    set conditions [lmap timing [::irvex::library::groups [dict get $pin_group body] timing] {
        ::irvex::library::attribute [dict get $timing body] sdf_cond
    }]
    set cell [::irvex::liberty::read_cell $path irvex_test_ihp_xor2]
    list $conditions [lmap arc [dict get $cell pins X timing] {dict get $arc timing_sense}] \
        [dict get [::irvex::pending::library_parts $path] irvex_test_ihp_xor2]
} -result {{{B == 1'b0} {B == 1'b1} {} {A == 1'b0} {A == 1'b1} {}} {positive_unate negative_unate non_unate positive_unate negative_unate non_unate} {A-X B-X}}

# TOOLS READ THE SDF BACK

# Arc delays of u1 from a fresh OpenSTA, before and after it reads the SDF that the first one wrote
proc sdf_round_trip {name cell} {
    set path [library sdf_$name tt_025C_1v80 25 1.8 0 [list $cell]]
    set folder [file dirname $path]
    set inputs [lsort [dict keys [dict filter [dict get $cell pins] script {pin data} {
        expr {[dict get $data direction] eq "input"}
    }]]]
    set ports [string tolower [join $inputs {, }]]
    set connections [join [lmap pin $inputs {string cat .$pin ( [string tolower $pin] )}] {, }]
    set netlist [file join $folder top.v]
    ::irvex::libwrite::write_file $netlist [join [list \
        "module top ($ports, x);" "  input $ports;" {  output x;} \
        "  [dict get $cell name] u1 ($connections, .X(x));" endmodule] \n]\n
    set sdf [file join $folder top.sdf]
    set setup [list "read_liberty $path" "read_verilog $netlist" "link_design top" \
        {set_input_transition 0.1 [all_inputs]} {set_load 0.01 [get_ports x]}]
    set report [lmap pin $inputs {string cat "report_edges -from u1/$pin -to u1/X -digits 6"}]
    set first [run sta -no_init -exit [sta_script sdf_${name}_write [join [concat $setup $report \
        [list "write_sdf -digits 6 $sdf"]] \n]]]
    set second [run sta -no_init -exit [sta_script sdf_${name}_read [join [concat $setup \
        [list "read_sdf $sdf"] $report] \n]]]
    set edges {}
    foreach output [list $first $second] {
        lappend edges [lsearch -all -inline -regexp [split $output \n] {^[A-Z]+ -> |^  }]
    }
    list [concat [complaints $first] [complaints $second]] {*}$edges
}

# Complaints, report lines, distinct delays, and whether the read-back gives the same report
proc sdf_verdict {trip} {
    lassign $trip complaints before after
    set delays [lsort -unique [regexp -all -inline {[0-9]+\.[0-9]{6}} [join $before]]]
    list $complaints [llength $before] [llength $delays] [expr {$before eq $after ? "same" : "changed"}]
}

test libwrite-9.1 {every IHP xor2 arc keeps its delays through write_sdf and read_sdf} -body {
    sdf_verdict [sdf_round_trip ihp [with_conditions [sdf_xor2 irvex_test_ihp_xor2 ihp-sg13g2]]]
} -result {{} 26 12 same}

test libwrite-9.2 {every sky130 xor2 arc keeps its delays through write_sdf and read_sdf} -body {
    sdf_verdict [sdf_round_trip sky130 [with_conditions [sdf_xor2 irvex_test_sky130_xor2 sky130A]]]
} -result {{} 12 8 same}

test libwrite-9.3 {with the default between its conditional groups the read-back changes} -body {
    set cell [with_conditions [sdf_xor2 irvex_test_kit_order_xor2 ihp-sg13g2]]
    set timing [dict get $cell pins X timing]
    dict set cell pins X timing [lmap index {0 2 1 3 5 4} {lindex $timing $index}]
    sdf_verdict [sdf_round_trip kit_order $cell]
} -result {{} 26 12 changed}

test libwrite-9.4 {a bracketed OR of side states in COND keeps every arc} -body {
    global pg_pins
    set arcs [list [scaled_arc A positive_unate "" 1.0] [scaled_arc A negative_unate "" 0.7] \
        [scaled_arc B positive_unate "" 0.9] [scaled_arc B negative_unate "" 0.6] \
        [scaled_arc C positive_unate "" 1.2] [scaled_arc C negative_unate "" 0.5]]
    set cell [dict create name irvex_test_xor3 area 20.0192 footprint "" pg_pins $pg_pins \
        units {time 1e-9 capacitance 1e-12} pins [dict create A [input_pin 4.4e-15] B [input_pin 4.6e-15] \
        C [input_pin 4.2e-15] X [output_pin (A^B^C) $arcs]]]
    set cell [with_conditions $cell]
    list [dict get [lindex [dict get $cell pins X timing] 0] sdf_cond] [sdf_verdict [sdf_round_trip xor3 $cell]]
} -result {{(B == 1'b0 && C == 1'b0) || (B == 1'b1 && C == 1'b1)} {{} 18 12 same}}

test libwrite-9.5 {without sdf_cond the read-back changes} -body {
    set cell [sdf_xor2 irvex_test_plain_xor2 sky130A]
    sdf_verdict [sdf_round_trip plain $cell]
} -result {{} 12 8 changed}

file delete -force $work
cleanupTests
