namespace eval ::irvex::history {
    variable include_depth 4
}

# BENCH DECKS

# Lines with their continuations joined, comments dropped
proc ::irvex::history::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                ::irvex::fail PARSE "a continuation line comes first"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Points of a PWL as {time level ...}
proc ::irvex::history::pwl_points {where text} {
    set values [regexp -all -inline {\S+} [string map {( " " ) " " , " "} $text]]
    if {[llength $values] < 2 || [llength $values] % 2} {
        ::irvex::fail PARSE "$where: a PWL needs time and level pairs, got '[string trim $text]'"
    }
    set points {}
    set last ""
    foreach {time level} $values {
        if {![string is double -strict $time] || ![string is double -strict $level]} {
            ::irvex::fail PARSE "$where: '$time $level' in a PWL is not a time and a level (keywords such as r= and td= are refused)"
        }
        if {$last ne "" && $time <= $last} {
            ::irvex::fail PARSE "$where: PWL times do not increase at $time"
        }
        set last $time
        lappend points [expr {double($time)}] [expr {double($level)}]
    }
    return $points
}

# A constant source is a PWL of one point.
proc ::irvex::history::source_points {where text} {
    set text [string trim $text]
    if {[regexp -nocase {^pwl\s*\((.*)\)$} $text -> body]} {
        return [pwl_points $where $body]
    }
    if {[regexp -nocase {^(?:dc\s+)?(\S+)$} $text -> value] && [string is double -strict $value]} {
        return [list 0.0 [expr {double($value)}]]
    }
    ::irvex::fail PARSE "$where: source form '$text' is not one this reader knows (a number, dc or pwl)"
}

# Files that a deck includes outside the kit's tree, for initial conditions hidden there
proc ::irvex::history::included {path lines depth} {
    variable include_depth
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::irvex::fail TOOL "PDK_ROOT is not set, so the kit's model files cannot be told from the bench's own"
    }
    set kit_root [file normalize $::env(PDK_ROOT)]
    set files {}
    foreach line $lines {
        if {![regexp -nocase {^\.(?:include|inc|lib)\s+"?([^"\s]+)"?} $line -> name]} {
            continue
        }
        set name [file normalize [file join [file dirname $path] $name]]
        if {[string first $kit_root/ $name] == 0} {
            continue
        }
        if {$depth >= $include_depth} {
            ::irvex::fail PARSE "$path: includes nest deeper than $include_depth at $name"
        }
        set inner [logical_lines [::irvex::read_file $name]]
        lappend files $name $inner {*}[included $name $inner [expr {$depth + 1}]]
    }
    return $files
}

# Every transient of one arcs deck with the state of each source
proc ::irvex::history::read_deck {path} {
    set lines [logical_lines [::irvex::read_file $path]]
    foreach {name inner} [included $path $lines 0] {
        foreach line $inner {
            if {[regexp -nocase {^\.(ic|nodeset)\M} $line]} {
                ::irvex::fail HISTORY "$name (included by $path) sets initial conditions: $line"
            }
        }
    }

    set label [join [list [file tail [file dirname [file dirname $path]]] [file tail [file dirname $path]] \
        [file tail $path]]]
    set vdd ""
    set sources [dict create]
    set transients {}
    set control 0
    foreach line $lines {
        set where "$label, transient [expr {[llength $transients] + 1}]"
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ".control"} {
            set control 1
            continue
        }
        if {$word eq ".endc"} {
            set control 0
            continue
        }
        if {$word in {.ic .nodeset}} {
            ::irvex::fail HISTORY "$path sets initial conditions: $line"
        }
        if {!$control} {
            if {[regexp -nocase {^\.param\s+vdd\s*=\s*(\S+)} $line -> value]} {
                set vdd [::irvex::spice_number $value]
            } elseif {[regexp -nocase {^([vi]\S*)\s+\S+\s+\S+\s+(.*)$} $line -> name form]} {
                dict set sources [string tolower $name] [source_points "$path, source $name" $form]
            } elseif {[regexp -nocase {^[vi]} $line]} {
                ::irvex::fail PARSE "$path: source line '$line' has no form"
            } elseif {[regexp -nocase {^b\S*\s.*\mtime\M} $line]} {
                ::irvex::fail HISTORY "$path: behavioural source depends on time: $line"
            }
            continue
        }
        switch -- $word {
            alter {
                if {[regexp -nocase {^alter\s+@(\S+)\[pwl\]\s*=\s*\[(.*)\]$} $line -> name body]} {
                    set name [string tolower $name]
                    if {![dict exists $sources $name]} {
                        ::irvex::fail PARSE "$where: alter of unknown source $name"
                    }
                    dict set sources $name [pwl_points $where $body]
                } elseif {[regexp -nocase {^alter\s+(\S+)\s*=?\s*(\S+)$} $line -> name value]
                        && [dict exists $sources [string tolower $name]]} {
                    dict set sources [string tolower $name] [source_points $where $value]
                } elseif {[regexp -nocase {^alter\s+@([vi]\S*)\[} $line]} {
                    ::irvex::fail PARSE "$where: '$line' changes a source in a way this reader does not know"
                }
            }
            alterparam {
                ::irvex::fail PARSE "$where: alterparam may move a source, which this reader cannot follow: $line"
            }
            tran {
                if {[regexp -nocase {\muic\M} $line]} {
                    ::irvex::fail HISTORY "$where starts from initial conditions (uic), not from the DC point: $line"
                }
                if {[llength $line] < 3} {
                    ::irvex::fail PARSE "$where: '$line' gives no stop time"
                }
                lappend transients $sources
            }
        }
    }
    if {$vdd eq ""} {
        ::irvex::fail PARSE "$path sets no .param vdd"
    }
    if {[llength $transients] == 0} {
        ::irvex::fail PARSE "$path runs no transient"
    }

    set records {}
    set number 0
    foreach state $transients {
        incr number
        lappend records [edge_of "$label, transient $number" $state $vdd]
    }
    return $records
}

# The one source that changes, as lead, ramp, from and to
proc ::irvex::history::edge_of {where state vdd} {
    set moving {}
    dict for {name points} $state {
        set changes {}
        foreach {time level} [lrange $points 0 end-2] {next_time next_level} [lrange $points 2 end] {
            if {$level != $next_level} {
                lappend changes [list $time $next_time $level $next_level]
            }
        }
        if {[llength $changes] > 1} {
            ::irvex::fail HISTORY "$where: source $name changes [llength $changes] times, so the edge has a history before it"
        }
        if {[llength $changes] == 1} {
            lappend moving $name [lindex $changes 0]
        }
    }
    if {[llength $moving] != 2} {
        ::irvex::fail HISTORY "$where: [expr {[llength $moving] / 2}] sources change, not one"
    }
    lassign $moving name change
    lassign $change start end from to
    set tolerance [expr {1e-6 * $vdd}]
    set full [expr {(abs($from) < $tolerance && abs($to - $vdd) < $tolerance)
        || (abs($from - $vdd) < $tolerance && abs($to) < $tolerance)}]
    if {!$full} {
        ::irvex::fail HISTORY "$where: source $name ramps from $from to $to V, not a full swing between 0 and $vdd V"
    }
    dict create where $where source $name lead $start ramp [expr {$end - $start}] from $from to $to
}

# Every arcs deck that a signoff run left, as CELL/CORNER/arcsN.sp
proc ::irvex::history::bench {folder} {
    if {![file isdirectory $folder]} {
        ::irvex::fail FILE "no bench folder $folder (run signoff first)"
    }
    set decks [lsort [glob -nocomplain -directory $folder */*/arcs*.sp]]
    if {[llength $decks] == 0} {
        ::irvex::fail FILE "$folder holds no arcs decks under CELL/CORNER"
    }
    set records {}
    foreach deck $decks {
        lappend records {*}[read_deck $deck]
    }
    list [llength $decks] $records
}

# The first of equal leads wins in both picks.
proc ::irvex::history::leads {records} {
    if {[llength $records] == 0} {
        ::irvex::fail HISTORY "no transient to judge"
    }
    set least [lindex $records 0]
    set greatest $least
    foreach record [lrange $records 1 end] {
        if {[dict get $record lead] < [dict get $least lead]} {
            set least $record
        }
        if {[dict get $record lead] > [dict get $greatest lead]} {
            set greatest $record
        }
    }
    list $least $greatest
}

# Report lines, failing when our rule is not the bench's
proc ::irvex::history::report {folder} {
    lassign [bench $folder] decks records
    lassign [leads $records] least greatest
    if {$::irvex::deck::hold != 0} {
        ::irvex::fail HISTORY "our decks hold the previous state for $::irvex::deck::hold s, while the bench starts each edge from the DC point"
    }
    list \
        "read $decks arcs decks with [llength $records] transients under $folder" \
        "each transient starts from the DC operating point of the vector before its edge and plays one straight full-swing ramp on one source" \
        [format "least lead %.1f ps (%s), greatest lead %.1f ps (%s)" \
            [expr {[dict get $least lead] * 1e12}] [dict get $least where] \
            [expr {[dict get $greatest lead] * 1e12}] [dict get $greatest where]] \
        "our rule is the same: the DC point of the previous vector, a lead of [::irvex::deck::number $::irvex::deck::start] s and one straight full-swing ramp"
}

# HOLD STUDY

# Cases of one arc that the study plays
proc ::irvex::history::cases {plan pin output sense} {
    set cell [dict get $plan cell]
    if {![dict exists $plan cases $pin]} {
        ::irvex::fail ARGS "$cell has no arc related to $pin"
    }
    set cases {}
    set senses {}
    set outputs {}
    foreach case [dict values [dict get $plan cases $pin]] {
        if {$output ne "" && [dict get $case output] ne $output} {
            continue
        }
        lappend outputs [dict get $case output]
        lappend senses [dict get $case sense]
        if {$sense eq "" || [dict get $case sense] eq $sense} {
            lappend cases $case
        }
    }
    if {[llength [lsort -unique $outputs]] > 1} {
        ::irvex::fail ARGS "$pin of $cell drives [join [lsort -unique $outputs] { and }]; name the output"
    }
    if {$sense eq "" && [llength [lsort -unique $senses]] > 1} {
        ::irvex::fail ARGS "$pin of $cell is both positive and negative unate; name the timing sense"
    }
    if {[llength $cases] == 0} {
        ::irvex::fail ARGS "$cell has no $sense arc from $pin[expr {$output eq "" ? "" : " to $output"}]"
    }
    return $cases
}

# Window of an output edge
proc ::irvex::history::window {sense edge} {
    if {$edge ni {rise fall}} {
        ::irvex::fail ARGS "edge '$edge' is neither rise nor fall"
    }
    if {($sense eq "positive_unate") == ($edge eq "rise")} {
        return up
    }
    return down
}

proc ::irvex::history::position {name values position} {
    if {![string is integer -strict $position] || $position < 0 || $position >= [llength $values]} {
        ::irvex::fail ARGS "-$name $position is not a position of the index (0 to [expr {[llength $values] - 1}])"
    }
    lindex $values $position
}

# One grid point per corner with the rule and after each hold
proc ::irvex::history::study {build kit cell pin output sense edge corners slew_position load_position holds workers} {
    set plan [::irvex::characterise::prepare $kit $cell]
    set cases [cases $plan $pin $output $sense]
    foreach case $cases {
        window [dict get $case sense] $edge
    }
    set output [dict get [lindex $cases 0] output]
    set slew [position slew [dict get $plan slews] $slew_position]
    set load [position load [dict get $plan output_loads $output] $load_position]
    if {[llength $holds] == 0} {
        ::irvex::fail ARGS "no hold to play"
    }
    foreach hold $holds {
        ::irvex::deck::check_hold $hold
        if {$hold == 0} {
            ::irvex::fail ARGS "a hold of 0 is the rule itself, which the study always plays"
        }
    }

    # Write
    set folders {}
    set runs {}
    foreach corner $corners {
        foreach hold [linsert $holds 0 0] {
            set folder [file join $build hold-study [dict get $kit name] [dict get $corner name] $cell \
                [expr {$hold == 0 ? "rule" : "hold_[::irvex::deck::number $hold]"}]]
            file delete -force $folder
            ::irvex::write_file [file join $folder deck.sp] [::irvex::deck::arc $kit $corner [dict get $plan header] \
                $cell [dict get $plan cell_data] $cases [list $slew] [list $load] $hold]
            ::irvex::write_file [file join $folder .spiceinit] [::irvex::deck::spiceinit $kit]
            lappend folders $folder
            lappend runs [list $corner $hold $folder]
        }
    }

    # Run
    set status [::irvex::pool::run $folders $workers "" [::irvex::kit::environment $kit]]

    # Collect
    set rows {}
    foreach entry $runs {
        lassign $entry corner hold folder
        if {[dict get $status $folder status] != 0} {
            ::irvex::fail NGSPICE "ngspice exited [dict get $status $folder status] in $folder (deck.sp, deck.log)"
        }
        set names {delay_up slew_up delay_down slew_down}
        if {$hold > 0} {
            lappend names level_up level_down
        }
        set points [::irvex::measure::parse [::irvex::read_file [file join $folder deck.log]] \
            [file join $folder deck.log] point $names [llength $cases] [list $slew] [list $load] unsettled]
        lappend rows [point_row $corner $hold $cases $points $edge]
    }
    dict create cell $cell pin $pin output $output edge $edge sense $sense slew $slew load $load rows $rows
}

# The slowest case, or unsettled when the output had not reached its previous level when the edge began
proc ::irvex::history::point_row {corner hold cases points edge} {
    set vdd [dict get $corner vdd]
    set limit [expr {$::irvex::deck::settle_fraction * $vdd}]
    set delay ""
    set settled 1
    set index 0
    foreach case $cases {
        set window [window [dict get $case sense] $edge]
        set point [dict get $points $index 0 0]
        set value [dict get $point delay_$window]
        set ready 1
        if {$hold > 0} {
            set previous [expr {$edge eq "rise" ? 0.0 : $vdd}]
            set ready [expr {abs([dict get $point level_$window] - $previous) < $limit}]
        }
        if {($value eq "unsettled") == $ready} {
            ::irvex::fail MEASURE "case $index after $hold s printed delay '$value' with its output [expr {$ready ? "settled" : "unsettled"}]"
        }
        incr index
        if {!$ready} {
            set settled 0
            continue
        }
        if {$delay eq "" || $value > $delay} {
            set delay $value
        }
    }
    dict create corner [::irvex::characterise::corner_label $corner] hold $hold delay $delay settled $settled
}

# One line per corner in ps, the written table value first
proc ::irvex::history::study_lines {result written} {
    set lines [list [format "%s %s to %s %s, slew %.1f ps, load %.3f fF" [dict get $result cell] \
        [dict get $result pin] [dict get $result output] [dict get $result edge] \
        [expr {[dict get $result slew] * 1e12}] [expr {[dict get $result load] * 1e15}]]]
    set by_corner [dict create]
    foreach row [dict get $result rows] {
        dict lappend by_corner [dict get $row corner] $row
    }
    dict for {corner rows} $by_corner {
        if {![dict exists $written $corner]} {
            ::irvex::fail ARGS "no written value for $corner"
        }
        set line [format "%s written %.1f ps" $corner [expr {[dict get $written $corner] * 1e12}]]
        foreach row $rows {
            set label [expr {[dict get $row hold] == 0 ? "rule" : "hold [::irvex::deck::number [dict get $row hold]] s"}]
            if {[dict get $row settled]} {
                append line [format ", %s %.1f ps" $label [expr {[dict get $row delay] * 1e12}]]
            } else {
                append line ", $label unsettled"
            }
        }
        lappend lines $line
    }
    return $lines
}
