namespace eval ::irvex::noise {
    # Ends of a table index and of a fit's ranges are matched to this share of the value, because a library
    # index in ns times 1e-9 does not give exactly the T_n of the command line.
    variable tolerance 1e-9

    # Kits of a run without -kit
    variable kits {sky130A ihp-sg13g2}

    # Printed as information and never used as a pass mark
    variable paper_note "The first document reports average differences between analytic and simulated p of 0.5 % for its parity circuit and 0.54 % for its inverter chain (90 nm). They are information only. Our playback in ngspice is not built yet."

    # Parsed libraries by normalized path
    variable libraries
    array set libraries {}
}

# ARGUMENTS

proc ::irvex::noise::number {name value} {
    if {![::irvex::table::finite $value]} {
        ::irvex::fail ARGS "$name '$value' is not a number"
    }
    expr {double($value)}
}

proc ::irvex::noise::positive {name value} {
    set value [number $name $value]
    if {$value <= 0.0} {
        ::irvex::fail ARGS "$name [::irvex::deck::number $value] is not above 0"
    }
    return $value
}

# EQUATION (1)

proc ::irvex::noise::argument {vdd sigma} {
    expr {$vdd / (2.0 * sqrt(2.0) * $sigma)}
}

# 1 - p, taken from erfc so that it keeps its digits in the tail
proc ::irvex::noise::error_probability {vdd sigma} {
    set vdd [positive "supply" $vdd]
    set sigma [positive "noise RMS" $sigma]
    expr {0.5 * [::irvex::erf::erfc [argument $vdd $sigma]]}
}

proc ::irvex::noise::probability {vdd sigma} {
    expr {1.0 - [error_probability $vdd $sigma]}
}

# Noise RMS of a node that is correct with probability p. A p of 1 means a node without noise.
proc ::irvex::noise::sigma {vdd p} {
    set vdd [positive "supply" $vdd]
    set p [number "probability" $p]
    if {$p <= 0.5} {
        ::irvex::fail NOISE "equation (1) cannot be inverted at p = [::irvex::deck::number $p], which is not above 0.5"
    }
    if {$p > 1.0} {
        ::irvex::fail NOISE "probability [::irvex::deck::number $p] exceeds 1"
    }
    if {$p == 1.0} {
        return 0.0
    }

    # Equation (1) maps sigma to its erf argument and back by one formula.
    argument $vdd [::irvex::erf::inverse_complement [expr {2.0 * (1.0 - $p)}]]
}

# EQUATION (3)

# The gate filters only noise faster than itself, so a T_n above T_s leaves sigma as it is.
proc ::irvex::noise::filtered {sigma tn ts} {
    set sigma [number "noise RMS" $sigma]
    if {$sigma < 0.0} {
        ::irvex::fail ARGS "noise RMS [::irvex::deck::number $sigma] is negative"
    }
    set tn [positive "T_n" $tn]
    set ts [positive "T_s" $ts]
    expr {$sigma * sqrt(min(1.0, $tn / $ts))}
}

# sigma, sigma_eq and p_eq of a gate input from the incoming p
proc ::irvex::noise::equivalent {vdd p tn ts} {
    set sigma [sigma $vdd $p]
    set sigma_eq [filtered $sigma $tn $ts]
    if {$sigma_eq == 0.0} {
        return [list $sigma 0.0 1.0]
    }
    list $sigma $sigma_eq [probability $vdd $sigma_eq]
}

# LIBRARY

proc ::irvex::noise::library {path} {
    variable libraries
    set key [file normalize $path]
    if {![info exists libraries($key)]} {
        set tree [::irvex::liberty::parse [::irvex::read_file $path]]
        if {[llength $tree] != 1 || [dict get [lindex $tree 0] name] ne "library"} {
            ::irvex::fail PARSE "$path does not hold one library group"
        }
        set libraries($key) [dict create tree [lindex $tree 0] header [::irvex::liberty::read_header $path]]
    }
    return $libraries($key)
}

proc ::irvex::noise::pin_group {path cell pin} {
    set body [dict get [library $path] tree body]
    set cell_group [::irvex::library::find_group $body cell $cell]
    ::irvex::library::find_group [dict get $cell_group body] pin $pin
}

# Input capacitance of a pin in farads
proc ::irvex::noise::capacitance {path cell pin} {
    set text [::irvex::library::attribute [dict get [pin_group $path $cell $pin] body] capacitance]
    if {![::irvex::table::finite $text] || $text < 0.0} {
        ::irvex::fail CELL "$cell pin $pin has no capacitance in $path"
    }
    expr {$text * [dict get [library $path] header capacitance_unit]}
}

# Delay of one output edge from a library table, the slowest of the arc's side states as in the fit
proc ::irvex::noise::table_delay {path cell pin output edge slew load} {
    variable tolerance
    set header [dict get [library $path] header]
    set name cell_$edge
    set label "$cell $pin to $output $name"
    set delays {}
    foreach body [::irvex::library::timing_groups [dict get [pin_group $path $cell $output] body] $pin] {
        set table [lindex [::irvex::library::groups $body $name] 0]
        if {$table eq ""} {
            continue
        }
        lassign [::irvex::library::table_values "$label in $path" [dict get $table body] \
            [dict get $header time_unit] [dict get $header capacitance_unit]] index_1 index_2 values
        foreach {axis index point unit scale} [list input_transition $index_1 $slew ps 1e12 load $index_2 $load fF 1e15] {
            set low [lindex $index 0]
            set high [lindex $index end]
            if {$point < $low * (1.0 - $tolerance) || $point > $high * (1.0 + $tolerance)} {
                ::irvex::fail NOISE [format "%s: %s %.4g %s lies outside the table's index, %.4g to %.4g %s (%s)" \
                    $label $axis [expr {$point * $scale}] $unit [expr {$low * $scale}] [expr {$high * $scale}] $unit $path]
            }
        }
        lappend delays [::irvex::table::lookup $index_1 $index_2 $values \
            [expr {min(max($slew, [lindex $index_1 0]), [lindex $index_1 end])}] \
            [expr {min(max($load, [lindex $index_2 0]), [lindex $index_2 end])}]]
    }
    if {[llength $delays] == 0} {
        ::irvex::fail NOISE "no $name table of $cell $output related to $pin in $path"
    }
    tcl::mathfunc::max {*}$delays
}

# FIT

# Delay of one output edge from the rows of a passing fit, or nothing where no fit covers the point
proc ::irvex::noise::fit_delay {rows cell pin output edge temp vdd slew load} {
    variable tolerance
    set slews [::irvex::fit::slews $::irvex::fit::fit_multiples]
    if {$slew < [lindex $slews 0] * (1.0 - $tolerance) || $slew > [lindex $slews end] * (1.0 + $tolerance)} {
        return ""
    }
    set loads [dict create]
    foreach row $rows {
        if {[dict get $row cell] ne $cell || [dict get $row related] ne $pin || [dict get $row output] ne $output
                || [dict get $row edge] ne $edge || abs([dict get $row temperature] - $temp) > 1e-6} {
            continue
        }
        set supplies [lsort -real [dict get $row supplies]]
        if {$vdd < [lindex $supplies 0] - 1e-6 || $vdd > [lindex $supplies end] + 1e-6} {
            continue
        }
        set key [dict get $row load]
        if {[dict exists $loads $key]} {
            ::irvex::fail NOISE "two fit rows of $cell $pin to $output $edge at $temp C and [::irvex::deck::number $key] F"
        }
        dict set loads $key $row
    }
    set index [lsort -real [dict keys $loads]]
    if {[llength $index] == 0} {
        return ""
    }
    set low [lindex $index 0]
    set high [lindex $index end]
    if {$load < $low * (1.0 - $tolerance) || $load > $high * (1.0 + $tolerance)} {
        return ""
    }

    # Between two fitted loads T_s is linear in the load, as the fit's unseen points read it.
    set load [expr {min(max($load, $low), $high)}]
    if {[llength $index] == 1} {
        return [::irvex::fit::row_delay [dict get $loads $low] $vdd $slew]
    }
    lassign [::irvex::table::interval $index $load] i weight
    set below [lindex $index $i]
    set above [lindex $index $i+1]
    ::irvex::fit::between_loads [::irvex::fit::row_delay [dict get $loads $below] $vdd $slew] \
        [::irvex::fit::row_delay [dict get $loads $above] $vdd $slew] $below $above $load
}

# T_S OF A GATE INPUT

# T_s of one input at t_in = T_n and the instance's load, the faster of the two output edges because that edge
# passes more of the noise. Each edge is read from a passing fit where one covers the point, else from the table.
proc ::irvex::noise::settling {liberty rows cell pin output temp vdd tn load} {
    set best ""
    foreach edge {rise fall} {
        set delay [fit_delay $rows $cell $pin $output $edge $temp $vdd $tn $load]
        set source fit
        if {$delay eq ""} {
            if {[catch {table_delay $liberty $cell $pin $output $edge $tn $load} delay options]} {
                if {[lindex [dict get $options -errorcode] 1] ne "NOISE"} {
                    return -options $options $delay
                }
                ::irvex::fail NOISE [format "%s. No passing fit covers %s %s to %s %s at %g C, %g V, t_in %.4g ps and %.4g fF either" \
                    [regsub {^irvex: } $delay {}] $cell $pin $output $edge $temp $vdd [expr {$tn * 1e12}] [expr {$load * 1e15}]]
            }
            set source table
        }
        if {![::irvex::table::finite $delay] || $delay <= 0.0} {
            ::irvex::fail NOISE "$cell $pin to $output $edge: T_s [::irvex::deck::number $delay] s from the $source is not above 0"
        }
        if {$best eq "" || $delay < [dict get $best ts]} {
            set best [dict create ts $delay source $source edge $edge]
        }
    }
    return $best
}

# ANALYTIC RUN

# Fit rows of every cell of the design whose fit table exists, and a line for each cell saying what was read
proc ::irvex::noise::fit_rows {build kit design} {
    set rows {}
    set lines {}
    set cells [lsort -unique [lmap instance [dict get $design instances] {dict get $instance type}]]
    foreach cell $cells {
        set path [::irvex::fit::tsv_path $build $kit $cell]
        if {![file exists $path]} {
            lappend lines "$cell: no fit table at $path, so every T_s of it comes from the library"
            continue
        }
        set read [::irvex::fit::read_rows $path]
        lappend lines "$cell: [llength $read] fit rows from $path"
        lappend rows {*}$read
    }
    list $rows $lines
}

proc ::irvex::noise::analytic {build kit corner netlist sigmas tn} {
    ::irvex::path::settings $kit
    set liberty [::irvex::path::library $build $kit $corner]
    set design [::irvex::propagate::design $netlist [dict get $kit cell_map] $liberty]
    lassign [fit_rows $build $kit $design] rows fits
    set cases {}
    foreach sigma $sigmas {
        set result [::irvex::propagate::run $design $liberty $rows [dict get $corner vdd] [dict get $corner temp] \
            $sigma $tn [dict get $kit path_load]]
        lappend cases [dict create sigma $sigma result $result]
    }
    dict create kit [dict get $kit name] corner $corner design [dict get $design module] liberty $liberty fits $fits \
        tn $tn cases $cases
}

# REPORT

proc ::irvex::noise::report {run} {
    set corner [dict get $run corner]
    set lines {}
    lappend lines [format "%s on %s at %s (%g V, %g C), T_n %g ps" [dict get $run design] [dict get $run kit] \
        [dict get $corner name] [dict get $corner vdd] [dict get $corner temp] [expr {[dict get $run tn] * 1e12}]]
    lappend lines "library [dict get $run liberty]"
    foreach line [dict get $run fits] {
        lappend lines "fit $line"
    }
    foreach case [dict get $run cases] {
        set result [dict get $case result]
        lappend lines "" [format "sigma %g V, node p %.6f" [dict get $case sigma] [dict get $result node_p]]
        lappend lines [format "  %-6s %-24s %-10s %8s %-5s %8s %-6s %8s %10s %10s %9s" node driver reader "load fF" edge \
            "T_s ps" source "sigma V" "sigma_eq V" "1 - p_eq" p]
        foreach row [dict get $result rows] {
            set driver [dict get $row driver]
            if {$driver ne "input"} {
                set driver [lindex $driver 2]
            }
            if {[dict get $row reader] eq "output"} {
                lappend lines [format "  %-6s %-24s %-10s %8.3f %-5s %8s %-6s %8s %10s %10s %9.6f" [dict get $row node] \
                    $driver output [expr {[dict get $row load] * 1e15}] - - - - - - [dict get $row p]]
                continue
            }
            lappend lines [format "  %-6s %-24s %-10s %8.3f %-5s %8.2f %-6s %8.4f %10.4f %10.3e %9.6f" [dict get $row node] \
                $driver [dict get $row reader] [expr {[dict get $row load] * 1e15}] [dict get $row edge] \
                [expr {[dict get $row ts] * 1e12}] [dict get $row source] [dict get $row sigma_in] [dict get $row sigma_eq] \
                [expr {1.0 - [dict get $row p_eq]}] [dict get $row p]]
        }
        dict for {net p} [dict get $result outputs] {
            lappend lines [format "  path p at %s: %.6f (1 - p = %.3e)" $net $p [expr {1.0 - $p}]]
        }
    }
    return $lines
}
