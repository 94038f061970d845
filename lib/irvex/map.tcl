namespace eval ::irvex::map {}

# Mapping with Yosys
proc ::irvex::map::run {liberty netlist top folder} {
    if {[auto_execok yosys] eq ""} {
        ::irvex::fail TOOL "yosys is not on PATH"
    }
    foreach path [list $liberty $netlist] {
        if {![file readable $path]} {
            ::irvex::fail FILE "cannot read $path"
        }
    }
    file mkdir $folder
    set out [file join $folder $top.mapped.v]
    set log [file join $folder yosys.log]
    file delete $out
    # ABC maps onto cells of one output and warns about each other cell, so those cells are kept out of its choice.
    set dont_use [join [lmap cell [multiple_output_cells $liberty] {string cat "-dont_use " $cell}]]
    set script [string map [list @LIBERTY@ [file normalize $liberty] @CELLS@ [file join $::irvex::root yosys neutral_cells.v] \
        @NETLIST@ [file normalize $netlist] @TOP@ $top @OUT@ $out @DONT_USE@ $dont_use] \
        [::irvex::read_file [file join $::irvex::root yosys map.ys]]]
    ::irvex::write_file [file join $folder map.ys] $script

    # abc hangs under a long TMPDIR, so it gets /tmp.
    set saved [array get ::env TMPDIR]
    set ::env(TMPDIR) /tmp
    set failed [catch {exec yosys -q -l $log -s [file join $folder map.ys] 2>@1} message]
    array unset ::env TMPDIR
    array set ::env $saved
    if {$failed} {
        ::irvex::fail MAP "yosys failed on $netlist with $liberty: [string trim $message] (log $log)"
    }

    # Pass over the warning that the network is combinational, which ABC's scorr step gives for every
    # design without flip-flops.
    set text [::irvex::read_file $log]
    foreach line [split $text \n] {
        if {[string match -nocase "*warning*" $line] && ![string match "ABC: Warning: The network is combinational*" $line]} {
            ::irvex::fail MAP "yosys warned: [string trim $line] (log $log)"
        }
    }
    set library_cells [library_cells $liberty]
    set mapped [::irvex::read_file $out]
    if {[regexp -line {^\s*(always|assign\s+.*[~&|^?].*;)} $mapped line]} {
        ::irvex::fail MAP "the mapped $top keeps logic outside cells: '[string trim $line]'"
    }
    set counts [dict create]
    foreach {match type} [regexp -all -inline -line {^\s*(\S+)\s+\S+\s*(?:/\*.*?\*/)?\s*\($} $mapped] {
        if {$type eq "module"} {
            continue
        }
        dict incr counts [string trimleft $type \\]
    }
    if {[dict size $counts] == 0} {
        ::irvex::fail MAP "the mapped $top holds no cell (log $log)"
    }
    dict for {type count} $counts {
        if {$type ni $library_cells} {
            ::irvex::fail MAP "the mapped $top keeps $count of $type, which is not a cell of $liberty"
        }
    }
    return $counts
}

proc ::irvex::map::library_cells {liberty} {
    lmap {match name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} [::irvex::read_file $liberty]] {set name}
}

proc ::irvex::map::multiple_output_cells {liberty} {
    if {[catch {::irvex::liberty::parse [::irvex::read_file $liberty]} tree]} {
        ::irvex::fail MAP "cannot read the cells of $liberty: [regsub {^irvex: } $tree {}]"
    }
    set cells {}
    foreach cell [::irvex::library::groups [dict get [lindex $tree 0] body] cell] {
        set outputs 0
        foreach pin [::irvex::library::groups [dict get $cell body] pin] {
            if {[::irvex::library::attribute [dict get $pin body] direction] eq "output"} {
                incr outputs
            }
        }
        if {$outputs > 1} {
            lappend cells [lindex [dict get $cell args] 0]
        }
    }
    return $cells
}
