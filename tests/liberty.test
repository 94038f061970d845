package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]

set sky130_library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set ihp_library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

set written {}
proc library_file {text} {
    set channel [file tempfile path irvex_liberty.lib]
    puts -nonewline $channel $text
    close $channel
    lappend ::written $path
    return $path
}

proc arc_summary {cell output} {
    set summary {}
    foreach arc [dict get $cell pins $output timing] {
        lappend summary [list [dict get $arc related_pin] [dict get $arc timing_sense] [dict get $arc when]]
    }
    return $summary
}

# MADE-UP LIBRARY

set small_library [file join [file dirname [file normalize [info script]]] cases small.lib]
set small_text [::irvex::read_file $small_library]
set small_header [string range $small_text 0 [string first "    cell (" $small_text]-1]

proc variant {map} {
    library_file [string map $map $::small_text]
}

# PARSER

test parse-1.1 {simple, complex and group statements} -body {
    ::irvex::liberty::parse {
        area : 8.75;
        index_1 ("0.01, 0.02");
        pin (A) {
            direction : "input";
        }
    }
} -result {{type simple name area value 8.75} {type complex name index_1 args {{0.01, 0.02}}} {type group name pin args A body {{type simple name direction value input}}}}

test parse-1.2 {comments are dropped, also with braces and quotes inside} -body {
    ::irvex::liberty::parse {
        /* a { comment "with" } ; quote
           on two lines */
        area : 2 ; /**/
        /***/ footprint : "inv" ;
    }
} -result {{type simple name area value 2} {type simple name footprint value inv}}

test parse-1.3 {line continuation and quoted strings with commas} -body {
    ::irvex::liberty::parse "values ( \\\n  \"1, 2\", \\\n  \"3, 4\" ) ;\nwhen : \"A & \\\nB\" ;"
} -result {{type complex name values args {{1, 2} {3, 4}}} {type simple name when value {A & B}}}

test parse-1.4 {define lines and empty argument lists} -body {
    ::irvex::liberty::parse {
        define(sim_opt, timing, string);
        leakage_power () {
            value : 1;
        }
    }
} -result {{type complex name define args {sim_opt timing string}} {type group name leakage_power args {} body {{type simple name value value 1}}}}

test parse-1.5 {several unquoted arguments} -body {
    ::irvex::liberty::parse {wire_load_from_area (0, 635, 0_1k);}
} -result {{type complex name wire_load_from_area args {0 635 0_1k}}}

test parse-1.6 {an sdf_cond keeps its quotes, brackets and operators} -body {
    ::irvex::liberty::parse {
        when : "!B";
        sdf_cond : "(B == 1'b0 && C == 1'b0) || (B == 1'b1 && C == 1'b1)";
    }
} -result {{type simple name when value !B} {type simple name sdf_cond value {(B == 1'b0 && C == 1'b0) || (B == 1'b1 && C == 1'b1)}}}

test parse-2.1 {an unclosed group fails with the line it opens on} -body {
    ::irvex::liberty::parse "library (x) \{\n  cell (a) \{\n    area : 1;\n  \}\n"
} -returnCodes error -match glob -result {irvex: line 1: group library (x) is not closed}

test parse-2.2 {an extra closing brace fails with its line} -body {
    ::irvex::liberty::parse "cell (a) \{\n  area : 1;\n\}\n\}\n"
} -returnCodes error -match glob -result {irvex: line 4: unbalanced*}

test parse-2.3 {an unterminated comment fails with its line} -body {
    ::irvex::liberty::parse "area : 1;\n/* open\ncomment\n"
} -returnCodes error -match glob -result {irvex: line 2: unterminated comment}

test parse-2.4 {an unterminated string fails with its line} -body {
    ::irvex::liberty::parse "area : 1;\n\nfunction : \"A & B;\n"
} -returnCodes error -match glob -result {irvex: line 3: unterminated string}

test parse-2.5 {a missing semicolon after an attribute fails} -body {
    ::irvex::liberty::parse "pin (A) \{\n  direction : input\n  capacitance : 1;\n\}"
} -returnCodes error -match glob -result {irvex: line 2: missing ';' after attribute direction}

test parse-2.6 {a missing semicolon after a complex attribute fails} -body {
    ::irvex::liberty::parse "index_1 (\"1, 2\")\nindex_2 (\"1, 2\");"
} -returnCodes error -match glob -result {irvex: line 1: missing ';' after index_1*}

test parse-2.7 {an unclosed argument list fails} -body {
    ::irvex::liberty::parse "\nindex_1 (\"1, 2\" ;"
} -returnCodes error -match glob -result {irvex: line 2: *index_1*}

test parse-2.8 {an empty argument fails} -body {
    ::irvex::liberty::parse "index_1 (1, , 2);"
} -returnCodes error -match glob -result {irvex: line 1: empty argument of index_1}

test parse-2.9 {line numbers start at the given first line} -body {
    ::irvex::liberty::parse "\n\narea 1;" 40
} -returnCodes error -match glob -result {irvex: line 42: expected ':' or '(' after area}

test parse-2.10 {a stray backslash fails} -body {
    ::irvex::liberty::parse "area : 1; \\ x"
} -returnCodes error -match glob -result {irvex: line 1: stray backslash}

# HEADER

test header-1.1 {units in SI} -body {
    set header [::irvex::liberty::read_header $small_library]
    list [dict get $header library] [dict get $header time_unit] [dict get $header capacitance_unit] \
        [dict get $header voltage_unit] [dict get $header current_unit] [dict get $header leakage_power_unit] \
        [dict get $header pulling_resistance_unit]
} -result {small_lib 1e-12 1e-15 0.001 1e-6 1e-9 {}}

test header-1.2 {unit attributes as written} -body {
    dict get [::irvex::liberty::read_header $small_library] text_units
} -result {time_unit 1ps voltage_unit 1mV current_unit 1uA leakage_power_unit 1nW capacitive_load_unit {1 ff}}

test header-1.3 {thresholds, derate defaulting to 1.0, delay model and transition} -body {
    set header [::irvex::liberty::read_header $small_library]
    list [dict get $header thresholds] [dict get $header slew_derate] \
        [dict get $header delay_model] [dict get $header default_max_transition]
} -result {{input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 30 slew_lower_threshold_pct_fall 30 slew_upper_threshold_pct_rise 70 slew_upper_threshold_pct_fall 70} 1.0 table_lookup 1500}

test header-1.4 {templates with their variables and index} -body {
    dict get [::irvex::liberty::read_header $small_library] templates
} -result {delay_2x3 {variable_1 input_net_transition variable_2 total_output_net_capacitance index_1 {10 100} index_2 {1 2 4}} hold_2 {variable_1 related_pin_transition index_1 {5 50}}}

test header-1.5 {garbled cells after the header are not read} -body {
    set path [variant {"area : 3.75;" "area : \"3.75;"}]
    dict get [::irvex::liberty::read_header $path] library
} -result small_lib

test header-1.6 {a header longer than one read block, with the only cell line across the block edge} -body {
    set offset [string first "    cell (small_inv)" $small_text]
    set padding "/*[string repeat x [expr {65536 - $offset - 9}]]*/\n"
    set last [string first "    cell (\"small_and2\")" $small_text]
    set path [library_file "[string range $small_text 0 $offset-1]$padding[string range $small_text $offset $last-1]\}\n"]
    list [string range [::irvex::read_file $path] 65536 65539] [dict get [::irvex::liberty::read_header $path] library]
} -result {cell small_lib}

test header-2.1 {a missing threshold fails naming it} -body {
    ::irvex::liberty::read_header [variant {"slew_upper_threshold_pct_fall : 70;" ""}]
} -returnCodes error -match glob -result {irvex: *missing slew_upper_threshold_pct_fall}

test header-2.2 {a missing unit fails naming it} -body {
    ::irvex::liberty::read_header [variant {{time_unit : "1ps";} ""}]
} -returnCodes error -match glob -result {irvex: *missing time_unit}

test header-2.3 {a missing capacitive load unit fails} -body {
    ::irvex::liberty::read_header [variant {{capacitive_load_unit(1, ff);} ""}]
} -returnCodes error -match glob -result {irvex: *missing capacitive_load_unit}

test header-2.4 {a unit that is not time fails} -body {
    ::irvex::liberty::read_header [variant {{"1ps"} {"1pF"}}]
} -returnCodes error -match glob -result {irvex: *time_unit: unit '1pF' is not in s}

test header-2.5 {a threshold that is not a number fails} -body {
    ::irvex::liberty::read_header [variant {"input_threshold_pct_rise : 50;" "input_threshold_pct_rise : half;"}]
} -returnCodes error -match glob -result {irvex: *input_threshold_pct_rise is not a number*}

test header-2.6 {a file without cells fails} -body {
    ::irvex::liberty::read_header [library_file "$small_header\}\n"]
} -returnCodes error -match glob -result {irvex: *no cell group}

test header-2.7 {a garbled header fails with its line} -body {
    ::irvex::liberty::read_header [variant {"index_1 (\"5, 50\");" "index_1 (\"5, 50\";"}]
} -returnCodes error -match glob -result {irvex: * line 28: *index_1*}

test header-2.8 {a missing file fails} -body {
    ::irvex::liberty::read_header /nonexistent/nokit.lib
} -returnCodes error -match glob -result {irvex: cannot read *}

# CELLS

test cell-1.1 {name, area, footprint and power pins} -body {
    set cell [::irvex::liberty::read_cell $small_library small_inv]
    list [dict get $cell name] [dict get $cell area] [dict get $cell footprint] [dict get $cell pg_pins]
} -result {small_inv 3.75 inv {{name VDD pg_type primary_power voltage_name VDD related_bias_pin {} physical_connection {}} {name VSS pg_type primary_ground voltage_name VSS related_bias_pin {} physical_connection {}}}}

test cell-1.2 {pins in kit order with their attributes} -body {
    set cell [::irvex::liberty::read_cell $small_library small_inv]
    list [dict keys [dict get $cell pins]] [dict remove [dict get $cell pins Y] timing] [dict get $cell pins A]
} -result {{Y A} {direction output function !A three_state {} related_power_pin VDD related_ground_pin VSS} {direction input function {} three_state {} related_power_pin {} related_ground_pin {} timing {}}}

test cell-1.3 {arc index from the cell_rise table} -body {
    dict get [::irvex::liberty::read_cell $small_library small_inv] pins Y timing
} -result {{related_pin A timing_sense negative_unate timing_type combinational when {} template delay_2x3 index_1 {11 101} index_2 {1.5 2.5 4.5}}}

test cell-1.4 {no table values or capacitances are returned} -body {
    set cell [::irvex::liberty::read_cell $small_library small_inv]
    list [string first 9.125 $cell] [string first 8.125 $cell] [string first 0.00437 $cell]
} -result {-1 -1 -1}

test cell-1.5 {template index, a pin list and a related pin list} -body {
    set cell [::irvex::liberty::read_cell $small_library small_and2]
    list [dict keys [dict get $cell pins]] [dict get $cell pins X timing]
} -result {{X A B} {{related_pin A timing_sense positive_unate timing_type {} when 1 template delay_2x3 index_1 {10 100} index_2 {1 2 4}} {related_pin B timing_sense positive_unate timing_type {} when 1 template delay_2x3 index_1 {10 100} index_2 {1 2 4}}}}

test cell-2.1 {an unknown cell fails} -body {
    ::irvex::liberty::read_cell $small_library small_nand2
} -returnCodes error -match glob -result {irvex: no cell small_nand2 in *}

test cell-2.2 {a cell name is matched whole, not as a prefix} -body {
    ::irvex::liberty::read_cell $small_library small_in
} -returnCodes error -match glob -result {irvex: no cell small_in in *}

test cell-2.3 {an unclosed cell fails with its line in the file} -body {
    set path [variant [list "        \}\n    \}\n    cell (\"small_and2\")" "        \}\n    cell (\"small_and2\")"]]
    ::irvex::liberty::read_cell $path small_inv
} -returnCodes error -match glob -result {irvex: * line 30: group cell (small_inv) is not closed}

test cell-2.4 {a garbled cell fails with its line in the file} -body {
    ::irvex::liberty::read_cell [variant {"area : 3.75;" "area : 3.75"}] small_inv
} -returnCodes error -match glob -result {irvex: * line 31: missing ';' after attribute area}

test cell-3.1 {cells are cached for each file} -body {
    set path [variant {}]
    set first [::irvex::liberty::read_cell $path small_inv]
    file delete $path
    set second [::irvex::liberty::read_cell $path small_inv]
    set header [::irvex::liberty::read_header $path]
    expr {$first eq $second && [dict get $header library] eq "small_lib"}
} -result 1

test cell-3.2 {a forgotten file is read again} -body {
    set path [variant {}]
    ::irvex::liberty::read_cell $path small_inv
    file delete $path
    ::irvex::liberty::forget $path
    ::irvex::liberty::read_cell $path small_inv
} -returnCodes error -match glob -result {irvex: cannot read *}

# KIT LIBRARIES

test liberty-kit-1.1 {sky130 header} -body {
    set header [::irvex::liberty::read_header $sky130_library]
    list [dict get $header library] [dict get $header time_unit] [dict get $header capacitance_unit] \
        [dict get $header text_units capacitive_load_unit] [dict get $header thresholds slew_upper_threshold_pct_rise] \
        [dict get $header slew_derate] [dict get $header templates del_1_7_7 variable_2]
} -result {sky130_fd_sc_hd__tt_025C_1v80 1e-9 1e-12 {1.0000000000 pf} 80.00000000 1.0000000000 total_output_net_capacitance}

test liberty-kit-1.2 {sky130 xor2_1 has two groups for each related pin and no condition} -body {
    set cell [::irvex::liberty::read_cell $sky130_library sky130_fd_sc_hd__xor2_1]
    list [dict keys [dict get $cell pins]] [arc_summary $cell X] \
        [dict get [lindex [dict get $cell pins X timing] 0] index_2] [llength [dict get $cell pg_pins]]
} -result {{A B X} {{A positive_unate {}} {A negative_unate {}} {B positive_unate {}} {B negative_unate {}}} {0.0005000000 0.0011573800 0.0026790600 0.0062013800 0.0143547000 0.0332277000 0.0769143000} 4}

test liberty-kit-1.3 {IHP header} -body {
    set header [::irvex::liberty::read_header $ihp_library]
    list [dict get $header library] [dict get $header current_unit] [dict get $header text_units capacitive_load_unit] \
        [dict get $header templates TIMING_DELAY_7x7ds1 index_1]
} -result {sg13g2_stdcell_typ_1p20V_25C 1e-6 {1 pf} {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}}

test liberty-kit-1.4 {IHP xor2_1 writes a non_unate group without when beside the conditional ones} -body {
    arc_summary [::irvex::liberty::read_cell $ihp_library sg13g2_xor2_1] X
} -result {{A positive_unate !B} {A non_unate {}} {A negative_unate B} {B positive_unate !A} {B non_unate {}} {B negative_unate A}}

test liberty-kit-1.5 {a kit cell name that is not there fails} -body {
    ::irvex::liberty::read_cell $sky130_library sky130_fd_sc_hd__xor2_7
} -returnCodes error -match glob -result {irvex: no cell sky130_fd_sc_hd__xor2_7 in *}

# Each must stay well under a second on the 12 MB sky130 file.
test liberty-kit-2.1 {reading the sky130 header and xor2_1 is fast} -body {
    ::irvex::liberty::forget $sky130_library
    set header_time [lindex [time {::irvex::liberty::read_header $sky130_library}] 0]
    ::irvex::liberty::forget $sky130_library
    set cell_time [lindex [time {::irvex::liberty::read_cell $sky130_library sky130_fd_sc_hd__xor2_1}] 0]
    list [expr {$header_time < 500000}] [expr {$cell_time < 500000}]
} -result {1 1}

foreach path $written {
    file delete $path
}
cleanupTests
