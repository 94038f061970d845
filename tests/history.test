package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

set kit [::irvex::kit::load sky130A]
set header [::irvex::liberty::read_header [dict get $kit liberty]]
set nor sky130_fd_sc_hd__nor3_4
set nor_data [::irvex::liberty::read_cell [dict get $kit liberty] $nor]
set cold [::irvex::kit::corner $kit cold_1v2]
set nor_case [dict create related A output Y side {B 0 C 0} sense negative_unate]

# Our own decks in the form of the sign-off bench: sources on the cell's pins and a pull on its output, then one
# transient per vector with alter lines between.
set bench_head {* arcs1-0 at tt, 1.2 V, -40 C
.temp -40
.param vdd=1.2
.include "netlist.spice"
xdut a b vgnd vnb vpb vpwr y cell
vvgnd vgnd 0 0
vvpwr vpwr 0 1.2
va a 0 pwl(0 0
+ 1.2e-10 0
+ 2.0e-10 1.2
+ 1000 1.2)
vb b 0 pwl(0 0
+ 1000 0)
vpull_y pull_y 0 pwl(0 0
+ 1000 0)
bpull_y y 0 i=v(pull_y)*(v(y)-1.2)
.control
}
set bench_tail {quit
.endc
.end
}

# One deck under CELL/CORNER in a fresh folder
proc bench_folder {name control {netlist ".subckt cell a b vgnd vnb vpb vpwr y\n.ends\n"}} {
    set folder [makeDirectory $name]
    set deck_folder [file join $folder cell corner]
    file mkdir $deck_folder
    ::irvex::write_file [file join $deck_folder arcs1-0.sp] "$::bench_head$control\n$::bench_tail"
    ::irvex::write_file [file join $deck_folder netlist.spice] $netlist
    return $folder
}

proc lead_list {folder} {
    lassign [::irvex::history::bench $folder] decks records
    lmap record $records {
        format "%s %.4g %.4g %g %g" [dict get $record source] [dict get $record lead] [dict get $record ramp] \
            [dict get $record from] [dict get $record to]
    }
}

set two_edges {tran 1e-11 4e-9 0 1e-10
destroy all
alter @va[pwl] = [ 0 1.2 3.0e-10 1.2 3.5e-10 0 1000 0 ]
tran 1e-11 4e-9 0 1e-10
destroy all}

# BENCH READER

test history-1.1 {each transient of a DC-start bench deck gives its source, lead, ramp and levels} -body {
    lead_list [bench_folder dc $two_edges]
} -result {{va 1.2e-10 8e-11 0 1.2} {va 3e-10 5e-11 1.2 0}}

test history-1.2 {the report reads the leads and states that the rule is the bench's} -body {
    set lines [::irvex::history::report [bench_folder report $two_edges]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2]
} -match glob -result {4 {read 1 arcs decks with 2 transients under *} {least lead 120.0 ps (cell corner arcs1-0.sp, transient 1), greatest lead 300.0 ps (cell corner arcs1-0.sp, transient 2)}}

test history-1.3 {least and greatest leads with unequal values in both orders} -body {
    set short [dict create where short lead 1e-10]
    set long [dict create where long lead 3e-10]
    set middle [dict create where middle lead 2e-10]
    set result {}
    foreach order [list [list $short $middle $long] [list $long $middle $short]] {
        lassign [::irvex::history::leads $order] least greatest
        lappend result [dict get $least where] [dict get $greatest where]
    }
    set result
} -result {short long short long}

test history-1.4 {a toggle and a 3 ns hold before the edge is a history, not the rule} -body {
    ::irvex::history::bench [bench_folder toggle {alter @va[pwl] = [ 0 1.2 1e-10 1.2 2e-10 0 3.2e-9 0 3.3e-9 1.2 1000 1.2 ]
tran 1e-11 6e-9 0 1e-10}]
} -returnCodes error -result {irvex: cell corner arcs1-0.sp, transient 1: source va changes 2 times, so the edge has a history before it}

test history-1.5 {a transient from initial conditions fails} -body {
    ::irvex::history::bench [bench_folder uic {tran 1e-11 4e-9 0 1e-10 uic}]
} -returnCodes error -match glob -result {irvex: cell corner arcs1-0.sp, transient 1 starts from initial conditions (uic)*}

test history-1.6 {an .ic line in the deck fails} -body {
    ::irvex::history::bench [bench_folder ic_deck ".endc\n.ic v(y)=1.2\n.control\ntran 1e-11 4e-9 0 1e-10"]
} -returnCodes error -match glob -result {irvex: * sets initial conditions: .ic v(y)=1.2}

test history-1.7 {an .ic line in the included netlist fails} -body {
    ::irvex::history::bench [bench_folder ic_netlist {tran 1e-11 4e-9 0 1e-10} \
        ".subckt cell a b vgnd vnb vpb vpwr y\n.ends\n.ic v(xdut.n1)=0.3\n"]
} -returnCodes error -match glob -result {irvex: */netlist.spice (included by *) sets initial conditions: .ic v(xdut.n1)=0.3}

test history-1.8 {a pull on the output that moves during the transient fails} -body {
    ::irvex::history::bench [bench_folder pull {alter @vpull_y[pwl] = [ 0 0.01 1e-10 0.01 1.1e-10 0 1000 0 ]
tran 1e-11 4e-9 0 1e-10}]
} -returnCodes error -result {irvex: cell corner arcs1-0.sp, transient 1: 2 sources change, not one}

test history-1.9 {an earlier alter stays in force, so two inputs move} -body {
    ::irvex::history::bench [bench_folder carried {alter @vb[pwl] = [ 0 0 1e-10 0 2e-10 1.2 1000 1.2 ]
alter @va[pwl] = [ 0 0 1000 0 ]
tran 1e-11 4e-9 0 1e-10
destroy all
alter @va[pwl] = [ 0 1.2 1e-10 1.2 2e-10 0 1000 0 ]
tran 1e-11 4e-9 0 1e-10}]
} -returnCodes error -result {irvex: cell corner arcs1-0.sp, transient 2: 2 sources change, not one}

test history-1.10 {a PWL with a repeat keyword and a pulse source are refused} -body {
    set result {}
    catch {::irvex::history::bench [bench_folder repeat {alter @va[pwl] = [ 0 1.2 1e-10 1.2 2e-10 0 r=0 ]
tran 1e-11 4e-9 0 1e-10}]} message
    lappend result $message
    set folder [bench_folder pulse {tran 1e-11 4e-9 0 1e-10}]
    set deck [file join $folder cell corner arcs1-0.sp]
    ::irvex::write_file $deck [string map {"vb b 0 pwl(0 0\n+ 1000 0)" "vb b 0 pulse(0 1.2 1n 10p 10p 1n 2n)"} \
        [::irvex::read_file $deck]]
    catch {::irvex::history::bench $folder} message
    lappend result $message
} -match glob -result {{irvex: *a PWL needs time and level pairs*} {irvex: *source form 'pulse(0 1.2 1n 10p 10p 1n 2n)' is not one this reader knows*}}

test history-1.11 {a ramp just short of full swing fails and one within a millionth of vdd passes} -body {
    set result {}
    foreach level {1.1999976 1.1999994} {
        if {[catch {::irvex::history::bench [bench_folder swing_$level "alter @va\[pwl\] = \[ 0 0 1e-10 0 2e-10 $level 1000 $level \]
tran 1e-11 4e-9 0 1e-10"]} message]} {
            lappend result [string match {*not a full swing*} $message]
        } else {
            lappend result passes
        }
    }
    set result
} -result {1 passes}

test history-1.12 {a missing folder, a folder with no arcs deck, a deck with no transient and a garbled PWL fail} -body {
    set result {}
    catch {::irvex::history::bench [file join [temporaryDirectory] absent]} message
    lappend result $message
    catch {::irvex::history::bench [makeDirectory empty]} message
    lappend result $message
    catch {::irvex::history::bench [bench_folder quiet {echo nothing}]} message
    lappend result $message
    catch {::irvex::history::bench [bench_folder odd {alter @va[pwl] = [ 0 0 1e-10 ]
tran 1e-11 4e-9 0 1e-10}]} message
    lappend result $message
} -match glob -result {{irvex: no bench folder */absent (run signoff first)} {irvex: */empty holds no arcs decks under CELL/CORNER} {irvex: */arcs1-0.sp runs no transient} {irvex: *a PWL needs time and level pairs, got '0 0 1e-10'}}

test history-1.13 {the report fails when our decks hold the previous state} -setup {
    set saved $::irvex::deck::hold
    set ::irvex::deck::hold 3e-9
} -body {
    ::irvex::history::report [bench_folder held $two_edges]
} -cleanup {
    set ::irvex::deck::hold $saved
} -returnCodes error -result {irvex: our decks hold the previous state for 3e-9 s, while the bench starts each edge from the DC point}

# DECK TEXT

test history-2.1 {the characterisation deck starts each edge from the DC point of the previous vector} -body {
    set text [::irvex::deck::arc $kit $cold $header $nor $nor_data [list $nor_case] {5.31329e-11} {1.2991e-15}]
    list [regexp -all {first_|\.param hold} $text] \
        [regexp -all {\* (UP|DOWN) EDGE FROM THE DC OPERATING POINT} $text] \
        [regexp {alterparam from_A = 1.2\n  alterparam to_A = 0\n} $text] \
        [regexp -all {let stop = 1e-11 \+ \$window} $text] \
        [regexp {pwl\(0 \{from_A\} \{td\} \{from_A\} \{td\+ramp\} \{to_A\}\)} $text]
} -result {0 2 1 2 1}

test history-2.2 {a hold reaches the deck with the previous vector, the first level and the edge's start} -body {
    set text [::irvex::deck::arc $kit $cold $header $nor $nor_data [list $nor_case] {5.31329e-11} {1.2991e-15} 3e-9]
    list [regexp {\.param hold=3e-09} $text] \
        [regexp {alterparam first_B = 0\nalterparam from_B = 0\nalterparam to_B = 0} $text] \
        [regexp {\* DOWN EDGE AFTER A HOLD OF 3e-09 S\n  alterparam first_A = 0\n  alterparam from_A = 1.2\n  alterparam to_A = 0} $text] \
        [regexp -all {let stop = 1e-11 \+ \$s\*1.66667 \+ 3e-09 \+ \$window} $text] \
        [regexp -all {meas tran level_(up|down) find v\(Y\) at=\$begin} $text] \
        [regexp {\{td\+ramp\+hold\} \{from_A\} \{td\+2\*ramp\+hold\} \{to_A\}} $text] \
        [regexp -all {\n  if abs\(level_(up|down) - (0|1.2)\) < 0.012\n   meas tran delay_} $text] \
        [regexp -all {\n  else\n   set delay_(up|down) = unsettled\n   set slew_(up|down) = unsettled\n  end} $text]
} -result {1 1 1 2 2 1 2 2}

test history-2.3 {a hold outside 0 to 100 ns or not a number is refused} -body {
    set result {}
    foreach hold {-1e-12 1.0001e-7 1e-7 0 three} {
        lappend result [catch {::irvex::deck::check_hold $hold}]
    }
    set result
} -result {1 1 0 0 1}

# HOLD STUDY

test history-3.1 {the study picks the slowest case and marks an output short of its previous level} -body {
    set cases [list [dict create sense negative_unate] [dict create sense negative_unate]]
    set result {}
    foreach {first second} {5e-10 6e-10 6e-10 5e-10} {
        set points [dict create 0 [dict create 0 [dict create 0 [dict create delay_down $first level_down 0.0]]] \
            1 [dict create 0 [dict create 0 [dict create delay_down $second level_down 0.0]]]]
        lappend result [dict get [::irvex::history::point_row $cold 3e-9 $cases $points rise] delay]
    }
    # The limit is 1 % of 1.2 V.
    foreach level {0.0119 0.0121} delay {5e-10 unsettled} {
        set points [dict create 0 [dict create 0 [dict create 0 [dict create delay_down $delay level_down $level]]] \
            1 [dict create 0 [dict create 0 [dict create delay_down 5e-10 level_down 0.0]]]]
        lappend result [dict get [::irvex::history::point_row $cold 3e-9 $cases $points rise] settled]
    }
    set result
} -result {6e-10 6e-10 1 0}

test history-3.1b {a level and a delay that disagree on settling fail, in both orders} -body {
    set cases [list [dict create sense negative_unate]]
    lmap level {0.0 0.5} delay {unsettled 5e-10} {
        set points [dict create 0 [dict create 0 [dict create 0 [dict create delay_down $delay level_down $level]]]]
        catch {::irvex::history::point_row $cold 3e-9 $cases $points rise} message
        set message
    }
} -result {{irvex: case 0 after 3e-9 s printed delay 'unsettled' with its output settled} {irvex: case 0 after 3e-9 s printed delay '5e-10' with its output unsettled}}

test history-3.2 {the output edge picks the window by sense} -body {
    list [::irvex::history::window positive_unate rise] [::irvex::history::window positive_unate fall] \
        [::irvex::history::window negative_unate rise] [::irvex::history::window negative_unate fall] \
        [catch {::irvex::history::window negative_unate up}]
} -result {up down down up 1}

test history-3.3 {an arc with both senses needs one named, and an unknown pin or output is refused} -body {
    set xor [::irvex::characterise::prepare $kit sky130_fd_sc_hd__xor2_1]
    set result {}
    catch {::irvex::history::cases $xor B "" ""} message
    lappend result $message
    lappend result [llength [::irvex::history::cases $xor B "" negative_unate]]
    catch {::irvex::history::cases $xor Z "" ""} message
    lappend result $message
    catch {::irvex::history::cases $xor B Y negative_unate} message
    lappend result $message
} -result {{irvex: B of sky130_fd_sc_hd__xor2_1 is both positive and negative unate; name the timing sense} 1 {irvex: sky130_fd_sc_hd__xor2_1 has no arc related to Z} {irvex: sky130_fd_sc_hd__xor2_1 has no negative_unate arc from B to Y}}

test history-3.4 {the study lines need a written value at every corner} -body {
    set result [dict create cell $nor pin A output Y edge rise slew 5.31329e-11 load 1.2991e-15 \
        rows [list [dict create corner cold_1v2 hold 0 delay 6.07e-10 settled 1] \
            [dict create corner cold_1v2 hold 3e-9 delay 5.46e-10 settled 0]]]
    list [lindex [::irvex::history::study_lines $result [dict create cold_1v2 6.074e-10]] end] \
        [catch {::irvex::history::study_lines $result [dict create hot_1v2 1e-10]}]
} -result {{cold_1v2 written 607.4 ps, rule 607.0 ps, hold 3e-09 s unsettled} 1}

# The rule is the slow end of the history range, so a rule moved to a hold of up to 30 ns makes this fail.
# tests/cases/nor3_hold.sp plays the same point without the deck writer, as the second simulation of both figures.
test history-3.5 {nor3_4 A to Y rise at cold_1v2 is slower by the rule than after 3 and 30 ns holds} -body {
    set build [makeDirectory study]
    set result [::irvex::history::study $build $kit $nor A "" "" rise [list $cold] 4 2 {3e-9 3e-8} 3]
    set delays [dict create]
    foreach row [dict get $result rows] {
        dict set delays [dict get $row hold] [dict get $row delay]
        if {![dict get $row settled]} {
            error "hold [dict get $row hold] did not settle"
        }
    }
    set second [makeDirectory second]
    ::irvex::write_file [file join $second deck.sp] [::irvex::read_file [file join $::irvex::root tests cases nor3_hold.sp]]
    ::irvex::write_file [file join $second .spiceinit] [::irvex::deck::spiceinit $kit]
    if {[dict get [::irvex::pool::run [list $second] 1] $second status] != 0} {
        error "the second deck failed in $second"
    }
    set log [::irvex::read_file [file join $second deck.log]]
    ::irvex::measure::check_log $log second
    regexp -line {^second hold (\S+)} $log -> second_hold
    regexp -line {^second rule (\S+)} $log -> second_rule
    set rule [dict get $delays 0]
    list [expr {$rule > 1.02 * [dict get $delays 3e-9]}] [expr {$rule > 1.02 * [dict get $delays 3e-8]}] \
        [expr {abs([dict get $delays 3e-9] / $second_hold - 1) < 0.005 ? "hold agrees" : "hold [dict get $delays 3e-9] against $second_hold"}] \
        [expr {abs($rule / $second_rule - 1) < 0.005 ? "rule agrees" : "rule $rule against $second_rule"}]
} -result {1 1 {hold agrees} {rule agrees}}

# fa_1 A to SUM with B and CIN low falls for about 1.8 ns at cold_1v2, so after a 1 ns hold SUM has not left its
# high level when A rises again and never crosses the threshold of the rising edge.
test history-3.6 {an output that never left its previous level prints as unsettled and the study goes on} -body {
    set build [makeDirectory unsettled]
    set result [::irvex::history::study $build $kit sky130_fd_sc_hd__fa_1 A SUM positive_unate rise [list $cold] 4 2 {1e-9} 2]
    lmap row [dict get $result rows] {list [dict get $row hold] [dict get $row settled]}
} -result {{0 1} {1e-9 0}}

cleanupTests
