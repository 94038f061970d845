namespace eval ::irvex::schedule {}

# PLAN

proc ::irvex::schedule::blocks {rows pieces} {
    set result {}
    set first 0
    for {set k 0} {$k < $pieces} {incr k} {
        set size [expr {$rows / $pieces + ($k < $rows % $pieces ? 1 : 0)}]
        lappend result [list $first [expr {$first + $size - 1}]]
        incr first $size
    }
    return $result
}

# Split and order of the decks
proc ::irvex::schedule::plan {decks workers seconds} {
    if {![string is integer -strict $workers] || $workers < 1} {
        ::irvex::fail ARGS "a plan needs a whole number of workers, not '$workers'"
    }
    if {[llength $decks] == 0} {
        ::irvex::fail ARGS "a plan needs at least one deck"
    }
    set total 0.0
    set names {}
    foreach deck $decks {
        foreach key {name kind rows count} {
            if {![dict exists $deck $key]} {
                ::irvex::fail ARGS "deck '$deck' has no $key"
            }
        }
        set rows [dict get $deck rows]
        set count [dict get $deck count]
        if {![string is integer -strict $rows] || $rows < 1 || ![string is integer -strict $count] || $count < 1
                || $count % $rows != 0} {
            ::irvex::fail ARGS "deck [dict get $deck name]: $count transients do not fill $rows slew rows"
        }
        if {[dict get $deck name] in $names} {
            ::irvex::fail ARGS "deck [dict get $deck name] is planned twice"
        }
        lappend names [dict get $deck name]
        set total [expr {$total + [weighted $deck]}]
    }
    set share [expr {$total / $workers}]

    set pieces {}
    foreach deck $decks {
        set rows [dict get $deck rows]
        set per_row [expr {[dict get $deck count] / $rows}]
        set parts 1
        if {[dict get $deck kind] eq "arc" && [weighted $deck] > $share} {
            set parts [expr {min($rows, int(ceil([weighted $deck] / $share)))}]
        }
        set base [expr {[dict exists $deck base] ? [dict get $deck base] : 0}]
        set k 0
        foreach block [blocks $rows $parts] {
            lassign [lmap row $block {expr {$base + $row}}] first last
            set count [expr {($last - $first + 1) * $per_row}]
            incr k
            set piece [dict merge $deck [dict create first $first last $last piece $k pieces $parts count $count]]
            dict set piece estimate [expr {[weighted $piece] * $seconds}]
            lappend pieces $piece
        }
    }
    lsort -command [namespace code longer] $pieces
}

# Transients times the cell's weight
proc ::irvex::schedule::weighted {deck} {
    set weight 1
    if {[dict exists $deck weight]} {
        set weight [dict get $deck weight]
        if {![::irvex::table::finite $weight] || $weight <= 0.0} {
            ::irvex::fail ARGS "deck [dict get $deck name]: weight '$weight' is not a positive number"
        }
    }
    expr {[dict get $deck count] * $weight}
}

# Longest first, ties by name
proc ::irvex::schedule::longer {a b} {
    set difference [expr {[dict get $b estimate] - [dict get $a estimate]}]
    if {$difference != 0} {
        return [expr {$difference > 0 ? 1 : -1}]
    }
    set order [string compare [dict get $a name] [dict get $b name]]
    if {$order != 0} {
        return $order
    }
    expr {[dict get $a piece] - [dict get $b piece]}
}

# BENCHMARK

# Wall time over an idle-free pool
proc ::irvex::schedule::ratio {wall summed workers load} {
    foreach {name value} [list wall $wall summed $summed load $load] {
        if {![::irvex::table::finite $value] || $value < 0.0} {
            ::irvex::fail TIME "scheduling ratio: $name time '$value' is not a time"
        }
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        ::irvex::fail TIME "scheduling ratio: '$workers' is not a number of workers"
    }
    set ideal [expr {double($summed) / $workers + $load}]
    if {$ideal <= 0.0} {
        ::irvex::fail TIME "scheduling ratio: no ngspice time was measured"
    }
    expr {$wall / $ideal}
}

# TIME FIGURES

# Summed rusage marks
# A log without both marks leaves every sum unmeasured, because a partial sum would read as a faster run.
proc ::irvex::schedule::ngspice_times {folders} {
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
    dict create measured 1 decks [llength $folders] loading $loading simulating [expr {$total - $loading}] total $total
}

proc ::irvex::schedule::time_lines {times wall workers} {
    if {![dict get $times measured]} {
        set logs [dict get $times unmeasured]
        return [list "ngspice time summed over decks: not measured, because [llength $logs] deck logs lack their two rusage marks (first: [lindex $logs 0])"]
    }
    set load [expr {[dict get $times loading] / [dict get $times decks]}]
    list [format "ngspice time summed over %d decks: %.1f s, of which %.1f s loading models and %.1f s in the case loops of transients and DC probes" \
            [dict get $times decks] [dict get $times total] [dict get $times loading] [dict get $times simulating]] \
        [format "scheduling ratio %.2f: %.1f s wall against %.1f s summed over %d workers plus one model load of %.1f s" \
            [ratio $wall [dict get $times total] $workers $load] $wall [dict get $times total] $workers $load]
}

# No pool of N workers can hold more than N decks at once, so a larger sum means the marks are misread.
proc ::irvex::schedule::check_times {times wall workers} {
    if {![dict get $times measured]} {
        return
    }
    set limit [expr {$wall * $workers}]
    if {[dict get $times total] > $limit} {
        ::irvex::fail TIME [format "ngspice time summed over decks is %.1f s, more than the pool's %.1f s of wall time on %d workers (%.1f s)" \
            [dict get $times total] $wall $workers $limit]
    }
}

# Benchmark of the last fit
proc ::irvex::schedule::benchmark_path {build kit} {
    file join $build runs [dict get $kit name] benchmark
}

proc ::irvex::schedule::write_benchmark {path times wall workers} {
    ::irvex::write_file $path [dict create wall $wall workers $workers {*}$times]\n
}

proc ::irvex::schedule::judge_benchmark {path limit} {
    if {![::irvex::table::finite $limit] || $limit <= 0.0} {
        ::irvex::fail ARGS "scheduling limit '$limit' is not a positive number"
    }
    if {![file exists $path]} {
        ::irvex::fail FILE "no benchmark $path: run irvex fit first"
    }
    set figures [string trim [::irvex::read_file $path]]
    if {[catch {dict size $figures}] || ![dict exists $figures measured]} {
        ::irvex::fail PARSE "$path is not a benchmark of irvex fit"
    }
    if {![dict get $figures measured]} {
        ::irvex::fail TIME "$path: the ngspice time of the last fit was not measured, so its scheduling ratio is unknown"
    }
    foreach key {wall workers decks loading total} {
        if {![dict exists $figures $key]} {
            ::irvex::fail PARSE "$path gives no $key"
        }
    }
    set decks [dict get $figures decks]
    if {![string is integer -strict $decks] || $decks < 1} {
        ::irvex::fail PARSE "$path: '$decks' is not a number of decks"
    }
    set load [expr {[dict get $figures loading] / $decks}]
    set value [ratio [dict get $figures wall] [dict get $figures total] [dict get $figures workers] $load]
    set line [format "scheduling ratio %.2f (limit %s): %.1f s wall against %.1f s summed ngspice time over %d workers plus one model load of %.1f s" \
        $value $limit [dict get $figures wall] [dict get $figures total] [dict get $figures workers] $load]
    if {$value > $limit} {
        ::irvex::fail TIME "$line, over the limit"
    }
    return $line
}
