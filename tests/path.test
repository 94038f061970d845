package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]
testConstraint gate 1

set here [file dirname [file normalize [info script]]]
set irvex [file join $::irvex::root bin irvex]
set parity4 [file join $here cases parity4.v]
set ihp [::irvex::kit::load ihp-sg13g2]
set sky [::irvex::kit::load sky130A]
set sample [file join $::irvex::root lib samples irvex_ihp-sg13g2_typ_1p20V_25C.lib]
set typical [::irvex::kit::corner $ihp typ_1p20V_25C]

# Command run as from a shell
proc irvex {args} {
    set code [catch {exec [info nameofexecutable] $::irvex {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $status $output]
    }
    return [list 0 $output]
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

# The falling first stage of this path, timed by OpenSTA 3.1.0 from the committed IHP sample with
# report_checks -rise_from a0 -fall_through u_xor1/X, needs u_xor1/B high.
set report {Startpoint: a0 (input port clocked by virtual)
Endpoint: y (output port clocked by virtual)
Path Group: virtual
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.000000    0.000000    0.000000   clock virtual (rise edge)
                           0.000000    0.000000   clock network delay (ideal)
                           0.000000    0.000000 ^ input external delay
   0.005826    0.096600    0.000000    0.000000 ^ a0 (in)
               0.096600    0.000000    0.000000 ^ u_xor1/A (sg13g2_xor2_1)
   0.005832    0.059323    0.093921    0.093921 v u_xor1/X (sg13g2_xor2_1)
               0.059323    0.000000    0.093921 v u_xor2/A (sg13g2_xor2_1)
   0.005832    0.059323    0.118951    0.212872 v u_xor2/X (sg13g2_xor2_1)
               0.059323    0.000000    0.212872 v u_xor3/A (sg13g2_xor2_1)
   0.003749    0.049761    0.112486    0.325358 v u_xor3/X (sg13g2_xor2_1)
               0.049761    0.000000    0.325358 v u_inv1/A (sg13g2_inv_1)
   0.003749    0.026451    0.040196    0.365554 ^ u_inv1/Y (sg13g2_inv_1)
               0.026451    0.000000    0.365554 ^ u_inv2/A (sg13g2_inv_1)
   0.003749    0.017268    0.027885    0.393440 v u_inv2/Y (sg13g2_inv_1)
               0.017268    0.000000    0.393440 v u_inv3/A (sg13g2_inv_1)
   0.003749    0.021502    0.027020    0.420460 ^ u_inv3/Y (sg13g2_inv_1)
               0.021502    0.000000    0.420460 ^ u_inv4/A (sg13g2_inv_1)
   0.003749    0.016480    0.025842    0.446302 v u_inv4/Y (sg13g2_inv_1)
               0.016480    0.000000    0.446302 v u_inv5/A (sg13g2_inv_1)
   0.004000    0.022403    0.027425    0.473728 ^ u_inv5/Y (sg13g2_inv_1)
               0.022403    0.000000    0.473728 ^ y (out)
                                       0.473728   data arrival time

               0.000000 1000.000000 1000.000000   clock virtual (rise edge)
                           0.000000 1000.000000   clock network delay (ideal)
                           0.000000 1000.000000   clock reconvergence pessimism
                           0.000000 1000.000000   output external delay
                                    1000.000000   data required time
---------------------------------------------------------------------------------------
                                    1000.000000   data required time
                                      -0.473728   data arrival time
---------------------------------------------------------------------------------------
                                     999.526306   slack (MET)
}

# REPORT_CHECKS

test path-1.1 {a full report gives each stage with its edges, delay and arrival} -body {
    set path [::irvex::path::parse_report $report report]
    set first [lindex [dict get $path stages] 0]
    set last [lindex [dict get $path stages] end]
    list [dict get $path start] [dict get $path start_edge] [dict get $path end] [dict get $path end_edge] \
        [dict get $path arrival] [llength [dict get $path stages]] \
        [dict get $first instance] [dict get $first input] [dict get $first input_edge] [dict get $first output] \
        [dict get $first output_edge] [dict get $first delay] [dict get $first capacitance] \
        [dict get $last instance] [dict get $last output_edge] [dict get $last arrival]
} -result {a0 rise y rise 0.473728 8 u_xor1 A rise X fall 0.093921 0.005832 u_inv5 rise 0.473728}

test path-1.2 {the stage delays add up to the arrival within the rounding of eight delays} -body {
    set sum 0.0
    foreach stage [dict get [::irvex::path::parse_report $report report] stages] {
        set sum [expr {$sum + [dict get $stage delay]}]
    }
    expr {abs($sum - 0.473728) <= 8 * 0.5e-6}
} -result 1

test path-1.3 {a garbled line in the path fails with its line number} -body {
    set garbled [string map {"v u_xor2/X (sg13g2_xor2_1)" "v u_xor2/X sg13g2_xor2_1"} $report]
    failure {::irvex::path::parse_report $garbled report}
} -result {irvex: report:15: unparsed report line '   0.005832    0.059323    0.118951    0.212872 v u_xor2/X sg13g2_xor2_1'}

test path-1.4 {a garbled number fails} -body {
    failure {::irvex::path::parse_report [string map {0.118951 0.1189x1} $report] report}
} -match glob -result {irvex: report:15: unparsed report line*}

test path-1.5 {a report with no arrival line fails} -body {
    failure {::irvex::path::parse_report [string map {"data arrival time" "arrival"} $report] report}
} -match glob -result {irvex: report:*: unparsed report line*}

test path-1.6 {an empty report fails} -body {
    failure {::irvex::path::parse_report "" report}
} -result {irvex: report: no Startpoint at an input port}

test path-1.7 {an output pin without its input pin fails} -body {
    set lines [split $report \n]
    list [failure {::irvex::path::parse_report [join [lreplace $lines 13 13] \n] report}] \
        [failure {::irvex::path::parse_report [join [lreplace $lines 12 13] \n] report}]
} -result {{irvex: report: an odd count of cell pins, 15, cannot pair into stages} {irvex: report:13: u_xor1/A and u_xor2/X are not pins of one cell}}

test path-1.8 {an arrival that is not the end's time fails} -body {
    failure {::irvex::path::parse_report [string map {"0.473728   data arrival time" "0.473828   data arrival time"} $report] report}
} -result {irvex: report: the data arrival time 0.473828 is not the end's time 0.473728}

# SECTIONS OF THE LOG

test path-2.1 {a log without the arc section fails} -body {
    failure {::irvex::path::sections "irvex_start a0\nirvex_report rise\nx\nirvex_end\nirvex_report fall\nx\nirvex_end" log}
} -result {irvex: log: no arcs section}

test path-2.2 {an unfinished section fails} -body {
    failure {::irvex::path::sections "irvex_start a0\nirvex_report rise\nx" log}
} -result {irvex: log: section reports rise does not end}

test path-2.3 {the sections come back by name} -body {
    set sections [::irvex::path::sections "banner\nirvex_start a0\nirvex_report rise\nr1\nirvex_end\nirvex_report fall\nf1\nf2\nirvex_end\nirvex_arcs\nirvex_edges u/A u/X\na\nirvex_end" log]
    list [dict get $sections start] [dict get $sections reports rise] [dict get $sections reports fall] [dict get $sections arcs]
} -result {a0 r1 {f1
f2} {irvex_edges u/A u/X
a}}

# An OpenSTA run of a script from a scratch sta/ folder, as its log or its failure
proc scratch_sta {name body} {
    set root [makeDirectory path_sta_$name]
    file mkdir [file join $root sta]
    ::irvex::write_file [file join $root sta $name.tcl] $body
    set saved $::irvex::root
    set ::irvex::root $root
    try {
        catch {::irvex::path::sta $root $name.tcl {value 3}} result
    } finally {
        set ::irvex::root $saved
    }
    return $result
}

test path-2.4 {a warning in OpenSTA's log fails} -body {
    scratch_sta warning {puts "Warning: planted in a test"}
} -match glob -result {irvex: OpenSTA: Warning: planted in a test (*warning.log)}

test path-2.5 {an OpenSTA script that stops fails} -body {
    scratch_sta stop {puts $value; no_such_command}
} -match glob -result {irvex: OpenSTA*}

test path-2.6 {a clean OpenSTA run gives its log, with the variables set} -body {
    scratch_sta clean {puts "value $value"}
} -result {value 3
}

# ARC DELAYS BEFORE AND AFTER READ_SDF

set edges {irvex_edges u_xor1/A u_xor1/X
A -> X combinational
  Condition: B
  ^ -> v 0.093921:0.093921
  v -> ^ 0.114864:0.114864
A -> X combinational
  Disabled by cond_default
  v -> v 0.000000:0.000000
  ^ -> v 0.000000:0.000000
A -> X combinational
  Condition: !B
  ^ -> ^ 0.132368:0.132368
  v -> v 0.131109:0.131109}

test path-3.1 {the arcs are keyed by pins, group, condition and edges} -body {
    set arcs [::irvex::path::parse_arcs $edges arcs]
    list [dict size $arcs] [dict get $arcs {u_xor1/A u_xor1/X 0 B ^v}] [dict get $arcs {u_xor1/A u_xor1/X 2 !B vv}]
} -result {6 {0.093921 0.093921} {0.131109 0.131109}}

test path-3.2 {equal arcs give no miss} -body {
    set arcs [::irvex::path::parse_arcs $edges arcs]
    ::irvex::path::compare_arcs $arcs $arcs 0.001
} -result {}

test path-3.3 {an arc 0.09 % off passes and 0.11 % off fails, in both orders} -body {
    set arcs [::irvex::path::parse_arcs $edges arcs]
    set near [::irvex::path::parse_arcs [string map {0.114864:0.114864 0.114967:0.114967} $edges] arcs]
    set far [::irvex::path::parse_arcs [string map {0.114864:0.114864 0.114991:0.114991} $edges] arcs]
    list [llength [::irvex::path::compare_arcs $arcs $near 0.001]] [llength [::irvex::path::compare_arcs $near $arcs 0.001]] \
        [llength [::irvex::path::compare_arcs $arcs $far 0.001]] [llength [::irvex::path::compare_arcs $far $arcs 0.001]]
} -result {0 0 2 2}

test path-3.4 {a zeroed when arc after read_sdf is a miss} -body {
    set arcs [::irvex::path::parse_arcs $edges arcs]
    set zeroed [::irvex::path::parse_arcs [string map {0.093921:0.093921 0.000000:0.000000} $edges] arcs]
    ::irvex::path::compare_arcs $arcs $zeroed 0.001
} -result {{u_xor1/A u_xor1/X 0 B ^v is 0.0 after read_sdf against 0.093921} {u_xor1/A u_xor1/X 0 B ^v is 0.0 after read_sdf against 0.093921}}

test path-3.5 {an arc missing on either side is a miss} -body {
    set arcs [::irvex::path::parse_arcs $edges arcs]
    set fewer [::irvex::path::parse_arcs [join [lrange [split $edges \n] 0 end-1] \n] arcs]
    list [::irvex::path::compare_arcs $arcs $fewer 0.001] [::irvex::path::compare_arcs $fewer $arcs 0.001]
} -result {{{u_xor1/A u_xor1/X 2 !B vv is missing after read_sdf}} {{u_xor1/A u_xor1/X 2 !B vv appears only after read_sdf}}}

test path-3.6 {a garbled arc line fails} -body {
    failure {::irvex::path::parse_arcs [string map {"^ -> v 0.093921:0.093921" "^ -> v 0.093921"} $edges] arcs}
} -result {irvex: arcs:4: unparsed arc line '  ^ -> v 0.093921'}

test path-3.7 {no arc at all fails} -body {
    failure {::irvex::path::parse_arcs "irvex_edges u/A u/X" arcs}
} -result {irvex: arcs: no arc delays}

# CROSSINGS AND SETTLING

test path-4.1 {a rising crossing is interpolated between the two points around it} -body {
    # Half of 0.9 V between 0.2 V at 1 ns and 0.8 V at 2 ns lies at 1 + 0.25/0.6 ns.
    format %.6f [expr {1e9 * [::irvex::path::crossing {0 1e-9 2e-9 3e-9} {0 0.2 0.8 0.9} 0.45 rise node]}]
} -result 1.416667

test path-4.2 {a falling crossing} -body {
    format %.6f [expr {1e9 * [::irvex::path::crossing {0 1e-9 2e-9} {1.2 1.0 0.2} 0.6 fall node]}]
} -result 1.500000

test path-4.3 {a node that crosses twice fails} -body {
    failure {::irvex::path::crossing {0 1 2 3} {0 1 0.2 1} 0.5 rise n}
} -result {irvex: n crosses 0.5 V 3 times}

test path-4.4 {a node that never crosses fails} -body {
    failure {::irvex::path::crossing {0 1 2} {0 0.4 0.49} 0.5 rise n}
} -result {irvex: n never crosses 0.5 V}

test path-4.5 {a crossing against the reported edge fails} -body {
    failure {::irvex::path::crossing {0 1 2} {1 0.6 0.1} 0.5 rise n}
} -result {irvex: n crosses 0.5 V in a fall, where STA has a rise}

test path-4.6 {an end 0.99 % of the supply from the rail settles and 1.01 % does not} -body {
    list [failure {::irvex::path::settled {0 1.18812} rise 1.2 n}] [failure {::irvex::path::settled {0 1.18788} rise 1.2 n}] \
        [failure {::irvex::path::settled {1.2 0.01212} fall 1.2 n}]
} -result {{no failure} {irvex: n ends at 1.18788 V, not within 1 % of its rail 1.2 V} {irvex: n ends at 0.01212 V, not within 1 % of its rail 0 V}}

test path-4.7 {waveforms are read by column, and a short or garbled row fails} -setup {
    set file [makeFile "time v(a0) v(y)\n0 0 1.2\n1e-12 0.1 1.2\n" waves_good.txt]
    set short [makeFile "time v(a0) v(y)\n0 0 1.2\n1e-12 0.1\n" waves_short.txt]
    set garbled [makeFile "time v(a0) v(y)\n0 0 1.2\n1e-12 0.1 x\n" waves_garbled.txt]
} -body {
    list [::irvex::path::read_waves $file 2] [failure {::irvex::path::read_waves $short 2}] \
        [failure {::irvex::path::read_waves $garbled 2}] [failure {::irvex::path::read_waves $file 3}]
} -match glob -result {{{0 1e-12} {0 0.1} {1.2 1.2}} {irvex: *:3: 2 values, not 3} {irvex: *:3: 'x' is not a number} {irvex: *: 3 columns in the header, not time and 3 nodes}}

test path-4.8 {a missing waveform file fails} -body {
    failure {::irvex::path::read_waves [file join [temporaryDirectory] none.txt] 2}
} -match glob -result {irvex: cannot read *none.txt}

# INPUT RAMP

proc source_deck {points node} {
    dict create source [dict create node $node points $points]
}

test path-5.1 {a ramp 0.04 % long passes and one 0.06 % long fails} -body {
    set ramp 1.61e-10
    set near [source_deck [list {0 0} [list [expr {$ramp * 1.0004}] 1.2] {1e-9 1.2}] a0]
    set far [source_deck [list {0 0} [list [expr {$ramp * 1.0006}] 1.2] {1e-9 1.2}] a0]
    list [failure {::irvex::path::check_source $near a0 rise $ramp 1.2 deck}] \
        [failure {::irvex::path::check_source $far a0 rise $ramp 1.2 deck}]
} -result {{no failure} {irvex: deck: the input ramp lasts 1.61097e-10 s, not the 1.61e-10 s that the input transition and slew thresholds give}}

test path-5.2 {a falling ramp must start at the supply} -body {
    set deck [source_deck {{0 0} {1.61e-10 1.2} {1e-9 1.2}} a0]
    failure {::irvex::path::check_source $deck a0 fall 1.61e-10 1.2 deck}
} -result {irvex: deck: the input source is at 0 V at 0 s, not at 1.2 V for a fall}

test path-5.3 {a source on another node fails} -body {
    failure {::irvex::path::check_source [source_deck {{0 0} {1.61e-10 1.2} {1e-9 1.2}} a1] a0 rise 1.61e-10 1.2 deck}
} -result {irvex: deck: the input source drives a1, not a0}

test path-5.4 {the ramp spans the whole swing, 100/60 of the slew at 20 and 80 %} -body {
    format %.6g [::irvex::path::ramp $ihp [::irvex::liberty::read_header $sample]]
} -result 1.61e-10

# SIDE INPUTS

set xor [::irvex::function::parse "(A^B)"]

test path-6.1 {the XOR senses by side level, with the path on A and on B} -body {
    list [::irvex::path::sense $xor A {B 0}] [::irvex::path::sense $xor A {B 1}] \
        [::irvex::path::sense $xor B {A 0}] [::irvex::path::sense $xor B {A 1}]
} -result {positive negative positive negative}

test path-6.2 {one side state gives each sense of an XOR} -body {
    list [::irvex::path::side_states $xor A negative] [::irvex::path::side_states $xor B positive]
} -result {{{B 1}} {{A 0}}}

test path-6.3 {a NAND has no negative state from a low side input, and no positive one at all} -body {
    set nand [::irvex::function::parse "!(A&B)"]
    list [::irvex::path::sense $nand A {B 0}] [::irvex::path::side_states $nand A positive]
} -result {none {}}

test path-6.4 {a mux from a data input has two side states of one sense} -body {
    llength [::irvex::path::side_states [::irvex::function::parse "(A0&!S)|(A1&S)"] A0 positive]
} -result 2

# Decks that OpenSTA writes for a path through the given pin edges, with the committed IHP sample at its corner
proc sample_deck {name launch through {netlist ""}} {
    if {$netlist eq ""} {
        set netlist $::parity4
    }
    set folder [makeDirectory path_$name]
    set design [::irvex::path::design $::ihp $::sample $netlist ""]
    set top [dict get $design module]
    ::irvex::netlist::write $design [file join $folder $top.v]
    ::irvex::write_file [file join $folder cells.subckt] "[::irvex::path::subcircuits $::ihp $design]\n"
    ::irvex::write_file [file join $folder models.sp] "* models\n"
    set script [file join $folder $name.tcl]
    ::irvex::write_file $script [join [list \
        [list read_liberty $::sample] [list read_verilog [file join $folder $top.v]] "link_design $top" \
        "set sta_cond_default_arcs_enabled 0" "create_clock -name virtual -period 1000" \
        "set_input_delay 0 -clock virtual \[all_inputs\]" "set_output_delay 0 -clock virtual \[all_outputs\]" \
        "set_input_transition 0.0966 \[all_inputs\]" "set_load 0.004 \[all_outputs\]" \
        "puts irvex_report" \
        "report_checks $launch $through -path_delay max -format full -fields {slew capacitance input_pin} -digits 6" \
        "puts irvex_end" \
        [list write_path_spice -path_args "$launch $through -path_delay max" -spice_file [file join $folder $name] \
            -lib_subckt_file [file join $folder cells.subckt] -model_file [file join $folder models.sp] \
            -power VDD -ground VSS -simulator ngspice]] \n]\n
    set log [exec sta -no_init -no_splash -exit $script]
    regexp {irvex_report\n(.*)\nirvex_end} $log -> report
    set path [::irvex::path::parse_report $report $name]
    set deck [::irvex::path::parse_deck [::irvex::read_file [file join $folder ${name}_1.sp]] $name]
    list $path $deck
}

test path-6.5 {a wrong XOR level on B, with the path on A, is set high and printed} -body {
    lassign [sample_deck a_on_path "-rise_from a0" "-fall_through u_xor1/X"] path deck
    set deck [::irvex::path::check_stages $deck $path $ihp $typical $sample deck]
    set line [lsearch -inline -regexp [dict get $deck lines] {^v\S* u_xor1/B 0 }]
    list [dict get $deck corrections] $line
} -result {{{u_xor1/B: write_path_spice held it at 0 V, which does not give A rise to X fall, so the deck holds it at 1.2 V}} {v1 u_xor1/B 0 1.2}}

test path-6.6 {a wrong XOR level on A, with the path on B, is set high and printed} -body {
    lassign [sample_deck b_on_path "-rise_from a1" "-fall_through u_xor1/X"] path deck
    set deck [::irvex::path::check_stages $deck $path $ihp $typical $sample deck]
    set line [lsearch -inline -regexp [dict get $deck lines] {^v\S* u_xor1/A 0 }]
    list [dict get $deck corrections] $line
} -result {{{u_xor1/A: write_path_spice held it at 0 V, which does not give B rise to X fall, so the deck holds it at 1.2 V}} {v1 u_xor1/A 0 1.2}}

test path-6.7 {a right side level is left alone} -body {
    lassign [sample_deck positive "-rise_from a0" "-rise_through u_xor1/X"] path deck
    dict get [::irvex::path::check_stages $deck $path $ihp $typical $sample deck] corrections
} -result {}

test path-6.8 {a supply source off its rail fails with its pin} -body {
    lassign [sample_deck supply "-rise_from a0" "-rise_through u_xor1/X"] path deck
    set lines [lmap line [dict get $deck lines] {regsub {^(v\S* u_xor2/VDD 0) \S+$} $line {\1 1.1}}]
    dict set deck lines $lines
    set text [join [concat [list "* Path" "**************" "* Input source"] [lrange $lines 2 end] [list .end]] \n]
    failure {::irvex::path::check_stages [::irvex::path::parse_deck $text supply] $path $ihp $typical $sample deck}
} -result {irvex: deck: supply u_xor2/VDD is at 1.1 V, not at 1.2 V}

# A deck in the form that write_path_spice writes, with one stage
set written {* Path from a0 ^ to y v
.include "models.sp"
.include "rise_1.subckt"
.tran 1e-13 8.32e-10

**************
* Input source
**************

v1 a0 0 pwl(
+0.000e+00 0.000e+00
+1.610e-10 1.200e+00
+8.320e-10 1.200e+00
+)

*****************
* Stage instances
*****************

xstage1 a0 y stage1

.subckt stage1 a0 y
* Gate u_inv1 A -> Y
xu_inv1 y a0 u_inv1/VDD u_inv1/VSS sg13g2_inv_1
v1 u_inv1/VDD 0 1.200
v2 u_inv1/VSS 0 0.000
.ends

.end}

test path-6.9 {a written deck gives its input source and gate} -body {
    set deck [::irvex::path::parse_deck $written deck]
    set stage [lindex [dict get $deck stages] 0]
    list [dict get $deck source node] [llength [dict get $deck source points]] [dict get $stage gate cell] \
        [dict get $stage gate nodes] [dict get $stage sources u_inv1/VDD value]
} -result {a0 3 sg13g2_inv_1 {y a0 u_inv1/VDD u_inv1/VSS} 1.2}

test path-6.10 {a garbled or unfinished written deck fails} -body {
    list [failure {::irvex::path::parse_deck [string map {"+8.320e-10 1.200e+00" "+8.320e-10"} $written] deck}] \
        [failure {::irvex::path::parse_deck [string map {"+)" ""} $written] deck}] \
        [failure {::irvex::path::parse_deck [string range $written 0 end-4] deck}] \
        [failure {::irvex::path::parse_deck [string map {"v2 u_inv1/VSS 0 0.000" "e1 u_inv1/VSS 0 a0 0 1"} $written] deck}] \
        [failure {::irvex::path::parse_deck [string map {"xu_inv1" "xu_load u_load/Y y u_load/VDD u_load/VSS sg13g2_inv_1\nxu_inv1"} $written] deck}]
} -result {{irvex: deck:13: '+8.320e-10' inside the input source} {irvex: deck:14: '' inside the input source} {irvex: deck: no input source section, or no .end} {irvex: deck:26: unparsed deck line 'e1 u_inv1/VSS 0 a0 0 1'} {irvex: deck:24: instance xu_load comes before the gate of its stage}}

# The deck above with an inv_1 load pin on y, as write_path_spice writes one for a net of several pins
set loaded [string map {"v2 u_inv1/VSS 0 0.000\n" "v2 u_inv1/VSS 0 0.000\n\n* Load pins\nxu_load u_load/Y y u_load/VDD u_load/VSS sg13g2_inv_1\nv3 u_load/VDD 0 1.200\nv4 u_load/VSS 0 0.000\n"} $written]

test path-6.11 {a load cell after the gate is kept with its nodes and its supplies} -body {
    set stage [lindex [dict get [::irvex::path::parse_deck $loaded deck] stages] 0]
    list [dict get $stage gate instance] [dict get $stage loads] [dict get $stage sources u_load/VDD value] \
        [::irvex::path::check_loads $stage $ihp 1.2 deck]
} -result {u_inv1 {{instance u_load nodes {u_load/Y y u_load/VDD u_load/VSS} cell sg13g2_inv_1 index 23}} 1.2 {}}

test path-6.12 {a load cell with a supply off its level, without a supply source or short of a node fails} -body {
    set stage [lindex [dict get [::irvex::path::parse_deck $loaded deck] stages] 0]
    set off $stage
    dict set off sources u_load/VDD value 1.1
    set unsourced $stage
    dict unset unsourced sources u_load/VSS
    set short $stage
    dict set short loads [list [dict create instance u_load nodes {u_load/Y y u_load/VDD} cell sg13g2_inv_1]]
    list [failure {::irvex::path::check_loads $off $ihp 1.2 deck}] \
        [failure {::irvex::path::check_loads $unsourced $ihp 1.2 deck}] \
        [failure {::irvex::path::check_loads $short $ihp 1.2 deck}]
} -result {{irvex: deck: supply u_load/VDD is at 1.1 V, not at 1.2 V} {irvex: deck: supply u_load/VSS (u_load/VSS) has no source} {irvex: deck: load u_load has 3 nodes for the 4 ports of sg13g2_inv_1}}

test path-6.13 {a held input of a load cell passes at either rail and fails between them} -body {
    set stage [lindex [dict get [::irvex::path::parse_deck $loaded deck] stages] 0]
    dict set stage loads [list [dict create instance u_nand nodes {u_nand/Y y u_nand/B u_nand/VDD u_nand/VSS} \
        cell sg13g2_nand2_1]]
    dict set stage sources u_nand/VDD [dict create value 1.2 index 0]
    dict set stage sources u_nand/VSS [dict create value 0.0 index 0]
    set result {}
    foreach level {0.0 1.2 0.6} {
        dict set stage sources u_nand/B [dict create value $level index 0]
        lappend result [failure {::irvex::path::check_loads $stage $ihp 1.2 deck}]
    }
    set result
} -result {{no failure} {no failure} {irvex: deck: input u_nand/B is held at 0.6 V, neither rail}}

test path-6.14 {a join below 1 mOhm is played as 1 Ohm, and one at 1 mOhm, a capacitor or another line stays} -body {
    ::irvex::path::widen_joins {
        "R1 u_inv1/Y u_load/A 1.000e-04"
        "r2 u_inv1/Y u_end/A 9.99e-04"
        "R3 u_inv1/Y n7 1.000e-03"
        "C1 u_inv1/Y 0 1.000e-18"
        "xu_load u_load/Y y u_load/VDD u_load/VSS sg13g2_inv_1"
    } deck
} -result {{R1 u_inv1/Y u_load/A 1} {r2 u_inv1/Y u_end/A 1} {R3 u_inv1/Y n7 1.000e-03} {C1 u_inv1/Y 0 1.000e-18} {xu_load u_load/Y y u_load/VDD u_load/VSS sg13g2_inv_1}}

test path-6.15 {a resistor with a garbled value fails} -body {
    failure {::irvex::path::widen_joins {"R1 u_inv1/Y u_load/A 0.1m"} deck}
} -result {irvex: deck: R1: '0.1m' is not a number}

# FINISHED DECK

proc finished_deck {kit corner args} {
    set lines [list "* title"]
    foreach pair [::irvex::kit::models $kit $corner] {
        lappend lines [format {.lib "%s" %s} {*}$pair]
    }
    lappend lines ".temp [dict get $corner temp]" "v1 n1 0 [dict get $corner vdd]" "v2 n2 0 0" \
        "cload y 0 [::irvex::deck::number [dict get $kit path_load]]"
    foreach {from to} $args {
        set lines [lmap line $lines {expr {$line eq $from ? $to : $line}}]
    }
    join $lines \n
}

test path-7.1 {a deck at the corner passes} -body {
    failure {::irvex::path::check_deck [finished_deck $ihp $typical] $ihp $typical y {} deck}
} -result {no failure}

test path-7.2 {a deck at another temperature fails} -body {
    failure {::irvex::path::check_deck [finished_deck $ihp $typical ".temp 25" ".temp 27"] $ihp $typical y {} deck}
} -result {irvex: deck: .temp 27 is not the corner's 25 C}

test path-7.3 {a deck without its output load, or with another, fails} -body {
    list [failure {::irvex::path::check_deck [finished_deck $ihp $typical "cload y 0 4e-15" ""] $ihp $typical y {} deck}] \
        [failure {::irvex::path::check_deck [finished_deck $ihp $typical "cload y 0 4e-15" "cload y 0 8e-15"] $ihp $typical y {} deck}] \
        [failure {::irvex::path::check_deck [finished_deck $ihp $typical] $ihp $typical n4 {} deck}]
} -result {{irvex: deck: 0 output load capacitors, not one} {irvex: deck: the output load is 'y 0 8e-15', not 4e-15 F at y as STA has it} {irvex: deck: the output load is 'y 0 4e-15', not 4e-15 F at n4 as STA has it}}

test path-7.4 {a deck with another process's models fails} -body {
    set slow [::irvex::kit::corner $ihp slow_1p08V_125C]
    failure {::irvex::path::check_deck [finished_deck $ihp $typical] $ihp [dict merge $typical [dict create process ss]] y {} deck}
} -match glob -result {irvex: deck: the model lines * are not those of process ss}

test path-7.5 {a source between the rails fails} -body {
    failure {::irvex::path::check_deck [finished_deck $ihp $typical "v2 n2 0 0" "v2 n2 0 0.6"] $ihp $typical y {} deck}
} -result {irvex: deck:5: source v2 is at 0.6 V, neither rail of 1.2 V}

test path-7.9 {a net load within 1 ppm passes, and one 1.2 ppm off, missing, doubled or on another node fails} -body {
    set loaded [finished_deck $ihp $typical "v2 n2 0 0" "v2 n2 0 0\ncnet1 n3 0 6.000e-14"]
    set result [list [failure {::irvex::path::check_deck $loaded $ihp $typical y {n3 6e-14} deck}] \
        [failure {::irvex::path::check_deck [string map {6.000e-14 6.000005e-14} $loaded] $ihp $typical y {n3 6e-14} deck}]]
    foreach {from to} [list "cnet1 n3 0 6.000e-14" "cnet1 n3 0 6.0000072e-14" "cnet1 n3 0 6.000e-14" "" \
            "cnet1 n3 0 6.000e-14" "cnet1 n3 0 6.000e-14\ncnet2 n3 0 6.000e-14" "cnet1 n3 0 6.000e-14" "cnet1 n4 0 6.000e-14"] {
        lappend result [failure {::irvex::path::check_deck [string map [list $from $to] $loaded] $ihp $typical y {n3 6e-14} deck}]
    }
    set result
} -result {{no failure} {no failure} {irvex: deck: net load on n3 is 6.0000072e-14 F, not 6e-14 F as the run sets it} {irvex: deck: net loads on no node, not on n3 as the run sets them} {irvex: deck:7: net load 'cnet2 n3 0 6.000e-14' is not one capacitor from its node to ground} {irvex: deck: net loads on n4, not on n3 as the run sets them}}

# A played-back deck from a copy of decks/, patched with a planted fault when one is named
proc planted_deck {fault} {
    set root [makeDirectory path_root_[expr {$fault eq "" ? "clean" : [file rootname $fault]}]]
    file mkdir [file join $root decks]
    foreach template [glob -directory [file join $::irvex::root decks] *.sp] {
        file copy -force $template [file join $root decks]
    }
    if {$fault ne ""} {
        exec patch --quiet [file join $root decks path.sp] [file join $::here faults $fault]
    }
    set saved $::irvex::root
    set ::irvex::root $root
    try {
        set path [dict create start a0 end y]
        set deck [dict create lines [list "v1 a0 0 pwl(" "+0 0" "+1.61e-10 1.2" "+1e-9 1.2" "+)"]]
        set text [::irvex::path::playback_deck $::ihp $::typical {module parity4} $path $deck rise 1e-9 {a0 y}]
    } finally {
        set ::irvex::root $saved
    }
    failure {::irvex::path::check_deck $text $::ihp $::typical y {} deck}
}

test path-7.6 {the played-back deck of the product passes its check} -body {
    planted_deck ""
} -result {no failure}

test path-7.7 {a deck template that plays 27 C fails its check} -body {
    planted_deck path_room_temperature.patch
} -result {irvex: deck: .temp 27 is not the corner's 25 C}

test path-7.8 {a deck template without the output load fails its check} -body {
    planted_deck path_no_load.patch
} -result {irvex: deck: 0 output load capacitors, not one}

# LIBRARY AND ARGUMENTS

test path-8.1 {a corner without our library asks for irvex fit first} -body {
    set build [makeDirectory path_empty_build]
    failure {::irvex::path::library $build $ihp [::irvex::kit::corner $ihp hot_1v0]}
} -match glob -result {irvex: no library of ihp-sg13g2 at hot_1v0 (*): run `irvex fit -kit ihp-sg13g2 -cells {sg13g2_buf_1 sg13g2_inv_1 sg13g2_inv_8 sg13g2_nand2_1 sg13g2_xor2_1} -corners {hot_1v0}` and `irvex merge -kit ihp-sg13g2 -corners {hot_1v0}` first}

test path-8.2 {an unknown corner exits non-zero with its name} -body {
    irvex path -kit ihp-sg13g2 -netlist $parity4 -corner warm_1v0 -build [makeDirectory path_cli_build]
} -result {1 {irvex: unknown corner 'warm_1v0' for kit ihp-sg13g2}}

test path-8.3 {an unknown kit exits non-zero} -body {
    irvex path -kit nokit -netlist $parity4 -corner hot_1v0
} -match glob -result {1 {irvex: unknown kit 'nokit'*}}

test path-8.4 {the command without a netlist exits non-zero} -body {
    irvex path -kit ihp-sg13g2 -corner hot_1v0
} -result {1 {irvex: -netlist is required}}

test path-8.5 {a kit without a cell map cannot run paths} -body {
    failure {::irvex::path::settings [dict remove $ihp cell_map]}
} -result {irvex: kit ihp-sg13g2 sets no cell_map, which irvex path needs}

# A build that holds a kit's committed sample, or another library, as its library of the sample's corner
proc sample_build {name {kit ihp-sg13g2} {corner typ_1p20V_25C} {library ""}} {
    if {$library eq ""} {
        set library [file join $::irvex::root lib samples irvex_${kit}_$corner.lib]
    }
    set build [makeDirectory path_build_$name]
    set folder [file join $build lib $kit $corner]
    file mkdir $folder
    file copy -force $library [file join $folder irvex_${kit}_$corner.lib]
    return $build
}

test path-8.6 {a garbled netlist exits non-zero with its line} -body {
    set netlist [makeFile "module broken (input wire a, output wire y);\n    INV u1 (.A(a) .Y(y));\nendmodule\n" broken.v]
    lassign [irvex path -kit ihp-sg13g2 -netlist $netlist -corner typ_1p20V_25C -build [sample_build garbled]] status output
    list $status [string match "irvex: *broken.v:2*" $output]
} -result {1 1}

test path-8.7 {a loop of instances exits non-zero and names them} -body {
    lassign [irvex path -kit ihp-sg13g2 -netlist [file join $here cases cycle.v] -corner typ_1p20V_25C -build [sample_build cycle]] status output
    list $status [string match "irvex: *u_xor1*" $output] [string match "irvex: *u_inv1*" $output]
} -result {1 1 1}

test path-8.8 {a machine without OpenSTA exits non-zero and names it} -body {
    set tools [makeDirectory path_tools]
    file link -symbolic [file join $tools ngspice] [auto_execok ngspice]
    set code [catch {exec env PATH=$tools [info nameofexecutable] $irvex path -kit ihp-sg13g2 -netlist $parity4 \
        -corner typ_1p20V_25C -build [sample_build tool] 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {irvex: sta (OpenSTA) is not on PATH}}

test path-8.9 {parity4 on the IHP sample passes, with the whole netlist within 1 % and the SDF read back} -body {
    lassign [irvex path -kit ihp-sg13g2 -netlist $parity4 -corner typ_1p20V_25C -build [sample_build run] -jobs 2] status output
    list $status [regexp -all -line {^  whole path: .*: pass$} $output] \
        [regexp -all -line {^  whole mapped netlist: .*: pass$} $output] [regexp -all -line {^  after read_sdf: .*: pass$} $output] \
        [regexp -line {^every arc delay read back} $output]
} -result {0 2 2 2 1}

test path-8.10 {the command at a corner without our library exits non-zero and asks for irvex fit} -body {
    lassign [irvex path -kit sky130A -netlist $parity4 -corner hot_1v2 -build [makeDirectory path_no_library]] status output
    list $status [string match {irvex: no library of sky130A at hot_1v2 (*): run `irvex fit -kit sky130A *} $output]
} -result {1 1}

test path-8.11 {a -top that the netlist does not hold fails} -body {
    failure {::irvex::path::design $ihp $sample $parity4 parity8}
} -match glob -result {irvex: *parity4.v holds module parity4, not parity8}

test path-8.12 {net loads and through options that do not fit the netlist fail} -body {
    set design [::irvex::path::design $ihp $sample $parity4 ""]
    set result {}
    foreach constraints {
        {net_loads {x1 6e-14} through {rise {-fall_through u_xor1/X}}}
        {net_loads {x1}}
        {net_loads {y 6e-14}}
        {net_loads {x9 6e-14}}
        {net_loads {x1 0}}
        {net_loads {x1 6e-14x}}
        {through {up {-fall_through u_xor1/X}}}
        {through {rise {-through u_xor1/X}}}
        {through {rise {-fall_through u_xor9/X}}}
        {through {rise {}}}
        {loads {x1 6e-14}}
    } {
        lappend result [failure {::irvex::path::check_constraints $design $constraints}]
    }
    join $result \n
} -result {no failure
irvex: net loads 'x1' are not pairs of net and farads
irvex: net load on port y, where only the kit's path load applies
irvex: net load on x9, which no instance of parity4 connects
irvex: net load '0' on x1 is not a positive number of farads
irvex: net load '6e-14x' on x1 is not a positive number of farads
irvex: through names the input edge 'up', neither rise nor fall
irvex: through of the rise path: '-through' is neither -rise_through nor -fall_through
irvex: through of the rise path: u_xor9/X is no connected pin of parity4
irvex: through of the rise path '' is not pairs of option and pin
irvex: unknown path constraint 'loads', not net_loads or through}

test path-8.13 {a net load on the timed path fails} -body {
    lassign [sample_deck on_path "-rise_from a0" "-fall_through u_xor1/X"] path deck
    set design [::irvex::path::design $ihp $sample $parity4 ""]
    failure {::irvex::path::hang_net_loads $deck $design $ihp $sample $path {x1 6e-14} deck}
} -result {irvex: deck: net load on x1, which lies on the timed path}

test path-8.14 {a net load hangs on a load cell's output, and one on its held input or beyond it stays out of the deck} -body {
    set netlist [file join $here cases side_loads.v]
    lassign [sample_deck side_loads "-rise_from a" "" $netlist] path deck
    set design [::irvex::path::design $ihp $sample $netlist ""]
    set deck [::irvex::path::hang_net_loads $deck $design $ihp $sample $path {held 6e-14 loaded 5e-14 beyond 4e-14} deck]
    list [dict get $deck net_loads] [dict get $deck unplayed] [lsearch -all -inline -regexp [dict get $deck lines] {^cnet}]
} -result {{u_load/Y 5e-14} {held beyond} {{cnet1 u_load/Y 0 5e-14}}}

# WHOLE-PATH GATE

# A run whose falling path has the given STA and SPICE arrivals in ps
proc gate_result {sta spice} {
    set stage [dict create instance u_inv1 cell sg13g2_inv_1 input A input_edge rise output Y output_edge fall \
        delay [expr {$sta * 1e-3}] arrival [expr {$sta * 1e-3}]]
    set result [dict create design parity4 kit ihp-sg13g2 corner hot_1v0 extrapolated 0 slew 9.66e-11 load 4e-15 \
        time_unit 1e-9 arcs {}]
    foreach edge {rise fall} {
        set measured [expr {$edge eq "rise" ? 100.0 : $spice}]
        set timed [expr {$edge eq "rise" ? 100.0 : $sta}]
        dict set stage delay [expr {$timed * 1e-3}]
        dict set stage arrival [expr {$timed * 1e-3}]
        dict set result paths $edge [dict create start a0 start_edge $edge end y end_edge fall \
            arrival [expr {$timed * 1e-3}] stages [list $stage]]
        dict set result decks $edge [dict create spice [list 0.0 0.0 [expr {$measured * 1e-12}]] \
            design [expr {$measured * 1e-12}] corrections {}]
        dict set result again $edge [expr {$timed * 1e-3}]
    }
    return $result
}

test path-9.1 {a path 9.99 % slow in STA passes and 10.01 % fails} -constraints gate -body {
    list [llength [lindex [::irvex::path::report [gate_result 109.99 100.0]] 1]] \
        [lindex [::irvex::path::report [gate_result 110.01 100.0]] 1]
} -result {0 {{a0 fall path: STA 110.01 ps against SPICE 100.00 ps, +10.01 %, beyond 10 %}}}

test path-9.2 {a path 9.99 % fast in STA passes and 10.01 % fails} -constraints gate -body {
    list [llength [lindex [::irvex::path::report [gate_result 90.01 100.0]] 1]] \
        [lindex [::irvex::path::report [gate_result 89.99 100.0]] 1]
} -result {0 {{a0 fall path: STA 89.99 ps against SPICE 100.00 ps, -10.01 %, beyond 10 %}}}

test path-9.3 {the whole-netlist deck 1.01 % from the played-back one fails} -body {
    set result [gate_result 100.0 100.0]
    dict set result decks fall design 101.01e-12
    set near [gate_result 100.0 100.0]
    dict set near decks fall design 100.99e-12
    list [lindex [::irvex::path::report $near] 1] [lindex [::irvex::path::report $result] 1]
} -result {{} {{a0 fall path: the whole netlist gives 101.01 ps against 100.00 ps played back, +1.010 %}}}

test path-9.4 {an arrival 0.11 % off after read_sdf fails and 0.09 % passes} -body {
    set far [gate_result 100.0 100.0]
    dict set far again fall 0.10011
    set near [gate_result 100.0 100.0]
    dict set near again fall 0.09991
    list [lindex [::irvex::path::report $near] 1] [lindex [::irvex::path::report $far] 1]
} -result {{} {{a0 fall path: 100.110 ps after read_sdf against 100.000 ps before}}}

test path-9.5 {a measured arrival of zero is no pass} -body {
    failure {::irvex::path::report [gate_result 100.0 0.0]}
} -result {irvex: cannot compare 1e-10 with 0}

# HEAVILY LOADED NET

# nand2_1 drives eight inv_8 inputs and the inv_1 at the path's end. On sky130A at tt_025C_1v80 that is 80 % of its
# max_capacitance, and on ihp-sg13g2 at typ_1p20V_25C 66 %. Each kit's run takes its committed sample as the library.
set fanout [file join $here cases nand2_fanout.v]
set sample_corners {sky130A tt_025C_1v80 ihp-sg13g2 typ_1p20V_25C}

# One run of a netlist on a kit's sample, kept for the cases after it
proc sample_run {name top {constraints {}} {library ""}} {
    global sample_runs
    set key [list $name $top $constraints $library]
    if {![info exists sample_runs($key)]} {
        set kit [::irvex::kit::load $name]
        set corner [dict get $::sample_corners $name]
        set build [sample_build ${top}_[array size sample_runs]_$name $name $corner $library]
        set sample_runs($key) [::irvex::path::run $build $kit [::irvex::kit::corner $kit $corner] \
            [file join $::here cases $top.v] $top 4 $constraints]
    }
    return $sample_runs($key)
}

# Net loads of the bench, each inv_8 output open or carrying the given load
proc receiver_loads {load} {
    set net_loads {}
    if {$load > 0} {
        foreach index {1 2 3 4 5 6 7 8} {
            lappend net_loads open$index $load
        }
    }
    dict create net_loads $net_loads
}

proc fanout_run {name {load 0} {library ""}} {
    sample_run $name nand2_fanout [receiver_loads $load] $library
}

# STA against SPICE at one instance's output on each path, as pass or the error past the bound
proc arrival_verdicts {result instance {edges {rise fall}} {bound ""}} {
    if {$bound eq ""} {
        set bound $::irvex::path::whole_path_bound
    }
    set unit [dict get $result time_unit]
    set verdicts {}
    foreach edge $edges {
        set spice [dict get $result decks $edge spice]
        set position 2
        foreach stage [dict get $result paths $edge stages] {
            if {[dict get $stage instance] eq $instance} {
                lassign [::irvex::path::within [expr {[dict get $stage arrival] * $unit}] [lindex $spice $position] \
                    $bound] error verdict
                lappend verdicts $edge [expr {$verdict eq "pass" ? "pass" : [format "%+.1f %%" [expr {100.0 * $error}]]}]
            }
            incr position 2
        }
    }
    return $verdicts
}

test path-10.1 {sky130A: the arrival at the net of eight inv_8 inputs is within the whole-path bound on both edges} -constraints gate -body {
    arrival_verdicts [fanout_run sky130A] u_nand
} -result {rise pass fall pass}

test path-10.2 {sky130A: the arrival at the inv_1 output past that net is within the whole-path bound on both edges} -constraints gate -body {
    arrival_verdicts [fanout_run sky130A] u_end
} -result {rise pass fall pass}

test path-10.3 {ihp-sg13g2: the arrival at the net of eight inv_8 inputs is within the whole-path bound on both edges} -constraints gate -body {
    arrival_verdicts [fanout_run ihp-sg13g2] u_nand
} -result {rise pass fall pass}

test path-10.4 {ihp-sg13g2: the arrival at the inv_1 output past that net is within the whole-path bound on both edges} -constraints gate -body {
    arrival_verdicts [fanout_run ihp-sg13g2] u_end
} -result {rise pass fall pass}

test path-10.5 {sky130A: with 60 fF on each inv_8 output, the arrival at the net is within the whole-path bound on both edges} -constraints gate -body {
    arrival_verdicts [fanout_run sky130A 60e-15] u_nand
} -result {rise pass fall pass}

test path-10.6 {sky130A: with 60 fF on each inv_8 output, the arrival at the inv_1 output is within the whole-path bound on both edges} -constraints gate -body {
    arrival_verdicts [fanout_run sky130A 60e-15] u_end
} -result {rise pass fall pass}

test path-10.7 {ihp-sg13g2: with 60 fF on each inv_8 output, the arrival at the net is within the loaded-net bound on both edges} -constraints gate -body {
    arrival_verdicts [fanout_run ihp-sg13g2 60e-15] u_nand {rise fall} $::irvex::path::loaded_net_bound
} -result {rise pass fall pass}

test path-10.8 {ihp-sg13g2: with 60 fF on each inv_8 output, the arrival at the inv_1 output is within the loaded-net bound on both edges} -constraints gate -body {
    arrival_verdicts [fanout_run ihp-sg13g2 60e-15] u_end {rise fall} $::irvex::path::loaded_net_bound
} -result {rise pass fall pass}

test path-10.9 {the 60 fF stand on each inv_8 output in both decks, and STA is told of them} -body {
    set result [fanout_run sky130A 60e-15]
    set playback [::irvex::read_file [file join [dict get $result decks rise playback] deck.sp]]
    set whole [::irvex::read_file [file join [dict get $result decks rise whole] deck.sp]]
    set script [::irvex::read_file [file join [file dirname [dict get $result decks rise playback]] path.run.tcl]]
    list [regexp -all -line {^cnet\d+ u_load\d/Y 0 6e-14$} $playback] [regexp -all -line {^cnet\d+ open\d 0 6e-14$} $whole] \
        [regexp -- {set net_loads \{open1 0\.06 } $script]
} -result {8 8 1}

# The measured reason of the loaded-net bound. The kit's own library, timed by the same run on the same bench, misses
# the whole-path bound at the net and at the inv_1 past it on both edges.

test path-10.10 {ihp-sg13g2: the kit's typ_1p20V_25C library misses the whole-path bound with 60 fF on each inv_8 output} -body {
    set result [fanout_run ihp-sg13g2 60e-15 [dict get $ihp liberty]]
    list [lmap {edge verdict} [arrival_verdicts $result u_nand] {expr {$verdict eq "pass" ? "pass" : "miss"}}] \
        [lmap {edge verdict} [arrival_verdicts $result u_end] {expr {$verdict eq "pass" ? "pass" : "miss"}}]
} -result {{miss miss} {miss miss}}

test path-10.11 {the loaded-net bound passes 19.99 % and fails 20.01 %, on either side} -body {
    lmap value {119.99 120.01 80.01 79.99} {lindex [::irvex::path::within $value 100.0 $::irvex::path::loaded_net_bound] 1}
} -result {pass FAIL pass FAIL}

test path-10.12 {with 60 fF on each inv_8 output, the played-back deck agrees with the whole netlist and the SDF reads back, on both kits} -body {
    set result {}
    foreach name {sky130A ihp-sg13g2} {
        lassign [::irvex::path::report [fanout_run $name 60e-15]] lines failures
        lappend result [llength [lsearch -all -regexp $lines {^net loads open1 60 fF, .*open8 60 fF$}]] \
            [lsearch -all -inline -not -regexp $failures {: STA .* against SPICE .*, beyond 10 %$}]
    }
    set result
} -result {1 {} 1 {}}

# SINGLE FANOUT

# buf_1 drives one input of the cell, and an inv_1 follows it, on the sky130A sample. Each cell is timed on a rising
# input in its slowest side state. For xor2_1 B that is A high, which STA does not take on its own.
proc single_run {top} {
    set through [dict create \
        buf_xor2 {rise {-fall_through u_cell/X} fall {-rise_through u_cell/X}} buf_inv8 {} buf_nor3 {}]
    sample_run sky130A $top [expr {[dict get $through $top] eq "" ? {} : [dict create through [dict get $through $top]]}]
}

test path-11.1 {sky130A: buf_1 into xor2_1 B with A high, the arrival at the net is within the whole-path bound} -constraints gate -body {
    arrival_verdicts [single_run buf_xor2] u_cell rise
} -result {rise pass}

test path-11.2 {sky130A: buf_1 into xor2_1 B with A high, the arrival at the inv_1 output is within the whole-path bound} -constraints gate -body {
    arrival_verdicts [single_run buf_xor2] u_end rise
} -result {rise pass}

test path-11.3 {sky130A: buf_1 into inv_8 A, the arrival at the net is within the whole-path bound} -constraints gate -body {
    arrival_verdicts [single_run buf_inv8] u_cell rise
} -result {rise pass}

test path-11.4 {sky130A: buf_1 into inv_8 A, the arrival at the inv_1 output is within the whole-path bound} -constraints gate -body {
    arrival_verdicts [single_run buf_inv8] u_end rise
} -result {rise pass}

test path-11.5 {sky130A: buf_1 into nor3_4 C with A and B low, the arrival at the net is within the whole-path bound} -constraints gate -body {
    arrival_verdicts [single_run buf_nor3] u_cell rise
} -result {rise pass}

test path-11.6 {sky130A: buf_1 into nor3_4 C with A and B low, the arrival at the inv_1 output is within the whole-path bound} -constraints gate -body {
    arrival_verdicts [single_run buf_nor3] u_end rise
} -result {rise pass}

test path-11.7 {the xor2_1 path passes X falling with A held high, as through asks} -body {
    set result [single_run buf_xor2]
    set stage [lindex [dict get $result paths rise stages] 1]
    list [dict get $stage instance] [dict get $stage input_edge] [dict get $stage output_edge] \
        [llength [dict get $result decks rise corrections]] [dict get $result decks rise sides inputs s]
} -result {u_cell rise fall 1 1}

cleanupTests
