package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]

set names {delay_up slew_up delay_down slew_down}
set slews {1e-11 1.5e-09}
set loads {5e-16 7.69143e-14}

proc log_lines {lines} {
    join [concat {"Circuit: * irvex arc" "Note: Simulation executed from .control section"} $lines] \n
}

set complete [log_lines {
    "irvex_point 0 1e-11 5e-16 1.7395E-11 9.0E-12 8.27281E-11 6.8E-11 0"
    "irvex_point 0 1e-11 7.69143e-14 2.1E-10 2.0E-10 5.0E-10 4.0E-10 1"
    "irvex_point 0 1.5e-9 5e-16 4.7E-10 1.5E-10 1.0E-09 1.8E-10 0"
    "irvex_point 0 1.5e-9 7.69143e-14 1.3E-09 7.0E-10 4.6E-09 5.0E-09 2"
}]

# COMPLETE LOGS

test measure-1.1 {a complete log gives every point with its values} -body {
    set points [::irvex::measure::parse $complete deck.log point $names 1 $slews $loads]
    list [dict get $points 0 0 0 delay_up] [dict get $points 0 1 1 slew_down] [dict get $points 0 0 1 tries]
} -result {1.7395e-11 5e-9 1}

test measure-1.2 {ngspice's six digits still find the index point} -body {
    set text [string map {7.69143e-14 7.69143E-14} $complete]
    dict size [dict get [::irvex::measure::parse $text deck.log point $names 1 $slews $loads] 0]
} -result 2

test measure-1.3 {a negative delay of a slow ramp is kept} -body {
    set text [string map {"4.7E-10 1.5E-10" "-4.7E-12 1.5E-10"} $complete]
    dict get [::irvex::measure::parse $text deck.log point $names 1 $slews $loads] 0 1 0 delay_up
} -result -4.7e-12

test measure-1.4 {a slew just past zero is taken} -body {
    set text [string map {"9.0E-12" "1e-30"} $complete]
    dict get [::irvex::measure::parse $text deck.log point $names 1 $slews $loads] 0 0 0 slew_up
} -result 1e-30

test measure-1.5 {the window lines of each transient are passed over} -body {
    set text "$complete\nirvex_window 0 up 1e-11 5e-16 2.41446E-10 3.01807E-13 8.64918E-05 3.83058E-09"
    dict size [dict get [::irvex::measure::parse $text deck.log point $names 1 $slews $loads] 0]
} -result 2

# FAILED OR GARBLED LOGS

test measure-2.1 {a failed measure fails the run} -body {
    set text [log_lines {" meas tran delay_up trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1 failed!"}]
    ::irvex::measure::parse $text deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {irvex: deck.log:3: *failed!*}

test measure-2.2 {an ngspice error fails the run} -body {
    ::irvex::measure::parse "[log_lines {}]\nError: &delay_up: no such variable." deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {irvex: deck.log:*Error*}

test measure-2.3 {an unsettled window fails the run} -body {
    ::irvex::measure::parse "$complete\nirvex_unsettled 0 1.5e-9 7.69143e-14" deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*irvex_unsettled*}

test measure-2.4 {a missing point fails} -body {
    set lines [lrange [split $complete \n] 0 end-1]
    ::irvex::measure::parse [join $lines \n] deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*case 0 has no measure at slew 1.5e-09 and load 7.69143e-14}

test measure-2.5 {a point measured twice fails} -body {
    ::irvex::measure::parse "$complete\nirvex_point 0 1e-11 5e-16 1E-11 1E-11 1E-11 1E-11 0" deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*measured twice}

test measure-2.6 {a garbled value fails} -body {
    ::irvex::measure::parse [string map {8.27281E-11 8.27x81E-11} $complete] deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*'8.27x81E-11' is not a number}

test measure-2.7 {a short line fails} -body {
    ::irvex::measure::parse [string map {"6.8E-11 0" "6.8E-11"} $complete] deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*has 7 fields, not 8}

test measure-2.8 {a point off the index fails} -body {
    ::irvex::measure::parse [string map {"1e-11 5e-16" "1e-11 6e-16"} $complete] deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*is not on the deck's index}

test measure-2.9 {a case beyond the deck's cases fails} -body {
    ::irvex::measure::parse "$complete\nirvex_point 1 1e-11 5e-16 1E-11 1E-11 1E-11 1E-11 0" deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*case '1' is not one of the deck's 1 cases}

test measure-2.10 {a zero slew fails} -body {
    ::irvex::measure::parse [string map {"9.0E-12" "0"} $complete] deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*slew_up is 0*}

test measure-2.11 {an empty log fails} -body {
    ::irvex::measure::parse "" deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*case 0 has no measure*}

test measure-2.12 {a line of another kind fails} -body {
    ::irvex::measure::parse "$complete\nirvex_charge 0 1e-11 5e-16 1E-15 1E-15 0" deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*unexpected line*}

test measure-2.13 {an unknown irvex line fails} -body {
    ::irvex::measure::parse "$complete\nirvex_drive 0 up 8.64918E-05" deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*unexpected line 'irvex_drive 0 up 8.64918E-05'}

test measure-2.14 {a negative case fails} -body {
    ::irvex::measure::parse "$complete\nirvex_point -1 1e-11 5e-16 1E-11 1E-11 1E-11 1E-11 0" deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*case '-1' is not one of the deck's 1 cases}

test measure-2.15 {a negative count of tries fails} -body {
    ::irvex::measure::parse [string map {"6.8E-11 0" "6.8E-11 -1"} $complete] deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*tries '-1' is not a whole number of at least 0}

test measure-2.16 {a fractional count of tries fails} -body {
    ::irvex::measure::parse [string map {"6.8E-11 0" "6.8E-11 1.5"} $complete] deck.log point $names 1 $slews $loads
} -returnCodes error -match glob -result {*tries '1.5' is not a whole number of at least 0}

# INDEX MATCH

test measure-3.1 {a value just inside the relative tolerance matches} -body {
    ::irvex::measure::nearest {1e-11 2e-11} [expr {2e-11 * (1 + 0.9e-5)}]
} -result 1

test measure-3.2 {a value just past the relative tolerance does not} -body {
    ::irvex::measure::nearest {1e-11 2e-11} [expr {2e-11 * (1 + 1.1e-5)}]
} -result -1

# UNMEASURED EDGES

set unmeasured [string map {"1.7395E-11 9.0E-12" "unsettled unsettled"} $complete]

test measure-4.1 {an edge printed as unmeasured is kept as the word when the caller allows it} -body {
    set points [::irvex::measure::parse $unmeasured deck.log point $names 1 $slews $loads unsettled]
    list [dict get $points 0 0 0 delay_up] [dict get $points 0 0 0 slew_up] [dict get $points 0 0 0 delay_down]
} -result {unsettled unsettled 8.27281e-11}

test measure-4.2 {the word fails where the caller does not allow it} -body {
    ::irvex::measure::parse $unmeasured deck.log point $names 1 $slews $loads
} -returnCodes error -result {irvex: deck.log:3: point field 'unsettled' is not a number}

test measure-4.3 {the word never stands for a case, slew or load} -body {
    ::irvex::measure::parse [string map {"irvex_point 0 1e-11 5e-16" "irvex_point 0 unsettled 5e-16"} $complete] \
        deck.log point $names 1 $slews $loads unsettled
} -returnCodes error -result {irvex: deck.log:3: point field 'unsettled' is not a number}

cleanupTests
