package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]

set kit [::irvex::kit::load sky130A]
set header [::irvex::liberty::read_header [dict get $kit liberty]]
set cell sky130_fd_sc_hd__xor2_1
set cell_data [::irvex::liberty::read_cell [dict get $kit liberty] $cell]
set corner [::irvex::kit::corner $kit hot_1v2]
set cases [list \
    [dict create related A output X side {B 0} sense positive_unate] \
    [dict create related A output X side {B 1} sense negative_unate]]

# RAMP

test deck-1.1 {a 20 to 80 % slew of 0.6 ns is a full ramp of 1 ns} -body {
    format %.6g [expr {0.6e-9 * [::irvex::deck::ramp_factor $header]}]
} -result 1e-09

test deck-1.2 {a derate of 0.6 with 20 to 80 % thresholds ramps over the index slew} -body {
    set derated $header
    dict set derated slew_derate 0.6
    ::irvex::deck::ramp_factor $derated
} -result 1.0

test deck-1.3 {unequal rise and fall swings are refused} -body {
    set uneven $header
    dict set uneven thresholds slew_upper_threshold_pct_fall 90
    ::irvex::deck::ramp_factor $uneven
} -returnCodes error -match glob -result {irvex: rise and fall slew thresholds differ*}

# ARC DECK

test deck-2.1 {the arc deck loads the models once and sets the temperature} -body {
    set text [::irvex::deck::arc $kit $corner $header $cell $cell_data $cases {1e-11 1.5e-9} {5e-16 7.7e-14}]
    list [regexp -all -line {^\.lib } $text] [regexp -all -line {^\.include } $text] \
        [regexp -all -line {^\.temp 125$} $text] [string first "* irvex arc $cell related A at hot_1v2" $text]
} -result {1 1 1 0}

test deck-2.2 {the side input is held at the rail its state names} -body {
    set text [::irvex::deck::arc $kit $corner $header $cell $cell_data $cases {1e-11} {5e-16}]
    list [regexp {CASE 0: A to X, B=0\nalterparam from_B = 0\nalterparam to_B = 0\n} $text] \
        [regexp {CASE 1: A to X, B=1\nalterparam from_B = 1.2\nalterparam to_B = 1.2\n} $text]
} -result {1 1}

test deck-2.2b {each edge and its second transient start from the DC point of the level before it} -body {
    set text [::irvex::deck::arc $kit $corner $header $cell $cell_data [lrange $cases 0 0] {1e-11} {5e-16}]
    list [regexp {UP EDGE FROM THE DC OPERATING POINT\n  alterparam from_A = 0\n  alterparam to_A = 1.2\n} $text] \
        [regexp {DOWN EDGE FROM THE DC OPERATING POINT\n  alterparam from_A = 1.2\n  alterparam to_A = 0\n} $text] \
        [regexp -all {\n   reset\n   let step = \$window/800\n} $text] [regexp -all {\n   reset\n   tran \$step \$finish\n} $text]
} -result {1 1 2 2}

test deck-2.3 {the output edges follow the sense} -body {
    set text [::irvex::deck::arc $kit $corner $header $cell $cell_data $cases {1e-11} {5e-16}]
    list [regexp {meas tran delay_up trig v\(A\) val=0.6 rise=1 targ v\(X\) val=0.6 rise=1} $text] \
        [regexp {meas tran delay_up trig v\(A\) val=0.6 rise=1 targ v\(X\) val=0.6 fall=1} $text] \
        [regexp {meas tran slew_up trig v\(X\) val=0.96 fall=1 targ v\(X\) val=0.24 fall=1} $text]
} -result {1 1 1}

test deck-2.4 {the instance follows the netlist's port order} -body {
    set text [::irvex::deck::arc $kit $corner $header $cell $cell_data $cases {1e-11} {5e-16}]
    regexp -line -inline {^x_cell .*$} $text
} -result {{x_cell A B VGND VNB VPB VPWR X sky130_fd_sc_hd__xor2_1}}

test deck-2.5 {a deck of two related pins is refused} -body {
    set other [list [lindex $cases 0] [dict create related B output X side {A 0} sense positive_unate]]
    ::irvex::deck::arc $kit $corner $header $cell $cell_data $other {1e-11} {5e-16}
} -returnCodes error -match glob -result {irvex: an arc deck takes one related pin*}

test deck-2.6 {a case with no level for a side input is refused} -body {
    ::irvex::deck::arc $kit $corner $header $cell $cell_data [list [dict create related A output X side {} sense positive_unate]] {1e-11} {5e-16}
} -returnCodes error -result {irvex: case 0 gives no level for input B}

test deck-2.7 {no subcircuit of ours carries m=} -body {
    set text [::irvex::deck::arc $kit $corner $header $cell $cell_data $cases {1e-11} {5e-16}]
    regexp -nocase -line {^x\S*\s.*\sm=} $text
} -result 0

test deck-2.8 {each transient echoes its window and the output's distance from its rail} -body {
    set text [::irvex::deck::arc $kit $corner $header $cell $cell_data [lrange $cases 0 0] {1e-11} {5e-16}]
    list [regexp -all {\n   echo irvex_window 0 (up|down) \$s \$c \$window \$step \$drive_(up|down) \$distance\n} $text] \
        [regexp -all {\n     echo irvex_unsettled 0 (up|down) \$s \$c \$distance\n} $text]
} -result {2 2}

test deck-2.9 {gmin is fixed at 1e-12 in the arc and capacitance decks} -body {
    set arc [::irvex::deck::arc $kit $corner $header $cell $cell_data $cases {1e-11} {5e-16}]
    set capacitance [::irvex::deck::capacitance $kit $corner $header $cell $cell_data [lrange $cases 0 0] 1e-11 5e-16]
    list [regexp -all -line {^\.option .*\mgmin=1e-12\M} $arc] [regexp -all -line {^\.option .*\mgmin=1e-12\M} $capacitance]
} -result {1 1}

test deck-2.10 {every case of a two-output cell loads both outputs with the point's load} -body {
    set adder sky130_fd_sc_hd__fa_1
    set adder_data [::irvex::liberty::read_cell [dict get $kit liberty] $adder]
    set sum [dict create related A output SUM side {B 0 CIN 0} sense positive_unate]
    set cout [dict create related A output COUT side {B 0 CIN 1} sense positive_unate]
    set text [::irvex::deck::arc $kit $corner $header $adder $adder_data [list $cout $sum] {1e-11} {5e-16}]
    regexp -all {\n  alterparam slew = \$s\n  alterparam load_COUT = \$c\n  alterparam load_SUM = \$c\n} $text
} -result 2

test deck-2.11 {an edge of fewer than 10 steps across its slew runs again at its slew over 20 and measures again} -body {
    set text [::irvex::deck::arc $kit $corner $header $cell $cell_data [lrange $cases 1 1] {1e-11} {5e-16}]
    set result {}
    foreach edge {up down} input {rise fall} output {fall rise} far {0.24 0.96} {
        lappend result [regexp [join [list \
            "  set slew_$edge = \"\\\$&slew_$edge\"" \
            "  \\* SECOND TRANSIENT ACROSS A FAST OUTPUT EDGE" \
            "  let spanned = \\\$slew_$edge/\\\$step" \
            "  if spanned < 10" \
            "   meas tran input_time when v\\(A\\)=0.6 $input=1" \
            "   meas tran output_time when v\\(X\\)=$far $output=1" \
            "\[^\n\]*" "\[^\n\]*" "\[^\n\]*" "\[^\n\]*" \
            "   let finish = last \\+ \\\$slew_$edge \\+ 2\\*\\\$step" \
            "   let step = \\\$slew_$edge/20" \
            "\[^\n\]*" "\[^\n\]*" \
            "   reset" \
            "   tran \\\$step \\\$finish" \
            "   echo irvex_refine 0 $edge \\\$s \\\$c \\\$step \\\$finish" \
            "  meas tran delay_$edge " ] \n] $text]
    }
    set result
} -result {1 1}

test deck-2.12 {a capacitance deck and an arc deck with a hold run no second transient} -body {
    set capacitance [::irvex::deck::capacitance $kit $corner $header $cell $cell_data [lrange $cases 0 0] 1e-11 5e-16]
    set held [::irvex::deck::arc $kit $corner $header $cell $cell_data [lrange $cases 0 0] {1e-11} {5e-16} 1e-9]
    set plain [::irvex::deck::arc $kit $corner $header $cell $cell_data [lrange $cases 0 0] {1e-11} {5e-16} 0]
    lmap text [list $capacitance $held $plain] {regexp -all {irvex_refine} $text}
} -result {0 0 2}

test deck-2.13 {a capacitance deck integrates each edge to its input's delay threshold, at the kit's levels} -body {
    set thresholds $header
    dict set thresholds thresholds input_threshold_pct_rise 40
    dict set thresholds thresholds input_threshold_pct_fall 60
    set text [::irvex::deck::capacitance $kit $corner $thresholds $cell $cell_data [lrange $cases 0 0] 1e-11 5e-16]
    list [regexp -all -inline -line {^  meas tran crossing_\S+ .*$} $text] \
        [regexp -all -inline -line {^  meas tran threshold_charge_\S+ .*$} $text]
} -result {{{  meas tran crossing_up when v(A)=0.48 rise=1} {  meas tran crossing_down when v(A)=0.72 fall=1}} {{  meas tran threshold_charge_up integ i(v_A) from=1e-11 to=crossing_up} {  meas tran threshold_charge_down integ i(v_A) from=1e-11 to=crossing_down}}}

# TEMPLATES

test deck-3.1 {a field left unfilled is refused} -body {
    ::irvex::deck::fill arc.sp {CELL x}
} -returnCodes error -match glob -result {irvex: template arc.sp left @*@ unfilled}

test deck-3.2 {a missing template is refused} -body {
    ::irvex::deck::fill nokit.sp {}
} -returnCodes error -match glob -result {irvex: cannot read *nokit.sp}

test deck-3.3 {every run has one ngspice thread} -body {
    lindex [split [::irvex::deck::spiceinit $kit] \n] 0
} -result {set num_threads=1}

cleanupTests
