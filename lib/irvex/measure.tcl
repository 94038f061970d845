namespace eval ::irvex::measure {}

# Error lines of a log
proc ::irvex::measure::check_log {text log} {
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {error|failed|irvex_unsettled|aborted|singular|timestep too small} $line]} {
            ::irvex::fail MEASURE "$log:$number: [string trim $line]"
        }
    }
}

proc ::irvex::measure::values {kind fields count log number {unmeasured ""}} {
    if {[llength $fields] != $count} {
        ::irvex::fail MEASURE "$log:$number: $kind line has [llength $fields] fields, not $count"
    }
    foreach field $fields {
        if {$unmeasured ne "" && $field eq $unmeasured} {
            continue
        }
        if {![string is double -strict $field]} {
            ::irvex::fail MEASURE "$log:$number: $kind field '$field' is not a number"
        }
    }
}

# Points by case, slew and load
# A value may be the word given as unmeasured, which the hold study's decks print for an edge they did not measure.
proc ::irvex::measure::parse {text log kind names cases slews loads {unmeasured ""}} {
    check_log $text $log
    set width [expr {4 + [llength $names]}]
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {![string match irvex_* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] in {irvex_window irvex_refine}} {
            continue
        }
        if {[lindex $fields 0] ne "irvex_$kind"} {
            ::irvex::fail MEASURE "$log:$number: unexpected line '$line'"
        }
        values $kind [lrange $fields 1 end] $width $log $number $unmeasured
        values $kind [lrange $fields 1 3] 3 $log $number
        lassign $fields -> case slew load
        set tries [lindex $fields end]
        if {![string is integer -strict $case] || $case < 0 || $case >= $cases} {
            ::irvex::fail MEASURE "$log:$number: case '$case' is not one of the deck's $cases cases"
        }
        if {![regexp {^[0-9]+$} $tries]} {
            ::irvex::fail MEASURE "$log:$number: tries '$tries' is not a whole number of at least 0"
        }
        set i [nearest $slews $slew]
        set j [nearest $loads $load]
        if {$i < 0 || $j < 0} {
            ::irvex::fail MEASURE "$log:$number: slew $slew or load $load is not on the deck's index"
        }
        if {[dict exists $result $case $i $j]} {
            ::irvex::fail MEASURE "$log:$number: case $case slew $slew load $load measured twice"
        }
        set point [dict create tries $tries]
        foreach name $names value [lrange $fields 4 end-1] {
            if {$unmeasured ne "" && $value eq $unmeasured} {
                dict set point $name $value
                continue
            }
            if {[string match slew* $name] && $value <= 0.0} {
                ::irvex::fail MEASURE "$log:$number: $name is $value, not positive"
            }
            dict set point $name [expr {double($value)}]
        }
        dict set result $case $i $j $point
    }
    for {set case 0} {$case < $cases} {incr case} {
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                if {![dict exists $result $case $i $j]} {
                    ::irvex::fail MEASURE "$log: case $case has no measure at slew [lindex $slews $i] and load [lindex $loads $j]"
                }
            }
        }
    }
    return $result
}

# ngspice echoes the index with six digits, so match within a relative 1e-5
proc ::irvex::measure::nearest {index value} {
    set position 0
    foreach entry $index {
        if {abs($entry - $value) <= 1e-5 * abs($entry)} {
            return $position
        }
        incr position
    }
    return -1
}
