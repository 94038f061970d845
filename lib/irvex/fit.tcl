namespace eval ::irvex::fit {
    # T_n, the noise sample period of the requirements' noise command
    variable period 1e-11
    variable fit_multiples {1 2 3 4}
    # The unseen deck holds T_n and 4 T_n too, so that the point the noise model reads, T_n between two fitted
    # loads, is held to ngspice.
    variable unseen_multiples {1 1.5 2.5 3.5 4}
    variable columns {
        cell related output edge temperature load vth alpha k1 k2 supplies iterations rms_share training_share
        unseen_error unseen_share unseen_vdd unseen_slew unseen_load
    }
}

# KIT SETTINGS

proc ::irvex::fit::settings {kit} {
    set name [dict get $kit name]
    foreach key {fit_supplies unseen_supplies fit_load threshold_deck threshold_device} {
        if {![dict exists $kit $key]} {
            ::irvex::fail KIT "kit $name sets no $key, which the alpha-power fit needs"
        }
    }
    foreach key {fit_supplies unseen_supplies} {
        foreach value [dict get $kit $key] {
            if {![::irvex::table::finite $value] || $value <= 0.0} {
                ::irvex::fail KIT "kit $name: $key holds '$value', which is not a positive supply"
            }
        }
    }
    set load [dict get $kit fit_load]
    if {![::irvex::table::finite $load] || $load <= 0.0} {
        ::irvex::fail KIT "kit $name: fit_load '$load' is not a positive capacitance"
    }
    if {![file readable [dict get $kit threshold_deck]]} {
        ::irvex::fail KIT "kit $name: cannot read its threshold deck [dict get $kit threshold_deck]"
    }
    if {[dict get $kit threshold_device] ni {pfet nfet}} {
        ::irvex::fail KIT "kit $name: threshold_device '[dict get $kit threshold_device]' is neither pfet nor nfet"
    }
}

proc ::irvex::fit::temperature_label {temp} {
    return fit_[::irvex::kit::temperature_name $temp]
}

proc ::irvex::fit::arc_name {related output edge} {
    return $related-${output}_$edge
}

# PULL-UP THRESHOLD

# The kit's DC deck at one temperature over the given drain-source voltages
proc ::irvex::fit::threshold_deck {kit temp supplies} {
    set path [dict get $kit threshold_deck]
    set text [::irvex::read_file $path]
    if {[regsub -line -all {^\.temp[ \t]+\S+[ \t]*$} $text ".temp $temp" text] != 1} {
        ::irvex::fail DECK "$path holds no single .temp line to set the temperature on"
    }
    set list [join [lmap value $supplies {::irvex::deck::number $value}]]
    if {[regsub -line -all {^(\s*foreach\s+vds\s+).*$} $text "\\1$list" text] != 1} {
        ::irvex::fail DECK "$path holds no single 'foreach vds' line to set the supplies on"
    }
    return $text
}

# Threshold by drain-source voltage
proc ::irvex::fit::thresholds {text log device supplies} {
    ::irvex::measure::check_log $text $log
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*(pfet|nfet)\s+vds\s} $line]} {
            continue
        }
        if {![regexp {^\s*(pfet|nfet)\s+vds\s+(\S+)\s+vth\s+(\S+)\s*$} $line -> kind vds vth]
                || ![string is double -strict $vds] || ![string is double -strict $vth]} {
            ::irvex::fail MEASURE "$log:$number: threshold line '[string trim $line]' does not parse"
        }
        if {$kind ne $device} {
            continue
        }
        set position [::irvex::measure::nearest $supplies $vds]
        if {$position < 0} {
            ::irvex::fail MEASURE "$log:$number: $device threshold at $vds V, which is not a supply of the run"
        }
        dict set result [lindex $supplies $position] [expr {abs($vth)}]
    }
    foreach vdd $supplies {
        if {![dict exists $result $vdd]} {
            ::irvex::fail MEASURE "$log: no $device threshold at $vdd V"
        }
    }
    return $result
}

proc ::irvex::fit::above {thresholds} {
    set result {}
    dict for {vdd vth} $thresholds {
        if {$vdd > $vth} {
            lappend result $vdd
        }
    }
    lsort -real $result
}

# Unseen supplies strictly between the lowest and highest fitted one
proc ::irvex::fit::between {candidates fitted} {
    set fitted [lsort -real $fitted]
    set result {}
    foreach vdd [lsort -real -unique $candidates] {
        if {$vdd > [lindex $fitted 0] && $vdd < [lindex $fitted end] && [::irvex::measure::nearest $fitted $vdd] < 0} {
            lappend result $vdd
        }
    }
    return $result
}

# POINTS

proc ::irvex::fit::slews {multiples} {
    variable period
    lmap multiple $multiples {expr {$multiple * $period}}
}

# Index loads up to the first at or above the fit load
proc ::irvex::fit::loads {index fit_load} {
    set result {}
    foreach load [lsort -real $index] {
        lappend result $load
        if {$load >= $fit_load} {
            return $result
        }
    }
    ::irvex::fail ARC "the load index ends at [::irvex::deck::number [lindex $result end]] F, short of the fit load of [::irvex::deck::number $fit_load] F"
}

proc ::irvex::fit::midpoints {values} {
    lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {expr {($low + $high) / 2.0}}
}

# Related pins, outputs and loads of one cell
proc ::irvex::fit::cell_plan {kit cell} {
    set plan [::irvex::characterise::prepare $kit $cell]
    set outputs [dict create]
    dict for {output index} [dict get $plan output_loads] {
        set fitted [loads $index [dict get $kit fit_load]]
        if {[llength $fitted] < 2} {
            ::irvex::fail ARC "$cell output $output has [llength $fitted] load below the fit load, and the fit between loads takes two"
        }
        dict set outputs $output [dict create fit $fitted unseen [lsort -real [concat $fitted [midpoints $fitted]]]]
    }
    dict set plan fit_loads $outputs
    return $plan
}

# Arcs of a cell as related pin, output and edge
proc ::irvex::fit::arcs {plan} {
    set result {}
    foreach related [dict keys [dict get $plan cases]] {
        foreach output [::irvex::characterise::outputs $plan $related] {
            foreach edge {rise fall} {
                lappend result [list $related $output $edge]
            }
        }
    }
    return $result
}

# DECKS

proc ::irvex::fit::deck_folder {build kit temp vdd cell related output kind} {
    file join $build runs [dict get $kit name] fit [::irvex::kit::temperature_name $temp] [::irvex::kit::supply_name $vdd] \
        $cell arc_${related}_${output}_$kind
}

proc ::irvex::fit::write_deck {folder kit corner plan related output slews loads} {
    set cases [::irvex::characterise::output_cases $plan $related $output]
    set text [::irvex::deck::arc $kit $corner [dict get $plan header] [dict get $plan cell] [dict get $plan cell_data] \
        $cases $slews $loads]
    file delete -force $folder
    ::irvex::write_file [file join $folder deck.sp] $text
    ::irvex::write_file [file join $folder .spiceinit] [::irvex::deck::spiceinit $kit]
}

# Deck kinds at one supply with their slews: the unseen points at every supply, the fit points at a fitted one
proc ::irvex::fit::deck_kinds {level vdd} {
    variable fit_multiples
    variable unseen_multiples
    set kinds [list unseen [slews $unseen_multiples]]
    if {[::irvex::measure::nearest [dict get $level fitted] $vdd] >= 0} {
        lappend kinds fit [slews $fit_multiples]
    }
    return $kinds
}

# Decks of one temperature
proc ::irvex::fit::decks {build kit temp level plans} {
    set decks {}
    foreach vdd [lsort -real [concat [dict get $level fitted] [dict get $level unseen]]] {
        set corner [::irvex::kit::grid_corner $kit $temp $vdd]
        dict for {cell plan} $plans {
            foreach related [dict keys [dict get $plan cases]] {
                foreach output [::irvex::characterise::outputs $plan $related] {
                    foreach {kind slews} [deck_kinds $level $vdd] {
                        set loads [dict get $plan fit_loads $output $kind]
                        set folder [deck_folder $build $kit $temp $vdd $cell $related $output $kind]
                        write_deck $folder $kit $corner $plan $related $output $slews $loads
                        set cases [llength [::irvex::characterise::output_cases $plan $related $output]]
                        set count [expr {2 * $cases * [llength $slews] * [llength $loads] * [::irvex::kit::transient_weight $kit $cell]}]
                        lappend decks [list $count $folder "[dict get $corner name]/$cell/$related to $output, $kind points"]
                    }
                }
            }
        }
    }
    return $decks
}

# MEASURES

# Delay of each output edge at each slew and load, the slowest side state's as in the Liberty tables
proc ::irvex::fit::edge_delays {log cases slews loads} {
    set points [::irvex::measure::parse [::irvex::read_file $log] $log point \
        {delay_up slew_up delay_down slew_down} [llength $cases] $slews $loads]
    set result [dict create]
    set index 0
    foreach case $cases {
        if {[dict get $case sense] eq "positive_unate"} {
            set map {rise up fall down}
        } else {
            set map {rise down fall up}
        }
        foreach {edge window} $map {
            for {set i 0} {$i < [llength $slews]} {incr i} {
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set value [dict get $points $index $i $j delay_$window]
                    if {![dict exists $result $edge $i $j] || $value > [dict get $result $edge $i $j]} {
                        dict set result $edge $i $j $value
                    }
                }
            }
        }
        incr index
    }
    return $result
}

# Measured delays of one cell and temperature by arc, kind and supply
proc ::irvex::fit::cell_data {build kit temp level plan status} {
    set cell [dict get $plan cell]
    set data [dict create]
    foreach related [dict keys [dict get $plan cases]] {
        foreach output [::irvex::characterise::outputs $plan $related] {
            set cases [::irvex::characterise::output_cases $plan $related $output]
            foreach vdd [lsort -real [concat [dict get $level fitted] [dict get $level unseen]]] {
                foreach {kind slews} [deck_kinds $level $vdd] {
                    set folder [deck_folder $build $kit $temp $vdd $cell $related $output $kind]
                    if {![dict exists $status $folder] || [dict get $status $folder status] != 0} {
                        ::irvex::fail TOOL "ngspice did not end cleanly in $folder (deck.sp, deck.log)"
                    }
                    set delays [edge_delays [file join $folder deck.log] $cases $slews [dict get $plan fit_loads $output $kind]]
                    dict for {edge table} $delays {
                        dict set data [arc_name $related $output $edge] $kind $vdd $table
                    }
                }
            }
        }
    }
    return $data
}

# FIT AND UNSEEN POINTS

# Fit points of a cell and temperature, grouped by arc and load position as ARC@J, for the fit that shares Vth
# and alpha over them
proc ::irvex::fit::fit_points {plan data fitted} {
    variable fit_multiples
    set slews [slews $fit_multiples]
    set points {}
    foreach arc [arcs $plan] {
        lassign $arc related output edge
        set name [arc_name $related $output $edge]
        set loads [dict get $plan fit_loads $output fit]
        for {set j 0} {$j < [llength $loads]} {incr j} {
            foreach vdd $fitted {
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    lappend points [list $vdd [lindex $slews $i] [dict get $data $name fit $vdd $i $j] $name@$j]
                }
            }
        }
    }
    return $points
}

# Equation (3) with the shared Vth and alpha and one group's constants
proc ::irvex::fit::group_delay {values group vdd slew} {
    lassign [dict get $values groups $group] k1 k2
    ::irvex::alpha::delay [dict create vth [dict get $values vth] alpha [dict get $values alpha] k1 $k1 k2 $k2] $vdd $slew
}

# T_s between two load fits, linear in the load
proc ::irvex::fit::between_loads {low high low_load high_load load} {
    expr {$low + ($high - $low) * ($load - $low_load) / ($high_load - $low_load)}
}

# Unseen entries {share percent vdd slew load model reference} of each load of one arc
# Supplies count between the lowest and highest fitted one. A point counts unless its supply, slew and load are all
# fitted ones. A point between two loads is read by linear interpolation of their T_s, as the noise model reads
# it, and counts for both.
proc ::irvex::fit::unseen {values name data loads candidates} {
    variable fit_multiples
    variable unseen_multiples
    set fit_slews [slews $fit_multiples]
    set slews [slews $unseen_multiples]
    set used [dict get $values supplies]
    set entries [lrepeat [llength $loads] {}]
    set all_loads [lsort -real [concat $loads [midpoints $loads]]]
    foreach vdd [lsort -real $candidates] {
        if {$vdd < [lindex $used 0] - 1e-9 || $vdd > [lindex $used end] + 1e-9} {
            continue
        }
        set seen_supply [expr {[::irvex::measure::nearest $used $vdd] >= 0}]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set slew [lindex $slews $i]
            for {set m 0} {$m < [llength $all_loads]} {incr m} {
                set load [lindex $all_loads $m]
                set j [::irvex::measure::nearest $loads $load]
                if {$seen_supply && $j >= 0 && [::irvex::measure::nearest $fit_slews $slew] >= 0} {
                    continue
                }
                set reference [dict get $data $name unseen $vdd $i $m]
                if {$j >= 0} {
                    set model [group_delay $values $name@$j $vdd $slew]
                    set rows [list $j]
                } else {
                    set j [expr {$m / 2}]
                    set model [between_loads [group_delay $values $name@$j $vdd $slew] \
                        [group_delay $values $name@[expr {$j + 1}] $vdd $slew] [lindex $loads $j] [lindex $loads $j+1] $load]
                    set rows [list $j [expr {$j + 1}]]
                }
                set entry [list [::irvex::alpha::share $model $reference] [::irvex::alpha::percent $model $reference] \
                    $vdd $slew $load $model $reference]
                foreach row $rows {
                    lset entries $row end+1 $entry
                }
            }
        }
    }
    return $entries
}

# Verdict of one arc at one temperature from the cell's fit there: pass with its unseen entries by load, or the
# error that leaves it out
proc ::irvex::fit::judge {outcome name loads data candidates} {
    set supplies [join [dict get $outcome supplies] ", "]
    set key [expr {[dict exists $outcome fit] ? "fit" : "values"}]
    set training ""
    if {[dict exists $outcome $key]} {
        set values [dict get $outcome $key]
        set entries {}
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend entries [lindex [dict get $values groups $name@$j] 2]
        }
        set training [::irvex::alpha::worst $entries]
    }
    if {[dict get $outcome status] ne "pass" && [dict get $outcome code] ne "FIT_MISS"} {
        set message "the fit on $supplies V failed, [dict get $outcome code]: [dict get $outcome message]"
        if {$training eq ""} {
            return [dict create status fail share "" error "" message $message]
        }
        lassign $training share error vdd slew
        return [dict create status fail share $share error $error \
            message [format "%s, worst training error there %+.2f %% (%.2f of the bound) at %g V and %.4g ps" \
                $message $error $share $vdd [expr {$slew * 1e12}]]]
    }
    lassign $training share error vdd slew
    if {$share > 1.0} {
        return [dict create status fail share $share error $error \
            message [format "worst training error %+.2f %% (%.2f of the bound) at %g V and %.4g ps on %s V" \
                $error $share $vdd [expr {$slew * 1e12}] $supplies]]
    }
    set entries [unseen $values $name $data $loads $candidates]
    set position 0
    foreach load_entries $entries {
        incr position
        if {[llength $load_entries] == 0} {
            return [dict create status fail share "" error "" \
                message "the fit at load $position of [llength $entries] has no unseen point within its supplies"]
        }
    }
    set worst [::irvex::alpha::worst [concat {*}$entries]]
    lassign $worst share error vdd slew load model reference
    if {$share > 1.0} {
        return [dict create status fail share $share error $error worst $worst \
            message [format "worst unseen error %+.2f %% (%.2f of the bound) at %g V, %.4g ps, %.4g fF (%.4g ps against ngspice's %.4g ps)" \
                $error $share $vdd [expr {$slew * 1e12}] [expr {$load * 1e15}] [expr {$model * 1e12}] [expr {$reference * 1e12}]]]
    }
    dict create status pass share $share error $error worst $worst entries $entries message ""
}

# Arc of a fit group ARC@LOAD
proc ::irvex::fit::group_arc {group} {
    regsub {@[0-9]+$} $group ""
}

# Negative constants of each arc, as a message naming each
proc ::irvex::fit::negative_constants {values} {
    set result [dict create]
    foreach group [lsort -dictionary [dict keys [dict get $values groups]]] {
        foreach name {K1 K2} constant [lrange [dict get $values groups $group] 0 1] {
            if {$constant < 0.0} {
                dict lappend result [group_arc $group] [format "%s of %s is negative (%.4g)" $name $group $constant]
            }
        }
    }
    dict map {arc messages} $result {join $messages ", "}
}

# The cell's fit, refitted without each arc whose K comes out negative while another arc remains. A negative K
# marks an arc that the cell's shared Vth and alpha cannot follow, and without this one such arc at one load left
# every arc of the cell out. Supplies are dropped first, as select does, so an arc is taken out only when the fit on
# the fewest supplies still holds a negative K. Returns the outcome and each arc taken out with the outcome of the
# fit that took it out, whose message names that arc's own negative constants.
proc ::irvex::fit::fit_arcs {points {selector ::irvex::alpha::select}} {
    set excluded [dict create]
    while 1 {
        set used [lmap point $points {
            if {[dict exists $excluded [group_arc [lindex $point 3]]]} {
                continue
            }
            set point
        }]
        set outcome [{*}$selector $used]
        if {[dict get $outcome status] eq "pass" || [dict get $outcome code] ne "FIT_NEGATIVE"
            || ![dict exists $outcome values]} {
            break
        }
        set negative [negative_constants [dict get $outcome values]]
        set remaining [lsort -unique [lmap point $used {group_arc [lindex $point 3]}]]
        if {[dict size $negative] == 0 || [dict size $negative] >= [llength $remaining]} {
            break
        }
        dict for {name message} $negative {
            dict set excluded $name [dict replace [dict remove $outcome attempts] message $message]
        }
    }
    list $outcome $excluded
}

# Supplies the fit dropped, each with the attempt that dropped it
proc ::irvex::fit::dropped {outcome} {
    set result {}
    foreach attempt [dict get $outcome attempts] {
        set lowest [lindex [dict get $attempt supplies] 0]
        if {[::irvex::measure::nearest [dict get $outcome supplies] $lowest] >= 0} {
            continue
        }
        lappend result [list $lowest $attempt]
    }
    return $result
}

# OUTPUT

proc ::irvex::fit::tsv_path {build kit cell} {
    file join $build fit [dict get $kit name] $cell.tsv
}

proc ::irvex::fit::left_out_path {build kit cell} {
    file join $build fit [dict get $kit name] $cell.left_out
}

proc ::irvex::fit::manifest_path {build kit} {
    file join $build fit [dict get $kit name] manifest.tsv
}

proc ::irvex::fit::supply_part {vdd} {
    return supply_[::irvex::kit::supply_name $vdd]
}

proc ::irvex::fit::row {cell related output edge temp load values group entries} {
    lassign [dict get $values groups $group] k1 k2 training
    lassign [::irvex::alpha::worst $entries] share error vdd slew at
    join [list $cell $related $output $edge $temp [format %.6g $load] \
        [format %.8g [dict get $values vth]] [format %.8g [dict get $values alpha]] [format %.8g $k1] [format %.8g $k2] \
        [join [lmap supply [dict get $values supplies] {format %g $supply}] ,] [dict get $values iterations] \
        [format %.4f [dict get $values rms]] [format %.4f [lindex $training 0]] \
        [format %.3f $error] [format %.4f $share] [format %g $vdd] [format %.6g $slew] [format %.6g $at]] \t
}

# Rows of a CELL.tsv by field name
proc ::irvex::fit::read_rows {path} {
    variable columns
    set text [::irvex::read_file $path]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "# [join $columns \t]"} {
        ::irvex::fail PARSE "$path: the first line is not the column header of a fit table"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            ::irvex::fail PARSE "$path:$number: [llength $fields] fields, not [llength $columns]"
        }
        set row [dict create]
        foreach name $columns value $fields {
            dict set row $name $value
        }
        foreach name {temperature load vth alpha k1 k2 iterations rms_share training_share unseen_error unseen_share
                unseen_vdd unseen_slew unseen_load} {
            if {![::irvex::table::finite [dict get $row $name]]} {
                ::irvex::fail PARSE "$path:$number: $name '[dict get $row $name]' is not a number"
            }
        }
        if {[dict get $row edge] ni {rise fall}} {
            ::irvex::fail PARSE "$path:$number: edge '[dict get $row edge]' is neither rise nor fall"
        }
        foreach vdd [split [dict get $row supplies] ,] {
            if {![::irvex::table::finite $vdd]} {
                ::irvex::fail PARSE "$path:$number: supplies '[dict get $row supplies]' is not a list of numbers"
            }
        }
        dict set row supplies [split [dict get $row supplies] ,]
        lappend rows $row
    }
    return $rows
}

# T_s of a row at one supply and slew
proc ::irvex::fit::row_delay {row vdd slew} {
    ::irvex::alpha::delay [dict create vth [dict get $row vth] alpha [dict get $row alpha] \
        k1 [dict get $row k1] k2 [dict get $row k2]] $vdd $slew
}

# RUN

proc ::irvex::fit::progress {labels done total seconds folder code} {
    puts [format "  fit, deck %d of %d done after %.0f s%s: %s" $done $total $seconds \
        [expr {$code == 0 ? "" : ", ngspice exited $code"}] [dict get $labels $folder]]
    flush stdout
}

# Thresholds and supplies of each temperature
proc ::irvex::fit::supplies {build kit temps supplies workers} {
    set candidates [lsort -real -unique [concat $supplies [dict get $kit fit_supplies]]]
    set folders {}
    set labels [dict create]
    foreach temp $temps {
        set folder [file join $build runs [dict get $kit name] fit [::irvex::kit::temperature_name $temp] threshold]
        file delete -force $folder
        ::irvex::write_file [file join $folder deck.sp] [threshold_deck $kit $temp $candidates]
        ::irvex::write_file [file join $folder .spiceinit] [::irvex::deck::spiceinit $kit]
        lappend folders $folder
        dict set labels $folder "pull-up threshold at $temp C"
    }
    set status [::irvex::pool::run $folders $workers [list ::irvex::fit::progress $labels] [::irvex::kit::environment $kit]]
    set result [dict create]
    foreach temp $temps folder $folders {
        if {[dict get $status $folder status] != 0} {
            ::irvex::fail TOOL "ngspice exited [dict get $status $folder status] in $folder (deck.sp, deck.log)"
        }
        set log [file join $folder deck.log]
        set measured [thresholds [::irvex::read_file $log] $log [dict get $kit threshold_device] $candidates]
        set fitted [above $measured]
        if {[llength $fitted] < $::irvex::alpha::fewest_supplies} {
            ::irvex::fail FIT_SUPPLIES "at $temp C only [llength $fitted] supplies ([join $fitted {, }] V) lie above the pull-up threshold, and the fit takes $::irvex::alpha::fewest_supplies"
        }
        dict set result $temp [dict create thresholds $measured fitted $fitted \
            unseen [between [dict get $kit unseen_supplies] $fitted]]
    }
    return $result
}

# Rows and left-out parts of one cell at one temperature
proc ::irvex::fit::cell_temperature {plan temp level data} {
    set cell [dict get $plan cell]
    set label [temperature_label $temp]
    lassign [fit_arcs [fit_points $plan $data [dict get $level fitted]]] outcome excluded
    set key [expr {[dict exists $outcome fit] ? "fit" : "values"}]
    set candidates [concat [dict get $level fitted] [dict get $level unseen]]
    set rows {}
    set left_out {}
    set worst ""
    foreach arc [arcs $plan] {
        lassign $arc related output edge
        set name [arc_name $related $output $edge]
        set loads [dict get $plan fit_loads $output fit]
        if {[dict exists $excluded $name]} {
            set verdict [judge [dict get $excluded $name] $name $loads $data $candidates]
            dict set verdict message "taken out of the cell's fit, [dict get $verdict message]"
        } else {
            set verdict [judge $outcome $name $loads $data $candidates]
        }
        if {[dict get $verdict status] ne "pass"} {
            lappend left_out [left_out_line $label $name $verdict]
            continue
        }
        if {$worst eq "" || [dict get $verdict share] > [lindex $worst 0]} {
            set worst [concat [dict get $verdict worst] [list $name $temp]]
        }
        set values [dict get $outcome $key]
        set j 0
        foreach load $loads entries [dict get $verdict entries] {
            lappend rows [row $cell $related $output $edge $temp $load $values $name@$j $entries]
            incr j
        }
    }
    foreach pair [dropped $outcome] {
        lassign $pair vdd attempt
        set verdict [dict create share "" error "" message "[dict get $attempt code] on [join [dict get $attempt supplies] {, }] V: [dict get $attempt message]"]
        if {[dict exists $attempt worst]} {
            dict set verdict share [lindex [dict get $attempt worst] 0]
            dict set verdict error [lindex [dict get $attempt worst] 1]
        }
        lappend left_out [left_out_line $label [supply_part $vdd] $verdict]
    }
    dict set outcome excluded [dict keys $excluded]
    dict create rows $rows left_out $left_out worst $worst outcome $outcome
}

proc ::irvex::fit::left_out_line {label part verdict} {
    set share [dict get $verdict share]
    set error [dict get $verdict error]
    join [list $label $part [expr {$share eq "" ? "-" : [format %.4f $share]}] \
        [expr {$error eq "" ? "-" : [format %.3f $error]}] [dict get $verdict message]] \t
}

# Every cell at every temperature
proc ::irvex::fit::run {build kit cells temps supplies workers} {
    variable columns
    settings $kit
    set started [clock milliseconds]

    # Plan
    set plans [dict create]
    foreach cell $cells {
        dict set plans $cell [cell_plan $kit $cell]
        file delete -force [tsv_path $build $kit $cell] [left_out_path $build $kit $cell]
    }
    set levels [supplies $build $kit $temps $supplies $workers]
    set manifest {}
    dict for {cell plan} $plans {
        foreach temp $temps {
            set label [temperature_label $temp]
            foreach arc [arcs $plan] {
                lappend manifest [join [list $cell $label [arc_name {*}$arc]] \t]
            }
            foreach vdd [dict get $levels $temp fitted] {
                lappend manifest [join [list $cell $label [supply_part $vdd]] \t]
            }
        }
    }
    ::irvex::write_file [manifest_path $build $kit] [join $manifest \n]\n
    foreach temp $temps {
        set level [dict get $levels $temp]
        set measured [dict get $level thresholds]
        puts [format "fit at %s C: pull-up threshold %s, fitted supplies %s V, unseen supplies %s" $temp \
            [join [lmap vdd [lsort -real [dict keys $measured]] {format "%.3f V at %g V" [dict get $measured $vdd] $vdd}] ", "] \
            [join [dict get $level fitted] ", "] \
            [expr {[llength [dict get $level unseen]] ? "[join [dict get $level unseen] {, }] V" : "none"}]]
    }
    puts [format "fit loads up to the fit load of %.3g fF" [expr {[dict get $kit fit_load] * 1e15}]]

    # Decks
    set decks {}
    foreach temp $temps {
        lappend decks {*}[decks $build $kit $temp [dict get $levels $temp] $plans]
    }
    set decks [lsort -real -decreasing -index 0 $decks]
    set folders [lmap deck $decks {lindex $deck 1}]
    set labels [dict create]
    foreach deck $decks {
        dict set labels [lindex $deck 1] [lindex $deck 2]
    }
    set pool_started [clock milliseconds]
    set status [::irvex::pool::run $folders $workers [list ::irvex::fit::progress $labels] [::irvex::kit::environment $kit]]
    set seconds [expr {([clock milliseconds] - $pool_started) / 1000.0}]

    # Fits
    set failures {}
    set summaries {}
    dict for {cell plan} $plans {
        set rows {}
        set left_out {}
        set worst ""
        set fits {}
        if {[catch {
            foreach temp $temps {
                set level [dict get $levels $temp]
                set result [cell_temperature $plan $temp $level [cell_data $build $kit $temp $level $plan $status]]
                lappend rows {*}[dict get $result rows]
                lappend left_out {*}[dict get $result left_out]
                set candidate [dict get $result worst]
                if {$candidate ne "" && ($worst eq "" || [lindex $candidate 0] > [lindex $worst 0])} {
                    set worst $candidate
                }
                lappend fits [list $temp [dict get $result outcome]]
            }
        } message options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "IRVEX"} {
                return -options $options $message
            }
            lappend failures [list $cell $message]
            continue
        }
        ::irvex::write_file [tsv_path $build $kit $cell] "# [join $columns \t]\n[join $rows \n][expr {[llength $rows] ? "\n" : ""}]"
        if {[llength $left_out] > 0} {
            ::irvex::write_file [left_out_path $build $kit $cell] [join $left_out \n]\n
        }
        lappend summaries [list $cell [llength [arcs $plan]] [llength $rows] $left_out $worst $fits]
    }
    dict create summaries $summaries failures $failures seconds $seconds \
        wall [expr {([clock milliseconds] - $started) / 1000.0}] times [::irvex::schedule::ngspice_times $folders] \
        temps $temps
}

# Per cell a line, one per temperature with the shared Vth and alpha, and one per left-out part
proc ::irvex::fit::summary_lines {result} {
    set lines {}
    foreach summary [dict get $result summaries] {
        lassign $summary cell arcs rows left_out worst fits
        set line [format "%s: %d arcs at %d temperatures, %d fits written, %d parts left out" $cell $arcs \
            [llength $fits] $rows [llength $left_out]]
        if {$worst ne ""} {
            lassign $worst share error vdd slew load model reference arc temp
            append line [format ", worst unseen error %+.2f %% (%.2f of the bound) at %s %s C, %g V, %.4g ps, %.4g fF" \
                $error $share $arc $temp $vdd [expr {$slew * 1e12}] [expr {$load * 1e15}]]
        }
        lappend lines $line
        foreach pair $fits {
            lassign $pair temp outcome
            set key [expr {[dict exists $outcome fit] ? "fit" : "values"}]
            if {[dict exists $outcome $key]} {
                set values [dict get $outcome $key]
                set without [expr {[dict exists $outcome excluded] ? [dict get $outcome excluded] : {}}]
                lappend lines [format "  %s C: Vth %.4f V, alpha %.4f on %s V after %d iterations%s, %s" $temp \
                    [dict get $values vth] [dict get $values alpha] [join [dict get $values supplies] ", "] \
                    [dict get $values iterations] \
                    [expr {[llength $without] ? " without [join $without {, }]" : ""}] \
                    [expr {[dict get $outcome status] eq "pass" ? "passed" : [dict get $outcome code]}]]
            } else {
                lappend lines "  $temp C: [dict get $outcome code] on [join [dict get $outcome supplies] {, }] V: [dict get $outcome message]"
            }
        }
        foreach entry $left_out {
            lassign [split $entry \t] label part share error message
            lappend lines "  left out $part at $label: $message"
        }
    }
    return $lines
}
