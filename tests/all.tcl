set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# LISTED MISSES
set listed {}
set pending [file join $root signoff pending]
if {[file exists $pending]} {
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[regexp {^test:([^:\s]+):(\S+)} $line -> file name]} {
            lappend listed $file:$name
        }
    }
    close $channel
}

# FILES TO RUN
set files [lsort [glob -directory $here *.test]]
if {[llength $argv] > 0} {
    set chosen {}
    foreach {option name} $argv {
        if {$option ne "-file" || $name eq ""} {
            puts stderr "usage: tclsh tests/all.tcl ?-file NAME.test ...?"
            exit 2
        }
        set path [file join $here $name]
        if {[file dirname $name] ne "." || [file extension $name] ne ".test" || ![file isfile $path]} {
            puts stderr "no test file $name in [file tail $here]/"
            exit 2
        }
        if {$path ni $chosen} {
            lappend chosen $path
        }
    }
    set files $chosen
}

# RUN THE FILES
set passed 0
set failed 0
set misses {}
set stale {}
set broken {}
foreach file $files {
    set tail [file tail $file]
    set started [clock milliseconds]
    catch {exec [info nameofexecutable] $file 2>@1} output
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$tail: no tcltest summary (crashed or garbled)"
        incr failed
        continue
    }
    if {$skip > 0} {
        lappend broken "$tail: $skip skipped"
        incr failed $skip
    }
    set failing [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    set failing [lmap {line name} $failing {set name}]
    if {[llength $failing] != $fail} {
        lappend broken "$tail: $fail failed but [llength $failing] named"
        incr failed
    }
    incr passed $pass
    foreach name $failing {
        if {"$tail:$name" in $listed} {
            lappend misses "$tail:$name"
        } else {
            incr failed
        }
    }
    foreach entry $listed {
        lassign [split $entry :] listed_file listed_name
        if {$listed_file eq $tail && $listed_name ni $failing} {
            if {[regexp -line "^\\+\\+\\+\\+ $listed_name PASSED" $output] || ![regexp -line "^==== $listed_name " $output]} {
                lappend stale $entry
            }
        }
    }
    puts [format "%s: %d passed, %d failed in %.1f s" $tail $pass $fail $seconds]
}

# SUMMARY
foreach entry $misses {
    puts "listed miss: test:$entry"
}
foreach entry $stale {
    puts "listed in signoff/pending but not failing, so remove its row: test:$entry"
    incr failed
}
foreach line $broken {
    puts "broken: $line"
}
puts "[expr {$passed}] passed, $failed failed"
exit [expr {$failed > 0}]
