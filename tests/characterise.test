package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

set kit [::irvex::kit::load sky130A]

# INDEX

test characterise-1.1 {halving puts a midpoint in every interval} -body {
    ::irvex::characterise::halve {1 3 7}
} -result {1 2.0 3 5.0 7}

test characterise-1.2 {the kit's default halving and a cell's own} -body {
    set groups [list [dict create index_1 {1 3} index_2 {10 30}]]
    set local $kit
    dict set local index_halvings {default 1 special_cell 2}
    list [dict get [lindex [::irvex::characterise::extend_index $local other_cell $groups] 0] index_1] \
        [dict get [lindex [::irvex::characterise::extend_index $local special_cell $groups] 0] index_2]
} -result {{1 2.0 3} {10 15.0 20.0 25.0 30}}

test characterise-1.3 {a kit without halvings keeps its index} -body {
    set local $kit
    dict unset local index_halvings
    ::irvex::characterise::extend_index $local any_cell [list [dict create index_1 {1 3} index_2 {10 30}]]
} -result {{index_1 {1 3} index_2 {10 30}}}

test characterise-1.4 {a group's index is found inside the measured index} -body {
    ::irvex::model::positions {0.01 1.5} 1e-9 {1e-11 5e-10 1.5e-9}
} -result {0 2}

test characterise-1.5 {a group point missing from the measured index is refused} -body {
    ::irvex::model::positions {0.02} 1e-9 {1e-11 1.5e-9}
} -returnCodes error -match glob -result {irvex: index point 0.02 is missing*}

test characterise-1.6 {a sub-table keeps rows as slews and columns as loads} -body {
    ::irvex::model::submatrix {{a b c} {d e f} {g h i}} {0 2} {1 2}
} -result {{b c} {h i}}

test characterise-1.7 {the middle of an odd index is its centre point} -body {
    ::irvex::characterise::middle {1e-11 5e-11 1e-10 5e-10 1.5e-9}
} -result 1e-10

test characterise-1.8 {the middle of an even index is the upper of its two centre points} -body {
    ::irvex::characterise::middle {1e-15 2e-15 4e-15 8e-15}
} -result 4e-15

test characterise-1.9 {a one-point index is its own middle} -body {
    ::irvex::characterise::middle {5e-10}
} -result 5e-10

test characterise-1.10 {an empty index has no middle} -body {
    ::irvex::characterise::middle {}
} -returnCodes error -errorCode {IRVEX ARC} -result {irvex: an empty index has no middle point}

# PLAN

test characterise-2.1 {xor2_1 has two cases for each input} -body {
    set plan [::irvex::characterise::prepare $kit sky130_fd_sc_hd__xor2_1]
    list [dict keys [dict get $plan cases]] [dict size [dict get $plan cases A]] [llength [dict get $plan slews]] [llength [dict get $plan loads]]
} -result {{A B} 2 13 13}

test characterise-2.2 {inv_8 takes its twice-split index} -body {
    set plan [::irvex::characterise::prepare $kit sky130_fd_sc_hd__inv_8]
    list [llength [dict get $plan slews]] [llength [dict get $plan loads]]
} -result {25 25}

# TWO OUTPUTS

set fa [::irvex::characterise::prepare $kit sky130_fd_sc_hd__fa_1]
set tt [::irvex::kit::corner $kit tt_025C_1v80]

# COUT and SUM have their own load index in the kit, so each output runs on its own 13 loads, not on the 25 of both.
test characterise-2.3 {fa_1 runs one arc deck per related pin and output, each on its output's loads} -body {
    lmap deck [::irvex::characterise::decks $kit $tt $fa] {
        list [file tail [dict get $deck name]] [dict get $deck count] [dict get $deck weight]
    }
} -result {{arc_A_COUT 676 2} {arc_A_SUM 1352 2} {arc_B_COUT 676 2} {arc_B_SUM 1352 2} {arc_CIN_COUT 676 2} {arc_CIN_SUM 1352 2} {capacitance 6 2}}

test characterise-2.4 {each output's loads are its own kit index, halved} -body {
    set ends {}
    foreach output {COUT SUM} {
        set loads [dict get $fa output_loads $output]
        lappend ends [llength $loads] [format %.6g [lindex $loads end]]
    }
    list {*}$ends [llength [dict get $fa loads]]
} -result {13 1.56565e-13 13 1.5565e-13 25}

test characterise-2.5 {a cell with one output keeps one deck per related pin} -body {
    set xor [::irvex::characterise::prepare $kit sky130_fd_sc_hd__xor2_1]
    lmap deck [::irvex::characterise::decks $kit $tt $xor] {file tail [dict get $deck name]}
} -result {arc_A arc_B capacitance}

# Every table entry 1 ps, so only the loads and limits of each output show.
proc flat_edges {plan} {
    set edges [dict create]
    set rows [llength [dict get $plan slews]]
    foreach related [dict keys [dict get $plan cases]] {
        foreach output [::irvex::characterise::outputs $plan $related] {
            set columns [llength [dict get $plan output_loads $output]]
            set table [lrepeat $rows [lrepeat $columns 1e-12]]
            foreach case [::irvex::characterise::output_cases $plan $related $output] {
                foreach edge {rise fall} {
                    dict set edges $related [::irvex::model::state_key $output [dict get $case side]] $edge \
                        [dict create delay $table slew $table]
                }
            }
        }
    }
    return $edges
}

test characterise-2.6 {each fa_1 output is limited by its own last load} -body {
    set capacitances [dict create A {rise 1e-15 fall 1e-15} B {rise 1e-15 fall 1e-15} CIN {rise 1e-15 fall 1e-15}]
    set model [::irvex::model::cell $kit $fa [flat_edges $fa] $capacitances]
    lmap output {COUT SUM} {format %.6g [dict get $model pins $output max_capacitance]}
} -result {1.56565e-13 1.5565e-13}

# FAILED RUNS

test characterise-3.1 {a window that does not settle leaves no fragment} -body {
    set build [makeDirectory failed_build]
    set short [dict replace $kit window_factor 0.01]
    set ::irvex::deck::retries 0
    set corner [::irvex::kit::corner $kit tt_025C_1v80]
    set result [::irvex::characterise::run $build $short [list $corner] sky130_fd_sc_hd__inv_1 2]
    list [llength [dict get $result failures]] [string match *irvex_unsettled* [lindex [dict get $result failures] 0 2]] \
        [file exists [::irvex::characterise::fragment_path $build $kit $corner sky130_fd_sc_hd__inv_1]]
} -cleanup {
    set ::irvex::deck::retries 4
} -result {1 1 0}

cleanupTests
file delete -force [temporaryDirectory]
