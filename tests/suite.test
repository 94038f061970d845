package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

# A copy of the runner beside three small test files: one passes, one fails as a listed miss and one fails
# unlisted.
proc suite {name} {
    set root [makeDirectory suite_$name]
    set tests [file join $root tests]
    file mkdir $tests [file join $root signoff]
    file copy -force [file join $::here all.tcl] $tests
    set header "package require tcltest 2.5\nnamespace import ::tcltest::*\n"
    foreach {file body} {
        good.test {test good-1.1 {passes} -body {expr 1} -result 1}
        listed.test {test listed-1.1 {fails as a listed miss} -body {expr 1} -result 2}
        bad.test {test bad-1.1 {fails unlisted} -body {expr 1} -result 2}
    } {
        set text "$header$body\ncleanupTests\n"
        set channel [open [file join $tests $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    set channel [open [file join $root signoff pending] w]
    puts $channel "test:listed.test:listed-1.1  fails on purpose"
    close $channel
    return $tests
}

# Exit status and the runner's own lines
proc runner {tests args} {
    set code [catch {exec [info nameofexecutable] [file join $tests all.tcl] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -regexp [split $output \n] {^(\S+\.test: \d+ passed|listed miss|broken|usage|no test file|\d+ passed, )}]
    list $code $lines
}

# ONE FILE

test suite-1.1 {-file runs the named file alone} -body {
    runner [suite one] -file good.test
} -result {0 {{good.test: 1 passed, 0 failed in *} {1 passed, 0 failed}}} -match glob

test suite-1.2 {a named file's listed miss is printed and does not fail} -body {
    runner [suite listed] -file listed.test
} -result {0 {{listed.test: 0 passed, 1 failed in *} {listed miss: test:listed.test:listed-1.1} {0 passed, 0 failed}}} -match glob

test suite-1.3 {a named file that fails unlisted fails the run} -body {
    lindex [runner [suite bad] -file bad.test] 0
} -result 1

test suite-1.4 {two files named run in the order given and a repeated name runs once} -body {
    set lines [lindex [runner [suite two] -file listed.test -file good.test -file listed.test] 1]
    lmap line $lines {lindex [split $line :] 0}
} -result {listed.test good.test {listed miss} {1 passed, 0 failed}}

# EVERY FILE

test suite-2.1 {with no option every file runs and the unlisted failure fails the run} -body {
    set result [runner [suite every]]
    list [lindex $result 0] [lmap line [lindex $result 1] {lindex [split $line :] 0}]
} -result {1 {bad.test good.test listed.test {listed miss} {1 passed, 1 failed}}}

# BAD OPTIONS

test suite-3.1 {a missing, mistyped or foreign file name is refused} -body {
    set tests [suite names]
    lmap name {none.test good tests/good.test ../tests/good.test} {
        runner $tests -file $name
    }
} -result {{1 {{no test file none.test in tests/}}} {1 {{no test file good in tests/}}} {1 {{no test file tests/good.test in tests/}}} {1 {{no test file ../tests/good.test in tests/}}}}

test suite-3.2 {an unknown option or a -file without its name is refused} -body {
    set tests [suite options]
    list [runner $tests -files good.test] [runner $tests -file]
} -result {{1 {{usage: tclsh tests/all.tcl ?-file NAME.test ...?}}} {1 {{usage: tclsh tests/all.tcl ?-file NAME.test ...?}}}}

cleanupTests
file delete -force [temporaryDirectory]
