# DESIGN AND CONSTRAINTS
read_liberty $liberty
read_verilog $netlist
link_design $top

# The deck plays one side state in each stage, and only that state's own when group times it. With default arcs
# enabled, STA would also time the kit-style group that holds the slowest state.
set sta_cond_default_arcs_enabled 0

create_clock -name virtual -period $period
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]
foreach {net value} $net_loads {
    set_load $value [get_nets $net]
}

# REPORTS
proc path_args {start edge} {
    global through
    concat -${edge}_from $start [expr {[dict exists $through $edge] ? [dict get $through $edge] : {}}] -path_delay max
}

proc report_paths {start} {
    foreach edge {rise fall} {
        puts "irvex_report $edge"
        report_checks {*}[path_args $start $edge] -format full -fields {slew capacitance input_pin} -digits 6
        puts "irvex_end"
    }
}

proc report_arcs {} {
    puts "irvex_arcs"
    foreach instance [get_cells *] {
        set pins [get_pins -of_objects $instance]
        foreach from $pins {
            if {[get_property $from direction] ne "input"} {
                continue
            }
            foreach to $pins {
                if {[get_property $to direction] ne "output"} {
                    continue
                }
                puts "irvex_edges [get_full_name $from] [get_full_name $to]"
                report_edges -from $from -to $to -digits 6
            }
        }
    }
    puts "irvex_end"
}
