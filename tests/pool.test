package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

# RUNS

test pool-1.1 {each run's exit status comes back by folder} -body {
    set good [makeDirectory good]
    set missing [makeDirectory missing]
    ::irvex::write_file [file join $good deck.sp] "* trivial deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    set status [::irvex::pool::run [list $good $missing] 2]
    list [dict get $status $good] [expr {[dict get $status $missing] != 0}] \
        [regexp {v\(a\) = 1} [::irvex::read_file [file join $good deck.log]]]
} -result {0 1 1}

test pool-1.2 {more workers than runs still ends} -body {
    set good [makeDirectory alone]
    ::irvex::write_file [file join $good deck.sp] "* trivial deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    dict get [::irvex::pool::run [list $good] 8] $good
} -result 0

# WORKERS

test pool-2.1 {one worker is the least} -body {
    ::irvex::pool::workers 1
} -result 1

test pool-2.2 {no worker is refused} -body {
    ::irvex::pool::workers 0
} -returnCodes error -match glob -result {irvex: -jobs '0' is not a whole number of at least 1}

test pool-2.3 {a garbled count is refused} -body {
    ::irvex::pool::workers 2x
} -returnCodes error -match glob -result {irvex: -jobs '2x'*}

cleanupTests
file delete -force [temporaryDirectory]
