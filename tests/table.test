package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]

proc close_enough {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-12 * max(1.0, abs($expected))}
}
customMatch close close_enough

# Keep the nine values off any plane, so a missing cross term shows.
set slews {0.1 0.3 0.7}
set loads {1 2 4}
set grid {{1 2 5} {3 7 8} {6 4 11}}

# LOOKUP

test table-1.1 {off the grid in both axes, first intervals} -body {
    ::irvex::table::lookup $slews $loads $grid 0.15 1.5
} -match close -result [expr {0.75 * 0.5 * 1 + 0.75 * 0.5 * 2 + 0.25 * 0.5 * 3 + 0.25 * 0.5 * 7}]

test table-1.2 {off the grid in both axes, last intervals} -body {
    ::irvex::table::lookup $slews $loads $grid 0.6 3
} -match close -result [expr {0.25 * 0.5 * 7 + 0.25 * 0.5 * 8 + 0.75 * 0.5 * 4 + 0.75 * 0.5 * 11}]

test table-1.3 {mixed intervals tell rows from columns} -body {
    ::irvex::table::lookup $slews $loads $grid 0.2 3.5
} -match close -result [expr {0.5 * 0.25 * 2 + 0.5 * 0.75 * 5 + 0.5 * 0.25 * 7 + 0.5 * 0.75 * 8}]

test table-1.4 {on an inner grid point} -body {
    ::irvex::table::lookup $slews $loads $grid 0.3 2
} -match close -result 7

test table-1.5 {on the last grid point} -body {
    ::irvex::table::lookup $slews $loads $grid 0.7 4
} -match close -result 11

test table-1.6 {on a row, between columns} -body {
    ::irvex::table::lookup $slews $loads $grid 0.1 3
} -match close -result [expr {2 + (3 - 2) / (4.0 - 2) * (5 - 2)}]

test table-1.7 {on a column, between rows} -body {
    ::irvex::table::lookup $slews $loads $grid 0.5 1
} -match close -result [expr {3 + (0.5 - 0.3) / (0.7 - 0.3) * (6 - 3)}]

# EXTRAPOLATION

test table-2.1 {beyond the last slew, below the first load} -body {
    ::irvex::table::lookup $slews $loads $grid 0.9 0.5
} -match close -result [expr {(1 - 1.5) * (1 + 0.5) * 3 + (1 - 1.5) * (-0.5) * 7 + 1.5 * (1 + 0.5) * 6 + 1.5 * (-0.5) * 4}]

test table-2.2 {below the first slew, beyond the last load} -body {
    ::irvex::table::lookup $slews $loads $grid 0.0 6
} -match close -result [expr {(1 + 0.5) * (1 - 2.0) * 2 + (1 + 0.5) * 2.0 * 5 + (-0.5) * (1 - 2.0) * 7 + (-0.5) * 2.0 * 8}]

test table-2.3 {just past the last point of both axes} -body {
    ::irvex::table::lookup $slews $loads $grid 0.71 4.02
} -match close -result [expr {(1 - 1.025) * (1 - 1.01) * 7 + (1 - 1.025) * 1.01 * 8 + 1.025 * (1 - 1.01) * 4 + 1.025 * 1.01 * 11}]

# SINGLE POINT AXES

test table-3.1 {one by one table is constant} -body {
    ::irvex::table::lookup {0.2} {3} {{4.5}} 7 -1
} -match close -result 4.5

test table-3.2 {one row interpolates along the columns} -body {
    ::irvex::table::lookup {0.2} {1 3} {{2 8}} 5 2.5
} -match close -result [expr {2 + (2.5 - 1) / (3 - 1.0) * (8 - 2)}]

test table-3.3 {one column interpolates along the rows} -body {
    ::irvex::table::lookup {1 3} {0.2} {{2} {8}} 4 5
} -match close -result [expr {2 + (4 - 1) / (3 - 1.0) * (8 - 2)}]

# BAD TABLES

test table-4.1 {repeated index_1 point fails} -body {
    ::irvex::table::lookup {0.1 0.3 0.3} $loads $grid 0.2 2
} -returnCodes error -match glob -result {irvex: *index_1 is not strictly increasing*}

test table-4.2 {decreasing index_2 fails} -body {
    ::irvex::table::lookup $slews {1 4 2} $grid 0.2 2
} -returnCodes error -match glob -result {irvex: *index_2 is not strictly increasing*}

test table-4.3 {fewer rows than index_1 points fails} -body {
    ::irvex::table::lookup $slews $loads [lrange $grid 0 1] 0.2 2
} -returnCodes error -match glob -result {irvex: *2 rows for 3 index_1 points*}

test table-4.4 {more rows than index_1 points fails} -body {
    ::irvex::table::lookup $slews $loads [linsert $grid end {1 2 3}] 0.2 2
} -returnCodes error -match glob -result {irvex: *4 rows for 3 index_1 points*}

test table-4.5 {short row fails} -body {
    ::irvex::table::lookup $slews $loads {{1 2 5} {3 7} {6 4 11}} 0.2 2
} -returnCodes error -match glob -result {irvex: *row 1 has 2 values for 3 index_2 points*}

test table-4.6 {non-numeric value fails} -body {
    ::irvex::table::lookup $slews $loads {{1 2 5} {3 seven 8} {6 4 11}} 0.2 2
} -returnCodes error -match glob -result {irvex: *non-numeric value 'seven'*}

test table-4.7 {NaN value fails} -body {
    ::irvex::table::lookup $slews $loads {{1 2 5} {3 NaN 8} {6 4 11}} 0.2 2
} -returnCodes error -match glob -result {irvex: *non-numeric value 'NaN'*}

test table-4.8 {infinite index point fails} -body {
    ::irvex::table::lookup {0.1 0.3 Inf} $loads $grid 0.2 2
} -returnCodes error -match glob -result {irvex: *index_1 holds a non-numeric point 'Inf'*}

test table-4.9 {empty index fails} -body {
    ::irvex::table::lookup $slews {} $grid 0.2 2
} -returnCodes error -match glob -result {irvex: *index_2 is empty*}

test table-4.10 {non-numeric lookup point fails} -body {
    ::irvex::table::lookup $slews $loads $grid 0.2 {}
} -returnCodes error -match glob -result {irvex: *lookup point y is not a number*}

cleanupTests
