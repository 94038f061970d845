namespace eval ::irvex::path {
    # Bounds
    variable whole_path_bound 0.10

    # Class of arcs into a net of switching gate inputs that loads its driver over half its max_capacitance, and of
    # the stage past that net. The kit's own library misses the whole-path bound there too (path playback note,
    # section "Heavily loaded net").
    variable loaded_net_bound 0.20
    variable second_deck_bound 0.01
    variable sdf_bound 0.001

    # write_path_spice prints its ramp to four significant digits.
    variable ramp_tolerance 5e-4
    variable level_tolerance 1e-3
    variable settle_fraction 0.01

    # Transient
    variable step 1e-12
    variable stop_factor 3

    # Virtual clock period in library time units, far beyond any path of the cell map
    variable period 1000

    # Play write_path_spice's joins of 0.1 mOhm as 1 Ohm, because with them the operating point fails on some paths
    # (path playback note, section "write_path_spice").
    variable short_limit 1e-3
    variable join_resistance 1.0
}

# INPUTS

proc ::irvex::path::library {build kit corner} {
    set path [::irvex::library::path $build $kit $corner]
    if {![file exists $path]} {
        set name [dict get $kit name]
        set cells [lsort -unique [dict values [dict get $kit cell_map]]]
        ::irvex::fail FILE "no library of $name at [dict get $corner name] ($path): run `irvex fit -kit $name -cells {$cells} -corners {[dict get $corner name]}` and `irvex merge -kit $name -corners {[dict get $corner name]}` first"
    }
    return $path
}

proc ::irvex::path::settings {kit} {
    set name [dict get $kit name]
    foreach key {cell_map path_slew path_load} {
        if {![dict exists $kit $key]} {
            ::irvex::fail KIT "kit $name sets no $key, which irvex path needs"
        }
    }
    foreach key {path_slew path_load} {
        set value [dict get $kit $key]
        if {![::irvex::table::finite $value] || $value <= 0.0} {
            ::irvex::fail KIT "kit $name: $key '$value' is not a positive number"
        }
    }
    if {[catch {dict size [dict get $kit cell_map]}] || [dict size [dict get $kit cell_map]] == 0} {
        ::irvex::fail KIT "kit $name: cell_map is not a dict of kit-neutral cells and kit cells"
    }
}

# Cell views for the netlist procedures
proc ::irvex::path::directions {liberty cell} {
    set result [dict create]
    dict for {pin data} [dict get [::irvex::liberty::read_cell $liberty $cell] pins] {
        dict set result $pin [dict get $data direction]
    }
    return $result
}

proc ::irvex::path::functions {liberty cell} {
    set result [dict create]
    dict for {pin data} [dict get [::irvex::liberty::read_cell $liberty $cell] pins] {
        if {[dict get $data direction] eq "output"} {
            if {[dict get $data function] eq ""} {
                ::irvex::fail CELL "$cell output $pin has no function in $liberty"
            }
            dict set result $pin [::irvex::function::parse [dict get $data function]]
        }
    }
    return $result
}

proc ::irvex::path::design {kit liberty netlist top} {
    set design [::irvex::netlist::parse [::irvex::read_file $netlist] $netlist]
    if {$top ne "" && [dict get $design module] ne $top} {
        ::irvex::fail NETLIST "$netlist holds module [dict get $design module], not $top"
    }
    set design [::irvex::netlist::map $design [dict get $kit cell_map] [list ::irvex::kit::ports $kit]]
    set directions [list ::irvex::path::directions $liberty]
    ::irvex::netlist::check $design $directions
    ::irvex::netlist::order $design $directions
    return $design
}

# STA

proc ::irvex::path::sta {folder script variables} {
    if {[auto_execok sta] eq ""} {
        ::irvex::fail TOOL "sta (OpenSTA) is not on PATH"
    }
    set name [file rootname [file tail $script]]
    set lines {}
    dict for {variable value} $variables {
        lappend lines [list set $variable $value]
    }
    lappend lines [list source [file join $::irvex::root sta $script]]
    set run [file join $folder $name.run.tcl]
    set log [file join $folder $name.log]
    ::irvex::write_file $run [join $lines \n]\n
    set failed [catch {exec sta -no_init -no_splash -threads 1 -exit $run > $log 2>@1}]
    set text [::irvex::read_file $log]
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|Warning)\y} $line]} {
            ::irvex::fail STA "OpenSTA: [string trim $line] ($log)"
        }
    }
    if {$failed} {
        ::irvex::fail STA "OpenSTA stopped on $run ($log)"
    }
    return $text
}

# Marked sections of an OpenSTA log
proc ::irvex::path::sections {text log} {
    set result [dict create reports {}]
    set inside ""
    set body {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$inside ne ""} {
            if {$line eq "irvex_end"} {
                dict set result {*}$inside [join $body \n]
                set inside ""
                set body {}
            } elseif {[string match irvex_* $line] && ![string match "irvex_edges *" $line]} {
                ::irvex::fail PARSE "$log:$number: '$line' inside an unfinished section"
            } else {
                lappend body $line
            }
            continue
        }
        if {[regexp {^irvex_start (\S+)$} $line -> start]} {
            dict set result start $start
        } elseif {[regexp {^irvex_report (rise|fall)$} $line -> edge]} {
            set inside [list reports $edge]
        } elseif {$line eq "irvex_arcs"} {
            set inside arcs
        } elseif {[string match irvex_* $line]} {
            ::irvex::fail PARSE "$log:$number: unknown marker '$line'"
        }
    }
    if {$inside ne ""} {
        ::irvex::fail PARSE "$log: section [join $inside { }] does not end"
    }
    foreach key {start arcs} {
        if {![dict exists $result $key]} {
            ::irvex::fail PARSE "$log: no $key section"
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $result reports $edge]} {
            ::irvex::fail PARSE "$log: no report of the $edge path"
        }
    }
    return $result
}

# REPORT_CHECKS

# Lines of a full report that carry nothing we read
proc ::irvex::path::known_line {line} {
    set patterns {
        {^$}
        {^-+$}
        {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$}
        {^(Startpoint|Endpoint): \S+ \(.*\)$}
        {^Path Group: \S+$}
        {^Path Type: (max|min)$}
        {^\s*(?:-?[0-9.]+\s+){2,3}clock \S+ \((rise|fall) edge\)$}
        {^\s*(?:-?[0-9.]+\s+){2}clock network delay \(ideal\)$}
        {^\s*(?:-?[0-9.]+\s+){2}clock reconvergence pessimism$}
        {^\s*(?:-?[0-9.]+\s+){2}output external delay$}
        {^\s*-?[0-9.]+\s+data required time$}
        {^\s*-?[0-9.]+\s+slack \((MET|VIOLATED)\)$}
    }
    foreach pattern $patterns {
        if {[regexp $pattern $line]} {
            return 1
        }
    }
    return 0
}

# Stages of one path, in library time and capacitance units
proc ::irvex::path::parse_report {text label} {
    set rows {}
    set arrival ""
    set start ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$label:$number"
        if {$arrival eq "" && [regexp {^\s*(-?[0-9.]+)\s+data arrival time$} $line -> value]} {
            set arrival [number $value $where]
            continue
        }
        if {[regexp {^\s*(-?[0-9.]+)\s+data arrival time$} $line]} {
            continue
        }
        if {[regexp {^Startpoint: (\S+) \(input port} $line -> start]} {
            continue
        }
        if {[regexp {^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+([\^v])\s+input external delay$} $line]} {
            continue
        }
        if {[regexp {^\s*((?:-?[0-9.]+\s+){3,4})([\^v])\s+(\S+)\s+\(([^()]+)\)$} $line -> numbers mark pin kind]} {
            set values [lmap value $numbers {number $value $where}]
            set row [dict create pin $pin edge [expr {$mark eq "^" ? "rise" : "fall"}] kind $kind line $number]
            if {[llength $values] == 4} {
                lassign $values capacitance slew delay time
                dict set row capacitance $capacitance
            } else {
                lassign $values slew delay time
            }
            dict set row slew $slew
            dict set row delay $delay
            dict set row time $time
            lappend rows $row
            continue
        }
        if {![known_line $line]} {
            ::irvex::fail PARSE "$where: unparsed report line '$line'"
        }
    }
    if {$start eq ""} {
        ::irvex::fail PARSE "$label: no Startpoint at an input port"
    }
    if {$arrival eq ""} {
        ::irvex::fail PARSE "$label: no data arrival time"
    }
    if {[llength $rows] < 4} {
        ::irvex::fail PARSE "$label: a path of [llength $rows] pins holds no stage"
    }
    stages $rows $start $arrival $label
}

proc ::irvex::path::number {text where} {
    if {![string is double -strict $text]} {
        ::irvex::fail PARSE "$where: '$text' is not a number"
    }
    expr {double($text)}
}

# Pair the input and output pin of each cell
proc ::irvex::path::stages {rows start arrival label} {
    set first [lindex $rows 0]
    set last [lindex $rows end]
    if {[dict get $first kind] ne "in" || [dict get $first pin] ne $start} {
        ::irvex::fail PARSE "$label: the path begins at [dict get $first pin], not at its start port $start"
    }
    if {[dict get $last kind] ne "out"} {
        ::irvex::fail PARSE "$label: the path ends at [dict get $last pin], which is no output port"
    }
    set inner [lrange $rows 1 end-1]
    if {[llength $inner] % 2} {
        ::irvex::fail PARSE "$label: an odd count of cell pins, [llength $inner], cannot pair into stages"
    }
    set stages {}
    foreach {input output} $inner {
        set where "$label:[dict get $output line]"
        set instance [file dirname [dict get $input pin]]
        if {[file dirname [dict get $output pin]] ne $instance || [dict get $input kind] ne [dict get $output kind]} {
            ::irvex::fail PARSE "$where: [dict get $input pin] and [dict get $output pin] are not pins of one cell"
        }
        if {![dict exists $output capacitance]} {
            ::irvex::fail PARSE "$where: the output [dict get $output pin] has no load"
        }
        lappend stages [dict create instance $instance cell [dict get $input kind] \
            input [file tail [dict get $input pin]] input_edge [dict get $input edge] \
            output [file tail [dict get $output pin]] output_edge [dict get $output edge] \
            slew [dict get $output slew] capacitance [dict get $output capacitance] \
            delay [dict get $output delay] arrival [dict get $output time]]
    }
    if {abs([dict get $last time] - $arrival) > 1e-5 * max(1.0, abs($arrival))} {
        ::irvex::fail PARSE "$label: the data arrival time $arrival is not the end's time [dict get $last time]"
    }
    dict create start $start start_edge [dict get $first edge] end [dict get $last pin] \
        end_edge [dict get $last edge] arrival $arrival stages $stages
}

# REPORT_EDGES

# Arc delays by instance pins, group and edges
proc ::irvex::path::parse_arcs {text label} {
    set arcs [dict create]
    set pins ""
    set group -1
    set condition ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$label:$number"
        if {[regexp {^irvex_edges (\S+) (\S+)$} $line -> from to]} {
            set pins [list $from $to]
            set group -1
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {$pins eq ""} {
            ::irvex::fail PARSE "$where: '$line' before any pin pair"
        }
        if {[regexp {^\S+ -> \S+ \S+$} $line]} {
            incr group
            set condition ""
            continue
        }
        if {$group < 0} {
            ::irvex::fail PARSE "$where: '$line' before any timing group"
        }
        if {[regexp {^\s+Condition: (.+)$} $line -> condition]} {
            continue
        }
        if {[regexp {^\s+Disabled by \S+$} $line]} {
            continue
        }
        if {[regexp {^\s+([\^v]) -> ([\^v]) (-?[0-9.]+):(-?[0-9.]+)$} $line -> from_edge to_edge low high]} {
            set key [list {*}$pins $group $condition $from_edge$to_edge]
            if {[dict exists $arcs $key]} {
                ::irvex::fail PARSE "$where: arc [join $key { }] twice"
            }
            dict set arcs $key [list [number $low $where] [number $high $where]]
            continue
        }
        ::irvex::fail PARSE "$where: unparsed arc line '$line'"
    }
    if {[dict size $arcs] == 0} {
        ::irvex::fail PARSE "$label: no arc delays"
    }
    return $arcs
}

# Arcs that differ between two sessions, as text
proc ::irvex::path::compare_arcs {before after bound} {
    set misses {}
    dict for {key values} $before {
        if {![dict exists $after $key]} {
            lappend misses "[join $key { }] is missing after read_sdf"
            continue
        }
        foreach value $values again [dict get $after $key] {
            if {abs($again - $value) > $bound * max(abs($value), abs($again)) + 1e-6} {
                lappend misses "[join $key { }] is $again after read_sdf against $value"
            }
        }
    }
    dict for {key values} $after {
        if {![dict exists $before $key]} {
            lappend misses "[join $key { }] appears only after read_sdf"
        }
    }
    return $misses
}

# WRITE_PATH_SPICE DECK

proc ::irvex::path::parse_deck {text label} {
    set lines [split $text \n]
    set body [lsearch -exact $lines "* Input source"]
    set end [lsearch -exact $lines ".end"]
    if {$body < 1 || $end < $body} {
        ::irvex::fail PARSE "$label: no input source section, or no .end"
    }

    # Body from the banner above the input source
    set first [expr {$body - 1}]
    set deck [dict create lines [lrange $lines $first [expr {$end - 1}]] source {} stages {}]
    set number $first
    set stage ""
    set source ""
    set reading 0
    foreach line [lrange $lines $first [expr {$end - 1}]] {
        set where "$label:[expr {$number + 1}]"
        set index [expr {$number - $first}]
        incr number
        if {$reading} {
            if {[regexp {^\+\)$} $line]} {
                dict set deck source $source
                set reading 0
            } elseif {[regexp {^\+(\S+)\s+(\S+)$} $line -> time level]} {
                dict lappend source points [list [number $time $where] [number $level $where]]
            } else {
                ::irvex::fail PARSE "$where: '$line' inside the input source"
            }
            continue
        }
        if {$stage eq "" && [regexp {^v(\S*)\s+(\S+)\s+0\s+pwl\($} $line -> name node]} {
            if {$source ne ""} {
                ::irvex::fail PARSE "$where: a second input source"
            }
            set source [dict create node $node points {}]
            set reading 1
            continue
        }
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            set stage [dict create name $name ports [regexp -all -inline {\S+} $ports] gate {} loads {} sources {}]
            continue
        }
        if {$line eq ".ends"} {
            if {$stage eq ""} {
                ::irvex::fail PARSE "$where: .ends outside a subcircuit"
            }
            dict lappend deck stages $stage
            set stage ""
            continue
        }
        if {$stage eq ""} {
            continue
        }
        if {[regexp {^\* Gate (\S+) (\S+) -> (\S+)$} $line -> instance input output]} {
            dict set stage gate [dict create instance $instance input $input output $output]
            continue
        }
        if {[regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} {
            set words [regexp -all -inline {\S+} $rest]
            if {[dict size [dict get $stage gate]] > 0 && ![dict exists $stage gate cell]
                    && $name eq [dict get $stage gate instance]} {
                dict set stage gate nodes [lrange $words 0 end-1]
                dict set stage gate cell [lindex $words end]
                continue
            }
            if {![dict exists $stage gate cell]} {
                ::irvex::fail PARSE "$where: instance x$name comes before the gate of its stage"
            }
            dict lappend stage loads [dict create instance $name nodes [lrange $words 0 end-1] cell [lindex $words end] \
                index $index]
            continue
        }
        if {[regexp -nocase {^v\S*\s+(\S+)\s+0\s+(\S+)$} $line -> node value]} {
            dict set stage sources $node [dict create value [number $value $where] index $index]
            continue
        }
        if {[regexp -nocase {^[rc]\S*\s+\S+\s+\S+\s+\S+$} $line] || [string match {\**} $line] || $line eq ""} {
            continue
        }
        ::irvex::fail PARSE "$where: unparsed deck line '$line'"
    }
    if {$stage ne ""} {
        ::irvex::fail PARSE "$label: subcircuit [dict get $stage name] does not end"
    }
    if {$source eq "" || $reading} {
        ::irvex::fail PARSE "$label: the input source is missing or does not end"
    }
    return $deck
}

# Ramp and rails of the input source
proc ::irvex::path::check_source {deck start edge ramp vdd label} {
    variable ramp_tolerance
    variable level_tolerance
    set source [dict get $deck source]
    if {[dict get $source node] ne $start} {
        ::irvex::fail DECK "$label: the input source drives [dict get $source node], not $start"
    }
    set points [dict get $source points]
    if {[llength $points] != 3} {
        ::irvex::fail DECK "$label: the input source has [llength $points] points, not a ramp of 3"
    }
    lassign $points begin top hold
    set levels [expr {$edge eq "rise" ? [list 0.0 $vdd] : [list $vdd 0.0]}]
    foreach point [list $begin $top $hold] level [list [lindex $levels 0] [lindex $levels 1] [lindex $levels 1]] {
        if {abs([lindex $point 1] - $level) > $level_tolerance * $vdd} {
            ::irvex::fail DECK "$label: the input source is at [lindex $point 1] V at [lindex $point 0] s, not at $level V for a $edge"
        }
    }
    if {[lindex $begin 0] != 0.0} {
        ::irvex::fail DECK "$label: the input ramp starts at [lindex $begin 0] s, not at 0"
    }
    set length [expr {[lindex $top 0] - [lindex $begin 0]}]
    if {abs($length - $ramp) > $ramp_tolerance * $ramp} {
        ::irvex::fail DECK [format "%s: the input ramp lasts %.6g s, not the %.6g s that the input transition and slew thresholds give" \
            $label $length $ramp]
    }
}

# Side states that give a stage the sense of its reported edges
proc ::irvex::path::side_states {tree input sense} {
    lmap state [::irvex::arcs::states $tree $input] {
        if {[dict get $state sense] ne "${sense}_unate"} {
            continue
        }
        dict get $state side
    }
}

proc ::irvex::path::sense {tree input sides} {
    set low [::irvex::function::eval $tree [dict merge $sides [list $input 0]]]
    set high [::irvex::function::eval $tree [dict merge $sides [list $input 1]]]
    if {$low == $high} {
        return none
    }
    expr {$high ? "positive" : "negative"}
}

# A supply source against its level at the corner
proc ::irvex::path::check_supply {kit instance port value vdd label} {
    variable level_tolerance
    set level [::irvex::kit::supply_level $kit $port $vdd]
    if {abs($value - $level) > $level_tolerance * $vdd} {
        ::irvex::fail DECK "$label: supply $instance/$port is at $value V, not at $level V"
    }
}

# Logic level of a held input, or nothing between the rails
proc ::irvex::path::rail {value vdd} {
    variable level_tolerance
    if {abs($value) <= $level_tolerance * $vdd} {
        return 0
    }
    if {abs($value - $vdd) <= $level_tolerance * $vdd} {
        return 1
    }
    return ""
}

# Supplies and held inputs of the load cells off the path
proc ::irvex::path::check_loads {stage kit vdd label} {
    set supplies [dict get $kit supplies]
    foreach load [dict get $stage loads] {
        set instance [dict get $load instance]
        set cell [dict get $load cell]
        set ports [::irvex::kit::ports $kit $cell]
        if {[llength $ports] != [llength [dict get $load nodes]]} {
            ::irvex::fail DECK "$label: load $instance has [llength [dict get $load nodes]] nodes for the [llength $ports] ports of $cell"
        }
        foreach port $ports node [dict get $load nodes] {
            set sourced [dict exists $stage sources $node]
            if {[dict exists $supplies $port]} {
                if {!$sourced} {
                    ::irvex::fail DECK "$label: supply $instance/$port ($node) has no source"
                }
                check_supply $kit $instance $port [dict get $stage sources $node value] $vdd $label
            } elseif {$sourced && [rail [dict get $stage sources $node value] $vdd] eq ""} {
                ::irvex::fail DECK "$label: input $instance/$port is held at [dict get $stage sources $node value] V, neither rail"
            }
        }
    }
}

# Check every stage against the report, and set side inputs that give the reported edges
proc ::irvex::path::check_stages {deck path kit corner liberty label} {
    set vdd [dict get $corner vdd]
    set supplies [dict get $kit supplies]
    set gates [lmap stage [dict get $deck stages] {
        if {[dict size [dict get $stage gate]] == 0} {
            continue
        }
        set stage
    }]
    set reported [dict get $path stages]
    if {[llength $gates] != [llength $reported]} {
        ::irvex::fail DECK "$label: [llength $gates] gates against [llength $reported] stages in the report"
    }
    set lines [dict get $deck lines]
    set corrections {}
    foreach stage $gates expected $reported {
        set gate [dict get $stage gate]
        set instance [dict get $gate instance]
        if {$instance ne [dict get $expected instance] || [dict get $gate input] ne [dict get $expected input]
                || [dict get $gate output] ne [dict get $expected output]} {
            ::irvex::fail DECK "$label: stage $instance [dict get $gate input] to [dict get $gate output] is not the report's [dict get $expected instance] [dict get $expected input] to [dict get $expected output]"
        }
        if {![dict exists $gate cell] || [dict get $gate cell] ne [dict get $expected cell]} {
            ::irvex::fail DECK "$label: $instance is no [dict get $expected cell] in the deck"
        }
        set cell [dict get $gate cell]
        set ports [::irvex::kit::ports $kit $cell]
        if {[llength $ports] != [llength [dict get $gate nodes]]} {
            ::irvex::fail DECK "$label: $instance has [llength [dict get $gate nodes]] nodes for the [llength $ports] ports of $cell"
        }

        # Supplies and side inputs
        set sides [dict create]
        set nodes [dict create]
        foreach port $ports node [dict get $gate nodes] {
            dict set nodes $port $node
            if {$port in [list [dict get $gate input] [dict get $gate output]]} {
                continue
            }
            if {![dict exists $stage sources $node]} {
                ::irvex::fail DECK "$label: $instance/$port ($node) has no source"
            }
            set value [dict get $stage sources $node value]
            if {[dict exists $supplies $port]} {
                check_supply $kit $instance $port $value $vdd $label
                continue
            }
            set level [rail $value $vdd]
            if {$level eq ""} {
                ::irvex::fail DECK "$label: side input $instance/$port is at $value V, neither rail"
            }
            dict set sides $port $level
        }

        check_loads $stage $kit $vdd $label

        # Sense against the report
        set functions [functions $liberty $cell]
        set output [dict get $gate output]
        if {![dict exists $functions $output]} {
            ::irvex::fail DECK "$label: $cell has no function for $output"
        }
        set tree [dict get $functions $output]
        set wanted [expr {[dict get $expected input_edge] eq [dict get $expected output_edge] ? "positive" : "negative"}]
        set written [sense $tree [dict get $gate input] $sides]
        if {$written eq $wanted} {
            continue
        }
        set states [side_states $tree [dict get $gate input] $wanted]
        set edges "[dict get $gate input] [dict get $expected input_edge] to $output [dict get $expected output_edge]"
        if {[llength $states] == 0} {
            ::irvex::fail DECK "$label: no side state of $instance gives $edges"
        }
        if {[llength $states] > 1} {
            ::irvex::fail DECK "$label: [llength $states] side states of $instance give $edges, and the report does not say which one STA timed"
        }
        dict for {port value} [lindex $states 0] {
            if {![dict exists $sides $port]} {
                ::irvex::fail DECK "$label: $instance/$port of the function has no side source in the deck"
            }
            if {$value == [dict get $sides $port]} {
                continue
            }
            set node [dict get $nodes $port]
            set index [dict get $stage sources $node index]
            set old [lindex $lines $index]
            set level [expr {$value ? $vdd : 0.0}]
            lset lines $index [lreplace [regexp -all -inline {\S+} $old] end end [::irvex::deck::number $level]]
            lappend corrections [format "%s/%s: write_path_spice held it at %s V, which does not give %s, so the deck holds it at %s V" \
                $instance $port [::irvex::deck::number [dict get $stage sources $node value]] $edges [::irvex::deck::number $level]]
        }
    }
    dict set deck lines $lines
    dict set deck corrections $corrections
    return $deck
}

# Net loads and through options of a run
proc ::irvex::path::check_constraints {design constraints} {
    if {[catch {dict size $constraints}]} {
        ::irvex::fail ARGS "path constraints '$constraints' are not pairs of name and value"
    }
    dict for {name value} $constraints {
        if {$name ni {net_loads through}} {
            ::irvex::fail ARGS "unknown path constraint '$name', not net_loads or through"
        }
    }
    set net_loads [expr {[dict exists $constraints net_loads] ? [dict get $constraints net_loads] : {}}]
    set through [expr {[dict exists $constraints through] ? [dict get $constraints through] : {}}]
    check_net_loads $design $net_loads
    check_through $design $through
    list $net_loads $through
}

# Pins that STA's path of each input edge passes, with their edges
proc ::irvex::path::check_through {design through} {
    if {[catch {dict size $through}]} {
        ::irvex::fail ARGS "through '$through' is not pairs of input edge and options"
    }
    set pins {}
    foreach instance [dict get $design instances] {
        foreach pin [dict keys [dict get $instance pins]] {
            lappend pins [dict get $instance name]/$pin
        }
    }
    dict for {edge options} $through {
        if {$edge ni {rise fall}} {
            ::irvex::fail ARGS "through names the input edge '$edge', neither rise nor fall"
        }
        if {[llength $options] == 0 || [llength $options] % 2} {
            ::irvex::fail ARGS "through of the $edge path '$options' is not pairs of option and pin"
        }
        foreach {option pin} $options {
            if {$option ni {-rise_through -fall_through}} {
                ::irvex::fail ARGS "through of the $edge path: '$option' is neither -rise_through nor -fall_through"
            }
            if {$pin ni $pins} {
                ::irvex::fail ARGS "through of the $edge path: $pin is no connected pin of [dict get $design module]"
            }
        }
    }
}

# Capacitors on nets off the timed paths, as pairs of net and farads
proc ::irvex::path::check_net_loads {design net_loads} {
    if {[catch {dict size $net_loads}]} {
        ::irvex::fail ARGS "net loads '$net_loads' are not pairs of net and farads"
    }
    set nets {}
    foreach instance [dict get $design instances] {
        lappend nets {*}[dict values [dict get $instance pins]]
    }
    set ports [concat [dict get $design inputs] [dict get $design outputs]]
    dict for {net value} $net_loads {
        if {$net in $ports} {
            ::irvex::fail ARGS "net load on port $net, where only the kit's path load applies"
        }
        if {$net ni $nets} {
            ::irvex::fail ARGS "net load on $net, which no instance of [dict get $design module] connects"
        }
        if {![::irvex::table::finite $value] || $value <= 0.0} {
            ::irvex::fail ARGS "net load '$value' on $net is not a positive number of farads"
        }
    }
}

# A capacitor after each load cell output on a loaded net, and the loaded nets that no load cell of the deck drives
# The nodes of write_path_spice's load cells are local to their stage, so each capacitor goes inside the stage.
proc ::irvex::path::hang_net_loads {deck design kit liberty path net_loads label} {
    set path_nets [lmap point [stage_points $path] {net $design [lindex $point 0]}]
    foreach net [dict keys $net_loads] {
        if {$net in $path_nets} {
            ::irvex::fail ARGS "$label: net load on $net, which lies on the timed path"
        }
    }
    set lines [dict get $deck lines]
    set inserts {}
    set hung [dict create]
    set played {}
    foreach stage [dict get $deck stages] {
        foreach load [dict get $stage loads] {
            set instance [dict get $load instance]
            set directions [directions $liberty [dict get $load cell]]
            foreach port [::irvex::kit::ports $kit [dict get $load cell]] node [dict get $load nodes] {
                if {![dict exists $directions $port] || [dict get $directions $port] ne "output"} {
                    continue
                }
                set net [net $design $instance/$port]
                if {![dict exists $net_loads $net] || [dict exists $hung $node]} {
                    continue
                }
                set value [dict get $net_loads $net]
                dict set hung $node $value
                lappend played $net
                lappend inserts [list [dict get $load index] "cnet[dict size $hung] $node 0 [::irvex::deck::number $value]"]
            }
        }
    }
    foreach insert [lsort -integer -decreasing -index 0 $inserts] {
        lassign $insert index line
        set lines [linsert $lines [expr {$index + 1}] $line]
    }
    dict set deck lines $lines
    dict set deck net_loads $hung
    dict set deck unplayed [lmap net [dict keys $net_loads] {expr {$net in $played ? [continue] : $net}}]
    return $deck
}

# DECKS

proc ::irvex::path::control {stop nodes waves} {
    variable step
    ::irvex::deck::fill waves.sp [dict create STEP [::irvex::deck::number $step] STOP [::irvex::deck::number $stop] \
        WAVES $waves NODES [join [lmap node $nodes {string cat v( $node )}]]]
}

proc ::irvex::path::common_fields {kit corner design path edge output stop nodes} {
    dict create DESIGN [dict get $design module] START [dict get $path start] EDGE $edge \
        CORNER [dict get $corner name] MODELS [::irvex::deck::models $kit $corner] NETLIST [dict get $kit netlist] \
        TEMP [dict get $corner temp] OUTPUT $output LOAD [::irvex::deck::number [dict get $kit path_load]] \
        CONTROL [control $stop $nodes waves.txt]
}

# Input ramp over the whole swing
proc ::irvex::path::ramp {kit header} {
    expr {[dict get $kit path_slew] * [::irvex::deck::ramp_factor $header]}
}

proc ::irvex::path::pwl {edge ramp vdd stop} {
    set levels [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}]
    format "pwl(0 %s %s %s %s %s)" [::irvex::deck::number [lindex $levels 0]] [::irvex::deck::number $ramp] \
        [::irvex::deck::number [lindex $levels 1]] [::irvex::deck::number $stop] [::irvex::deck::number [lindex $levels 1]]
}

# Played-back deck of write_path_spice's stages
proc ::irvex::path::playback_deck {kit corner design path deck edge stop nodes} {
    set fields [common_fields $kit $corner $design $path $edge [dict get $path end] $stop $nodes]
    dict set fields STAGES [join [widen_joins [dict get $deck lines] "$edge path stages"] \n]
    ::irvex::deck::fill path.sp $fields
}

# Resistors below the short limit, played as the join resistance
proc ::irvex::path::widen_joins {lines label} {
    variable short_limit
    variable join_resistance
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^(r\S*)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> name from to value]
                && [number $value "$label: $name"] < $short_limit} {
            set line "$name $from $to [::irvex::deck::number $join_resistance]"
        }
        lappend out $line
    }
    return $out
}

# Deck of the whole mapped netlist, with side inputs from the logic simulation
proc ::irvex::path::design_deck {kit corner header design path edge sides stop nodes net_loads} {
    set vdd [dict get $corner vdd]
    set fields [common_fields $kit $corner $design $path $edge [dict get $path end] $stop $nodes]
    set supplies {}
    foreach pin [dict keys [dict get $kit supplies]] {
        lappend supplies "v$pin $pin 0 [::irvex::deck::number [::irvex::kit::supply_level $kit $pin $vdd]]"
    }
    set inputs {}
    foreach input [dict get $design inputs] {
        if {$input eq [dict get $path start]} {
            lappend inputs "v$input $input 0 [pwl $edge [ramp $kit $header] $vdd $stop]"
        } else {
            lappend inputs "v$input $input 0 [::irvex::deck::number [expr {[dict get $sides inputs $input] ? $vdd : 0.0}]]"
        }
    }
    set instances {}
    foreach instance [dict get $design instances] {
        set nodes {}
        foreach port [::irvex::kit::ports $kit [dict get $instance type]] {
            if {[dict exists $kit supplies $port]} {
                lappend nodes $port
            } else {
                lappend nodes [dict get $instance pins $port]
            }
        }
        lappend instances "x[dict get $instance name] [join $nodes] [dict get $instance type]"
    }
    set loads {}
    dict for {net value} $net_loads {
        lappend loads "cnet[expr {[llength $loads] + 1}] $net 0 [::irvex::deck::number $value]"
    }
    dict set fields SUPPLIES [join $supplies \n]
    dict set fields INPUTS [join $inputs \n]
    dict set fields INSTANCES [join $instances \n]
    dict set fields NET_LOADS [join $loads \n]
    ::irvex::deck::fill design.sp $fields
}

# Temperature, models, rails and load of a finished deck, read back against the corner
proc ::irvex::path::check_deck {text kit corner output net_loads label} {
    set vdd [dict get $corner vdd]
    set temps {}
    set libraries {}
    set loads {}
    set hung [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$label:$number"
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [string tolower [lindex $words 0]] {
            {^\.temp$} {
                lappend temps [lindex $words 1]
            }
            {^\.lib$} {
                lappend libraries [list [string trim [lindex $words 1] \"] [lindex $words 2]]
            }
            {^cload$} {
                lappend loads [lrange $words 1 end]
            }
            {^cnet} {
                lassign [lrange $words 1 end] node ground value
                if {[llength $words] != 4 || $ground ne "0" || [dict exists $hung $node]} {
                    ::irvex::fail DECK "$where: net load '$line' is not one capacitor from its node to ground"
                }
                dict set hung $node $value
            }
            {^v} {
                if {[llength $words] == 4 && [lindex $words 2] eq "0" && [string is double -strict [lindex $words 3]]} {
                    set value [lindex $words 3]
                    if {[rail $value $vdd] eq ""} {
                        ::irvex::fail DECK "$where: source [lindex $words 0] is at $value V, neither rail of $vdd V"
                    }
                }
            }
        }
    }
    if {[llength $temps] != 1 || ![string is double -strict [lindex $temps 0]] || [lindex $temps 0] != [dict get $corner temp]} {
        ::irvex::fail DECK "$label: .temp [join $temps {, }] is not the corner's [dict get $corner temp] C"
    }
    if {[lsort $libraries] ne [lsort [::irvex::kit::models $kit $corner]]} {
        ::irvex::fail DECK "$label: the model lines [join $libraries {, }] are not those of process [dict get $corner process]"
    }
    if {[llength $loads] != 1} {
        ::irvex::fail DECK "$label: [llength $loads] output load capacitors, not one"
    }
    lassign [lindex $loads 0] node ground value
    set load [dict get $kit path_load]
    if {$node ne $output || $ground ne "0" || ![string is double -strict $value] || abs($value - $load) > 1e-6 * $load} {
        ::irvex::fail DECK "$label: the output load is '[join [lindex $loads 0]]', not [::irvex::deck::number $load] F at $output as STA has it"
    }
    if {[lsort [dict keys $hung]] ne [lsort [dict keys $net_loads]]} {
        ::irvex::fail DECK "$label: net loads on [nodes_or_none [dict keys $hung]], not on [nodes_or_none [dict keys $net_loads]] as the run sets them"
    }
    dict for {node value} $net_loads {
        set written [dict get $hung $node]
        if {![string is double -strict $written] || abs($written - $value) > 1e-6 * $value} {
            ::irvex::fail DECK "$label: net load on $node is $written F, not [::irvex::deck::number $value] F as the run sets it"
        }
    }
}

proc ::irvex::path::nodes_or_none {nodes} {
    expr {[llength $nodes] == 0 ? "no node" : [join [lsort $nodes] {, }]}
}

# WAVEFORMS

proc ::irvex::path::read_waves {path count} {
    set text [::irvex::read_file $path]
    set lines [split [string trim $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != $count + 1} {
        ::irvex::fail MEASURE "$path: [llength $header] columns in the header, not time and $count nodes"
    }
    set columns [lrepeat [expr {$count + 1}] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count + 1} {
            ::irvex::fail MEASURE "$path:$number: [llength $values] values, not [expr {$count + 1}]"
        }
        set position 0
        foreach value $values {
            if {![string is double -strict $value]} {
                ::irvex::fail MEASURE "$path:$number: '$value' is not a number"
            }
            lset columns $position [linsert [lindex $columns $position] end $value]
            incr position
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        ::irvex::fail MEASURE "$path: fewer than two time points"
    }
    return $columns
}

# Time of the one crossing of a threshold
proc ::irvex::path::crossing {times values threshold edge label} {
    set crossings {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($previous < $threshold && $value >= $threshold) || ($previous > $threshold && $value <= $threshold)} {
            set direction [expr {$value > $previous ? "rise" : "fall"}]
            set at [expr {$previous_time + ($threshold - $previous) * ($time - $previous_time) / ($value - $previous)}]
            lappend crossings [list $at $direction]
        }
        set previous_time $time
        set previous $value
    }
    if {[llength $crossings] == 0} {
        ::irvex::fail MEASURE "$label never crosses [::irvex::deck::number $threshold] V"
    }
    if {[llength $crossings] > 1} {
        ::irvex::fail MEASURE "$label crosses [::irvex::deck::number $threshold] V [llength $crossings] times"
    }
    lassign [lindex $crossings 0] at direction
    if {$direction ne $edge} {
        ::irvex::fail MEASURE "$label crosses [::irvex::deck::number $threshold] V in a $direction, where STA has a $edge"
    }
    return $at
}

proc ::irvex::path::settled {values edge vdd label} {
    variable settle_fraction
    set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
    set last [lindex $values end]
    if {abs($last - $rail) > $settle_fraction * $vdd} {
        ::irvex::fail MEASURE "$label ends at [::irvex::deck::number $last] V, not within 1 % of its rail [::irvex::deck::number $rail] V"
    }
}

proc ::irvex::path::threshold {header kind edge vdd} {
    ::irvex::deck::threshold $header ${kind}_threshold_pct_$edge $vdd
}

# Arrival in seconds at each measured node after the start node's crossing
proc ::irvex::path::arrivals {columns points header vdd label} {
    set times [lindex $columns 0]
    set result {}
    set position 1
    set zero ""
    foreach point $points {
        lassign $point name kind edge
        set values [lindex $columns $position]
        set at [crossing $times $values [threshold $header $kind $edge $vdd] $edge "$label: node $name"]
        settled $values $edge $vdd "$label: node $name"
        if {$zero eq ""} {
            set zero $at
        }
        lappend result [expr {$at - $zero}]
        incr position
    }
    return $result
}

# RUN

proc ::irvex::path::rails {kit} {
    set power ""
    set ground ""
    dict for {pin level} [dict get $kit supplies] {
        if {$level eq "vdd" && $power eq ""} {
            set power $pin
        } elseif {$level ne "vdd" && $level == 0 && $ground eq ""} {
            set ground $pin
        }
    }
    if {$power eq "" || $ground eq ""} {
        ::irvex::fail KIT "kit [dict get $kit name] names no power and ground pin in its supplies"
    }
    list $power $ground
}

# Pin lists of the used cells, since OpenSTA's reader refuses the kit netlist
proc ::irvex::path::subcircuits {kit design} {
    set cells [lsort -unique [lmap instance [dict get $design instances] {dict get $instance type}]]
    join [lmap cell $cells {format ".subckt %s %s\n.ends" $cell [join [::irvex::kit::ports $kit $cell]]}] \n\n
}

# Nodes and thresholds measured in the played-back deck
proc ::irvex::path::stage_points {path} {
    set points [list [list [dict get $path start] input [dict get $path start_edge]]]
    foreach stage [dict get $path stages] {
        set instance [dict get $stage instance]
        lappend points [list $instance/[dict get $stage input] input [dict get $stage input_edge]]
        lappend points [list $instance/[dict get $stage output] output [dict get $stage output_edge]]
    }
    return $points
}

proc ::irvex::path::path_edges {path} {
    set edges [list [dict get $path start] [dict get $path start_edge]]
    foreach stage [dict get $path stages] {
        set instance [dict get $stage instance]
        lappend edges $instance/[dict get $stage input] [dict get $stage input_edge]
        lappend edges $instance/[dict get $stage output] [dict get $stage output_edge]
    }
    return $edges
}

# Net of an instance pin or port
proc ::irvex::path::net {design pin} {
    if {[string first / $pin] < 0} {
        return $pin
    }
    foreach instance [dict get $design instances] {
        if {[dict get $instance name] eq [file dirname $pin]} {
            return [dict get $instance pins [file tail $pin]]
        }
    }
    ::irvex::fail NETLIST "no instance holds pin $pin"
}

# Constraints beyond the kit's path load and slew: net_loads, pairs of net and farads, and through, per input edge the
# -rise_through or -fall_through options that pick STA's path
proc ::irvex::path::run {build kit corner netlist top workers {constraints {}}} {
    variable period
    variable stop_factor
    settings $kit
    set liberty [library $build $kit $corner]
    set header [::irvex::liberty::read_header $liberty]
    set time_unit [dict get $header time_unit]
    set design [design $kit $liberty $netlist $top]
    lassign [check_constraints $design $constraints] net_loads through
    set name [dict get $design module]
    set folder [file join $build path [dict get $kit name] [dict get $corner name]]
    file delete -force $folder
    file mkdir $folder

    # STA
    set mapped [file join $folder $name.v]
    ::irvex::netlist::write $design $mapped
    set subcircuits [file join $folder cells.subckt]
    ::irvex::write_file $subcircuits "[subcircuits $kit $design]\n"
    set models [file join $folder models.sp]
    ::irvex::write_file $models "[::irvex::deck::models $kit $corner]\n"
    lassign [rails $kit] power ground
    set sdf [file join $folder $name.sdf]
    set common [dict create liberty $liberty netlist $mapped top $name period $period \
        slew [expr {[dict get $kit path_slew] / $time_unit}] \
        load [expr {[dict get $kit path_load] / [dict get $header capacitance_unit]}] sdf $sdf \
        net_loads [dict map {net value} $net_loads {expr {$value / [dict get $header capacitance_unit]}}] \
        through $through]
    set variables [dict merge $common [dict create folder $folder subcircuits $subcircuits models $models \
        power $power ground $ground]]
    set log [file join $folder path.log]
    set first [sections [sta $folder path.tcl $variables] $log]
    set start [dict get $first start]
    set paths [dict create]
    foreach edge {rise fall} {
        set path [parse_report [dict get $first reports $edge] "$log ($edge path)"]
        if {[dict get $path start] ne $start || [dict get $path start_edge] ne $edge} {
            ::irvex::fail PARSE "$log: the $edge path starts with [dict get $path start] [dict get $path start_edge]"
        }
        dict set paths $edge $path
    }

    # DECKS
    set vdd [dict get $corner vdd]
    set ramp [ramp $kit $header]
    set folders {}
    set decks [dict create]
    foreach edge {rise fall} {
        set path [dict get $paths $edge]
        set written [file join $folder ${edge}_1.sp]
        set label "write_path_spice deck $written"
        set deck [parse_deck [::irvex::read_file $written] $written]
        check_source $deck $start $edge $ramp $vdd $label
        set deck [check_stages $deck $path $kit $corner $liberty $label]
        set deck [hang_net_loads $deck $design $kit $liberty $path $net_loads $label]
        set stop [expr {$ramp + $stop_factor * [dict get $path arrival] * $time_unit}]

        set points [stage_points $path]
        set playback [file join $folder $edge]
        set text [playback_deck $kit $corner $design $path $deck $edge $stop [lmap point $points {lindex $point 0}]]
        check_deck $text $kit $corner [dict get $path end] [dict get $deck net_loads] "$playback/deck.sp"
        ::irvex::write_file [file join $playback deck.sp] $text

        set sides [::irvex::netlist::sensitise $design [list ::irvex::path::functions $liberty] $start [path_edges $path]]
        set whole [file join $folder ${edge}_design]
        set ends [list [list [net $design $start] input $edge] [list [net $design [dict get $path end]] output [dict get $path end_edge]]]
        set text [design_deck $kit $corner $header $design $path $edge $sides $stop [lmap point $ends {lindex $point 0}] $net_loads]
        check_deck $text $kit $corner [net $design [dict get $path end]] $net_loads "$whole/deck.sp"
        ::irvex::write_file [file join $whole deck.sp] $text

        foreach run [list $playback $whole] {
            ::irvex::write_file [file join $run .spiceinit] [::irvex::deck::spiceinit $kit]
            lappend folders $run
        }
        dict set decks $edge [dict create playback $playback whole $whole points $points ends $ends \
            corrections [dict get $deck corrections] sides $sides unplayed [dict get $deck unplayed]]
    }

    # NGSPICE
    set status [::irvex::pool::run $folders $workers "" [::irvex::kit::environment $kit]]
    foreach run $folders {
        if {[dict get $status $run status] != 0} {
            ::irvex::fail TOOL "ngspice exited [dict get $status $run status] in $run (deck.sp, deck.log)"
        }
        ::irvex::measure::check_log [::irvex::read_file [file join $run deck.log]] [file join $run deck.log]
    }
    foreach edge {rise fall} {
        set data [dict get $decks $edge]
        set points [dict get $data points]
        set columns [read_waves [file join [dict get $data playback] waves.txt] [llength $points]]
        dict set decks $edge spice [arrivals $columns $points $header $vdd "[dict get $data playback]/deck.sp"]
        set ends [dict get $data ends]
        set columns [read_waves [file join [dict get $data whole] waves.txt] [llength $ends]]
        dict set decks $edge design [lindex [arrivals $columns $ends $header $vdd "[dict get $data whole]/deck.sp"] end]
    }

    # SDF READ BACK
    set log [file join $folder read_check.log]
    set second [sections [sta $folder read_check.tcl [dict merge $common [dict create start $start]]] $log]
    set again [dict create]
    foreach edge {rise fall} {
        dict set again $edge [dict get [parse_report [dict get $second reports $edge] "$log ($edge path)"] arrival]
    }
    set arcs [compare_arcs [parse_arcs [dict get $first arcs] "[file join $folder path.log] (arcs)"] \
        [parse_arcs [dict get $second arcs] "$log (arcs)"] $::irvex::path::sdf_bound]

    dict create design $name kit [dict get $kit name] corner [dict get $corner name] start $start \
        slew [dict get $kit path_slew] load [dict get $kit path_load] net_loads $net_loads through $through \
        time_unit $time_unit \
        paths $paths decks $decks again $again arcs $arcs \
        extrapolated [dict get $corner extrapolated]
}

# JUDGEMENT

# Relative error of a first value against a reference
proc ::irvex::path::relative {value reference} {
    if {![::irvex::table::finite $value] || ![::irvex::table::finite $reference] || $reference <= 0.0} {
        ::irvex::fail MEASURE "cannot compare [::irvex::deck::number $value] with [::irvex::deck::number $reference]"
    }
    expr {($value - $reference) / $reference}
}

# Difference against a reference, and whether it lies within a bound
proc ::irvex::path::within {value reference bound} {
    set difference [relative $value $reference]
    list $difference [expr {abs($difference) <= $bound ? "pass" : "FAIL"}]
}

# Report lines and failures of a run
proc ::irvex::path::report {result} {
    variable whole_path_bound
    variable second_deck_bound
    variable sdf_bound
    set unit [dict get $result time_unit]
    set lines {}
    set failures {}
    lappend lines [format "%s on %s at %s%s, input transition %.4g ps, output load %.4g fF" \
        [dict get $result design] [dict get $result kit] [dict get $result corner] \
        [expr {[dict get $result extrapolated] ? " (model extrapolation)" : ""}] \
        [expr {[dict get $result slew] * 1e12}] [expr {[dict get $result load] * 1e15}]]
    if {[dict exists $result net_loads] && [dict size [dict get $result net_loads]] > 0} {
        lappend lines "net loads [join [lmap {net value} [dict get $result net_loads] {format "%s %.4g fF" $net [expr {$value * 1e15}]}] {, }]"
    }
    foreach edge {rise fall} {
        set path [dict get $result paths $edge]
        set data [dict get $result decks $edge]
        set spice [dict get $data spice]
        lappend lines "" [format "%s %s to %s %s" [dict get $path start] $edge [dict get $path end] [dict get $path end_edge]]
        if {[dict exists $result through $edge]} {
            lappend lines "  through [dict get $result through $edge]"
        }
        foreach correction [dict get $data corrections] {
            lappend lines "  corrected $correction (OpenSTA issue 474)"
        }
        if {[dict exists $data unplayed] && [llength [dict get $data unplayed]] > 0} {
            lappend lines "  net loads beyond the load cells of the played-back deck, in the whole netlist only: [join [dict get $data unplayed] {, }]"
        }
        lappend lines [format "  %-14s %-7s %-6s %9s %9s %8s %11s %11s %8s" stage cell edge "STA ps" "SPICE ps" error \
            "STA arr ps" "SPICE arr ps" error]
        set position 1
        foreach stage [dict get $path stages] {
            set input [lindex $spice $position]
            set output [lindex $spice $position+1]
            incr position 2
            set delay [expr {[dict get $stage delay] * $unit}]
            set arrival [expr {[dict get $stage arrival] * $unit}]
            lappend lines [format "  %-14s %-7s %-6s %9.2f %9.2f %+7.2f%% %11.2f %11.2f %+7.2f%%" \
                [dict get $stage instance]/[dict get $stage output] [join [lrange [split [dict get $stage cell] _] end-1 end] _] \
                [dict get $stage output_edge] [expr {$delay * 1e12}] [expr {($output - $input) * 1e12}] \
                [expr {100.0 * [relative $delay [expr {$output - $input}]]}] [expr {$arrival * 1e12}] [expr {$output * 1e12}] \
                [expr {100.0 * [relative $arrival $output]}]]
        }
        set sta [expr {[dict get $path arrival] * $unit}]
        set measured [lindex $spice end]
        lassign [within $sta $measured $whole_path_bound] whole verdict
        lappend lines [format "  whole path: STA %.2f ps, SPICE %.2f ps, error %+.2f %% (bound %g %%): %s" \
            [expr {$sta * 1e12}] [expr {$measured * 1e12}] [expr {100.0 * $whole}] [expr {100.0 * $whole_path_bound}] $verdict]
        if {$verdict ne "pass"} {
            lappend failures [format "%s %s path: STA %.2f ps against SPICE %.2f ps, %+.2f %%, beyond %g %%" \
                [dict get $path start] $edge [expr {$sta * 1e12}] [expr {$measured * 1e12}] [expr {100.0 * $whole}] \
                [expr {100.0 * $whole_path_bound}]]
        }

        set design [dict get $data design]
        lassign [within $design $measured $second_deck_bound] apart verdict
        lappend lines [format "  whole mapped netlist: SPICE %.2f ps, %+.3f %% from the played-back deck (bound %g %%): %s" \
            [expr {$design * 1e12}] [expr {100.0 * $apart}] [expr {100.0 * $second_deck_bound}] $verdict]
        if {$verdict ne "pass"} {
            lappend failures [format "%s %s path: the whole netlist gives %.2f ps against %.2f ps played back, %+.3f %%" \
                [dict get $path start] $edge [expr {$design * 1e12}] [expr {$measured * 1e12}] [expr {100.0 * $apart}]]
        }

        set again [expr {[dict get $result again $edge] * $unit}]
        lassign [within $again $sta $sdf_bound] shift verdict
        lappend lines [format "  after read_sdf: STA %.3f ps, %+.4f %% (bound %g %%): %s" \
            [expr {$again * 1e12}] [expr {100.0 * $shift}] [expr {100.0 * $sdf_bound}] $verdict]
        if {$verdict ne "pass"} {
            lappend failures [format "%s %s path: %.3f ps after read_sdf against %.3f ps before" \
                [dict get $path start] $edge [expr {$again * 1e12}] [expr {$sta * 1e12}]]
        }
    }
    set arcs [dict get $result arcs]
    lappend lines "" [expr {[llength $arcs] == 0 ? "every arc delay read back from the SDF within [expr {100.0 * $sdf_bound}] %" : "[llength $arcs] arc delays differ after read_sdf"}]
    foreach miss $arcs {
        lappend failures "SDF read back: $miss"
    }
    list $lines $failures
}
