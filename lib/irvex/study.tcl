namespace eval ::irvex::study {
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

# INDEX STUDY

# The even positions of a refined axis are the written index.
proc ::irvex::study::written_positions {name index} {
    set count [llength $index]
    if {$count < 3 || $count % 2 == 0} {
        ::irvex::fail ARGS "$name has $count points, so it is no index split once more than a written one (an odd count of at least 3)"
    }
    set positions {}
    for {set k 0} {$k < $count} {incr k 2} {
        lappend positions $k
    }
    return $positions
}

# Every point of a refined table off the written index, with the written index interpolated there
proc ::irvex::study::points {index_1 index_2 values} {
    ::irvex::table::check $index_1 $index_2 $values
    set rows [written_positions index_1 $index_1]
    set columns [written_positions index_2 $index_2]
    set written_1 [lmap i $rows {lindex $index_1 $i}]
    set written_2 [lmap j $columns {lindex $index_2 $j}]
    set written [lmap i $rows {
        set row [lindex $values $i]
        lmap j $columns {lindex $row $j}
    }]

    set points {}
    for {set i 0} {$i < [llength $index_1]} {incr i} {
        for {set j 0} {$j < [llength $index_2]} {incr j} {
            if {$i % 2 == 0 && $j % 2 == 0} {
                continue
            }
            set slew [lindex $index_1 $i]
            set load [lindex $index_2 $j]
            set measured [expr {double([lindex $values $i $j])}]
            set estimate [::irvex::table::lookup $written_1 $written_2 $written $slew $load]
            lappend points [dict create row $i column $j slew $slew load $load \
                measured $measured estimate $estimate share [::irvex::table::arcs_share $estimate $measured]]
        }
    }
    return $points
}

# The first of the largest shares wins, so a tie keeps the earlier point.
proc ::irvex::study::worst {points} {
    set result ""
    foreach point $points {
        if {$result eq "" || [dict get $point share] > [dict get $result share]} {
            set result $point
        }
    }
    if {$result eq ""} {
        ::irvex::fail ARGS "no point to judge"
    }
    return $result
}

# LIBERTY

# Every timing table of a merged library, with its index and values in seconds and farads
proc ::irvex::study::read_tables {path} {
    variable tables
    ::irvex::liberty::forget $path
    set tree [::irvex::liberty::parse [::irvex::read_file $path]]
    set library [lindex $tree 0]
    if {[llength $tree] != 1 || [dict get $library type] ne "group" || [dict get $library name] ne "library"} {
        ::irvex::fail PARSE "$path does not hold one library group"
    }
    set header [::irvex::liberty::read_header $path]
    set time [dict get $header time_unit]
    set capacitance [dict get $header capacitance_unit]

    set result {}
    foreach cell_group [::irvex::library::groups [dict get $library body] cell] {
        set cell [lindex [dict get $cell_group args] 0]
        set count 0
        foreach pin_group [::irvex::library::groups [dict get $cell_group body] pin] {
            set pin [lindex [dict get $pin_group args] 0]
            foreach timing [::irvex::library::groups [dict get $pin_group body] timing] {
                set body [dict get $timing body]
                set related [::irvex::library::attribute $body related_pin]
                set sense [::irvex::library::attribute $body timing_sense]
                if {$related eq ""} {
                    ::irvex::fail PARSE "$path: $cell pin $pin has a timing group without related_pin"
                }
                foreach name $tables {
                    set label "$path: $cell pin $pin related to $related ($sense) $name"
                    set found [lmap entry $body {
                        if {[dict get $entry type] ne "group" || [dict get $entry name] ne $name} continue
                        set entry
                    }]
                    if {[llength $found] != 1} {
                        ::irvex::fail PARSE "$label: [llength $found] tables, where one is needed"
                    }
                    lassign [::irvex::library::table_values $label [dict get [lindex $found 0] body] $time $capacitance] index_1 index_2 values
                    lappend result [dict create cell $cell pin $pin related $related sense $sense table $name \
                        index_1 $index_1 index_2 $index_2 values $values]
                    incr count
                }
            }
        }
        if {$count == 0} {
            ::irvex::fail PARSE "$path: $cell holds no timing table, so its index cannot be judged"
        }
    }
    if {[llength $result] == 0} {
        ::irvex::fail PARSE "$path holds no cell"
    }
    return $result
}

# STUDY OF A LIBRARY

# The worst point of each cell over its timing groups and tables
proc ::irvex::study::library {path} {
    set cells [dict create]
    set point_count 0
    set table_count 0
    foreach table [read_tables $path] {
        set label "$path: [dict get $table cell] pin [dict get $table pin] related to [dict get $table related] [dict get $table table]"
        if {[catch {points [dict get $table index_1] [dict get $table index_2] [dict get $table values]} points]} {
            ::irvex::fail PARSE "$label: [regsub {^irvex: } $points {}]"
        }
        set point [dict merge [worst $points] [dict remove $table index_1 index_2 values]]
        set cell [dict get $table cell]
        if {![dict exists $cells $cell] || [dict get $point share] > [dict get $cells $cell share]} {
            dict set cells $cell $point
        }
        incr point_count [llength $points]
        incr table_count
    }
    set text [::irvex::read_file $path]
    set header [string range $text 0 [string first "\n    cell (" $text]]
    dict create cells $cells points $point_count tables $table_count \
        extrapolated [string match "*(model extrapolation)*" $header]
}

proc ::irvex::study::report {path result} {
    set fraction $::irvex::table::arcs_fraction
    set floor $::irvex::table::arcs_floor
    set name [file tail $path]
    if {[dict exists $result extrapolated] && [dict get $result extrapolated]} {
        append name " (model extrapolation)"
    }
    set lines [list [format "%s: the index at even positions, interpolated at the other %d points of %d tables, against %g %% or %g ps" \
        $name [dict get $result points] [dict get $result tables] [expr {100 * $fraction}] [expr {$floor * 1e12}]]]
    lappend lines [format "  %-28s %6s  %-16s %-4s %-7s %-15s %10s %10s %13s %17s" \
        cell share table pin related sense "slew (ps)" "load (fF)" "measured (ps)" "interpolated (ps)"]
    dict for {cell point} [dict get $result cells] {
        set line [format "  %-28s %6.3f  %-16s %-4s %-7s %-15s %10.2f %10.3f %13.2f %17.2f" \
            $cell [dict get $point share] [dict get $point table] [dict get $point pin] [dict get $point related] \
            [dict get $point sense] [expr {[dict get $point slew] * 1e12}] [expr {[dict get $point load] * 1e15}] \
            [expr {[dict get $point measured] * 1e12}] [expr {[dict get $point estimate] * 1e12}]]
        if {[dict get $point share] > 1.0} {
            append line "  misses the bound"
        }
        lappend lines $line
    }
    return $lines
}

# Cells whose written index misses the bound
proc ::irvex::study::misses {result} {
    set names {}
    dict for {cell point} [dict get $result cells] {
        if {[dict get $point share] > 1.0} {
            lappend names $cell
        }
    }
    return $names
}
