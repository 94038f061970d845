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
    ::irvex::characterise::positions {0.01 1.5} 1e-9 {1e-11 5e-10 1.5e-9}
} -result {0 2}

test characterise-1.5 {a group point missing from the measured index is refused} -body {
    ::irvex::characterise::positions {0.02} 1e-9 {1e-11 1.5e-9}
} -returnCodes error -match glob -result {irvex: index point 0.02 is missing*}

test characterise-1.6 {a sub-table keeps rows as slews and columns as loads} -body {
    ::irvex::characterise::submatrix {{a b c} {d e f} {g h i}} {0 2} {1 2}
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

# FAILED RUNS

test characterise-3.1 {a window that does not settle leaves no fragment} -body {
    set build [makeDirectory failed_build]
    set ::irvex::deck::window_factor 0.01
    set ::irvex::deck::retries 0
    set corner [::irvex::kit::corner $kit tt_025C_1v80]
    set result [::irvex::characterise::run $build $kit [list $corner] sky130_fd_sc_hd__inv_1 2]
    list [llength [dict get $result failures]] [string match *irvex_unsettled* [lindex [dict get $result failures] 0 2]] \
        [file exists [::irvex::characterise::fragment_path $build $kit $corner sky130_fd_sc_hd__inv_1]]
} -cleanup {
    set ::irvex::deck::window_factor 6
    set ::irvex::deck::retries 4
} -result {1 1 0}

# TIME FIGURES

# Two rusage marks as ngspice 45 prints them: after the model load and at the end of the control block.
proc deck_log {name marks} {
    set folder [makeDirectory $name]
    set lines {"Circuit: * irvex arc"}
    foreach mark $marks {
        lappend lines "Total elapsed time (seconds) = $mark " "Total DRAM available = 24103.809 MB."
    }
    ::irvex::write_file [file join $folder deck.log] [join $lines \n]\n
    return $folder
}

test characterise-4.1 {the marks of every log are summed} -body {
    set times [::irvex::characterise::ngspice_times [list [deck_log one {4.867 36.565}] [deck_log two {5.133 12.435}]]]
    list [dict get $times measured] [format %.3f [dict get $times loading]] [format %.3f [dict get $times simulating]] \
        [format %.3f [dict get $times total]]
} -result {1 10.000 39.000 49.000}

test characterise-4.2 {a log without its two marks leaves the figures unmeasured} -body {
    set folders [list [deck_log whole {4.867 36.565}] [deck_log single {4.9}] [deck_log none {}] [makeDirectory absent]]
    set times [::irvex::characterise::ngspice_times $folders]
    list [dict get $times measured] [lmap log [dict get $times unmeasured] {file tail [file dirname $log]}] \
        [::irvex::characterise::time_lines $times]
} -match glob -result {0 {single none absent} {{ngspice time summed over decks: not measured, because 3 deck logs lack their two rusage marks (first: *single/deck.log)}}}

test characterise-4.3 {a garbled or backward mark leaves the figures unmeasured} -body {
    lmap marks {{4.867 3x.5} {36.5 4.8} {4.8 36.5 40.1}} {
        dict get [::irvex::characterise::ngspice_times [list [deck_log garbled {*}[list $marks]]]] measured
    }
} -result {0 0 0}

test characterise-4.4 {measured figures are printed with their split} -body {
    ::irvex::characterise::time_lines [dict create measured 1 loading 10.0 simulating 39.0 total 49.0]
} -result {{ngspice time summed over decks: 10.0 s loading models, 39.0 s in the case loops of transients and DC probes}}

test characterise-4.5 {a sum just past the wall time times the workers fails} -body {
    set times [dict create measured 1 loading 10.0 simulating 30.1 total 40.1]
    ::irvex::characterise::check_times $times 20.0 2
} -returnCodes error -result {irvex: ngspice time summed over decks is 40.1 s, more than the pool's 20.0 s of wall time on 2 workers (40.0 s)}

test characterise-4.6 {a sum just inside the wall time times the workers passes} -body {
    ::irvex::characterise::check_times [dict create measured 1 loading 10.0 simulating 29.9 total 39.9] 20.0 2
} -result {}

cleanupTests
file delete -force [temporaryDirectory]
