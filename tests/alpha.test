package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]

# FIXTURES

# Points {vdd slew delay} of equation (3) over a grid of supplies and slews
proc synthetic {vth alpha k1 k2 {supplies {0.9 1.2 1.35 1.65 1.8}} {slews {10e-12 20e-12 30e-12 40e-12}}} {
    set points {}
    foreach vdd $supplies {
        foreach slew $slews {
            lappend points [list $vdd $slew [expr {$k1 * $slew + $k2 * $vdd / pow($vdd - $vth, $alpha)}]]
        }
    }
    return $points
}

# Points with the delays of one supply or one slew raised by a share
proc raised {points position value share} {
    lmap point $points {
        if {[lindex $point $position] == $value} {
            lset point 2 [expr {(1.0 + $share) * [lindex $point 2]}]
        }
        set point
    }
}

# Names of the fitted parameters more than 0.1 % off
proc missed {fit vth alpha k1 k2} {
    set result {}
    foreach name {vth alpha k1 k2} {
        set expected [set $name]
        if {abs([dict get $fit $name] - $expected) > 1e-3 * abs($expected)} {
            lappend result $name
        }
    }
    return $result
}

set clean [synthetic 0.42 1.35 0.25 12e-12]

# SYNTHETIC RECOVERY

test alpha-1.1 {the four parameters of a synthetic set are recovered} -body {
    missed [::irvex::alpha::fit $clean] 0.42 1.35 0.25 12e-12
} -result {}

test alpha-1.2 {a second synthetic set is recovered} -body {
    missed [::irvex::alpha::fit [synthetic 0.6 1.8 0.4 8e-12]] 0.6 1.8 0.4 8e-12
} -result {}

test alpha-1.3 {two groups sharing Vth and alpha keep their own K1 and K2} -body {
    set points {}
    foreach {group k1 k2} {A-X_rise@0 0.25 12e-12 A-X_fall@1 0.6 5e-12} {
        foreach point [synthetic 0.42 1.35 $k1 $k2] {
            lappend points [list {*}$point $group]
        }
    }
    set fit [::irvex::alpha::fit $points]
    set result [missed [dict merge $fit {k1 0.25 k2 12e-12}] 0.42 1.35 0.25 12e-12]
    foreach {group k1 k2} {A-X_rise@0 0.25 12e-12 A-X_fall@1 0.6 5e-12} {
        lassign [dict get $fit groups $group] fitted_k1 fitted_k2
        lappend result [expr {abs($fitted_k1 - $k1) < 1e-3 * $k1 && abs($fitted_k2 - $k2) < 1e-3 * $k2}]
    }
    list $result [dict exists $fit k1]
} -result {{1 1} 0}

# BOUNDS

# Margins are 1 % of each range: Vth 0.05 to 0.855 V (0.95 of 0.9 V), alpha 1 to 3.
test alpha-2.1 {Vth below its lower bound fails} -body {
    ::irvex::alpha::fit [synthetic 0.042 1.35 0.25 12e-12]
} -returnCodes error -errorCode {IRVEX FIT_BOUND*} -match glob -result {irvex: Vth * lies on its bound of *}

test alpha-2.2 {Vth just above its lower bound is recovered} -body {
    missed [::irvex::alpha::fit [synthetic 0.058 1.35 0.25 12e-12]] 0.058 1.35 0.25 12e-12
} -result {}

test alpha-2.3 {Vth above 0.95 of the lowest supply fails} -body {
    ::irvex::alpha::fit [synthetic 0.863 1.35 0.25 12e-12]
} -returnCodes error -errorCode {IRVEX FIT_BOUND*} -match glob -result {irvex: Vth * lies on its bound of *}

test alpha-2.4 {Vth just below 0.95 of the lowest supply is recovered} -body {
    missed [::irvex::alpha::fit [synthetic 0.847 1.35 0.25 12e-12]] 0.847 1.35 0.25 12e-12
} -result {}

test alpha-2.5 {alpha below 1 fails} -body {
    ::irvex::alpha::fit [synthetic 0.42 0.98 0.25 12e-12]
} -returnCodes error -errorCode {IRVEX FIT_BOUND*} -match glob -result {irvex: alpha * lies on its bound of *}

test alpha-2.6 {alpha just above 1 is recovered} -body {
    missed [::irvex::alpha::fit [synthetic 0.42 1.02 0.25 12e-12]] 0.42 1.02 0.25 12e-12
} -result {}

test alpha-2.7 {alpha above 3 fails} -body {
    ::irvex::alpha::fit [synthetic 0.42 3.02 0.25 12e-12]
} -returnCodes error -errorCode {IRVEX FIT_BOUND*} -match glob -result {irvex: alpha * lies on its bound of *}

test alpha-2.8 {alpha just below 3 is recovered} -body {
    missed [::irvex::alpha::fit [synthetic 0.42 2.98 0.25 12e-12]] 0.42 2.98 0.25 12e-12
} -result {}

test alpha-2.9 {Vth further below its lower bound fails on the bound} -body {
    ::irvex::alpha::fit [synthetic 0.04 1.35 0.25 12e-12]
} -returnCodes error -errorCode {IRVEX FIT_BOUND*} -match glob -result {irvex: Vth * lies on its bound of *}

# ITERATIONS

test alpha-3.1 {the reported iteration count is enough as the limit} -body {
    set count [dict get [::irvex::alpha::fit $clean] iterations]
    missed [::irvex::alpha::fit $clean $count] 0.42 1.35 0.25 12e-12
} -result {}

test alpha-3.2 {one iteration fewer fails} -body {
    set count [dict get [::irvex::alpha::fit $clean] iterations]
    ::irvex::alpha::fit $clean [expr {$count - 1}]
} -returnCodes error -errorCode {IRVEX FIT_ITERATIONS*} -match glob -result {irvex: no convergence within *}

# FAILURES

test alpha-4.1 {one supply and one slew is singular} -body {
    ::irvex::alpha::fit {{1.2 20e-12 30e-12} {1.2 20e-12 31e-12} {1.2 20e-12 32e-12}}
} -returnCodes error -errorCode {IRVEX FIT_SINGULAR*} -match glob -result {irvex: the normal matrix is singular*}

test alpha-4.2 {a delay falling with slew gives a negative K1} -body {
    ::irvex::alpha::fit [synthetic 0.42 1.35 -0.1 12e-12]
} -returnCodes error -errorCode {IRVEX FIT_NEGATIVE*} -match glob -result {irvex: K1 is negative *}

test alpha-4.3 {a delay rising with supply gives a negative K2} -body {
    ::irvex::alpha::fit [synthetic 0.42 1.35 1.0 -2e-12]
} -returnCodes error -errorCode {IRVEX FIT_NEGATIVE*} -match glob -result {irvex: K2 is negative *}

# GARBLED INPUT

test alpha-5.1 {a point of two fields} -body {
    ::irvex::alpha::fit [lreplace $clean 3 3 {1.2 20e-12}]
} -returnCodes error -errorCode {IRVEX FIT_DATA*} -match glob -result {irvex: a point is a supply, a slew, a delay and a group, not '1.2 20e-12'}

test alpha-5.2 {a delay that is not a number} -body {
    ::irvex::alpha::fit [lreplace $clean 3 3 {1.2 20e-12 fast}]
} -returnCodes error -errorCode {IRVEX FIT_DATA*} -match glob -result {irvex: point '1.2 20e-12 fast' holds a value that is not a finite number}

test alpha-5.3 {a negative delay} -body {
    ::irvex::alpha::fit [lreplace $clean 3 3 {1.2 20e-12 -30e-12}]
} -returnCodes error -errorCode {IRVEX FIT_DATA*} -match glob -result {irvex: point '1.2 20e-12 -30e-12' needs a positive supply and delay*}

# SUPPLY SELECTION

test alpha-6.1 {two supplies are refused} -body {
    ::irvex::alpha::select [synthetic 0.42 1.35 0.25 12e-12 {1.2 1.8}]
} -returnCodes error -errorCode {IRVEX FIT_SUPPLIES*} -match glob -result {irvex: 2 supplies (1.2, 1.8 V) cannot determine Vth and alpha*}

test alpha-6.2 {three supplies are fitted} -body {
    set result [::irvex::alpha::select [synthetic 0.42 1.35 0.25 12e-12 {0.9 1.2 1.8}]]
    list [dict get $result status] [dict get $result supplies]
} -result {pass {0.9 1.2 1.8}}

# A large K1 makes the raise grow with slew, which Vth and alpha cannot absorb.
test alpha-6.3 {the lowest supply is dropped while the fit misses} -body {
    set result [::irvex::alpha::select [raised [synthetic 0.5 1.5 1.5 1e-11] 0 0.9 0.3]]
    list [dict get $result status] [dict get $result supplies] \
        [lmap attempt [dict get $result attempts] {list [llength [dict get $attempt supplies]] [dict get $attempt code]}]
} -result {pass {1.2 1.35 1.65 1.8} {{5 FIT_MISS} {4 {}}}}

test alpha-6.4 {a set that misses down to three supplies fails} -body {
    set result [::irvex::alpha::select [raised $clean 1 20e-12 0.3]]
    list [dict get $result status] \
        [lmap attempt [dict get $result attempts] {list [llength [dict get $attempt supplies]] [dict get $attempt code]}]
} -result {fail {{5 FIT_MISS} {4 FIT_MISS} {3 FIT_MISS}}}

# SHARE OF THE BOUND

test alpha-7.1 {5 % of 100 ps: just past} -body {
    expr {[::irvex::alpha::share 105.1e-12 100e-12] > 1.0}
} -result 1

test alpha-7.2 {5 % of 100 ps: just below} -body {
    expr {[::irvex::alpha::share 104.9e-12 100e-12] < 1.0}
} -result 1

test alpha-7.3 {2 ps floor at 20 ps: just past} -body {
    expr {[::irvex::alpha::share 22.1e-12 20e-12] > 1.0}
} -result 1

test alpha-7.4 {2 ps floor at 20 ps: just below} -body {
    expr {[::irvex::alpha::share 21.9e-12 20e-12] < 1.0}
} -result 1

test alpha-7.5 {a reference of 0} -body {
    ::irvex::alpha::share 1e-12 0
} -returnCodes error -errorCode {IRVEX FIT_DATA*} -match glob -result {irvex: no error of 1e-12 s against a reference of * s}

test alpha-7.6 {a reference that is not a number} -body {
    ::irvex::alpha::share 1e-12 slow
} -returnCodes error -errorCode {IRVEX FIT_DATA*} -match glob -result {irvex: no error of 1e-12 s against a reference of * s}

test alpha-7.7 {worst picks the largest share, smaller first} -body {
    ::irvex::alpha::worst {{0.4 2.0 0.9 10e-12} {1.2 -6.0 1.8 40e-12}}
} -result {1.2 -6.0 1.8 40e-12}

test alpha-7.8 {worst picks the largest share, larger first} -body {
    ::irvex::alpha::worst {{1.2 -6.0 1.8 40e-12} {0.4 2.0 0.9 10e-12}}
} -result {1.2 -6.0 1.8 40e-12}

# MODEL

test alpha-8.1 {a supply at Vth is out of range} -body {
    ::irvex::alpha::delay {vth 0.5 alpha 1.5 k1 0.3 k2 1e-11} 0.5 20e-12
} -returnCodes error -errorCode {IRVEX FIT_RANGE*} -match glob -result {irvex: supply 0.5 V does not exceed the fitted Vth of 0.5 V}

test alpha-8.2 {a supply below Vth is out of range} -body {
    ::irvex::alpha::delay {vth 0.5 alpha 1.5 k1 0.3 k2 1e-11} 0.4 20e-12
} -returnCodes error -errorCode {IRVEX FIT_RANGE*} -match glob -result {irvex: supply 0.4 V does not exceed the fitted Vth of 0.5 V}

test alpha-8.3 {equation (3) at one point} -body {
    set value [::irvex::alpha::delay {vth 0.5 alpha 1.5 k1 0.3 k2 1e-11} 1.2 20e-12]
    set expected [expr {0.3 * 20e-12 + 1e-11 * 1.2 / 0.7**1.5}]
    expr {abs($value - $expected) <= 1e-12 * $expected}
} -result 1

cleanupTests
