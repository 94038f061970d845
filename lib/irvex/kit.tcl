namespace eval ::irvex::kit {
    variable cache
    array set cache {}
    variable ngspice_variables {sourcepath}
}

proc ::irvex::kit::load {name} {
    variable cache
    if {[info exists cache($name)]} {
        return $cache($name)
    }
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_-]*$} $name]} {
        ::irvex::fail KIT "unknown kit '$name'"
    }
    set path [file join $::irvex::root kits $name.tcl]
    if {![file exists $path]} {
        set known [lsort [lmap file [glob -nocomplain -directory [file join $::irvex::root kits] *.tcl] {file rootname [file tail $file]}]]
        ::irvex::fail KIT "unknown kit '$name' (known: [join $known {, }])"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        ::irvex::fail KIT "PDK_ROOT is not set"
    }
    set kit [dict create]
    source $path
    check $name $kit
    set cache($name) $kit
    return $kit
}

proc ::irvex::kit::check {name kit} {
    foreach key {liberty netlist lef models supplies corners qualified_temps window_factor self_capacitance seconds_per_transient} {
        if {![dict exists $kit $key]} {
            ::irvex::fail KIT "kit $name sets no $key"
        }
    }
    foreach key {liberty netlist lef} {
        if {![file readable [dict get $kit $key]]} {
            ::irvex::fail KIT "kit $name: cannot read its $key file [dict get $kit $key]"
        }
    }
    if {[catch {dict size [dict get $kit models]}] || [dict size [dict get $kit models]] == 0} {
        ::irvex::fail KIT "kit $name: models is not a dict of process corners"
    }
    dict for {process pairs} [dict get $kit models] {
        if {[llength $pairs] == 0} {
            ::irvex::fail KIT "kit $name: process $process loads no model file"
        }
        foreach pair $pairs {
            if {[llength $pair] != 2} {
                ::irvex::fail KIT "kit $name: process $process model entry '$pair' is not a file and a section"
            }
            if {![file readable [lindex $pair 0]]} {
                ::irvex::fail KIT "kit $name: cannot read its model file [lindex $pair 0]"
            }
        }
    }
    check_spiceinit $name $kit
    foreach key {window_factor self_capacitance seconds_per_transient} {
        set value [dict get $kit $key]
        if {![::irvex::table::finite $value] || $value <= 0.0} {
            ::irvex::fail KIT "kit $name: $key '$value' is not a positive number"
        }
    }
    if {[dict exists $kit first_load_points]} {
        set count [dict get $kit first_load_points]
        if {![string is integer -strict $count] || $count < 0} {
            ::irvex::fail KIT "kit $name: first_load_points '$count' is not a whole number of 0 or more"
        }
    }
    foreach key {transient_weights cell_self_capacitance} {
        if {![dict exists $kit $key]} {
            continue
        }
        if {[catch {dict size [dict get $kit $key]}]} {
            ::irvex::fail KIT "kit $name: $key is not a dict of cells and values"
        }
        dict for {cell value} [dict get $kit $key] {
            if {![::irvex::table::finite $value] || $value <= 0.0} {
                ::irvex::fail KIT "kit $name: $key of $cell, '$value', is not a positive number"
            }
        }
    }
}

# The kit's own .spiceinit may read environment variables, which must be set in the shell or by the kit. Variables
# that ngspice itself keeps are not looked up.
proc ::irvex::kit::check_spiceinit {name kit} {
    variable ngspice_variables
    if {[catch {dict size [environment $kit]}]} {
        ::irvex::fail KIT "kit $name: environment is not a dict of names and values"
    }
    if {![dict exists $kit spiceinit_file]} {
        return
    }
    set path [dict get $kit spiceinit_file]
    if {![file readable $path]} {
        ::irvex::fail KIT "kit $name: cannot read its .spiceinit $path"
    }
    foreach line [split [::irvex::read_file $path] \n] {
        if {[string match {\**} [string trim $line]]} {
            continue
        }
        foreach {match variable} [regexp -all -inline {\$([A-Za-z_][A-Za-z0-9_]*)} $line] {
            if {$variable in $ngspice_variables || [dict exists [environment $kit] $variable]} {
                continue
            }
            if {![info exists ::env($variable)] || $::env($variable) eq ""} {
                ::irvex::fail KIT "kit $name: its .spiceinit reads \$$variable, which is not set"
            }
        }
    }
}

# Variables that decks of the kit run with
proc ::irvex::kit::environment {kit} {
    if {[dict exists $kit environment]} {
        return [dict get $kit environment]
    }
    return {}
}

# PER-CELL VALUES

# Cost of one transient of a cell against the kit's mean
proc ::irvex::kit::transient_weight {kit cell} {
    if {[dict exists $kit transient_weights $cell]} {
        return [dict get $kit transient_weights $cell]
    }
    return 1
}

proc ::irvex::kit::self_capacitance {kit cell} {
    if {[dict exists $kit cell_self_capacitance $cell]} {
        return [dict get $kit cell_self_capacitance $cell]
    }
    dict get $kit self_capacitance
}

# CORNERS

proc ::irvex::kit::supply_name {vdd} {
    set text [format %.2f $vdd]
    regsub {0$} $text {} text
    string map {. v} $text
}

proc ::irvex::kit::temperature_name {temp} {
    switch -- $temp {
        -40 { return cold }
        27 { return room }
        125 { return hot }
        default {
            if {$temp < 0} {
                return tm[expr {-$temp}]
            }
            return hot$temp
        }
    }
}

proc ::irvex::kit::grid_corner {kit temp vdd} {
    if {![string is integer -strict $temp] || $temp < -55 || $temp > 175} {
        ::irvex::fail ARGS "temperature '$temp' is not a whole number of degrees from -55 to 175"
    }
    if {![string is double -strict $vdd] || $vdd <= 0.0 || $vdd > 2.0} {
        ::irvex::fail ARGS "supply '$vdd' is not a voltage above 0 and up to 2.0"
    }
    set supply [supply_name $vdd]
    if {[string map {v .} $supply] != $vdd} {
        ::irvex::fail ARGS "supply '$vdd' would be named $supply, which reads back as [string map {v .} $supply] V; give the supply in steps of 10 mV"
    }
    set name [temperature_name $temp]_$supply
    dict create name $name process tt temp $temp vdd [expr {double($vdd)}] \
        extrapolated [extrapolated $kit $temp]
}

proc ::irvex::kit::extrapolated {kit temp} {
    lassign [dict get $kit qualified_temps] low high
    expr {$temp < $low || $temp > $high}
}

proc ::irvex::kit::corner {kit name} {
    if {[dict exists $kit corners $name]} {
        set corner [dict get $kit corners $name]
        dict set corner name $name
        dict set corner extrapolated [extrapolated $kit [dict get $corner temp]]
        return $corner
    }
    if {[regexp {^(cold|room|hot|hot([0-9]+)|tm([0-9]+))_([0-9])v([0-9]{1,2})$} $name -> word hot minus whole fraction]} {
        switch -glob -- $word {
            cold { set temp -40 }
            room { set temp 27 }
            hot { set temp 125 }
            hot* { set temp $hot }
            tm* { set temp -$minus }
        }
        set corner [grid_corner $kit $temp $whole.$fraction]
        if {[dict get $corner name] ne $name} {
            ::irvex::fail ARGS "corner '$name' should be written [dict get $corner name]"
        }
        return $corner
    }
    ::irvex::fail ARGS "unknown corner '$name' for kit [dict get $kit name]"
}

# Level of a supply pin at a corner's supply
proc ::irvex::kit::supply_level {kit pin vdd} {
    if {![dict exists $kit supplies $pin]} {
        ::irvex::fail KIT "kit [dict get $kit name] has no supply pin $pin"
    }
    set level [dict get $kit supplies $pin]
    expr {$level eq "vdd" ? double($vdd) : double($level)}
}

# Model files of a corner
proc ::irvex::kit::models {kit corner} {
    set process [dict get $corner process]
    if {![dict exists $kit models $process]} {
        ::irvex::fail KIT "kit [dict get $kit name] has no models for process '$process'"
    }
    dict get $kit models $process
}

# Ports in netlist order
proc ::irvex::kit::ports {kit cell} {
    set text [::irvex::kit::netlist_text $kit]
    if {![regexp -line -nocase "^\\.subckt\\s+[regsub -all {[][$^.+*?(){}|\\]} $cell {\\&}]\\s+(.*)$" $text -> ports]} {
        ::irvex::fail CELL "kit [dict get $kit name] netlist has no subcircuit $cell"
    }
    regexp -all -inline {\S+} $ports
}

proc ::irvex::kit::netlist_text {kit} {
    variable cache
    set key netlist:[dict get $kit netlist]
    if {![info exists cache($key)]} {
        set cache($key) [::irvex::read_file [dict get $kit netlist]]
    }
    return $cache($key)
}

proc ::irvex::kit::area {kit cell} {
    variable cache
    set key lef:[dict get $kit lef]
    if {![info exists cache($key)]} {
        set cache($key) [::irvex::read_file [dict get $kit lef]]
    }
    set text $cache($key)
    set start [string first "\nMACRO $cell\n" $text]
    if {$start < 0} {
        ::irvex::fail CELL "kit [dict get $kit name] LEF has no macro $cell"
    }
    set end [string first "\nEND $cell" $text $start]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start $end] -> width height]} {
        ::irvex::fail CELL "kit [dict get $kit name] LEF macro $cell has no SIZE"
    }
    expr {$width * $height}
}
