package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]

# POINTS

set switch $::irvex::erf::crossover
set below [expr {$switch - 1e-15}]
set above [expr {$switch + 1e-15}]
set near [list $below $switch $above [expr {-$below}] [expr {-$switch}] [expr {-$above}]]

set points(erf) [list 0 1e-10 -1e-10 0.1 0.5 1.5 2 2.5 3 4 5 6 {*}$near -0.1 -0.5 -1.5 -2 -2.5 -3 -4 -6]
set points(erfc) $points(erf)
set points(inverse) [list 0 1e-10 -1e-10 0.1 0.5 0.9 0.99 0.999999 [expr {1.0 - 2e-12}] \
    -0.1 -0.5 -0.9 -0.99 -0.999999 [expr {-(1.0 - 2e-12)}]]
set points(inverse_complement) {2e-12 2e-10 1e-6 0.0027 0.1 0.5 1 1.5 1.9 1.999 1e-100 1e-300}

set expected_lines 0
foreach function {erf erfc inverse inverse_complement} {
    incr expected_lines [llength $points($function)]
}

# SCIPY REFERENCE

# Run the Debian interpreter, which holds python3-scipy. The python3 first on PATH may be another one without scipy.
set python /usr/bin/python3
set script {
import sys
from scipy import special
for name, points in zip(("erf", "erfc", "erfinv", "erfcinv"), sys.argv[1:]):
    for point in points.split():
        print(name, point, repr(float(getattr(special, name)(float(point)))))
}

set scipy_names {erf erf erfc erfc erfinv inverse erfcinv inverse_complement}
set reference [dict create]
set reference_problem ""
if {![file executable $python]} {
    set reference_problem "$python is missing, install python3 and python3-scipy"
} elseif {[catch {exec $python -c $script $points(erf) $points(erfc) $points(inverse) $points(inverse_complement) 2>@1} output]} {
    if {[regexp {ImportError|ModuleNotFoundError} $output]} {
        set reference_problem "scipy is missing from $python, install the Debian package python3-scipy: $output"
    } else {
        set reference_problem "$python with python3-scipy failed: $output"
    }
} else {
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) (\S+) (\S+)$} $line -> name point value] || ![dict exists $scipy_names $name]
                || ![string is double -strict $value]} {
            set reference_problem "cannot read the python3-scipy line '$line'"
            break
        }
        dict set reference [dict get $scipy_names $name] $point $value
    }
}

# Relative error against scipy at every point, with an absolute floor where scipy gives exactly 0
proc worst_error {function} {
    global points reference
    set worst -1.0
    foreach point $points($function) {
        if {![dict exists $reference $function $point]} {
            return "no python3-scipy value for $function $point"
        }
        set expected [dict get $reference $function $point]
        set actual [::irvex::erf::$function $point]
        set scale [expr {$expected == 0.0 ? 1.0 : abs($expected)}]
        set error [expr {abs($actual - $expected) / $scale}]
        if {$error > $worst} {
            set worst $error
            set report "$function $point gives $actual against scipy's $expected, relative error $error"
        }
    }
    if {$worst > 1e-12} {
        return "worst point $report"
    }
    return ok
}

proc close_enough {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-12 * abs($expected)}
}
customMatch close close_enough

test reference-1.1 {python3-scipy answers for every point} -body {
    if {$reference_problem ne ""} {
        return $reference_problem
    }
    set count 0
    dict for {function values} $reference {
        incr count [dict size $values]
    }
    return $count
} -result $expected_lines

# FUNCTIONS

test erf-1.1 {erf agrees with scipy} -body {
    worst_error erf
} -result ok

test erf-1.2 {erfc agrees with scipy into the tail} -body {
    worst_error erfc
} -result ok

test erf-1.3 {inverse agrees with scipy's erfinv} -body {
    worst_error inverse
} -result ok

test erf-1.4 {inverse_complement agrees with scipy's erfcinv down to q = 1e-300} -body {
    worst_error inverse_complement
} -result ok

# SWITCH POINT

test erf-2.1 {either side of the switch point agrees with scipy} -body {
    set failures {}
    foreach function {erf erfc} {
        foreach point $near {
            set expected [dict get $reference $function $point]
            set actual [::irvex::erf::$function $point]
            if {abs($actual - $expected) > 1e-12 * abs($expected)} {
                lappend failures "$function $point gives $actual against scipy's $expected"
            }
        }
    }
    list [expr {$below < $switch && $switch < $above}] $failures
} -result {1 {}}

test erf-2.2 {erfc of a negative x is 2 - erfc of its size} -body {
    list [expr {[::irvex::erf::erfc -3] == 2.0 - [::irvex::erf::erfc 3]}] \
        [expr {[::irvex::erf::erfc -0.4] == 2.0 - [::irvex::erf::erfc 0.4]}]
} -result {1 1}

# ROUND TRIPS

test erf-3.1 {inverse undoes erf} -body {
    ::irvex::erf::inverse [::irvex::erf::erf 0.3]
} -match close -result 0.3

test erf-3.2 {inverse undoes erf in the tail} -body {
    ::irvex::erf::inverse [::irvex::erf::erf -2.2]
} -match close -result -2.2

test erf-3.3 {inverse_complement undoes erfc} -body {
    ::irvex::erf::inverse_complement [::irvex::erf::erfc 0.7]
} -match close -result 0.7

test erf-3.4 {inverse_complement undoes erfc far in the tail} -body {
    ::irvex::erf::inverse_complement [::irvex::erf::erfc 5.5]
} -match close -result 5.5

# ERRORS

test erf-4.1 {inverse of 1} -body {
    ::irvex::erf::inverse 1
} -returnCodes error -errorCode {IRVEX ARGS} -match glob -result {irvex: inverse erf needs -1 < y < 1*}

test erf-4.2 {inverse of -1} -body {
    ::irvex::erf::inverse -1
} -returnCodes error -errorCode {IRVEX ARGS} -match glob -result {irvex: inverse erf needs -1 < y < 1*}

test erf-4.3 {inverse of 1.5} -body {
    ::irvex::erf::inverse 1.5
} -returnCodes error -errorCode {IRVEX ARGS} -match glob -result {irvex: inverse erf needs -1 < y < 1*}

test erf-4.4 {inverse_complement of 0} -body {
    ::irvex::erf::inverse_complement 0
} -returnCodes error -errorCode {IRVEX ARGS} -match glob -result {irvex: inverse erfc needs 0 < q < 2*}

test erf-4.5 {inverse_complement of 2} -body {
    ::irvex::erf::inverse_complement 2
} -returnCodes error -errorCode {IRVEX ARGS} -match glob -result {irvex: inverse erfc needs 0 < q < 2*}

test erf-4.6 {inverse_complement of -1} -body {
    ::irvex::erf::inverse_complement -1
} -returnCodes error -errorCode {IRVEX ARGS} -match glob -result {irvex: inverse erfc needs 0 < q < 2*}

test erf-4.7 {erf of a word} -body {
    ::irvex::erf::erf abc
} -returnCodes error -errorCode {IRVEX ARGS} -match glob -result {irvex: erf argument 'abc' is not a finite number}

test erf-4.8 {erfc of an empty string} -body {
    ::irvex::erf::erfc ""
} -returnCodes error -errorCode {IRVEX ARGS} -match glob -result {irvex: erfc argument '' is not a finite number}

cleanupTests
