namespace eval ::irvex::characterise {}

proc ::irvex::characterise::state_key {output side} {
    return $output|$side
}

# PLAN

# One cell's groups, index and the cases of each related pin, in SI units
proc ::irvex::characterise::prepare {kit cell} {
    set liberty [dict get $kit liberty]
    set header [::irvex::liberty::read_header $liberty]
    set cell_dict [::irvex::liberty::read_cell $liberty $cell]
    set groups [extend_index $kit $cell [::irvex::arcs::groups $cell_dict]]
    set time [dict get $header time_unit]
    set capacitance [dict get $header capacitance_unit]

    set slews {}
    set loads {}
    set cases [dict create]
    foreach group $groups {
        foreach value [dict get $group index_1] {
            lappend slews [expr {$value * $time}]
        }
        foreach value [dict get $group index_2] {
            lappend loads [expr {$value * $capacitance}]
        }
        set related [dict get $group related_pin]
        foreach state [dict get $group states] {
            set key [state_key [dict get $group output] [dict get $state side]]
            if {![dict exists $cases $related $key]} {
                dict set cases $related $key [dict create related $related \
                    output [dict get $group output] side [dict get $state side] sense [dict get $state sense]]
            }
        }
    }
    set slews [lsort -real -unique $slews]
    set loads [lsort -real -unique $loads]
    foreach pin [::irvex::deck::input_pins $cell_dict] {
        if {![dict exists $cases $pin]} {
            ::irvex::fail ARC "$cell input $pin toggles no output, so its capacitance cannot be measured"
        }
    }
    dict create cell $cell header $header cell_dict $cell_dict groups $groups \
        slews $slews loads $loads cases $cases
}

proc ::irvex::characterise::halve {values} {
    set result [list [lindex $values 0]]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [expr {($low + $high) / 2.0}] $high
    }
    return $result
}

# The kit's index, with every interval split as often as the kit file asks
proc ::irvex::characterise::extend_index {kit cell groups} {
    set halvings 0
    if {[dict exists $kit index_halvings $cell]} {
        set halvings [dict get $kit index_halvings $cell]
    } elseif {[dict exists $kit index_halvings default]} {
        set halvings [dict get $kit index_halvings default]
    }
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

proc ::irvex::characterise::run_folder {build kit corner cell part} {
    file join $build runs [dict get $kit name] [dict get $corner name] $cell $part
}

# Writes every deck of one cell and corner; returns the run folders.
proc ::irvex::characterise::write_decks {build kit corner plan} {
    set cell [dict get $plan cell]
    set header [dict get $plan header]
    set cell_dict [dict get $plan cell_dict]
    set init [::irvex::deck::spiceinit $kit]
    set folders {}

    dict for {related cases} [dict get $plan cases] {
        set folder [run_folder $build $kit $corner $cell arc_$related]
        file delete -force $folder
        set text [::irvex::deck::arc $kit $corner $header $cell $cell_dict [dict values $cases] \
            [dict get $plan slews] [dict get $plan loads]]
        ::irvex::write_file [file join $folder deck.sp] $text
        ::irvex::write_file [file join $folder .spiceinit] $init
        lappend folders $folder
    }

    set folder [run_folder $build $kit $corner $cell capacitance]
    file delete -force $folder
    ::irvex::write_file [file join $folder deck.sp] [::irvex::deck::capacitance $kit $corner $header $cell $cell_dict \
        [capacitance_cases $plan] [middle [dict get $plan slews]] [middle [dict get $plan loads]]]
    ::irvex::write_file [file join $folder .spiceinit] $init
    lappend folders $folder
    return $folders
}

proc ::irvex::characterise::middle {values} {
    if {[llength $values] == 0} {
        ::irvex::fail ARC "an empty index has no middle point"
    }
    lindex $values [expr {[llength $values] / 2}]
}

# The first case of each input, in the order of the cell's pins
proc ::irvex::characterise::capacitance_cases {plan} {
    set cases {}
    foreach pin [::irvex::deck::input_pins [dict get $plan cell_dict]] {
        lappend cases [lindex [dict values [dict get $plan cases $pin]] 0]
    }
    return $cases
}

# RESULTS

proc ::irvex::characterise::read_log {folder} {
    set log [file join $folder deck.log]
    ::irvex::read_file $log
}

# Output rise and fall tables of every case of every related pin
proc ::irvex::characterise::collect {build kit corner plan} {
    set cell [dict get $plan cell]
    set slews [dict get $plan slews]
    set loads [dict get $plan loads]
    set edges [dict create]
    dict for {related cases} [dict get $plan cases] {
        set folder [run_folder $build $kit $corner $cell arc_$related]
        set log [file join $folder deck.log]
        set points [::irvex::measure::parse [read_log $folder] $log point \
            {delay_up slew_up delay_down slew_down} [dict size $cases] $slews $loads]
        set index 0
        dict for {key case} $cases {
            if {[dict get $case sense] eq "positive_unate"} {
                set map {rise up fall down}
            } else {
                set map {rise down fall up}
            }
            foreach {edge window} $map {
                set delay {}
                set slew {}
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    set delay_row {}
                    set slew_row {}
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        lappend delay_row [dict get $points $index $i $j delay_$window]
                        lappend slew_row [dict get $points $index $i $j slew_$window]
                    }
                    lappend delay $delay_row
                    lappend slew $slew_row
                }
                dict set edges $related $key $edge [dict create delay $delay slew $slew]
            }
            incr index
        }
    }
    return $edges
}

proc ::irvex::characterise::capacitances {build kit corner plan} {
    set folder [run_folder $build $kit $corner [dict get $plan cell] capacitance]
    set cases [capacitance_cases $plan]
    set slew [middle [dict get $plan slews]]
    set load [middle [dict get $plan loads]]
    set log [file join $folder deck.log]
    set points [::irvex::measure::parse [read_log $folder] $log charge \
        {charge_up charge_down} [llength $cases] [list $slew] [list $load]]
    set vdd [dict get $corner vdd]
    set result [dict create]
    set index 0
    foreach case $cases {
        set pin [dict get $case related]
        # ngspice counts a source's current from its plus node through the source, so the source draws a negative
        # charge while it lifts the gate and a positive one while it pulls the gate down. Any other sign is a fault.
        foreach {edge window sign} {rise up -1 fall down 1} {
            set charge [dict get $points $index 0 0 charge_$window]
            if {$sign * $charge <= 0.0} {
                ::irvex::fail MEASURE "$log: input $pin drew $charge C on its $edge edge, where the charge must be [expr {$sign < 0 ? "negative" : "positive"}]"
            }
            dict set result $pin $edge [expr {$sign * $charge / $vdd}]
        }
        incr index
    }
    return $result
}

# Positions of a group's own index within the deck's union index
proc ::irvex::characterise::positions {group_index unit union} {
    lmap value $group_index {
        set position [::irvex::measure::nearest $union [expr {$value * $unit}]]
        if {$position < 0} {
            ::irvex::fail ARC "index point $value is missing from the measured index"
        }
        set position
    }
}

proc ::irvex::characterise::submatrix {matrix rows columns} {
    lmap i $rows {
        set row [lindex $matrix $i]
        lmap j $columns {lindex $row $j}
    }
}

# The cell dict that the Liberty writer takes
proc ::irvex::characterise::cell_model {kit corner plan edges capacitances} {
    set header [dict get $plan header]
    set cell_dict [dict get $plan cell_dict]
    set time [dict get $header time_unit]
    set capacitance [dict get $header capacitance_unit]
    set slews [dict get $plan slews]
    set loads [dict get $plan loads]

    set timing [dict create]
    foreach group [dict get $plan groups] {
        set rows [positions [dict get $group index_1] $time $slews]
        set columns [positions [dict get $group index_2] $capacitance $loads]
        set related [dict get $group related_pin]
        set arc [dict create related_pin $related timing_sense [dict get $group timing_sense] \
            timing_type [dict get $group timing_type] when [dict get $group when] \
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
            set worst [::irvex::arcs::worst $tables]
            dict set arc cell_$edge [dict get $worst delay]
            dict set arc ${edge}_transition [dict get $worst slew]
        }
        dict lappend timing [dict get $group output] $arc
    }

    set pins [dict create]
    dict for {pin data} [dict get $cell_dict pins] {
        set common [dict create related_power_pin [dict get $data related_power_pin] \
            related_ground_pin [dict get $data related_ground_pin]]
        switch -- [dict get $data direction] {
            input {
                set rise [dict get $capacitances $pin rise]
                set fall [dict get $capacitances $pin fall]
                dict set pins $pin [dict merge [dict create direction input \
                    capacitance [expr {($rise + $fall) / 2.0}] rise_capacitance $rise fall_capacitance $fall \
                    max_transition [lindex $slews end]] $common]
            }
            output {
                set arcs [expr {[dict exists $timing $pin] ? [dict get $timing $pin] : {}}]
                dict set pins $pin [dict merge [dict create direction output \
                    function [dict get $data function] max_transition [lindex $slews end] \
                    max_capacitance [lindex $loads end] timing $arcs] $common]
            }
        }
    }
    dict create name [dict get $plan cell] area [::irvex::kit::area $kit [dict get $plan cell]] \
        footprint [dict get $cell_dict footprint] pg_pins [dict get $cell_dict pg_pins] pins $pins \
        units [dict create time $time capacitance $capacitance]
}

proc ::irvex::characterise::fragment_path {build kit corner cell} {
    file join $build cells [dict get $kit name] [dict get $corner name] $cell.lib
}

# JOB

# Characterises every cell at every corner; returns the failures as {cell corner message}.
proc ::irvex::characterise::run {build kit corners cells workers} {
    set plans [dict create]
    foreach cell $cells {
        dict set plans $cell [prepare $kit $cell]
    }
    set folders {}
    set owned [dict create]
    foreach corner $corners {
        ::irvex::library::write_manifest $build $kit $corner $cells
        dict for {cell plan} $plans {
            file delete -force [fragment_path $build $kit $corner $cell]
            set written [write_decks $build $kit $corner $plan]
            dict set owned [dict get $corner name] $cell $written
            lappend folders {*}$written
        }
    }

    set started [clock milliseconds]
    set status [::irvex::pool::run $folders $workers]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]

    set failures {}
    foreach corner $corners {
        dict for {cell plan} $plans {
            set failed 0
            foreach folder [dict get $owned [dict get $corner name] $cell] {
                set code [dict get $status $folder]
                if {$code != 0} {
                    lappend failures [list $cell [dict get $corner name] "ngspice exited $code in $folder (deck.sp, deck.log)"]
                    set failed 1
                }
            }
            if {$failed} {
                continue
            }
            if {[catch {
                set edges [collect $build $kit $corner $plan]
                set capacitances [capacitances $build $kit $corner $plan]
                set model [cell_model $kit $corner $plan $edges $capacitances]
                ::irvex::write_file [fragment_path $build $kit $corner $cell] [::irvex::libwrite::cell $model]
            } message]} {
                lappend failures [list $cell [dict get $corner name] $message]
            }
        }
    }
    dict create failures $failures seconds $elapsed decks [llength $folders] times [ngspice_times $folders]
}

# TIME FIGURES

# Sums the two rusage marks of every deck log: the first follows the model load, the last ends the run.
# A log without both leaves every sum unmeasured, because a partial sum would read as a faster run.
proc ::irvex::characterise::ngspice_times {folders} {
    set loading 0.0
    set total 0.0
    set unmeasured {}
    foreach folder $folders {
        set log [file join $folder deck.log]
        if {[catch {::irvex::read_file $log} text]} {
            lappend unmeasured $log
            continue
        }
        set marks [lmap {match value} [regexp -all -inline -line {^Total elapsed time \(seconds\) = (\S+)\s*$} $text] {set value}]
        if {[llength $marks] != 2 || ![::irvex::table::finite [lindex $marks 0]] || ![::irvex::table::finite [lindex $marks 1]]
                || [lindex $marks 0] < 0 || [lindex $marks 1] < [lindex $marks 0]} {
            lappend unmeasured $log
            continue
        }
        set loading [expr {$loading + [lindex $marks 0]}]
        set total [expr {$total + [lindex $marks 1]}]
    }
    if {[llength $unmeasured] > 0} {
        return [dict create measured 0 unmeasured $unmeasured]
    }
    dict create measured 1 loading $loading simulating [expr {$total - $loading}] total $total
}

proc ::irvex::characterise::time_lines {times} {
    if {![dict get $times measured]} {
        set logs [dict get $times unmeasured]
        return [list "ngspice time summed over decks: not measured, because [llength $logs] deck logs lack their two rusage marks (first: [lindex $logs 0])"]
    }
    list [format "ngspice time summed over decks: %.1f s loading models, %.1f s in the case loops of transients and DC probes" \
        [dict get $times loading] [dict get $times simulating]]
}

# No pool of N workers can hold more than N decks at once, so a larger sum means the marks are misread.
proc ::irvex::characterise::check_times {times wall workers} {
    if {![dict get $times measured]} {
        return
    }
    set limit [expr {$wall * $workers}]
    if {[dict get $times total] > $limit} {
        ::irvex::fail TIME [format "ngspice time summed over decks is %.1f s, more than the pool's %.1f s of wall time on %d workers (%.1f s)" \
            [dict get $times total] $wall $workers $limit]
    }
}
