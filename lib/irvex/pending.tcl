namespace eval ::irvex::pending {
    # Checks of signoff whose misses may never stand on the list
    variable accuracy_checks {arcs reference}
}

# Rows of signoff/pending as {key reason line}
proc ::irvex::pending::parse {text path} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            ::irvex::fail PARSE "$path:$number: a row is a key and a reason: '$line'"
        }
        if {![regexp {^[A-Za-z0-9_.*-]+(:[^:\s]+)+$} $key]} {
            ::irvex::fail PARSE "$path:$number: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        lappend rows [list $key [string trim $reason] $number]
    }
    return $rows
}

# An accuracy gate never stands on the list: a miss there leaves the part out of the library instead.
proc ::irvex::pending::accuracy_rows {rows} {
    variable accuracy_checks
    set found {}
    foreach row $rows {
        lassign $row key reason number
        set check [lindex [split $key :] 1]
        if {$check in $accuracy_checks} {
            lappend found $row
        }
    }
    return $found
}
