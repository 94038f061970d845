namespace eval ::irvex::model {
    # Share of the step from the charge over the swing to the charge up to the delay threshold that a heavy input's
    # rise or fall capacitance takes (characterisation note, section "Input capacitance")
    variable threshold_share 0.6

    # A charge up to the threshold further than this factor from the charge over the swing comes from a receiver whose
    # output lags its input, and is not taken
    variable lag_factor 1.35
}

proc ::irvex::model::state_key {output side} {
    return $output|$side
}

# MEASURED POINTS

# Points of one related pin and output
proc ::irvex::model::points {plan related output pieces} {
    set slews [dict get $plan slews]
    set loads [dict get $plan output_loads $output]
    set cases [llength [::irvex::characterise::output_cases $plan $related $output]]
    set points [dict create]
    set covered {}
    foreach piece $pieces {
        lassign $piece folder first last
        set log [file join $folder deck.log]
        set rows [lrange $slews $first $last]
        if {$first < 0 || $last >= [llength $slews] || [llength $rows] == 0} {
            ::irvex::fail MEASURE "$log: rows $first to $last lie outside the [llength $slews] slews of the index"
        }
        set part [::irvex::measure::parse [::irvex::read_file $log] $log point \
            {delay_up slew_up delay_down slew_down} $cases $rows $loads]
        dict for {case table} $part {
            dict for {i row} $table {
                dict set points $case [expr {$first + $i}] $row
            }
        }
        for {set i $first} {$i <= $last} {incr i} {
            if {$i in $covered} {
                ::irvex::fail MEASURE "$log: slew row $i of $related to $output is in two deck pieces"
            }
            lappend covered $i
        }
    }
    if {[llength $covered] != [llength $slews]} {
        ::irvex::fail MEASURE "the deck pieces of $related to $output cover [llength $covered] of [llength $slews] slew rows"
    }
    return $points
}

# TABLE ASSEMBLY

# Rise and fall tables by case
proc ::irvex::model::edges {plan pieces} {
    set slews [dict get $plan slews]
    set edges [dict create]
    foreach related [dict keys [dict get $plan cases]] {
        foreach output [::irvex::characterise::outputs $plan $related] {
            if {![dict exists $pieces [list $related $output]]} {
                ::irvex::fail MEASURE "[dict get $plan cell] has no deck for related pin $related and output $output"
            }
            set points [points $plan $related $output [dict get $pieces [list $related $output]]]
            set loads [dict get $plan output_loads $output]
            set index 0
            foreach case [::irvex::characterise::output_cases $plan $related $output] {
                set key [state_key $output [dict get $case side]]
                dict set edges $related $key [case_tables $case [dict get $points $index] [llength $slews] [llength $loads]]
                incr index
            }
        }
    }
    return $edges
}

# Rise and fall tables of one case
proc ::irvex::model::case_tables {case points rows columns} {
    if {[dict get $case sense] eq "positive_unate"} {
        set map {rise up fall down}
    } else {
        set map {rise down fall up}
    }
    set tables [dict create]
    foreach {edge window} $map {
        set delay {}
        set slew {}
        for {set i 0} {$i < $rows} {incr i} {
            set delay_row {}
            set slew_row {}
            for {set j 0} {$j < $columns} {incr j} {
                lappend delay_row [dict get $points $i $j delay_$window]
                lappend slew_row [dict get $points $i $j slew_$window]
            }
            lappend delay $delay_row
            lappend slew $slew_row
        }
        dict set tables $edge [dict create delay $delay slew $slew]
    }
    return $tables
}

# Written rise and fall capacitance of each input, with the charge over the swing and up to the delay threshold
# NLDM carries one load per edge for both the driver's delay and its output slew. The charge up to the threshold sets
# the delay and the charge over the swing the slew that the receivers see. An input of a heavy input cell moves part
# of the way toward the first, a rise value only upward and a fall value only downward, unless its receiver lags.
# Any other input is written with its charge over the swing.
proc ::irvex::model::capacitances {plan folder vdd} {
    variable threshold_share
    variable lag_factor
    set share [expr {[dict get $plan heavy_input] ? $threshold_share : 0.0}]
    set cases [::irvex::characterise::capacitance_cases $plan]
    set slew [dict get $plan capacitance_slew]
    set load [dict get $plan capacitance_load]
    set thresholds [dict get $plan header thresholds]
    set log [file join $folder deck.log]
    set points [::irvex::measure::parse [::irvex::read_file $log] $log charge \
        {charge_up charge_down threshold_charge_up threshold_charge_down} [llength $cases] [list $slew] [list $load]]
    set result [dict create]
    set index 0
    foreach case $cases {
        set pin [dict get $case related]
        # ngspice counts a source's current from its plus node through the source, so the source draws a negative
        # charge while it lifts the gate and a positive one while it pulls the gate down. Any other sign is a fault.
        foreach {edge window sign step} [list \
                rise up -1 [expr {[dict get $thresholds input_threshold_pct_rise] / 100.0 * $vdd}] \
                fall down 1 [expr {(1.0 - [dict get $thresholds input_threshold_pct_fall] / 100.0) * $vdd}]] {
            foreach {kind name divisor} [list swing charge_$window $vdd threshold threshold_charge_$window $step] {
                set charge [dict get $points $index 0 0 $name]
                if {$sign * $charge <= 0.0} {
                    ::irvex::fail MEASURE "$log: input $pin drew $charge C [expr {$kind eq "swing" ? "over" : "up to the delay threshold of"}] its $edge edge, where the charge must be [expr {$sign < 0 ? "negative" : "positive"}]"
                }
                dict set result $pin $kind $edge [expr {$sign * $charge / $divisor}]
            }
            set swing [dict get $result $pin swing $edge]
            set threshold [dict get $result $pin threshold $edge]
            set step [expr {$threshold - $swing}]
            set step [expr {$edge eq "rise" ? max($step, 0.0) : min($step, 0.0)}]
            if {$threshold > $lag_factor * $swing || $threshold * $lag_factor < $swing} {
                set step 0.0
            }
            dict set result $pin $edge [expr {$swing + $share * $step}]
        }
        incr index
    }
    return $result
}

# Group index within the union
proc ::irvex::model::positions {group_index unit union} {
    lmap value $group_index {
        set position [::irvex::measure::nearest $union [expr {$value * $unit}]]
        if {$position < 0} {
            ::irvex::fail ARC "index point $value is missing from the measured index"
        }
        set position
    }
}

proc ::irvex::model::submatrix {matrix rows columns} {
    lmap i $rows {
        set row [lindex $matrix $i]
        lmap j $columns {lindex $row $j}
    }
}

# Cell dict for the writer
proc ::irvex::model::cell {kit plan edges capacitances} {
    set header [dict get $plan header]
    set cell_data [dict get $plan cell_data]
    set time [dict get $header time_unit]
    set capacitance [dict get $header capacitance_unit]
    set slews [dict get $plan slews]
    set output_loads [dict get $plan output_loads]

    set timing [dict create]
    foreach group [sdf_conditions [dict get $plan cell] [dict get $plan groups]] {
        set rows [positions [dict get $group index_1] $time $slews]
        set columns [positions [dict get $group index_2] $capacitance [dict get $output_loads [dict get $group output]]]
        set related [dict get $group related_pin]
        set arc [dict create related_pin $related timing_sense [dict get $group timing_sense] \
            timing_type [dict get $group timing_type] when [dict get $group when] \
            sdf_cond [dict get $group sdf_cond] \
            template [::irvex::library::template_name [llength $rows] [llength $columns]] \
            index_1 [lmap value [dict get $group index_1] {expr {$value * $time}}] \
            index_2 [lmap value [dict get $group index_2] {expr {$value * $capacitance}}]]
        foreach edge {rise fall} {
            set tables [dict create]
            foreach state [dict get $group states] {
                set key [state_key [dict get $group output] [dict get $state side]]
                set table [dict get $edges $related $key $edge]
                dict set tables $key [dict create \
                    delay [submatrix [dict get $table delay] $rows $columns] \
                    slew [submatrix [dict get $table slew] $rows $columns]]
            }
            set worst [::irvex::model::worst $tables]
            dict set arc cell_$edge [dict get $worst delay]
            dict set arc ${edge}_transition [dict get $worst slew]
        }
        dict lappend timing [dict get $group output] $arc
    }

    set pins [dict create]
    dict for {pin data} [dict get $cell_data pins] {
        set common [dict create related_power_pin [dict get $data related_power_pin] \
            related_ground_pin [dict get $data related_ground_pin]]
        switch -- [dict get $data direction] {
            input {
                set swing [expr {([dict get $capacitances $pin swing rise] + [dict get $capacitances $pin swing fall]) / 2.0}]
                dict set pins $pin [dict merge [dict create direction input capacitance $swing \
                    rise_capacitance [dict get $capacitances $pin rise] fall_capacitance [dict get $capacitances $pin fall] \
                    max_transition [lindex $slews end]] $common]
            }
            output {
                if {![dict exists $output_loads $pin]} {
                    ::irvex::fail ARC "[dict get $plan cell] output $pin has no timing group, so it has no load index"
                }
                set arcs [expr {[dict exists $timing $pin] ? [dict get $timing $pin] : {}}]
                dict set pins $pin [dict merge [dict create direction output \
                    function [dict get $data function] max_transition [lindex $slews end] \
                    max_capacitance [lindex [dict get $output_loads $pin] end] timing $arcs] $common]
            }
        }
    }
    dict create name [dict get $plan cell] area [::irvex::kit::area $kit [dict get $plan cell]] \
        footprint [dict get $cell_data footprint] pg_pins [dict get $cell_data pg_pins] pins $pins \
        units [dict create time $time capacitance $capacitance]
}

# SDF CONDITIONS

# Verilog product of one side state
proc ::irvex::model::side_product {side} {
    set tree ""
    dict for {pin value} $side {
        set literal [expr {$value ? [list pin $pin] : [list not [list pin $pin]]}]
        set tree [expr {$tree eq "" ? $literal : [list and $tree $literal]}]
    }
    ::irvex::function::verilog $tree
}

# Condition of one group among others of its pins
proc ::irvex::model::group_condition {group toggling} {
    if {[dict get $group when] ne ""} {
        return [::irvex::function::verilog [::irvex::function::parse [dict get $group when]]]
    }
    set sides [lmap state [dict get $group states] {dict get $state side}]
    set partial 0
    foreach side $toggling {
        if {$side ni $sides} {
            set partial 1
        }
    }
    if {!$partial} {
        return ""
    }
    if {[llength $sides] == 1} {
        return [side_product [lindex $sides 0]]
    }
    join [lmap side $sides {string cat ( [side_product $side] )}] " || "
}

# Groups in writing order, each with its sdf_cond
proc ::irvex::model::sdf_conditions {cell groups} {
    set members [dict create]
    set toggling [dict create]
    set index 0
    foreach group $groups {
        set pair [list [dict get $group output] [dict get $group related_pin]]
        dict lappend members $pair $index
        if {![dict exists $toggling $pair]} {
            dict set toggling $pair {}
        }
        foreach state [dict get $group states] {
            if {[dict get $state side] ni [dict get $toggling $pair]} {
                dict lappend toggling $pair [dict get $state side]
            }
        }
        incr index
    }

    # Conditions
    set defaults [dict create]
    dict for {pair indices} $members {
        lassign $pair output related
        set taken {}
        foreach index $indices {
            set group [lindex $groups $index]
            set condition ""
            if {[llength $indices] > 1} {
                set condition [group_condition $group [dict get $toggling $pair]]
                if {$condition in $taken} {
                    set what [expr {$condition eq "" ? "no sdf_cond" : "the sdf_cond '$condition'"}]
                    ::irvex::fail ARC "$cell $related to $output: two timing groups would have $what, so SDF cannot tell them apart"
                }
                lappend taken $condition
                if {$condition eq ""} {
                    dict set defaults $pair $index
                }
            }
            lset groups $index [dict replace $group sdf_cond $condition]
        }
    }

    # write_sdf writes the groups of a pin in reverse order. A default group written after its conditional ones
    # therefore gets the first, unconditional IOPATH, and the COND entries then set their own groups.
    set order {}
    for {set index 0} {$index < [llength $groups]} {incr index} {
        if {$index ni [dict values $defaults]} {
            lappend order $index
        }
    }
    dict for {pair default} $defaults {
        set last -1
        foreach index [dict get $members $pair] {
            set last [expr {max($last, [lsearch -exact $order $index])}]
        }
        set order [linsert $order [expr {$last + 1}] $default]
    }
    lmap index $order {lindex $groups $index}
}

# WORST STATE

# Ties keep the first state in dictionary order.
proc ::irvex::model::worst {tables} {
    if {[dict size $tables] == 0} {
        ::irvex::fail MEASURE "no states to choose from"
    }
    set rows ""
    set columns ""
    dict for {key table} $tables {
        foreach part {delay slew} {
            if {![dict exists $table $part]} {
                ::irvex::fail MEASURE "state $key has no $part table"
            }
            set matrix [dict get $table $part]
            if {$rows eq ""} {
                set rows [llength $matrix]
                set columns [llength [lindex $matrix 0]]
                if {$rows == 0 || $columns == 0} {
                    ::irvex::fail MEASURE "state $key has an empty $part table"
                }
            }
            if {[llength $matrix] != $rows} {
                ::irvex::fail MEASURE "state $key: $part table has [llength $matrix] rows, not $rows"
            }
            set r 0
            foreach row $matrix {
                if {[llength $row] != $columns} {
                    ::irvex::fail MEASURE "state $key: $part row $r has [llength $row] entries, not $columns"
                }
                set c 0
                foreach value $row {
                    if {![string is double -strict $value] || [string match -nocase *nan* $value]
                            || [string match -nocase *inf* $value]} {
                        ::irvex::fail MEASURE "state $key: $part entry ($r, $c) is '$value', not a number"
                    }
                    incr c
                }
                incr r
            }
        }
    }

    set delays {}
    set slews {}
    set keys {}
    for {set r 0} {$r < $rows} {incr r} {
        set delay_row {}
        set slew_row {}
        set key_row {}
        for {set c 0} {$c < $columns} {incr c} {
            set best ""
            dict for {key table} $tables {
                set delay [lindex [dict get $table delay] $r $c]
                if {$best eq "" || $delay > $best} {
                    set best $delay
                    set best_key $key
                    set best_slew [lindex [dict get $table slew] $r $c]
                }
            }
            lappend delay_row $best
            lappend slew_row $best_slew
            lappend key_row $best_key
        }
        lappend delays $delay_row
        lappend slews $slew_row
        lappend keys $key_row
    }
    list delay $delays slew $slews state $keys
}
