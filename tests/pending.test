package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

# ROWS

test pending-1.1 {rows are keys and reasons, comments and blank lines aside} -body {
    ::irvex::pending::parse "# open items\n\nbrief:noise:command  not built yet\nsky130-ci:liberty:inv_2/hot_1v2/present  12 % off\n" pending
} -result {{brief:noise:command {not built yet} 3} {sky130-ci:liberty:inv_2/hot_1v2/present {12 % off} 4}}

test pending-1.2 {a row with no reason is refused} -body {
    ::irvex::pending::parse "brief:noise:command\n" pending
} -returnCodes error -match glob -result {irvex: pending:1: a row is a key and a reason*}

test pending-1.3 {a key with no check is refused} -body {
    ::irvex::pending::parse "noise  not built yet\n" pending
} -returnCodes error -match glob -result {irvex: pending:1: key 'noise' is not NAME:CHECK*}

test pending-1.4 {a row that starts with a blank is refused} -body {
    ::irvex::pending::parse "  brief:noise  not built yet\n" pending
} -returnCodes error -match glob -result {irvex: pending:1: *}

# ACCURACY ROWS

test pending-2.1 {a missed arc may not stand on the list} -body {
    ::irvex::pending::accuracy_rows [::irvex::pending::parse "brief:path  not built\nsky130-ci:arcs:inv_8/tt_025C_1v80  34 %\n" pending]
} -result {{sky130-ci:arcs:inv_8/tt_025C_1v80 {34 %} 2}}

test pending-2.2 {a missed kit median may not stand on the list} -body {
    llength [::irvex::pending::accuracy_rows [::irvex::pending::parse "sky130-ci:reference  26 %\n" pending]]
} -result 1

test pending-2.3 {a left-out cell may stand on the list} -body {
    ::irvex::pending::accuracy_rows [::irvex::pending::parse "sky130-ci:liberty:inv_8/tt_025C_1v80/present  34 % between points\n" pending]
} -result {}

test pending-2.4 {the command fails on an accuracy row and on a missing list} -body {
    set file [makeFile "sky130-ci:arcs  off\n" pending_accuracy]
    set irvex [file join $::irvex::root bin irvex]
    list [catch {exec [info nameofexecutable] $irvex pending $file 2>@1}] \
        [catch {exec [info nameofexecutable] $irvex pending [file join [temporaryDirectory] nokit] 2>@1}]
} -result {1 1}

cleanupTests
file delete -force [temporaryDirectory]
