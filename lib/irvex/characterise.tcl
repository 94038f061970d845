namespace eval ::irvex::characterise {
    # At cold_0v6 the output slews reach 444 us, 16 kit ratios past the last slew of 1.5 ns.
    variable longest_extension 24
    variable extensions 3
}

# PLAN

# Groups, index and cases of one cell
proc ::irvex::characterise::prepare {kit cell {refine 0}} {
    set liberty [dict get $kit liberty]
    set header [::irvex::liberty::read_header $liberty]
    set cell_data [::irvex::liberty::read_cell $liberty $cell]
    set kit_groups [::irvex::arcs::groups $cell_data]
    set groups [extend_index $kit $cell $kit_groups $refine]
    set time [dict get $header time_unit]
    set capacitance [dict get $header capacitance_unit]
    set kit_slews {}
    foreach group $kit_groups {
        foreach value [dict get $group index_1] {
            lappend kit_slews [expr {$value * $time}]
        }
    }

    set slews {}
    set loads {}
    set output_loads [dict create]
    set cases [dict create]
    foreach group $groups {
        foreach value [dict get $group index_1] {
            lappend slews [expr {$value * $time}]
        }
        foreach value [dict get $group index_2] {
            lappend loads [expr {$value * $capacitance}]
            dict lappend output_loads [dict get $group output] [expr {$value * $capacitance}]
        }
        set related [dict get $group related_pin]
        foreach state [dict get $group states] {
            set key [::irvex::model::state_key [dict get $group output] [dict get $state side]]
            if {![dict exists $cases $related $key]} {
                dict set cases $related $key [dict create related $related \
                    output [dict get $group output] side [dict get $state side] sense [dict get $state sense]]
            }
        }
    }
    set slews [lsort -real -unique $slews]
    set loads [lsort -real -unique $loads]
    dict for {output values} $output_loads {
        dict set output_loads $output [lsort -real -unique $values]
    }
    foreach pin [::irvex::deck::pins $cell_data input] {
        if {![dict exists $cases $pin]} {
            ::irvex::fail ARC "$cell input $pin toggles no output, so its capacitance cannot be measured"
        }
    }
    dict create cell $cell header $header cell_data $cell_data groups $groups \
        slews $slews loads $loads output_loads $output_loads cases $cases \
        kit_slews [lsort -real -unique $kit_slews] halvings [halvings $kit $cell $refine] \
        capacitance_slew [lindex $kit_slews end] capacitance_load [lindex $loads 0] \
        heavy_input [expr {[dict exists $kit heavy_input_cells] && $cell in [dict get $kit heavy_input_cells]}]
}

# Outputs of a related pin's cases, in kit order
proc ::irvex::characterise::outputs {plan related} {
    set outputs {}
    foreach case [dict values [dict get $plan cases $related]] {
        if {[dict get $case output] ni $outputs} {
            lappend outputs [dict get $case output]
        }
    }
    return $outputs
}

proc ::irvex::characterise::output_cases {plan related output} {
    lmap case [dict values [dict get $plan cases $related]] {
        if {[dict get $case output] ne $output} {
            continue
        }
        set case
    }
}

proc ::irvex::characterise::halve {values} {
    set result [list [lindex $values 0]]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [expr {($low + $high) / 2.0}] $high
    }
    return $result
}

proc ::irvex::characterise::halvings {kit cell refine} {
    set halvings 0
    if {[dict exists $kit index_halvings $cell]} {
        set halvings [dict get $kit index_halvings $cell]
    } elseif {[dict exists $kit index_halvings default]} {
        set halvings [dict get $kit index_halvings default]
    }
    expr {$halvings + $refine}
}

# The first load interval split geometrically into count + 1 intervals of one ratio, each point to four digits
proc ::irvex::characterise::split_first {values count} {
    if {$count == 0} {
        return $values
    }
    lassign $values low high
    if {!($low > 0.0) || !($high > $low)} {
        ::irvex::fail ARC "a load axis starting $low, $high has no geometric split of its first interval"
    }
    set points [list $low]
    for {set k 1} {$k <= $count} {incr k} {
        lappend points [format %.4g [expr {$low * pow($high / $low, double($k) / ($count + 1))}]]
    }
    concat $points [lrange $values 1 end]
}

proc ::irvex::characterise::first_load_points {kit} {
    if {[dict exists $kit first_load_points]} {
        return [dict get $kit first_load_points]
    }
    return 0
}

# Kit index with its halvings, then the split of the first load interval, then the study's refinement
proc ::irvex::characterise::extend_index {kit cell groups {refine 0}} {
    set halvings [halvings $kit $cell 0]
    set points [first_load_points $kit]
    lmap group $groups {
        foreach axis {index_1 index_2} {
            set values [dict get $group $axis]
            for {set k 0} {$k < $halvings} {incr k} {
                set values [halve $values]
            }
            if {$axis eq "index_2"} {
                set values [split_first $values $points]
            }
            for {set k 0} {$k < $refine} {incr k} {
                set values [halve $values]
            }
            dict set group $axis $values
        }
        set group
    }
}

# SLEW EXTENSION

# Slews past the last one, in the kit's last ratio, up to the first that reaches the target, then halved as the cell's
# own index is
proc ::irvex::characterise::extension {plan target} {
    variable longest_extension
    set kit_slews [dict get $plan kit_slews]
    if {[llength $kit_slews] < 2} {
        ::irvex::fail ARC "[dict get $plan cell]: a kit index of [llength $kit_slews] slews gives no ratio to extend by"
    }
    set ratio [expr {[lindex $kit_slews end] / [lindex $kit_slews end-1]}]
    set last [lindex [dict get $plan slews] end]
    if {!($ratio > 1.0) || !($target > $last)} {
        ::irvex::fail ARC "[dict get $plan cell]: no extension from [::irvex::deck::number $last] s to [::irvex::deck::number $target] s"
    }
    set points [list $last]
    while {[lindex $points end] < $target} {
        if {[llength $points] > $longest_extension} {
            ::irvex::fail ARC "[dict get $plan cell]: more than $longest_extension slews would be needed to reach [::irvex::deck::number $target] s"
        }
        lappend points [expr {[lindex $points end] * $ratio}]
    }
    for {set k 0} {$k < [dict get $plan halvings]} {incr k} {
        set points [halve $points]
    }
    lrange $points 1 end
}

proc ::irvex::characterise::extend {plan slews} {
    set time [dict get $plan header time_unit]
    dict set plan slews [concat [dict get $plan slews] $slews]
    dict set plan groups [lmap group [dict get $plan groups] {
        dict set group index_1 [concat [dict get $group index_1] [lmap value $slews {expr {$value / $time}}]]
    }]
    return $plan
}

# Largest output slew of any state, load and input slew
proc ::irvex::characterise::largest_slew {edges} {
    set largest 0.0
    dict for {related states} $edges {
        dict for {key tables} $states {
            dict for {edge table} $tables {
                foreach row [dict get $table slew] {
                    foreach value $row {
                        if {$value > $largest} {
                            set largest $value
                        }
                    }
                }
            }
        }
    }
    return $largest
}

# DECKS

# Decks of one cell and corner, from slew row first on
proc ::irvex::characterise::decks {kit corner plan {first 0} {round 0}} {
    set cell [dict get $plan cell]
    set rows [expr {[llength [dict get $plan slews]] - $first}]
    set single [expr {[dict size [dict get $plan output_loads]] == 1}]
    set weight [::irvex::kit::transient_weight $kit $cell]
    set decks {}
    foreach related [dict keys [dict get $plan cases]] {
        foreach output [outputs $plan $related] {
            set cases [llength [output_cases $plan $related $output]]
            set loads [llength [dict get $plan output_loads $output]]
            set name arc_$related[expr {$single ? "" : "_$output"}][expr {$round ? "_extension$round" : ""}]
            lappend decks [dict create name [dict get $corner name]/$cell/$name kind arc \
                corner [dict get $corner name] cell $cell related $related output $output rows $rows \
                base $first count [expr {2 * $cases * $rows * $loads}] weight $weight]
        }
    }
    if {$round == 0} {
        lappend decks [dict create name [dict get $corner name]/$cell/capacitance kind capacitance \
            corner [dict get $corner name] cell $cell related {} output {} rows 1 base 0 \
            count [expr {2 * [llength [capacitance_cases $plan]]}] weight $weight]
    }
    return $decks
}

proc ::irvex::characterise::piece_folder {build kit piece} {
    set part [file tail [dict get $piece name]]
    if {[dict get $piece pieces] > 1} {
        append part _part[dict get $piece piece]
    }
    file join $build runs [dict get $kit name] [dict get $piece corner] [dict get $piece cell] $part
}

# One planned deck or piece
proc ::irvex::characterise::write_piece {folder kit corner plan piece} {
    set cell [dict get $plan cell]
    set header [dict get $plan header]
    set cell_data [dict get $plan cell_data]
    if {[dict get $piece kind] eq "arc"} {
        set output [dict get $piece output]
        set cases [output_cases $plan [dict get $piece related] $output]
        set slews [lrange [dict get $plan slews] [dict get $piece first] [dict get $piece last]]
        set text [::irvex::deck::arc $kit $corner $header $cell $cell_data $cases $slews [dict get $plan output_loads $output]]
    } else {
        set text [::irvex::deck::capacitance $kit $corner $header $cell $cell_data \
            [capacitance_cases $plan] [dict get $plan capacitance_slew] [dict get $plan capacitance_load]]
    }
    ::irvex::write_file [file join $folder deck.sp] $text
    ::irvex::write_file [file join $folder .spiceinit] [::irvex::deck::spiceinit $kit]
}

# First case of each input
proc ::irvex::characterise::capacitance_cases {plan} {
    set cases {}
    foreach pin [::irvex::deck::pins [dict get $plan cell_data] input] {
        lappend cases [lindex [dict values [dict get $plan cases $pin]] 0]
    }
    return $cases
}

proc ::irvex::characterise::fragment_path {build kit corner cell} {
    file join $build cells [dict get $kit name] [dict get $corner name] $cell.lib
}

# JOB

proc ::irvex::characterise::failure_path {build kit corner cell} {
    file join $build cells [dict get $kit name] [dict get $corner name] $cell.failed
}

proc ::irvex::characterise::corner_label {corner} {
    expr {[dict get $corner extrapolated] ? "[dict get $corner name] (model extrapolation)" : [dict get $corner name]}
}

# Write and run one round of decks, with a line as each deck ends
proc ::irvex::characterise::run_round {build kit corners plans decks workers owned_name round} {
    upvar 1 $owned_name owned
    set pieces [::irvex::schedule::plan $decks $workers [dict get $kit seconds_per_transient]]
    set corner_of [dict create]
    foreach corner $corners {
        dict set corner_of [dict get $corner name] $corner
    }
    set folders {}
    set labels [dict create]
    foreach piece $pieces {
        set folder [piece_folder $build $kit $piece]
        set corner [dict get $corner_of [dict get $piece corner]]
        write_piece $folder $kit $corner [dict get $plans [dict get $piece corner] [dict get $piece cell]] $piece
        dict lappend owned [dict get $piece corner]|[dict get $piece cell] [list $folder $piece]
        dict set labels $folder [string map [list [dict get $piece corner]/ "[corner_label $corner]/"] [dict get $piece name]]
        lappend folders $folder
    }
    set started [clock milliseconds]
    set status [::irvex::pool::run $folders $workers [list ::irvex::characterise::progress $round $labels] [::irvex::kit::environment $kit]]
    list $folders $status [expr {([clock milliseconds] - $started) / 1000.0}] [llength $pieces]
}

proc ::irvex::characterise::progress {round labels done total seconds folder code} {
    puts [format "  round %d, deck %d of %d done after %.0f s%s: %s" $round $done $total $seconds \
        [expr {$code == 0 ? "" : ", ngspice exited $code"}] [dict get $labels $folder]]
    flush stdout
}

# Tables of one cell and corner from its pieces so far
proc ::irvex::characterise::measured {plan entries status} {
    set arcs [dict create]
    set capacitance ""
    foreach entry $entries {
        lassign $entry folder piece
        set code [dict get $status $folder status]
        if {$code != 0} {
            ::irvex::fail TOOL "ngspice exited $code in $folder (deck.sp, deck.log)"
        }
        if {[dict get $piece kind] eq "arc"} {
            dict lappend arcs [list [dict get $piece related] [dict get $piece output]] \
                [list $folder [dict get $piece first] [dict get $piece last]]
        } else {
            set capacitance $folder
        }
    }
    list [::irvex::model::edges $plan $arcs] $capacitance
}

# Every cell at every corner
# A corner's input slews are extended past the kit's last one until they reach every output slew of the run's cells
# there, because a path feeds one cell's output slew to the next cell's input. Each extension runs the new rows only.
proc ::irvex::characterise::run {build kit corners cells workers {refine 0}} {
    variable extensions
    set base [dict create]
    foreach cell $cells {
        dict set base $cell [prepare $kit $cell $refine]
    }

    # Plan
    set plans [dict create]
    set decks {}
    foreach corner $corners {
        ::irvex::merge::write_manifest $build $kit $corner $cells
        dict for {cell plan} $base {
            file delete -force [fragment_path $build $kit $corner $cell]
            file delete -force [failure_path $build $kit $corner $cell]
            file delete -force [file join $build runs [dict get $kit name] [dict get $corner name] $cell]
            dict set plans [dict get $corner name] $cell $plan
            lappend decks {*}[decks $kit $corner $plan]
        }
    }

    # Rounds
    set owned [dict create]
    set status [dict create]
    set folders {}
    set elapsed 0.0
    set piece_count 0
    set deck_count 0
    set failed [dict create]
    set edges [dict create]
    set active [lmap corner $corners {dict get $corner name}]
    set round 0
    while {[llength $decks] > 0} {
        incr deck_count [llength $decks]
        lassign [run_round $build $kit $corners $plans $decks $workers owned [expr {$round + 1}]] \
            round_folders round_status seconds pieces
        lappend folders {*}$round_folders
        set status [dict merge $status $round_status]
        set elapsed [expr {$elapsed + $seconds}]
        incr piece_count $pieces

        # Measure
        # Only corners that ran decks in this round have new rows, so the others keep their tables.
        set decks {}
        set extended {}
        foreach corner $corners {
            set name [dict get $corner name]
            if {$name ni $active} {
                continue
            }
            set largest 0.0
            set last ""
            foreach cell $cells {
                if {[dict exists $failed $name|$cell]} {
                    continue
                }
                set plan [dict get $plans $name $cell]
                if {[catch {measured $plan [dict get $owned $name|$cell] $status} result]} {
                    dict set failed $name|$cell $result
                    continue
                }
                dict set edges $name|$cell $result
                set largest [expr {max($largest, [largest_slew [lindex $result 0]])}]
                set last [lindex [dict get $plan slews] end]
            }
            if {$last eq "" || $largest <= $last} {
                continue
            }
            if {$round == $extensions} {
                foreach cell $cells {
                    if {![dict exists $failed $name|$cell]} {
                        dict set failed $name|$cell [format "output slews reach %.4g s after %d slew extensions, past the last input slew of %.4g s" \
                            $largest $extensions $last]
                    }
                }
                continue
            }
            foreach cell $cells {
                if {[dict exists $failed $name|$cell]} {
                    continue
                }
                set plan [dict get $plans $name $cell]
                set first [llength [dict get $plan slews]]
                if {[catch {extend $plan [extension $plan $largest]} plan]} {
                    dict set failed $name|$cell $plan
                    continue
                }
                dict set plans $name $cell $plan
                lappend decks {*}[decks $kit $corner $plan $first [expr {$round + 1}]]
                if {$name ni $extended} {
                    lappend extended $name
                }
            }
        }
        set active $extended
        incr round
    }

    # Write
    set failures {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach cell $cells {
            if {![dict exists $failed $name|$cell] && [catch {
                lassign [dict get $edges $name|$cell] cell_edges capacitance
                set plan [dict get $plans $name $cell]
                set capacitances [::irvex::model::capacitances $plan $capacitance [dict get $corner vdd]]
                set model [::irvex::model::cell $kit $plan $cell_edges $capacitances]
                ::irvex::write_file [fragment_path $build $kit $corner $cell] [::irvex::libwrite::cell $model]
            } message]} {
                dict set failed $name|$cell $message
            }
            if {[dict exists $failed $name|$cell]} {
                set message [dict get $failed $name|$cell]
                ::irvex::write_file [failure_path $build $kit $corner $cell] $message\n
                lappend failures [list $cell [corner_label $corner] $message]
            }
        }
    }
    dict create failures $failures seconds $elapsed decks $deck_count pieces $piece_count rounds $round \
        workers $workers times [::irvex::schedule::ngspice_times $folders]
}
