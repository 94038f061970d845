source [file join [file dirname [info script]] design.tcl]

# SDF READ BACK
read_sdf $sdf
puts "irvex_start $start"
report_paths $start
report_arcs
