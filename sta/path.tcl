source [file join [file dirname [info script]] design.tcl]

# CHAIN INPUT
set ends [find_timing_paths -path_delay max]
if {[llength $ends] == 0} {
    error "no timed path in $top"
}
set start [get_full_name [get_property [lindex $ends 0] startpoint]]
puts "irvex_start $start"

# PATHS
report_paths $start
foreach edge {rise fall} {
    write_path_spice -path_args [path_args $start $edge] -spice_file [file join $folder $edge] \
        -lib_subckt_file $subcircuits -model_file $models -power $power -ground $ground -simulator ngspice
}

# SDF
write_sdf -digits 6 -no_timestamp -no_version $sdf
report_arcs
