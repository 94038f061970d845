namespace eval ::irvex::characterise {}

# PLAN

# Groups, index and cases of one cell
proc ::irvex::characterise::prepare {kit cell {refine 0}} {
    set liberty [dict get $kit liberty]
    set header [::irvex::liberty::read_header $liberty]
    set cell_data [::irvex::liberty::read_cell $liberty $cell]
    set groups [extend_index $kit $cell [::irvex::arcs::groups $cell_data] $refine]
    set time [dict get $header time_unit]
    set capacitance [dict get $header capacitance_unit]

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
        slews $slews loads $loads output_loads $output_loads cases $cases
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

# Kit index with its halvings
proc ::irvex::characterise::extend_index {kit cell groups {refine 0}} {
    set halvings 0
    if {[dict exists $kit index_halvings $cell]} {
        set halvings [dict get $kit index_halvings $cell]
    } elseif {[dict exists $kit index_halvings default]} {
        set halvings [dict get $kit index_halvings default]
    }
    incr halvings $refine
    lmap group $groups {
        foreach axis {index_1 index_2} {
            set values [dict get $group $axis]
            for {set k 0} {$k < $halvings} {incr k} {
                set values [halve $values]
            }
            dict set group $axis $values
        }
        set group
    }
}

# DECKS

# Decks of one cell and corner
proc ::irvex::characterise::decks {kit corner plan} {
    set cell [dict get $plan cell]
    set rows [llength [dict get $plan slews]]
    set single [expr {[dict size [dict get $plan output_loads]] == 1}]
    set weight [::irvex::kit::transient_weight $kit $cell]
    set decks {}
    foreach related [dict keys [dict get $plan cases]] {
        foreach output [outputs $plan $related] {
            set cases [llength [output_cases $plan $related $output]]
            set loads [llength [dict get $plan output_loads $output]]
            set name arc_$related[expr {$single ? "" : "_$output"}]
            lappend decks [dict create name [dict get $corner name]/$cell/$name kind arc \
                corner [dict get $corner name] cell $cell related $related output $output rows $rows \
                count [expr {2 * $cases * $rows * $loads}] weight $weight]
        }
    }
    lappend decks [dict create name [dict get $corner name]/$cell/capacitance kind capacitance \
        corner [dict get $corner name] cell $cell related {} output {} rows 1 \
        count [expr {2 * [llength [capacitance_cases $plan]]}] weight $weight]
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
            [capacitance_cases $plan] [middle [dict get $plan slews]] [middle [dict get $plan loads]]]
    }
    ::irvex::write_file [file join $folder deck.sp] $text
    ::irvex::write_file [file join $folder .spiceinit] [::irvex::deck::spiceinit $kit]
}

proc ::irvex::characterise::middle {values} {
    if {[llength $values] == 0} {
        ::irvex::fail ARC "an empty index has no middle point"
    }
    lindex $values [expr {[llength $values] / 2}]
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

# Every cell at every corner
proc ::irvex::characterise::run {build kit corners cells workers {refine 0}} {
    set plans [dict create]
    foreach cell $cells {
        dict set plans $cell [prepare $kit $cell $refine]
    }

    # Plan
    set decks {}
    foreach corner $corners {
        ::irvex::merge::write_manifest $build $kit $corner $cells
        dict for {cell plan} $plans {
            file delete -force [fragment_path $build $kit $corner $cell]
            file delete -force [file join $build runs [dict get $kit name] [dict get $corner name] $cell]
            lappend decks {*}[decks $kit $corner $plan]
        }
    }
    set pieces [::irvex::schedule::plan $decks $workers [dict get $kit seconds_per_transient]]

    # Write
    set folders {}
    set owned [dict create]
    set corner_of [dict create]
    foreach corner $corners {
        dict set corner_of [dict get $corner name] $corner
    }
    foreach piece $pieces {
        set folder [piece_folder $build $kit $piece]
        set corner [dict get $corner_of [dict get $piece corner]]
        write_piece $folder $kit $corner [dict get $plans [dict get $piece cell]] $piece
        dict lappend owned [dict get $piece corner]|[dict get $piece cell] [list $folder $piece]
        lappend folders $folder
    }

    # Run
    set started [clock milliseconds]
    set status [::irvex::pool::run $folders $workers]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]

    # Collect
    set failures {}
    foreach corner $corners {
        dict for {cell plan} $plans {
            set failed 0
            set arcs [dict create]
            set capacitance ""
            foreach entry [dict get $owned [dict get $corner name]|$cell] {
                lassign $entry folder piece
                set code [dict get $status $folder status]
                if {$code != 0} {
                    lappend failures [list $cell [dict get $corner name] "ngspice exited $code in $folder (deck.sp, deck.log)"]
                    set failed 1
                }
                if {[dict get $piece kind] eq "arc"} {
                    dict lappend arcs [list [dict get $piece related] [dict get $piece output]] \
                        [list $folder [dict get $piece first] [dict get $piece last]]
                } else {
                    set capacitance $folder
                }
            }
            if {$failed} {
                continue
            }
            if {[catch {
                set edges [::irvex::model::edges $plan $arcs]
                set capacitances [::irvex::model::capacitances $plan $capacitance [dict get $corner vdd]]
                set model [::irvex::model::cell $kit $plan $edges $capacitances]
                ::irvex::write_file [fragment_path $build $kit $corner $cell] [::irvex::libwrite::cell $model]
            } message]} {
                lappend failures [list $cell [dict get $corner name] $message]
            }
        }
    }
    dict create failures $failures seconds $elapsed decks [llength $decks] pieces [llength $pieces] \
        workers $workers times [::irvex::schedule::ngspice_times $folders]
}
