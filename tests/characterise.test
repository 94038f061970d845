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

test characterise-1.7 {the first load interval splits geometrically after the kit's halvings, and the rest stays} -body {
    set groups [list [dict create index_1 {1 3} index_2 {1 16 30}]]
    set local $kit
    dict set local index_halvings {default 1}
    dict set local first_load_points 3
    set group [lindex [::irvex::characterise::extend_index $local any_cell $groups] 0]
    list [dict get $group index_1] [dict get $group index_2]
} -result {{1 2.0 3} {1 1.707 2.915 4.978 8.5 16 23.0 30}}

# The index study reads the written index as every second point of the refined one.
test characterise-1.8 {a refined index holds the split index at every second point} -body {
    set groups [list [dict create index_1 {1 3} index_2 {1 16 30}]]
    set local $kit
    dict set local index_halvings {default 0}
    dict set local first_load_points 1
    set written [dict get [lindex [::irvex::characterise::extend_index $local any_cell $groups] 0] index_2]
    set refined [dict get [lindex [::irvex::characterise::extend_index $local any_cell $groups 1] 0] index_2]
    list $written [lmap {even odd} [concat $refined {{}}] {set even}]
} -result {{1 4 16 30} {1 4 16 30}}

test characterise-1.9 {a garbled or negative count, or a first load of 0, is refused} -body {
    set messages [lmap count {-1 two} {
        catch {::irvex::kit::check nokit [dict replace $kit first_load_points $count]} message
        set message
    }]
    catch {::irvex::characterise::split_first {0 5 10} 2} message
    lappend messages $message
} -result {{irvex: kit nokit: first_load_points '-1' is not a whole number of 0 or more} {irvex: kit nokit: first_load_points 'two' is not a whole number of 0 or more} {irvex: a load axis starting 0, 5 has no geometric split of its first interval}}

test characterise-1.4 {a group's index is found inside the measured index} -body {
    ::irvex::model::positions {0.01 1.5} 1e-9 {1e-11 5e-10 1.5e-9}
} -result {0 2}

test characterise-1.5 {a group point missing from the measured index is refused} -body {
    ::irvex::model::positions {0.02} 1e-9 {1e-11 1.5e-9}
} -returnCodes error -match glob -result {irvex: index point 0.02 is missing*}

test characterise-1.6 {a sub-table keeps rows as slews and columns as loads} -body {
    ::irvex::model::submatrix {{a b c} {d e f} {g h i}} {0 2} {1 2}
} -result {{b c} {h i}}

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
    set capacitances [dict create A {rise 1e-15 fall 1e-15 swing {rise 1e-15 fall 1e-15}} B {rise 1e-15 fall 1e-15 swing {rise 1e-15 fall 1e-15}} CIN {rise 1e-15 fall 1e-15 swing {rise 1e-15 fall 1e-15}}]
    set model [::irvex::model::cell $kit $fa [flat_edges $fa] $capacitances]
    lmap output {COUT SUM} {format %.6g [dict get $model pins $output max_capacitance]}
} -result {1.56565e-13 1.5565e-13}

test characterise-2.7 {an input writes its charge over the swing as capacitance and the chosen loads as rise and fall} -body {
    set capacitances [dict create A {rise 2.2e-15 fall 1.4e-15 swing {rise 1.6e-15 fall 1.4e-15}} \
        B {rise 1e-15 fall 1e-15 swing {rise 1e-15 fall 1e-15}} CIN {rise 1e-15 fall 1e-15 swing {rise 1e-15 fall 1e-15}}]
    set model [::irvex::model::cell $kit $fa [flat_edges $fa] $capacitances]
    lmap key {capacitance rise_capacitance fall_capacitance} {format %.6g [dict get $model pins A $key]}
} -result {1.5e-15 2.2e-15 1.4e-15}

# SLEW EXTENSION

# A plan whose kit index ends 1, 2 and 4 ns, so the ratio is 2, measured on that index halved once
proc ratio_plan {halvings} {
    set slews {1e-9 2e-9 4e-9}
    for {set k 0} {$k < $halvings} {incr k} {
        set slews [::irvex::characterise::halve $slews]
    }
    dict create cell test_cell kit_slews {1e-9 2e-9 4e-9} slews $slews halvings $halvings \
        header {time_unit 1e-9} groups [list [dict create index_1 [lmap value $slews {expr {$value / 1e-9}}]]]
}

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

test characterise-4.1 {a target just past the last slew takes one kit ratio} -body {
    rounded [::irvex::characterise::extension [ratio_plan 0] 4.0001e-9]
} -result {8e-09}

test characterise-4.2 {a target on a ratio step takes that step and no more, one just past it the next} -body {
    list [rounded [::irvex::characterise::extension [ratio_plan 0] 1.6e-8]] \
        [rounded [::irvex::characterise::extension [ratio_plan 0] 1.6001e-8]]
} -result {{8e-09 1.6e-08} {8e-09 1.6e-08 3.2e-08}}

test characterise-4.3 {the extension is halved as the cell's index is} -body {
    rounded [::irvex::characterise::extension [ratio_plan 1] 1.5e-8]
} -result {6e-09 8e-09 1.2e-08 1.6e-08}

test characterise-4.4 {a target at or below the last slew is refused} -body {
    list [catch {::irvex::characterise::extension [ratio_plan 0] 4e-9} message] $message
} -result {1 {irvex: test_cell: no extension from 4e-09 s to 4e-09 s}}

test characterise-4.5 {a target past the longest extension is refused} -body {
    set limit $::irvex::characterise::longest_extension
    set reach [expr {4e-9 * 2 ** $limit}]
    list [rounded [lindex [::irvex::characterise::extension [ratio_plan 0] $reach] end]] \
        [catch {::irvex::characterise::extension [ratio_plan 0] [expr {$reach * 1.01}]} message] $message
} -match glob -result {0.0671089 1 {irvex: test_cell: more than 24 slews would be needed *}}

test characterise-4.6 {an extended plan appends the slews and every group's index in the kit's unit} -body {
    set plan [::irvex::characterise::extend [ratio_plan 0] {8e-9 1.6e-8}]
    list [rounded [dict get $plan slews]] [rounded [dict get [lindex [dict get $plan groups] 0] index_1]]
} -result {{1e-09 2e-09 4e-09 8e-09 1.6e-08} {1 2 4 8 16}}

# Two states of one edge, the larger slew in either of them
proc slew_edges {first second} {
    dict create A [dict create Y|a [dict create rise [dict create slew [list {1 2} [list 3 $first]]]] \
        Y|b [dict create rise [dict create slew [list {1 2} [list 3 $second]]]]]
}

test characterise-4.7 {the largest output slew is found in either state} -body {
    list [::irvex::characterise::largest_slew [slew_edges 9 4]] [::irvex::characterise::largest_slew [slew_edges 4 9]]
} -result {9 9}

test characterise-4.8 {extension decks cover the new rows only, under names of their round} -body {
    set plan [::irvex::characterise::prepare $kit sky130_fd_sc_hd__nand2_1]
    set first [llength [dict get $plan slews]]
    set plan [::irvex::characterise::extend $plan [::irvex::characterise::extension $plan 3e-9]]
    set tt [::irvex::kit::corner $kit tt_025C_1v80]
    lmap deck [::irvex::characterise::decks $kit $tt $plan $first 1] {
        list [file tail [dict get $deck name]] [dict get $deck base] [dict get $deck rows]
    }
} -result {{arc_A_extension1 13 2} {arc_B_extension1 13 2}}

test characterise-4.9 {the capacitance point is the last slew of the kit's index and the first load, past any extension} -body {
    set plan [::irvex::characterise::prepare $kit sky130_fd_sc_hd__nand2_1]
    set plan [::irvex::characterise::extend $plan [::irvex::characterise::extension $plan 3e-9]]
    list [::irvex::deck::number [dict get $plan capacitance_slew]] [::irvex::deck::number [lindex [dict get $plan slews] end]] \
        [::irvex::deck::number [dict get $plan capacitance_load]] [::irvex::deck::number [lindex [dict get $plan loads] 0]]
} -result {1.5e-09 3.45759e-09 5e-16 5e-16}

# inv_1 on the kit's own 7 by 7 index at tt_025C_1v80, where its output slews pass the last input slew of 1.5 ns
proc coarse_run {name extensions} {
    global kit
    set build [makeDirectory $name]
    set coarse [dict replace $kit index_halvings {default 0}]
    set saved $::irvex::characterise::extensions
    set ::irvex::characterise::extensions $extensions
    try {
        set corner [::irvex::kit::corner $kit tt_025C_1v80]
        set result [::irvex::characterise::run $build $coarse [list $corner] sky130_fd_sc_hd__inv_1 2]
    } finally {
        set ::irvex::characterise::extensions $saved
    }
    list $build $corner $result
}

test characterise-4.10 {one extension brings the last input slew past every output slew, with max_transition to match} -body {
    lassign [coarse_run extended 1] build corner result
    set text [::irvex::read_file [::irvex::characterise::fragment_path $build $kit $corner sky130_fd_sc_hd__inv_1]]
    regexp {index_1 \("([^"]+)"\)} $text -> index
    list [dict get $result rounds] [dict get $result failures] [llength [split $index ,]] \
        [lsort -unique [regexp -all -inline {max_transition : [0-9.]+} $text]]
} -result {2 {} 8 {{max_transition : 3.45759}}}

test characterise-4.11 {output slews still past the last input slew when no extension is left fail the cell} -body {
    lassign [coarse_run unextended 0] build corner result
    lassign [lindex [dict get $result failures] 0] cell corner_name message
    list [llength [dict get $result failures]] $corner_name [string match {output slews reach 1.9* s after 0 slew extensions, past the last input slew of 1.5e-09 s} $message] \
        [file exists [::irvex::characterise::fragment_path $build $kit $corner sky130_fd_sc_hd__inv_1]] \
        [file exists [::irvex::characterise::failure_path $build $kit $corner sky130_fd_sc_hd__inv_1]]
} -result {1 tt_025C_1v80 1 0 1}

test characterise-4.13 {an extension that cannot be made fails the corner's cells with its message} -body {
    set limit $::irvex::characterise::longest_extension
    set ::irvex::characterise::longest_extension 0
    try {
        lassign [coarse_run no_extension 1] build corner result
    } finally {
        set ::irvex::characterise::longest_extension $limit
    }
    lassign [lindex [dict get $result failures] 0] cell corner_name message
    list [llength [dict get $result failures]] $message \
        [file exists [::irvex::characterise::failure_path $build $kit $corner sky130_fd_sc_hd__inv_1]]
} -match glob -result {1 {irvex: sky130_fd_sc_hd__inv_1: more than 0 slews would be needed to reach 1.9* s} 1}

test characterise-4.12 {a corner past the qualified range is labelled model extrapolation, one inside it is not} -body {
    list [::irvex::characterise::corner_label [::irvex::kit::corner $kit hot150_1v8]] \
        [::irvex::characterise::corner_label [::irvex::kit::corner $kit hot_1v8]] \
        [::irvex::characterise::corner_label [::irvex::kit::corner $kit tm41_1v8]]
} -result {{hot150_1v8 (model extrapolation)} hot_1v8 {tm41_1v8 (model extrapolation)}}

# FAILED RUNS

test characterise-3.1 {a window that does not settle leaves no fragment} -body {
    set build [makeDirectory failed_build]
    set short [dict replace $kit window_factor 0.01]
    set retries $::irvex::deck::retries
    set ::irvex::deck::retries 0
    set corner [::irvex::kit::corner $kit tt_025C_1v80]
    set result [::irvex::characterise::run $build $short [list $corner] sky130_fd_sc_hd__inv_1 2]
    list [llength [dict get $result failures]] [string match *irvex_unsettled* [lindex [dict get $result failures] 0 2]] \
        [file exists [::irvex::characterise::fragment_path $build $kit $corner sky130_fd_sc_hd__inv_1]]
} -cleanup {
    set ::irvex::deck::retries $retries
} -result {1 1 0}

cleanupTests
file delete -force [temporaryDirectory]
