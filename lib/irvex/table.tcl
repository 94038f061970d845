namespace eval ::irvex::table {
    # Arcs bound of the specification
    variable arcs_fraction 0.05
    variable arcs_floor 2e-12
}

# Error against a reference as a share of the arcs bound, in seconds
proc ::irvex::table::arcs_share {value reference} {
    variable arcs_fraction
    variable arcs_floor
    expr {abs($value - $reference) / max($arcs_fraction * abs($reference), $arcs_floor)}
}

# Refuse Inf and NaN, which Tcl takes for doubles but a table must not hold.
proc ::irvex::table::finite {text} {
    if {![::irvex::is_number $text]} {
        return 0
    }
    if {[catch {expr {abs(double($text)) < 1e300}} inside]} {
        return 0
    }
    return $inside
}

proc ::irvex::table::check_index {name index} {
    if {[llength $index] == 0} {
        ::irvex::fail ARGS "$name is empty"
    }
    set previous ""
    foreach point $index {
        if {![finite $point]} {
            ::irvex::fail ARGS "$name holds a non-numeric point '$point'"
        }
        if {$previous ne "" && $point <= $previous} {
            ::irvex::fail ARGS "$name is not strictly increasing at $previous, $point"
        }
        set previous $point
    }
}

proc ::irvex::table::check {index_1 index_2 values} {
    check_index index_1 $index_1
    check_index index_2 $index_2

    if {[llength $values] != [llength $index_1]} {
        ::irvex::fail ARGS "table has [llength $values] rows for [llength $index_1] index_1 points"
    }
    set row_number 0
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            ::irvex::fail ARGS "table row $row_number has [llength $row] values for [llength $index_2] index_2 points"
        }
        foreach value $row {
            if {![finite $value]} {
                ::irvex::fail ARGS "table row $row_number holds a non-numeric value '$value'"
            }
        }
        incr row_number
    }
}

# Use the end interval outside the index, so the weight runs past 0 or 1
# and the lookup extrapolates linearly as OpenSTA does.
proc ::irvex::table::interval {index x} {
    set last [expr {[llength $index] - 2}]
    set lower 0
    while {$lower < $last && $x >= [lindex $index $lower+1]} {
        incr lower
    }
    set low [lindex $index $lower]
    set high [lindex $index $lower+1]
    list $lower [expr {($x - $low) / double($high - $low)}]
}

proc ::irvex::table::lookup {index_1 index_2 values x y} {
    check $index_1 $index_2 $values
    foreach {name point} [list x $x y $y] {
        if {![finite $point]} {
            ::irvex::fail ARGS "lookup point $name is not a number: '$point'"
        }
    }

    # Single-point axes
    if {[llength $index_1] == 1} {
        set row [lindex $values 0]
        if {[llength $index_2] == 1} {
            return [expr {double([lindex $row 0])}]
        }
        lassign [interval $index_2 $y] j weight
        return [expr {(1.0 - $weight) * [lindex $row $j] + $weight * [lindex $row $j+1]}]
    }
    if {[llength $index_2] == 1} {
        lassign [interval $index_1 $x] i weight
        return [expr {(1.0 - $weight) * [lindex $values $i 0] + $weight * [lindex $values $i+1 0]}]
    }

    # Bilinear interpolation
    lassign [interval $index_1 $x] i weight_1
    lassign [interval $index_2 $y] j weight_2
    set value_00 [lindex $values $i $j]
    set value_01 [lindex $values $i $j+1]
    set value_10 [lindex $values $i+1 $j]
    set value_11 [lindex $values $i+1 $j+1]
    expr {(1.0 - $weight_1) * (1.0 - $weight_2) * $value_00
          + (1.0 - $weight_1) * $weight_2 * $value_01
          + $weight_1 * (1.0 - $weight_2) * $value_10
          + $weight_1 * $weight_2 * $value_11}
}
