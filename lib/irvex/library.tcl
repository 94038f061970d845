namespace eval ::irvex::library {}

proc ::irvex::library::name {kit corner} {
    return irvex_[dict get $kit name]_[dict get $corner name]
}

proc ::irvex::library::path {build kit corner} {
    file join $build lib [dict get $kit name] [dict get $corner name] [name $kit $corner].lib
}

# ABC refuses a table whose index length differs from its template's, so every table size has its own template.
proc ::irvex::library::template_name {rows columns} {
    return irvex_delay_${rows}x${columns}
}

# TABLE LOOKUP

# Groups of one kind, such as the cells of a library or the pins of a cell
proc ::irvex::library::groups {statements kind} {
    lmap statement $statements {
        if {[dict get $statement type] ne "group" || [dict get $statement name] ne $kind} {
            continue
        }
        set statement
    }
}

proc ::irvex::library::find_group {statements kind name} {
    foreach statement $statements {
        if {[dict get $statement type] eq "group" && [dict get $statement name] eq $kind
                && [lindex [dict get $statement args] 0] eq $name} {
            return $statement
        }
    }
    ::irvex::fail CELL "no $kind $name"
}

proc ::irvex::library::attribute {statements name} {
    foreach statement $statements {
        if {[dict get $statement name] eq $name && [dict get $statement type] ne "group"} {
            if {[dict get $statement type] eq "simple"} {
                return [dict get $statement value]
            }
            return [dict get $statement args]
        }
    }
    return ""
}

proc ::irvex::library::numbers {arguments} {
    set values {}
    foreach argument $arguments {
        foreach field [split $argument ,] {
            set field [string trim $field]
            if {![string is double -strict $field]} {
                ::irvex::fail PARSE "table entry '$field' is not a number"
            }
            lappend values [expr {double($field)}]
        }
    }
    return $values
}

# Index and values of one table in seconds and farads
proc ::irvex::library::table_values {label body time capacitance} {
    set axes {}
    foreach {axis unit} [list index_1 $time index_2 $capacitance] {
        set text [attribute $body $axis]
        if {$text eq ""} {
            ::irvex::fail PARSE "$label has no $axis"
        }
        if {[catch {numbers $text} numbers]} {
            ::irvex::fail PARSE "$label $axis: [regsub {^irvex: } $numbers {}]"
        }
        lappend axes [lmap value $numbers {expr {$value * $unit}}]
    }
    lassign $axes index_1 index_2

    set rows [attribute $body values]
    if {[llength $rows] != [llength $index_1]} {
        ::irvex::fail PARSE "$label has [llength $rows] rows of values for [llength $index_1] index_1 points"
    }
    set values {}
    set number 0
    foreach row $rows {
        if {[catch {numbers [list $row]} numbers]} {
            ::irvex::fail PARSE "$label row $number: [regsub {^irvex: } $numbers {}]"
        }
        if {[llength $numbers] != [llength $index_2]} {
            ::irvex::fail PARSE "$label row $number has [llength $numbers] values for [llength $index_2] index_2 points"
        }
        lappend values [lmap value $numbers {expr {$value * $time}}]
        incr number
    }
    list $index_1 $index_2 $values
}

# Bodies of a pin's timing groups with one related pin
proc ::irvex::library::timing_groups {pin_body related} {
    set bodies {}
    foreach group [groups $pin_body timing] {
        set body [dict get $group body]
        if {[attribute $body related_pin] eq $related} {
            lappend bodies $body
        }
    }
    return $bodies
}

# Table value as OpenSTA interpolates
proc ::irvex::library::lookup {file cell pin related sense table slew load} {
    set slew [::irvex::spice_number $slew]
    set load [::irvex::spice_number $load]
    set tree [::irvex::liberty::parse [::irvex::read_file $file]]
    set library [lindex $tree 0]
    if {[llength $tree] != 1 || [dict get $library name] ne "library"} {
        ::irvex::fail PARSE "$file does not hold one library group"
    }
    set header [::irvex::liberty::read_header $file]
    set cell_group [find_group [dict get $library body] cell $cell]
    set pin_group [find_group [dict get $cell_group body] pin $pin]
    set matches {}
    foreach body [timing_groups [dict get $pin_group body] $related] {
        if {$sense eq "" || [attribute $body timing_sense] eq $sense} {
            lappend matches $body
        }
    }
    if {[llength $matches] > 1} {
        ::irvex::fail ARGS "$cell pin $pin has [llength $matches] timing groups related to $related; name the timing sense"
    }
    foreach body $matches {
        foreach entry $body {
            if {[dict get $entry type] eq "group" && [dict get $entry name] eq $table} {
                lassign [table_values "$cell pin $pin $table" [dict get $entry body] [dict get $header time_unit] \
                    [dict get $header capacitance_unit]] index_1 index_2 rows
                return [::irvex::table::lookup $index_1 $index_2 $rows $slew $load]
            }
        }
    }
    ::irvex::fail CELL "$cell pin $pin has no $table table related to $related[expr {$sense eq "" ? "" : " with $sense"}]"
}
