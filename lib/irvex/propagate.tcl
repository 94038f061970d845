namespace eval ::irvex::propagate {
    # Truth tables by library and cell output
    variable tables
    array set tables {}
}

# DESIGN

proc ::irvex::propagate::pins {liberty cell} {
    dict keys [dict get [::irvex::liberty::read_cell $liberty $cell] pins]
}

# A netlist of kit-neutral cells goes through the cell map, and one of library cells is read as it stands.
proc ::irvex::propagate::design {netlist cell_map liberty} {
    set design [::irvex::netlist::parse [::irvex::read_file $netlist] $netlist]
    set known $cell_map
    foreach cell [::irvex::map::library_cells $liberty] {
        dict set known $cell $cell
    }
    set design [::irvex::netlist::map $design $known [list ::irvex::propagate::pins $liberty]]
    ::irvex::netlist::check $design [list ::irvex::path::directions $liberty]
    return $design
}

# Load of each net in farads, its readers' pins with the output load on every primary output
proc ::irvex::propagate::loads {design liberty output_load} {
    set loads [dict create]
    foreach net [concat [dict get $design inputs] [dict get $design outputs] [dict get $design wires]] {
        dict set loads $net 0.0
    }
    foreach net [dict get $design outputs] {
        dict set loads $net [expr {[dict get $loads $net] + $output_load}]
    }
    foreach instance [dict get $design instances] {
        set cell [dict get $instance type]
        set directions [::irvex::path::directions $liberty $cell]
        dict for {pin net} [dict get $instance pins] {
            if {[dict get $directions $pin] eq "input"} {
                dict set loads $net [expr {[dict get $loads $net] + [::irvex::noise::capacitance $liberty $cell $pin]}]
            }
        }
    }
    return $loads
}

proc ::irvex::propagate::table {liberty cell output} {
    variable tables
    set key [list [file normalize $liberty] $cell $output]
    if {![info exists tables($key)]} {
        set tables($key) [::irvex::truth::derive [::irvex::truth::cell_graph $liberty $cell $output]]
    }
    return $tables($key)
}

# PROPAGATION

# p of every net, each gate visited once in topological order. A row is kept for each gate input with its T_s,
# sigma_eq and p_eq, and for each primary output.
proc ::irvex::propagate::run {design liberty fits vdd temp sigma tn output_load} {
    set vdd [::irvex::noise::positive "supply" $vdd]
    set sigma [::irvex::noise::positive "noise RMS" $sigma]
    set tn [::irvex::noise::positive "T_n" $tn]
    set node_p [::irvex::noise::probability $vdd $sigma]
    set loads [loads $design $liberty $output_load]

    set instances [dict create]
    foreach instance [dict get $design instances] {
        dict set instances [dict get $instance name] $instance
    }
    set order [::irvex::netlist::order $design [list ::irvex::path::directions $liberty]]

    # Primary inputs
    set p [dict create]
    set drivers [dict create]
    foreach net [dict get $design inputs] {
        dict set p $net $node_p
        dict set drivers $net input
    }

    # Gates
    set inputs [dict create]
    foreach name $order {
        set instance [dict get $instances $name]
        set cell [dict get $instance type]
        set pins [dict get $instance pins]
        set directions [::irvex::path::directions $liberty $cell]
        dict for {output net} $pins {
            if {[dict get $directions $output] ne "output"} {
                continue
            }
            set values [dict create $output $node_p]
            set load [dict get $loads $net]
            set table [table $liberty $cell $output]
            foreach pin [dict get $table inputs] {
                set source [dict get $pins $pin]
                set settling [::irvex::noise::settling $liberty $fits $cell $pin $output $temp $vdd $tn $load]
                set incoming [dict get $p $source]
                lassign [::irvex::noise::equivalent $vdd $incoming $tn [dict get $settling ts]] sigma_in sigma_eq p_eq
                dict set values $pin $p_eq
                dict lappend inputs $source [dict merge $settling [dict create reader $name/$pin output $output load $load \
                    sigma_in $sigma_in sigma_eq $sigma_eq p_eq $p_eq]]
            }
            dict set p $net [::irvex::truth::probability $table $values]
            dict set drivers $net [list $name $output $cell]
        }
    }

    # Rows in netlist order of the nets
    set rows {}
    foreach net [concat [dict get $design inputs] [dict get $design wires] [dict get $design outputs]] {
        if {![dict exists $p $net]} {
            continue
        }
        set row [dict create node $net driver [dict get $drivers $net] p [dict get $p $net] load [dict get $loads $net]]
        if {[dict exists $inputs $net]} {
            foreach reader [dict get $inputs $net] {
                lappend rows [dict merge $row $reader]
            }
        }
        if {$net in [dict get $design outputs]} {
            lappend rows [dict merge $row [dict create reader output]]
        }
    }
    set outputs [dict create]
    foreach net [dict get $design outputs] {
        dict set outputs $net [dict get $p $net]
    }
    dict create rows $rows outputs $outputs node_p $node_p nets $p
}
