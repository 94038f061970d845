namespace eval ::irvex::deck {
    variable steps 800
    # A window of two long ramps can leave a fast output edge a step or two. An edge of fewer than least_edge_steps
    # steps between its slew thresholds runs again at a step of its measured slew over edge_steps.
    variable least_edge_steps 10
    variable edge_steps 20
    # At cold_0v6 the falling output of xor2_1 waits on an inner node that a PMOS must lift, which the output's own
    # drive does not show, and settled only after six doublings. The next load of a slew row starts from no less than
    # the window that the last load settled in, since that inner delay does not shrink with the load. Each slew row
    # starts afresh so that a split deck measures the same.
    variable retries 8
    variable settle_fraction 0.01
    variable start 1e-11
    # The arcs decks of signoff 1.6c start every edge from the DC point of the previous vector, so the rule
    # plays no hold. A hold above zero is for the hold study and its tests.
    variable hold 0
    variable longest_hold 1e-7
}

proc ::irvex::deck::fill {template fields} {
    set path [file join $::irvex::root decks $template]
    set text [::irvex::read_file $path]
    set mapping {}
    dict for {name value} $fields {
        lappend mapping @$name@ $value
    }
    set text [string map $mapping $text]
    if {[regexp {@[A-Z_]+@} $text missing]} {
        ::irvex::fail DECK "template $template left $missing unfilled"
    }
    return $text
}

proc ::irvex::deck::spiceinit {kit} {
    set lines [list "set num_threads=1"]
    if {[dict exists $kit spiceinit_file]} {
        lappend lines [string trimright [::irvex::read_file [dict get $kit spiceinit_file]]]
    }
    foreach line [split [dict get $kit spiceinit] \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    return [join $lines \n]\n
}

# Model lines of a corner
proc ::irvex::deck::models {kit corner} {
    join [lmap pair [::irvex::kit::models $kit $corner] {format {.lib "%s" %s} {*}$pair}] \n
}

proc ::irvex::deck::number {value} {
    format %.6g $value
}

# Full-swing ramp per index slew
proc ::irvex::deck::ramp_factor {header} {
    set thresholds [dict get $header thresholds]
    set swing_rise [expr {[dict get $thresholds slew_upper_threshold_pct_rise] - [dict get $thresholds slew_lower_threshold_pct_rise]}]
    set swing_fall [expr {[dict get $thresholds slew_upper_threshold_pct_fall] - [dict get $thresholds slew_lower_threshold_pct_fall]}]
    if {$swing_rise != $swing_fall} {
        ::irvex::fail DECK "rise and fall slew thresholds differ ($swing_rise and $swing_fall %), which one ramp cannot serve"
    }
    expr {[dict get $header slew_derate] * 100.0 / $swing_rise}
}

# NETLIST PARTS

proc ::irvex::deck::check_hold {hold} {
    variable longest_hold
    if {![string is double -strict $hold] || $hold < 0 || $hold > $longest_hold} {
        ::irvex::fail ARGS "hold '$hold' is not a time from 0 to $longest_hold s"
    }
}

proc ::irvex::deck::netlist_fields {kit corner header cell cell_data {hold 0}} {
    check_hold $hold
    set vdd [dict get $corner vdd]
    set ports [::irvex::kit::ports $kit $cell]
    set supplies {}
    set inputs {}
    set instance_ports {}
    set load_lines {}
    if {$hold > 0} {
        lappend inputs ".param hold=[number $hold]"
    }
    foreach port $ports {
        if {[dict exists $kit supplies $port]} {
            set level [dict get $kit supplies $port]
            if {$level eq "vdd"} {
                lappend supplies "v_$port $port 0 {vdd}"
            } else {
                lappend supplies "v_$port $port 0 $level"
            }
            lappend instance_ports $port
            continue
        }
        if {![dict exists $cell_data pins $port]} {
            ::irvex::fail CELL "$cell netlist port $port is neither a supply of the kit nor a Liberty pin"
        }
        set direction [dict get $cell_data pins $port direction]
        switch -- $direction {
            input {
                if {$hold > 0} {
                    lappend inputs ".param first_$port=0 from_$port=0 to_$port=0"
                    lappend inputs "v_$port $port 0 pwl(0 {first_$port} {td} {first_$port} {td+ramp} {from_$port}\
                        {td+ramp+hold} {from_$port} {td+2*ramp+hold} {to_$port})"
                } else {
                    lappend inputs ".param from_$port=0 to_$port=0"
                    lappend inputs "v_$port $port 0 pwl(0 {from_$port} {td} {from_$port} {td+ramp} {to_$port})"
                }
            }
            output {
                lappend load_lines ".param load_$port=0 probe_$port=1e12"
                lappend load_lines "cload_$port $port 0 {load_$port}"
                lappend load_lines "rprobe_$port $port probe_$port {probe_$port}"
                lappend load_lines "vprobe_$port probe_$port 0 {vdd/2}"
            }
            default {
                ::irvex::fail CELL "$cell pin $port has direction $direction, which this release does not characterise"
            }
        }
        lappend instance_ports $port
    }
    dict create \
        CELL $cell CORNER [dict get $corner name] \
        MODELS [models $kit $corner] \
        NETLIST [dict get $kit netlist] TEMP [dict get $corner temp] VDD [number $vdd] \
        TD [number $::irvex::deck::start] RAMP [number [ramp_factor $header]] \
        SUPPLIES [join $supplies \n] INPUTS [join $inputs \n] \
        INSTANCE "x_cell [join $instance_ports] $cell" LOADS [join $load_lines \n]
}

# CASE BLOCKS

# Each edge runs in its own transient from the DC operating point of the state before it, so that no table
# point depends on how long a previous state was held.
proc ::irvex::deck::case_block {index case kit corner header inputs outputs slews loads measures report {hold 0} {refine 0}} {
    set vdd [dict get $corner vdd]
    set related [dict get $case related]
    set output [dict get $case output]
    set side [dict get $case side]

    set sides {}
    foreach pin $inputs {
        if {$pin eq $related} {
            continue
        }
        if {![dict exists $side $pin]} {
            ::irvex::fail DECK "case $index gives no level for input $pin"
        }
        set level [expr {[dict get $side $pin] ? $vdd : 0.0}]
        if {$hold > 0} {
            lappend sides "alterparam first_$pin = [number $level]"
        }
        lappend sides "alterparam from_$pin = [number $level]" "alterparam to_$pin = [number $level]"
    }
    set state [join [lmap {pin value} $side {string cat $pin = $value}] ", "]
    if {$state eq ""} {
        set state "no side inputs"
    }
    set rising [expr {[dict get $case sense] eq "positive_unate"}]
    set up [edge_block up 0 $vdd [expr {$rising ? $vdd : 0}] $index $case $kit $corner $header [dict get $measures up] \
        $hold $refine]
    set down [edge_block down $vdd 0 [expr {$rising ? 0 : $vdd}] $index $case $kit $corner $header [dict get $measures down] \
        $hold $refine]

    # Every output takes the point's load, as on the sign-off bench. A load set only on the measured output
    # would stay on another output from the case before and move fa_1's SUM delay by 5 %.
    set loading [lmap pin $outputs {string cat "  alterparam load_$pin = \$c"}]
    fill case.sp [dict create \
        CASE $index RELATED $related OUTPUT $output STATE $state \
        SIDES [join $sides \n] PROBE probe_$output PROBE_SOURCE vprobe_$output \
        SOURCE v_$related VDD [number $vdd] SLEWS [join [lmap value $slews {number $value}]] \
        LOADS [join [lmap value $loads {number $value}]] LOADING [join $loading \n] \
        UP $up DOWN $down REPORT $report]
}

# Start of the measured edge as a control expression of the slew $s
proc ::irvex::deck::edge_start {header hold} {
    set start [number $::irvex::deck::start]
    if {$hold == 0} {
        return $start
    }
    return "$start + \$s*[number [ramp_factor $header]] + [number $hold]"
}

# With a hold, the related input starts at the edge's final level, toggles to the previous one and holds it.
proc ::irvex::deck::edge_block {edge from to level index case kit corner header measures {hold 0} {refine 0}} {
    variable steps
    variable retries
    variable settle_fraction
    set vdd [dict get $corner vdd]
    set related [dict get $case related]
    set levels {}
    set margin "2*step"
    if {$hold > 0} {
        # Control variables keep six digits, so after a long hold the stop time can round past the last step.
        set margin "2*step + 1e-5*stop"
        set history "AFTER A HOLD OF [number $hold] S"
        lappend levels "  alterparam first_$related = [number $to]"
    } else {
        set history "FROM THE DC OPERATING POINT"
    }
    lappend levels "  alterparam from_$related = [number $from]" "  alterparam to_$related = [number $to]"
    set second ""
    if {$refine} {
        set second [refine_block $edge $from $to $level $index $case $header $vdd $measures]
    }
    fill edge.sp [dict create \
        EDGE $edge LABEL [string toupper $edge] HISTORY $history CASE $index OUTPUT [dict get $case output] \
        LEVELS [join $levels \n] START [edge_start $header $hold] MARGIN $margin LEVEL [number $level] VDD [number $vdd] \
        RAMP [number [ramp_factor $header]] WINDOW [number [dict get $kit window_factor]] \
        SELF [number [dict get $kit self_capacitance]] \
        STEPS $steps SETTLE [number [expr {$settle_fraction * $vdd}]] RETRIES $retries MEASURES $measures REFINE $second]
}

# The second transient ends once the input has crossed its threshold and the output has passed the threshold nearest
# its final level, with a margin of one slew and two first steps. Its measures then see the whole edge, and the
# settling that the first transient has already shown is not run again.
proc ::irvex::deck::refine_block {edge from to level index case header vdd measures} {
    variable least_edge_steps
    variable edge_steps
    set input_edge [expr {$to > $from ? "rise" : "fall"}]
    set output_edge [expr {$level > 0 ? "rise" : "fall"}]
    set thresholds [dict get $header thresholds]
    if {$output_edge eq "rise"} {
        set far [expr {max([dict get $thresholds output_threshold_pct_rise], [dict get $thresholds slew_upper_threshold_pct_rise])}]
    } else {
        set far [expr {min([dict get $thresholds output_threshold_pct_fall], [dict get $thresholds slew_lower_threshold_pct_fall])}]
    }
    fill refine.sp [dict create EDGE $edge CASE $index RELATED [dict get $case related] OUTPUT [dict get $case output] \
        INPUT_LEVEL [threshold $header input_threshold_pct_$input_edge $vdd] INPUT_EDGE $input_edge \
        FAR_LEVEL [number [expr {$far / 100.0 * $vdd}]] OUTPUT_EDGE $output_edge \
        LEAST $least_edge_steps STEPS $edge_steps MEASURES $measures]
}

proc ::irvex::deck::threshold {header name vdd} {
    number [expr {[dict get $header thresholds $name] / 100.0 * $vdd}]
}

# Delay and slew of each edge, and with a hold the output level where the measured edge starts
proc ::irvex::deck::arc_measures {index case corner header {hold 0}} {
    set vdd [dict get $corner vdd]
    set related [dict get $case related]
    set output [dict get $case output]
    set input_rise [threshold $header input_threshold_pct_rise $vdd]
    set input_fall [threshold $header input_threshold_pct_fall $vdd]
    if {[dict get $case sense] eq "positive_unate"} {
        set up rise
        set down fall
    } else {
        set up fall
        set down rise
    }
    set measures [dict create]
    foreach {window input_edge input_level edge} [list up rise $input_rise $up down fall $input_fall $down] {
        set output_level [threshold $header output_threshold_pct_$edge $vdd]
        set lower [threshold $header slew_lower_threshold_pct_$edge $vdd]
        set upper [threshold $header slew_upper_threshold_pct_$edge $vdd]
        set lines {}
        lappend lines "  meas tran delay_$window trig v($related) val=$input_level $input_edge=1 targ v($output) val=$output_level $edge=1"
        if {$edge eq "rise"} {
            lappend lines "  meas tran slew_$window trig v($output) val=$lower rise=1 targ v($output) val=$upper rise=1"
        } else {
            lappend lines "  meas tran slew_$window trig v($output) val=$upper fall=1 targ v($output) val=$lower fall=1"
        }
        lappend lines "  set delay_$window = \"\$&delay_$window\"" "  set slew_$window = \"\$&slew_$window\""

        # After a short hold the output may not have left the previous level when the edge starts, and may then
        # never cross a threshold. Such an edge is not measured and prints as unsettled.
        if {$hold > 0} {
            set previous [number [expr {$edge eq "rise" ? 0.0 : $vdd}]]
            set limit [number [expr {$::irvex::deck::settle_fraction * $vdd}]]
            set lines [concat \
                [list "  let begin = [edge_start $header $hold]" "  set begin = \"\$&begin\"" \
                    "  meas tran level_$window find v($output) at=\$begin" "  set level_$window = \"\$&level_$window\"" \
                    "  if abs(level_$window - $previous) < $limit"] \
                [lmap line $lines {string cat " " $line}] \
                [list "  else" "   set delay_$window = unsettled" "   set slew_$window = unsettled" "  end"]]
        }
        dict set measures $window [join $lines \n]
    }
    set values "\$delay_up \$slew_up \$delay_down \$slew_down"
    if {$hold > 0} {
        append values " \$level_up \$level_down"
    }
    list $measures "  echo irvex_point $index \$s \$c $values \$tries"
}

# Charge over the swing, and up to the input's delay threshold
proc ::irvex::deck::charge_measures {index case corner header} {
    set related [dict get $case related]
    set vdd [dict get $corner vdd]
    set start [number $::irvex::deck::start]
    set measures [dict create]
    foreach window {up down} edge {rise fall} {
        dict set measures $window [join [list \
            "  meas tran charge_$window integ i(v_$related) from=$start to=\$stop" \
            "  meas tran crossing_$window when v($related)=[threshold $header input_threshold_pct_$edge $vdd] $edge=1" \
            "  meas tran threshold_charge_$window integ i(v_$related) from=$start to=crossing_$window" \
            "  set charge_$window = \"\$&charge_$window\"" \
            "  set threshold_charge_$window = \"\$&threshold_charge_$window\""] \n]
    }
    list $measures \
        "  echo irvex_charge $index \$s \$c \$charge_up \$charge_down \$threshold_charge_up \$threshold_charge_down \$tries"
}

# DECKS

proc ::irvex::deck::pins {cell_data direction} {
    set pins {}
    dict for {pin data} [dict get $cell_data pins] {
        if {[dict get $data direction] eq $direction} {
            lappend pins $pin
        }
    }
    return $pins
}

# Arc deck of one related pin
# After a hold the measures may print an edge as unsettled, which has no slew to size a second transient, so a deck
# with a hold keeps the first transient of each edge.
proc ::irvex::deck::arc {kit corner header cell cell_data cases slews loads {hold ""}} {
    if {$hold eq ""} {
        set hold $::irvex::deck::hold
    }
    set refine [expr {$hold == 0}]
    set fields [netlist_fields $kit $corner $header $cell $cell_data $hold]
    dict set kit self_capacitance [::irvex::kit::self_capacitance $kit $cell]
    set inputs [pins $cell_data input]
    set outputs [pins $cell_data output]
    set blocks {}
    set related {}
    foreach case $cases {
        set index [llength $blocks]
        lappend related [dict get $case related]
        lassign [arc_measures $index $case $corner $header $hold] measures report
        lappend blocks [case_block $index $case $kit $corner $header $inputs $outputs $slews $loads $measures $report \
            $hold $refine]
    }
    if {[llength [lsort -unique $related]] != 1} {
        ::irvex::fail DECK "an arc deck takes one related pin, not [lsort -unique $related]"
    }
    dict set fields RELATED [lindex $related 0]
    dict set fields CASES [join $blocks \n]
    dict set fields BODY [fill cell.sp $fields]
    fill arc.sp $fields
}

proc ::irvex::deck::capacitance {kit corner header cell cell_data cases slew load} {
    set fields [netlist_fields $kit $corner $header $cell $cell_data]
    dict set kit self_capacitance [::irvex::kit::self_capacitance $kit $cell]
    set inputs [pins $cell_data input]
    set outputs [pins $cell_data output]
    set blocks {}
    foreach case $cases {
        set index [llength $blocks]
        lassign [charge_measures $index $case $corner $header] measures report
        lappend blocks [case_block $index $case $kit $corner $header $inputs $outputs [list $slew] [list $load] $measures $report]
    }
    dict set fields CASES [join $blocks \n]
    dict set fields BODY [fill cell.sp $fields]
    fill capacitance.sp $fields
}
