package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]

set sky130_lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set ihp_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# Made-up cell with one output and the given timing groups
proc cell {function groups} {
    set timing {}
    foreach group $groups {
        lassign $group related sense when type
        lappend timing [list related_pin $related timing_sense $sense timing_type $type when $when \
            template delay_2x2 index_1 {0.01 0.1} index_2 {0.001 0.01}]
    }
    set pins [dict create A {direction input function "" timing {}} B {direction input function "" timing {}}]
    dict set pins X [dict create direction output function $function timing $timing]
    dict create name made_up pins $pins
}

proc summary {groups} {
    set lines {}
    foreach group $groups {
        set sides {}
        foreach state [dict get $group states] {
            lappend sides [dict get $state side]
        }
        lappend lines [list [dict get $group output] [dict get $group related_pin] \
            [dict get $group timing_sense] [dict get $group when] $sides]
    }
    return $lines
}

# Toggling side states counted with Tcl expr on the kit function, apart from
# the function parser
proc brute_force_count {function related inputs} {
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} [string map {& " && " | " || "} $function] {$value(\0)}]
    set side [lsearch -all -inline -exact -not $inputs $related]
    set count 0
    for {set code 0} {$code < (1 << [llength $side])} {incr code} {
        set bit 0
        foreach pin $side {
            set value($pin) [expr {($code >> $bit) & 1}]
            incr bit
        }
        set value($related) 0
        set low [expr $expression]
        set value($related) 1
        if {[expr $expression] != $low} {
            incr count
        }
    }
    return $count
}

# Every toggling state of each output and related pin must lie in exactly
# one group, and their number must equal the brute-force count.
proc completeness {path cell_name} {
    set cell [::irvex::liberty::read_cell $path $cell_name]
    set groups [::irvex::arcs::groups $cell]
    set report {}
    dict for {output pin} [dict get $cell pins] {
        if {[dict get $pin direction] ne "output"} {
            continue
        }
        set function [dict get $pin function]
        set inputs [::irvex::function::inputs [::irvex::function::parse $function]]
        foreach related $inputs {
            set sides {}
            foreach group $groups {
                if {[dict get $group output] eq $output && [dict get $group related_pin] eq $related} {
                    foreach state [dict get $group states] {
                        lappend sides [dict get $state side]
                    }
                }
            }
            set unique [llength [lsort -unique $sides]]
            set expected [brute_force_count $function $related $inputs]
            if {$unique != [llength $sides] || $unique != $expected} {
                lappend report "$output $related: [llength $sides] states, $unique distinct, $expected by brute force"
            }
        }
    }
    return $report
}

# SIDE STATES

test states-1.1 {xor toggles in both side states with opposite senses} -body {
    ::irvex::arcs::states [::irvex::function::parse "A ^ B"] A
} -result {{side {B 0} sense positive_unate} {side {B 1} sense negative_unate}}

test states-1.2 {side pins sorted with the first as the most significant bit} -body {
    ::irvex::arcs::states [::irvex::function::parse "!(C & (B | A))"] C
} -result {{side {A 0 B 1} sense negative_unate} {side {A 1 B 0} sense negative_unate} {side {A 1 B 1} sense negative_unate}}

test states-1.3 {an inverter has one state with no side pins} -body {
    ::irvex::arcs::states [::irvex::function::parse "!A"] A
} -result {{side {} sense negative_unate}}

test states-1.4 {a pin outside the function has no states} -body {
    ::irvex::arcs::states [::irvex::function::parse "A & B"] C
} -result {}

# GROUPS ON MADE-UP CELLS

test groups-1.1 {groups split by sense without a condition} -body {
    summary [::irvex::arcs::groups [cell "A ^ B" {
        {A positive_unate "" combinational} {A negative_unate "" combinational}
        {B positive_unate "" ""} {B negative_unate "" ""}
    }]]
} -result {{X A positive_unate {} {{B 0}}} {X A negative_unate {} {{B 1}}} {X B positive_unate {} {{A 0}}} {X B negative_unate {} {{A 1}}}}

test groups-1.2 {group keys} -body {
    dict remove [lindex [::irvex::arcs::groups [cell "!A" {{A negative_unate "" combinational}}]] 0] states
} -result {output X related_pin A timing_sense negative_unate timing_type combinational when {} template delay_2x2 index_1 {0.01 0.1} index_2 {0.001 0.01}}

test groups-2.1 {a group that gets no state fails} -body {
    ::irvex::arcs::groups [cell "!A" {{A negative_unate "" combinational} {A positive_unate "" combinational}}]
} -returnCodes error -match glob -result {irvex: made_up A to X (positive_unate): no side state toggles the output}

test groups-2.2 {a toggling state in no group fails} -body {
    ::irvex::arcs::groups [cell "A ^ B" {{A positive_unate "" combinational} {B non_unate "" combinational}}]
} -returnCodes error -match glob -result {irvex: made_up A to X: side state B 1 (negative_unate) is in no timing group}

test groups-2.3 {a condition that selects no state fails} -body {
    ::irvex::arcs::groups [cell "A ^ B" {{A positive_unate B combinational} {A negative_unate B combinational}}]
} -returnCodes error -match glob -result {irvex: made_up A to X (positive_unate, when B): no side state*}

test groups-2.4 {a condition naming the related pin fails} -body {
    ::irvex::arcs::groups [cell "A ^ B" {{A non_unate "A & B" combinational}}]
} -returnCodes error -match glob -result {irvex: *the condition names A, which is not a side input}

test groups-2.5 {a sequential timing type fails naming it} -body {
    ::irvex::arcs::groups [cell "A ^ B" {{A non_unate "" setup_rising}}]
} -returnCodes error -match glob -result {irvex: *timing_type setup_rising is not supported}

test groups-2.6 {an unknown timing sense fails} -body {
    ::irvex::arcs::groups [cell "A ^ B" {{A binate "" combinational}}]
} -returnCodes error -match glob -result {irvex: *unknown timing_sense 'binate'}

test groups-2.7 {a garbled condition fails} -body {
    ::irvex::arcs::groups [cell "A ^ B" {{A non_unate "B &" combinational}}]
} -returnCodes error -match glob -result {irvex: function 'B &': operand missing at the end}

# KIT CELLS

test kit-1.1 {sky130 xor2_1 splits each related pin by the other pin} -body {
    summary [::irvex::arcs::groups [::irvex::liberty::read_cell $sky130_lib sky130_fd_sc_hd__xor2_1]]
} -result {{X A positive_unate {} {{B 0}}} {X A negative_unate {} {{B 1}}} {X B positive_unate {} {{A 0}}} {X B negative_unate {} {{A 1}}}}

test kit-1.2 {sky130 a21oi_2 states are complete} -body {
    completeness $sky130_lib sky130_fd_sc_hd__a21oi_2
} -result {}

test kit-1.3 {sky130 mux2_1 states are complete} -body {
    completeness $sky130_lib sky130_fd_sc_hd__mux2_1
} -result {}

test kit-1.4 {sky130 fa_1 states are complete for both outputs} -body {
    completeness $sky130_lib sky130_fd_sc_hd__fa_1
} -result {}

test kit-1.5 {sky130 state counts} -body {
    set counts {}
    foreach name {a21oi_2 mux2_1 fa_1} {
        set total 0
        foreach group [::irvex::arcs::groups [::irvex::liberty::read_cell $sky130_lib sky130_fd_sc_hd__$name]] {
            incr total [llength [dict get $group states]]
        }
        lappend counts $name $total
    }
    return $counts
} -result {a21oi_2 5 mux2_1 6 fa_1 18}

test kit-1.6 {IHP xor2_1 conditional groups and a non_unate default holding both senses} -body {
    set groups [::irvex::arcs::groups [::irvex::liberty::read_cell $ihp_lib sg13g2_xor2_1]]
    list [summary $groups] [dict get [lindex $groups 1] states]
} -result {{{X A positive_unate !B {{B 0}}} {X A non_unate {} {{B 0} {B 1}}} {X A negative_unate B {{B 1}}} {X B positive_unate !A {{A 0}}} {X B non_unate {} {{A 0} {A 1}}} {X B negative_unate A {{A 1}}}} {{side {B 0} sense positive_unate} {side {B 1} sense negative_unate}}}

# WORST STATE

set two_states {
    first  {delay {{3.0 1.0} {2.0 5.0}} slew {{30 10} {20 50}}}
    second {delay {{2.0 4.0} {2.0 5.5}} slew {{21 41} {22 55}}}
}

test worst-1.1 {the larger delay at each entry with the slew of that state} -body {
    ::irvex::model::worst $two_states
} -result {delay {{3.0 4.0} {2.0 5.5}} slew {{30 41} {20 55}} state {{first second} {first second}}}

test worst-1.2 {the states in the other order} -body {
    ::irvex::model::worst [dict create second [dict get $two_states second] first [dict get $two_states first]]
} -result {delay {{3.0 4.0} {2.0 5.5}} slew {{30 41} {22 55}} state {{first second} {second second}}}

test worst-1.3 {a single state} -body {
    ::irvex::model::worst {only {delay {{1e-10}} slew {{2e-10}}}}
} -result {delay 1e-10 slew 2e-10 state only}

test worst-2.1 {a missing entry fails} -body {
    ::irvex::model::worst {
        first  {delay {{3.0 1.0} {2.0 5.0}} slew {{30 10} {20 50}}}
        second {delay {{2.0 4.0} {2.0}} slew {{21 41} {22 55}}}
    }
} -returnCodes error -match glob -result {irvex: state second: delay row 1 has 1 entries, not 2}

test worst-2.2 {a failed measure fails} -body {
    ::irvex::model::worst {
        first  {delay {{3.0 1.0} {2.0 5.0}} slew {{30 10} {20 failed}}}
        second {delay {{2.0 4.0} {2.0 5.5}} slew {{21 41} {22 55}}}
    }
} -returnCodes error -match glob -result {irvex: state first: slew entry (1, 1) is 'failed', not a number}

test worst-2.3 {a missing slew table fails} -body {
    ::irvex::model::worst {first {delay {{1.0}}}}
} -returnCodes error -match glob -result {irvex: state first has no slew table}

test worst-2.4 {not a number fails} -body {
    ::irvex::model::worst {first {delay {{NaN}} slew {{1.0}}}}
} -returnCodes error -match glob -result {irvex: state first: delay entry (0, 0) is 'NaN', not a number}

test worst-2.5 {a missing row fails} -body {
    ::irvex::model::worst {first {delay {{1.0} {2.0}} slew {{1.0}}}}
} -returnCodes error -match glob -result {irvex: state first: slew table has 1 rows, not 2}

test worst-2.6 {no states fail} -body {
    ::irvex::model::worst {}
} -returnCodes error -match glob -result {irvex: no states to choose from}

# SDF CONDITIONS

# Related pin, sense, when and sdf_cond of each group in writing order
proc conditions {function groups} {
    lmap group [::irvex::model::sdf_conditions made_up [::irvex::arcs::groups [cell $function $groups]]] {
        list [dict get $group related_pin] [dict get $group timing_sense] [dict get $group when] [dict get $group sdf_cond]
    }
}

test sdf-1.1 {IHP xor2 takes the Verilog form of each when, and each default goes last without one} -body {
    conditions "A ^ B" {
        {A positive_unate !B combinational} {A non_unate "" combinational} {A negative_unate B combinational}
        {B positive_unate !A combinational} {B non_unate "" combinational} {B negative_unate A combinational}
    }
} -result {{A positive_unate !B {B == 1'b0}} {A negative_unate B {B == 1'b1}} {A non_unate {} {}} {B positive_unate !A {A == 1'b0}} {B negative_unate A {A == 1'b1}} {B non_unate {} {}}}

test sdf-1.2 {a default first or last ends after its own pins' groups and before the next pins'} -body {
    list [conditions "A ^ B" {
        {A non_unate "" combinational} {A positive_unate !B combinational} {A negative_unate B combinational}
        {B non_unate "" combinational}
    }] [conditions "A ^ B" {
        {A positive_unate !B combinational} {A negative_unate B combinational} {A non_unate "" combinational}
        {B non_unate "" combinational}
    }]
} -result {{{A positive_unate !B {B == 1'b0}} {A negative_unate B {B == 1'b1}} {A non_unate {} {}} {B non_unate {} {}}} {{A positive_unate !B {B == 1'b0}} {A negative_unate B {B == 1'b1}} {A non_unate {} {}} {B non_unate {} {}}}}

test sdf-1.3 {sky130 xor2 takes the side state of each unate group and keeps its order} -body {
    conditions "A ^ B" {
        {A positive_unate "" combinational} {A negative_unate "" combinational}
        {B positive_unate "" combinational} {B negative_unate "" combinational}
    }
} -result {{A positive_unate {} {B == 1'b0}} {A negative_unate {} {B == 1'b1}} {B positive_unate {} {A == 1'b0}} {B negative_unate {} {A == 1'b1}}}

test sdf-1.4 {a group of two side states takes their products ORed} -body {
    conditions "A ^ B ^ C" {{A positive_unate "" combinational} {A negative_unate "" combinational}}
} -result {{A positive_unate {} {(B == 1'b0 && C == 1'b0) || (B == 1'b1 && C == 1'b1)}} {A negative_unate {} {(B == 1'b0 && C == 1'b1) || (B == 1'b1 && C == 1'b0)}}}

test sdf-1.5 {a group one side state short of all takes a condition, and one holding all takes none} -body {
    list [conditions "A ^ (B & C)" {{A positive_unate "" combinational} {A negative_unate "" combinational}}] \
        [conditions "A ^ (B & C)" {{A non_unate "" combinational} {A negative_unate "B & C" combinational}}]
} -result {{{A positive_unate {} {(B == 1'b0 && C == 1'b0) || (B == 1'b0 && C == 1'b1) || (B == 1'b1 && C == 1'b0)}} {A negative_unate {} {B == 1'b1 && C == 1'b1}}} {{A negative_unate {B & C} {B == 1'b1 && C == 1'b1}} {A non_unate {} {}}}}

test sdf-1.6 {a group alone on its pins takes none, with or without when} -body {
    list [conditions "!A" {{A negative_unate "" combinational}}] \
        [conditions "A & B" {{A positive_unate B combinational} {B positive_unate A combinational}}]
} -result {{{A negative_unate {} {}}} {{A positive_unate B {}} {B positive_unate A {}}}}

test sdf-1.7 {a when that is no product keeps its tree} -body {
    conditions "!(A & (B | C))" {{A negative_unate "B & C" combinational} {A negative_unate "B ^ C" combinational}}
} -result {{A negative_unate {B & C} {B == 1'b1 && C == 1'b1}} {A negative_unate {B ^ C} {(B == 1'b1) ^ (C == 1'b1)}}}

test sdf-1.8 {kit cells: sky130 fa_1 SUM from A and IHP a21oi_2 from B1} -body {
    set result {}
    foreach {path name output related} [list $sky130_lib sky130_fd_sc_hd__fa_1 SUM A $ihp_lib sg13g2_a21oi_2 Y B1] {
        set groups [::irvex::arcs::groups [::irvex::liberty::read_cell $path $name]]
        foreach group [::irvex::model::sdf_conditions $name $groups] {
            if {[dict get $group output] eq $output && [dict get $group related_pin] eq $related} {
                lappend result [list [dict get $group timing_sense] [dict get $group when] [dict get $group sdf_cond]]
            }
        }
    }
    return $result
} -result {{positive_unate {} {(B == 1'b0 && CIN == 1'b0) || (B == 1'b1 && CIN == 1'b1)}} {negative_unate {} {(B == 1'b0 && CIN == 1'b1) || (B == 1'b1 && CIN == 1'b0)}} {negative_unate {(A1 * !A2)} {A1 == 1'b1 && A2 == 1'b0}} {negative_unate {(!A1 * A2)} {A1 == 1'b0 && A2 == 1'b1}} {negative_unate {(!A1 * !A2)} {A1 == 1'b0 && A2 == 1'b0}} {negative_unate {} {}}}

test sdf-2.1 {a when equal to a sibling's side state fails} -body {
    conditions "A ^ B" {{A positive_unate "" combinational} {A non_unate !B combinational} {A negative_unate "" combinational}}
} -returnCodes error -result {irvex: made_up A to X: two timing groups would have the sdf_cond 'B == 1'b0', so SDF cannot tell them apart}

test sdf-2.2 {two whens spelled apart but equal in Verilog fail} -body {
    conditions "A ^ B" {{A positive_unate !B combinational} {A non_unate B' combinational} {A negative_unate B combinational}}
} -returnCodes error -result {irvex: made_up A to X: two timing groups would have the sdf_cond 'B == 1'b0', so SDF cannot tell them apart}

test sdf-2.3 {two groups holding every side state fail} -body {
    conditions "!A" {{A negative_unate "" combinational} {A negative_unate "" combinational}}
} -returnCodes error -result {irvex: made_up A to X: two timing groups would have no sdf_cond, so SDF cannot tell them apart}

test sdf-2.4 {a garbled when fails} -body {
    ::irvex::model::sdf_conditions made_up {
        {output X related_pin A timing_sense positive_unate when "!B &" states {{side {B 0} sense positive_unate}}}
        {output X related_pin A timing_sense negative_unate when B states {{side {B 1} sense negative_unate}}}
    }
} -returnCodes error -result {irvex: function '!B &': operand missing at the end}

cleanupTests
