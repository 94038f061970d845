package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

set kit [::irvex::kit::load sky130A]

proc deck {name kind rows count} {
    dict create name $name kind $kind rows $rows count $count
}

proc summary {pieces} {
    lmap piece $pieces {
        list [dict get $piece name] [dict get $piece first] [dict get $piece last] [dict get $piece count]
    }
}

# SLEW BLOCKS

test schedule-1.1 {rows are shared out in blocks that differ by at most one row} -body {
    list [::irvex::schedule::blocks 13 3] [::irvex::schedule::blocks 4 4] [::irvex::schedule::blocks 7 1]
} -result {{{0 4} {5 8} {9 12}} {{0 0} {1 1} {2 2} {3 3}} {{0 6}}}

# PLANNER

test schedule-1.2 {a deck of extension rows is split from its first row on} -body {
    set extension [dict merge [deck E/inv_extension1 arc 4 400] {base 13}]
    summary [::irvex::schedule::plan [list $extension] 2 0.07]
} -result {{E/inv_extension1 13 14 200} {E/inv_extension1 15 16 200}}

# Three workers share 1800 transients, so the share is 600. The 1000-transient deck needs two pieces.
set decks [list [deck B/inv arc 10 1000] [deck A/xor arc 5 500] [deck C/nand arc 3 294] [deck D/capacitance capacitance 1 6]]

test schedule-2.1 {a deck past the share is split by slew rows and every piece runs longest first} -body {
    summary [::irvex::schedule::plan $decks 3 0.07]
} -result {{A/xor 0 4 500} {B/inv 0 4 500} {B/inv 5 9 500} {C/nand 0 2 294} {D/capacitance 0 0 6}}

test schedule-2.2 {the plan does not depend on the order of its decks} -body {
    expr {[summary [::irvex::schedule::plan [lreverse $decks] 3 0.07]] eq [summary [::irvex::schedule::plan $decks 3 0.07]]}
} -result 1

# No piece may hold more transients than the share, unless it is a single slew row.
set planner_check {
    set decks [list [dict create name inv kind arc rows 25 count 1250] [dict create name xor kind arc rows 13 count 676] \
        [dict create name nand kind arc rows 13 count 338] [dict create name buf kind arc rows 13 count 338]]
    set share [expr {2602 / 4.0}]
    set over {}
    foreach piece [::irvex::schedule::plan $decks 4 0.07] {
        if {[dict get $piece count] > $share && [dict get $piece last] > [dict get $piece first]} {
            lappend over [dict get $piece name]:[dict get $piece count]
        }
    }
    set over
}

test schedule-2.3 {no piece of the plan holds more than the share} -body {
    eval $planner_check
} -result {}

test schedule-2.4 {the planner case fails with splitting switched off} -body {
    set copy [file join [temporaryDirectory] schedule_no_split.tcl]
    exec patch --quiet --output=$copy [file join $here .. lib irvex schedule.tcl] [file join $here faults no_deck_split.patch]
    set child [interp create]
    try {
        $child eval [list source [file join $here .. lib irvex irvex.tcl]]
        $child eval [list source $copy]
        $child eval $planner_check
    } finally {
        interp delete $child
    }
} -result {inv:1250 xor:676}

test schedule-2.5 {a deck of exactly the share stays whole and one transient more splits it} -body {
    set at [::irvex::schedule::plan [list [deck big arc 4 400] [deck small arc 4 400]] 2 0.07]
    set past [::irvex::schedule::plan [list [deck big arc 4 404] [deck small arc 4 396]] 2 0.07]
    list [summary $at] [summary $past]
} -result {{{big 0 3 400} {small 0 3 400}} {{small 0 3 396} {big 0 1 202} {big 2 3 202}}}

test schedule-2.6 {a capacitance deck is never split} -body {
    summary [::irvex::schedule::plan [list [deck cap capacitance 1 100] [deck tiny arc 2 2]] 4 0.07]
} -result {{cap 0 0 100} {tiny 0 1 2}}

# The capacitance deck of two rows holds four times the share and the arc deck beside it has two rows too.
test schedule-2.6b {a capacitance deck of two rows stays whole past the share} -body {
    summary [::irvex::schedule::plan [list [deck cap capacitance 2 100] [deck tiny arc 2 2]] 4 0.07]
} -result {{cap 0 1 100} {tiny 0 1 2}}

test schedule-2.7 {a deck is never split finer than its slew rows} -body {
    summary [::irvex::schedule::plan [list [deck wide arc 2 1000] [deck small arc 1 10]] 8 0.07]
} -result {{wide 0 0 500} {wide 1 1 500} {small 0 0 10}}

test schedule-2.8 {ties in length are ordered by name and piece} -body {
    summary [::irvex::schedule::plan [list [deck second arc 1 10] [deck first arc 1 10]] 1 0.07]
} -result {{first 0 0 10} {second 0 0 10}}

test schedule-2.9 {a garbled deck list is refused} -body {
    lmap arguments [list [list {} 2 0.07] [list [list [deck a arc 3 10]] 2 0.07] [list [list [dict create name a kind arc rows 2]] 2 0.07] \
            [list [list [deck a arc 2 10] [deck a arc 2 10]] 2 0.07] [list [list [deck a arc 2 10]] 0 0.07]] {
        catch {::irvex::schedule::plan {*}$arguments} message
        set message
    }
} -result {{irvex: a plan needs at least one deck} {irvex: deck a: 10 transients do not fill 3 slew rows} {irvex: deck 'name a kind arc rows 2' has no count} {irvex: deck a is planned twice} {irvex: a plan needs a whole number of workers, not '0'}}

# WEIGHTS

# Two workers share a fa_1 deck of weight 2 and an inv_1 deck of the same 400 transients, so the share is 600
# weighted transients and only the heavier deck is split.
test schedule-2.10 {a weighted deck splits where an unweighted one of the same count does not} -body {
    set heavy [dict merge [deck fa arc 4 400] {weight 2}]
    set plan [::irvex::schedule::plan [list $heavy [deck inv arc 4 400]] 2 0.07]
    list [summary $plan] [lmap piece $plan {format %.0f [expr {[dict get $piece estimate] / 0.07}]}]
} -result {{{fa 0 1 200} {fa 2 3 200} {inv 0 3 400}} {400 400 400}}

test schedule-2.11 {a weight that is not a positive number is refused} -body {
    lmap weight {0 -1 heavy} {
        catch {::irvex::schedule::plan [list [dict merge [deck fa arc 2 10] [list weight $weight]]] 2 0.07} message
        set message
    }
} -result {{irvex: deck fa: weight '0' is not a positive number} {irvex: deck fa: weight '-1' is not a positive number} {irvex: deck fa: weight 'heavy' is not a positive number}}

test schedule-2.12 {the kit weighs fa_1 above one and every other cell at one} -body {
    list [expr {[::irvex::kit::transient_weight $kit sky130_fd_sc_hd__fa_1] > 1}] \
        [::irvex::kit::transient_weight $kit sky130_fd_sc_hd__inv_1]
} -result {1 1}

# SPLIT DECKS

# xor2_1 A at tt_025C_1v80 on three slews and two loads, written whole and in two pieces. Every window is
# sized from its own point, so the pieces must print exactly the values of the whole deck.
set corner [::irvex::kit::corner $kit tt_025C_1v80]
set plan [::irvex::characterise::prepare $kit sky130_fd_sc_hd__xor2_1]
dict set plan slews [lrange [dict get $plan slews] 4 6]
dict set plan loads [lrange [dict get $plan loads] 5 6]
dict set plan output_loads X [dict get $plan loads]
set arc [lsearch -inline -index 1 [::irvex::characterise::decks $kit $corner $plan] */arc_A]

proc write_block {name first last} {
    global kit corner plan arc
    set folder [file join [temporaryDirectory] split $name]
    ::irvex::characterise::write_piece $folder $kit $corner $plan [dict merge $arc [dict create first $first last $last]]
    return $folder
}

# Every value as case, slew row, load column, name and value, sorted
proc flat {points} {
    set entries {}
    dict for {case rows} $points {
        dict for {i columns} $rows {
            dict for {j values} $columns {
                dict for {name value} $values {
                    lappend entries [list $case $i $j $name $value]
                }
            }
        }
    }
    lsort $entries
}

test schedule-3.1 {a deck written whole and split gives identical values} -body {
    set whole [write_block whole 0 2]
    set first [write_block first 0 0]
    set second [write_block second 1 2]
    set status [::irvex::pool::run [list $whole $first $second] 3]
    foreach folder [list $whole $first $second] {
        if {[dict get $status $folder status] != 0} {
            error "ngspice exited [dict get $status $folder status] in $folder"
        }
    }
    set together [flat [::irvex::model::points $plan A X [list [list $whole 0 2]]]]
    set apart [flat [::irvex::model::points $plan A X [list [list $second 1 2] [list $first 0 0]]]]
    list [llength $together] [expr {$together eq $apart}]
} -result {60 1}

# Logs of each block as the split decks print them
proc block_log {name rows} {
    global plan
    set folder [file join [temporaryDirectory] blocks $name]
    set lines {}
    foreach case {0 1} {
        foreach i $rows {
            foreach load [dict get $plan output_loads X] {
                lappend lines "irvex_point $case [::irvex::deck::number [lindex [dict get $plan slews] $i]] [::irvex::deck::number $load] 1e-10 2e-10 3e-10 4e-10 0"
            }
        }
    }
    ::irvex::write_file [file join $folder deck.log] [join $lines \n]\n
    return $folder
}

test schedule-3.2 {pieces that leave out a slew row fail} -body {
    ::irvex::model::points $plan A X [list [list [block_log low {0}] 0 0] [list [block_log high {2}] 2 2]]
} -returnCodes error -result {irvex: the deck pieces of A to X cover 2 of 3 slew rows}

test schedule-3.3 {pieces that hold a slew row twice fail} -body {
    ::irvex::model::points $plan A X [list [list [block_log lower {0 1}] 0 1] [list [block_log upper {1 2}] 1 2]]
} -returnCodes error -match glob -result {irvex: */upper/deck.log: slew row 1 of A to X is in two deck pieces}

test schedule-3.4 {a piece whose rows lie outside the index fails} -body {
    ::irvex::model::points $plan A X [list [list [block_log outside {0}] 3 3]]
} -returnCodes error -match glob -result {irvex: */outside/deck.log: rows 3 to 3 lie outside the 3 slews of the index}

# CASES OF TWO OUTPUTS

# A COUT case of fa_1 ends on the greatest load. A SUM case after it must print exactly what it prints alone,
# so no load may stay on COUT from the case before.
test schedule-3.5 {a fa_1 SUM case prints the same values after a COUT case as alone} -body {
    set adder [::irvex::characterise::prepare $kit sky130_fd_sc_hd__fa_1]
    set header [dict get $adder header]
    set data [dict get $adder cell_data]
    set cout [dict create related B output COUT side {A 0 CIN 1} sense positive_unate]
    set sum [dict create related B output SUM side {A 0 CIN 1} sense negative_unate]
    set loads {5e-16 1.5565e-13}
    set base [makeDirectory outputs]
    set folders {}
    foreach {name cases} [list after [list $cout $sum] alone [list $sum]] {
        set folder [file join $base $name]
        ::irvex::write_file [file join $folder deck.sp] [::irvex::deck::arc $kit $corner $header sky130_fd_sc_hd__fa_1 $data $cases {5.31329e-11} $loads]
        ::irvex::write_file [file join $folder .spiceinit] [::irvex::deck::spiceinit $kit]
        lappend folders $folder
    }
    set status [::irvex::pool::run $folders 2]
    set values {}
    foreach folder $folders index {1 0} count {2 1} {
        if {[dict get $status $folder status] != 0} {
            error "ngspice exited [dict get $status $folder status] in $folder"
        }
        set log [file join $folder deck.log]
        set points [::irvex::measure::parse [::irvex::read_file $log] $log point {delay_up slew_up delay_down slew_down} $count {5.31329e-11} $loads]
        lappend values [dict get $points $index]
    }
    expr {[lindex $values 0] eq [lindex $values 1]}
} -result 1

# RATIO

test schedule-4.1 {the ratio is the wall time over the summed time per worker plus one load} -body {
    ::irvex::schedule::ratio 130.0 800.0 8 5.0
} -result 1.2380952380952381

test schedule-4.2 {a garbled time or worker count is refused} -body {
    lmap arguments {{12x 800 8 5} {130 -1 8 5} {130 800 0 5} {130 0 8 0}} {
        catch {::irvex::schedule::ratio {*}$arguments} message
        set message
    }
} -result {{irvex: scheduling ratio: wall time '12x' is not a time} {irvex: scheduling ratio: summed time '-1' is not a time} {irvex: scheduling ratio: '0' is not a number of workers} {irvex: scheduling ratio: no ngspice time was measured}}

# BENCHMARK

# Two decks of 5 s load each and 800 s in all, on 8 workers: the ideal is 105 s.
proc benchmark {name wall} {
    set path [file join [temporaryDirectory] benchmark $name]
    ::irvex::schedule::write_benchmark $path [dict create measured 1 decks 2 loading 10.0 simulating 790.0 total 800.0] $wall 8
    return $path
}

test schedule-5.1 {a ratio just inside the limit passes and prints its figures} -body {
    ::irvex::schedule::judge_benchmark [benchmark inside 136.4] 1.3
} -result {scheduling ratio 1.30 (limit 1.3): 136.4 s wall against 800.0 s summed ngspice time over 8 workers plus one model load of 5.0 s}

test schedule-5.2 {a ratio just past the limit fails} -body {
    ::irvex::schedule::judge_benchmark [benchmark past 136.6] 1.3
} -returnCodes error -errorCode {IRVEX TIME} -match glob -result {irvex: scheduling ratio 1.30 (limit 1.3): 136.6 s wall *, over the limit}

test schedule-5.3 {a missing, garbled or unmeasured benchmark fails} -body {
    set garbled [file join [temporaryDirectory] benchmark garbled]
    ::irvex::write_file $garbled "wall 130 workers\n"
    set unmeasured [file join [temporaryDirectory] benchmark unmeasured]
    ::irvex::schedule::write_benchmark $unmeasured [dict create measured 0 unmeasured {a/deck.log}] 130.0 8
    set lacking [file join [temporaryDirectory] benchmark lacking]
    ::irvex::write_file $lacking "measured 1 wall 130 workers 8 loading 10 total 800\n"
    lmap path [list [file join [temporaryDirectory] benchmark none] $garbled $unmeasured $lacking] {
        catch {::irvex::schedule::judge_benchmark $path 1.3} message
        string map [list [temporaryDirectory] TMP] $message
    }
} -result {{irvex: no benchmark TMP/benchmark/none: run irvex fit first} {irvex: TMP/benchmark/garbled is not a benchmark of irvex fit} {irvex: TMP/benchmark/unmeasured: the ngspice time of the last fit was not measured, so its scheduling ratio is unknown} {irvex: TMP/benchmark/lacking gives no decks}}

test schedule-5.4 {a limit that is not a positive number is refused} -body {
    ::irvex::schedule::judge_benchmark [benchmark limit 130] 0
} -returnCodes error -result {irvex: scheduling limit '0' is not a positive number}

# The limit is read from the benchmark step that make check runs for each kit, so a raised Makefile value shows.
# The flags of a calling make are dropped, since this suite itself runs under make check. A wall of 141.75 s
# against the ideal 105 s is a ratio of 1.35.
test schedule-5.5 {the limit of make check fails a ratio of 1.35} -body {
    lmap kit {sky130A ihp-sg13g2} {
        set command [exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -s -n -C [file join $here ..] benchmark KIT=$kit]
        if {![regexp {\sbenchmark -kit \S+ -limit (\S+)\s*$} $command -> limit]} {
            error "no -limit in the benchmark step of make check: $command"
        }
        list [catch {::irvex::schedule::judge_benchmark [benchmark make_limit_$kit 141.75] $limit} message] \
            [string match "*, over the limit" $message]
    }
} -result {{1 1} {1 1}}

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

test schedule-6.1 {the marks of every log are summed} -body {
    set times [::irvex::schedule::ngspice_times [list [deck_log one {4.867 36.565}] [deck_log two {5.133 12.435}]]]
    list [dict get $times measured] [dict get $times decks] [format %.3f [dict get $times loading]] [format %.3f [dict get $times simulating]] \
        [format %.3f [dict get $times total]]
} -result {1 2 10.000 39.000 49.000}

test schedule-6.2 {a log without its two marks leaves the figures unmeasured} -body {
    set folders [list [deck_log whole {4.867 36.565}] [deck_log single {4.9}] [deck_log none {}] [makeDirectory absent]]
    set times [::irvex::schedule::ngspice_times $folders]
    list [dict get $times measured] [lmap log [dict get $times unmeasured] {file tail [file dirname $log]}] \
        [::irvex::schedule::time_lines $times 20.0 2]
} -match glob -result {0 {single none absent} {{ngspice time summed over decks: not measured, because 3 deck logs lack their two rusage marks (first: *single/deck.log)}}}

test schedule-6.3 {a garbled or backward mark leaves the figures unmeasured} -body {
    lmap marks {{4.867 3x.5} {36.5 4.8} {4.8 36.5 40.1}} {
        dict get [::irvex::schedule::ngspice_times [list [deck_log garbled {*}[list $marks]]]] measured
    }
} -result {0 0 0}

test schedule-6.4 {measured figures are printed with their split and the scheduling ratio} -body {
    ::irvex::schedule::time_lines [dict create measured 1 decks 2 loading 10.0 simulating 39.0 total 49.0] 20.0 2
} -result {{ngspice time summed over 2 decks: 49.0 s, of which 10.0 s loading models and 39.0 s in the case loops of transients and DC probes} {scheduling ratio 0.68: 20.0 s wall against 49.0 s summed over 2 workers plus one model load of 5.0 s}}

test schedule-6.5 {a sum just past the wall time times the workers fails} -body {
    set times [dict create measured 1 loading 10.0 simulating 30.1 total 40.1]
    ::irvex::schedule::check_times $times 20.0 2
} -returnCodes error -result {irvex: ngspice time summed over decks is 40.1 s, more than the pool's 20.0 s of wall time on 2 workers (40.0 s)}

test schedule-6.6 {a sum just inside the wall time times the workers passes} -body {
    ::irvex::schedule::check_times [dict create measured 1 loading 10.0 simulating 29.9 total 39.9] 20.0 2
} -result {}

foreach name {split blocks benchmark schedule_no_split.tcl} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
file delete -force [temporaryDirectory]
