package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

set kit [::irvex::kit::load sky130A]
set header [::irvex::liberty::read_header [dict get $kit liberty]]
set corner [::irvex::kit::corner $kit cold_1v2]
set names {delay_up slew_up delay_down slew_down}
set inverter sky130_fd_sc_hd__inv_1
set inverter_case [dict create related A output Y side {} sense negative_unate]
set xor sky130_fd_sc_hd__xor2_1
set xor_case [dict create related A output X side {B 1} sense negative_unate]

# The window and settle tests share one inv_1 point at cold_1v2, where the load term of each window is at
# least 68 times its ramp term.
set slew 1e-11
set load 2.54232e-14

proc write_point {name cell case slew load} {
    write_points $name $cell $case [list $slew] [list $load]
}

proc write_points {name cell case slews loads} {
    global kit header corner
    write_deck $name $kit $corner $header $cell $case $slews $loads
}

proc write_deck {name kit corner header cell case slews loads} {
    set cell_data [::irvex::liberty::read_cell [dict get $kit liberty] $cell]
    set folder [makeDirectory $name]
    ::irvex::write_file [file join $folder deck.sp] \
        [::irvex::deck::arc $kit $corner $header $cell $cell_data [list $case] $slews $loads]
    ::irvex::write_file [file join $folder .spiceinit] [::irvex::deck::spiceinit $kit]
    return $folder
}

proc run_decks {folders {environment {}}} {
    set status [::irvex::pool::run $folders 3 "" $environment]
    lmap folder $folders {
        if {[dict get $status $folder status] != 0} {
            error "ngspice exited [dict get $status $folder status] in $folder"
        }
        ::irvex::read_file [file join $folder deck.log]
    }
}

proc parse_point {log slew load} {
    ::irvex::measure::parse $log deck.log point $::names 1 [list $slew] [list $load]
}

# Each edge's transients in order, as {window step drive distance}
proc windows {log} {
    set result [dict create]
    foreach {line edge window step drive distance} \
            [regexp -all -inline -line {^irvex_window 0 (up|down) \S+ \S+ (\S+) (\S+) (\S+) (\S+)$} $log] {
        dict lappend result $edge [list $window $step $drive $distance]
    }
    return $result
}

# Each edge's second transients, as {step end}
proc refines {log} {
    set result [dict create]
    foreach {line edge step finish} \
            [regexp -all -inline -line {^irvex_refine 0 (up|down) \S+ \S+ (\S+) (\S+)$} $log] {
        dict lappend result $edge [list $step $finish]
    }
    return $result
}

proc save_settings {} {
    list [dict get $::kit window_factor] $::irvex::deck::retries $::irvex::deck::steps $::irvex::deck::least_edge_steps
}

proc restore_settings {saved} {
    lassign $saved factor ::irvex::deck::retries ::irvex::deck::steps ::irvex::deck::least_edge_steps
    dict set ::kit window_factor $factor
}

# WINDOW

test limits-1.1 {the first window is two ramps plus 6 (C + 2 fF) V_dd / I_on, over 800 steps} -body {
    set log [lindex [run_decks [list [write_point window $inverter $inverter_case $slew $load]]] 0]
    set result {}
    dict for {edge transients} [windows $log] {
        lassign [lindex $transients 0] window step drive
        # The kit's slew thresholds are 20 and 80 % with no derate, so the ramp lasts the slew over 0.6.
        set hand [expr {2 * $slew / 0.6 + 6 * ($load + 2e-15) * 1.2 / $drive}]
        lappend result $edge \
            [expr {abs($window / $hand - 1) < 2e-5 ? "window agrees" : "window $window against $hand"}] \
            [expr {abs($step / ($hand / 800) - 1) < 2e-5 ? "step agrees" : "step $step against [expr {$hand / 800}]"}]
    }
    set result
} -result {up {window agrees} {step agrees} down {window agrees} {step agrees}}

# DOUBLINGS

# With a window factor of 0.095 the rising output of this point is 0.150 V from its rail after the
# third doubling and 0.000241 V after the fourth, found by running the point at factors from 0.065 to 0.14.
test limits-2.1 {a point that settles on the last allowed doubling is measured} -setup {
    set saved [save_settings]
    dict set kit window_factor 0.095
    set ::irvex::deck::retries 4
} -body {
    set log [lindex [run_decks [list [write_point doublings_allowed $inverter $inverter_case $slew $load]]] 0]
    set points [parse_point $log $slew $load]
    set transients [windows $log]
    list [dict get $points 0 0 0 tries] [llength [dict get $transients up]] [llength [dict get $transients down]]
} -cleanup {
    restore_settings $saved
} -result {7 4 5}

test limits-2.2 {a point that needs one doubling more than allowed fails as unsettled} -setup {
    set saved [save_settings]
    dict set kit window_factor 0.095
    set ::irvex::deck::retries 3
} -body {
    set log [lindex [run_decks [list [write_point doublings_short $inverter $inverter_case $slew $load]]] 0]
    parse_point $log $slew $load
} -cleanup {
    restore_settings $saved
} -returnCodes error -match glob -result {*irvex_unsettled 0 down 1e-11 2.54232e-14 *}

# Windows of one edge of point (slew, load) in order
proc point_windows {log edge slew load} {
    set result {}
    foreach {line window} [regexp -all -inline -line "^irvex_window 0 $edge [::irvex::deck::number $slew] [::irvex::deck::number $load] (\\S+) \\S+ \\S+ \\S+\$" $log] {
        lappend result $window
    }
    return $result
}

proc first_window {slew load drive} {
    expr {2 * $slew / 0.6 + 0.095 * ($load + 2e-15) * 1.2 / $drive}
}

# These tests run points at the factor of limits-2.1, where the first point needs three doublings up and four down.
test limits-2.3 {the next load of a slew row starts from the window that the last load settled in} -setup {
    set saved [save_settings]
    dict set kit window_factor 0.095
} -body {
    set next [expr {$load * 1.5}]
    set log [lindex [run_decks [list [write_points floor_loads $inverter $inverter_case [list $slew] [list $load $next]]]] 0]
    set result {}
    dict for {edge transients} [windows $log] {
        set drive [lindex $transients 0 2]
        set settled [lindex [point_windows $log $edge $slew $load] end]
        set window [lindex [point_windows $log $edge $slew $next] 0]
        lappend result $edge [expr {[first_window $slew $next $drive] < $settled ? "formula below" : "formula above"}] \
            [expr {abs($window / $settled - 1) < 2e-5 ? "settled window" : "window $window against $settled"}]
    }
    set result
} -cleanup {
    restore_settings $saved
} -result {up {formula below} {settled window} down {formula below} {settled window}}

test limits-2.5 {a next load whose own window is longer than the last settled one starts from its own} -setup {
    set saved [save_settings]
    dict set kit window_factor 0.095
} -body {
    set next [expr {$load * 40}]
    set log [lindex [run_decks [list [write_points floor_below $inverter $inverter_case [list $slew] [list $load $next]]]] 0]
    set result {}
    dict for {edge transients} [windows $log] {
        set drive [lindex $transients 0 2]
        set settled [lindex [point_windows $log $edge $slew $load] end]
        set hand [first_window $slew $next $drive]
        set window [lindex [point_windows $log $edge $slew $next] 0]
        lappend result $edge [expr {$hand > $settled ? "formula above" : "formula below"}] \
            [expr {abs($window / $hand - 1) < 2e-5 ? "own window" : "window $window against $hand"}]
    }
    set result
} -cleanup {
    restore_settings $saved
} -result {up {formula above} {own window} down {formula above} {own window}}

# An unsettled point keeps the last window it tried, so the next load does not start from a doubling more.
test limits-2.6 {after an unsettled point the next load starts from its last window, not a doubling past it} -setup {
    set saved [save_settings]
    dict set kit window_factor 0.095
    set ::irvex::deck::retries 1
} -body {
    set next [expr {$load * 1.5}]
    set log [lindex [run_decks [list [write_points floor_unsettled $inverter $inverter_case [list $slew] [list $load $next]]]] 0]
    set tried [point_windows $log down $slew $load]
    list [llength $tried] [expr {abs([lindex [point_windows $log down $slew $next] 0] / [lindex $tried end] - 1) < 2e-5}]
} -cleanup {
    restore_settings $saved
} -result {2 1}

test limits-2.4 {each slew row starts from the undoubled window} -setup {
    set saved [save_settings]
    dict set kit window_factor 0.095
} -body {
    set next [expr {$slew * 2}]
    set log [lindex [run_decks [list [write_points stretch_rows $inverter $inverter_case [list $slew $next] [list $load]]]] 0]
    set result {}
    dict for {edge transients} [windows $log] {
        set drive [lindex $transients 0 2]
        set hand [first_window $next $load $drive]
        set window [lindex [point_windows $log $edge $next $load] 0]
        lappend result $edge [expr {abs($window / $hand - 1) < 2e-5 ? "afresh" : "window $window against $hand"}]
    }
    set result
} -cleanup {
    restore_settings $saved
} -result {up afresh down afresh}

# SETTLE TOLERANCE

# The tolerance is 1 % of 1.2 V, so 0.012 V. The factors were found by running the point without retries
# at factors from 1.18 to 1.24. At 1.22 the falling output ends 0.01158 V from its rail, and at 1.21 it
# ends 0.01238 V away while the rising output is inside.
test limits-3.1 {an output that ends just inside the tolerance settles} -setup {
    set saved [save_settings]
    dict set kit window_factor 1.22
    set ::irvex::deck::retries 0
} -body {
    set log [lindex [run_decks [list [write_point tolerance_inside $inverter $inverter_case $slew $load]]] 0]
    set points [parse_point $log $slew $load]
    set worst 0.0
    dict for {edge transients} [windows $log] {
        set worst [expr {max($worst, [lindex $transients 0 3])}]
    }
    list [dict get $points 0 0 0 tries] [expr {$worst > 0.0114 && $worst < 0.012 ? "just inside" : "ends $worst V away"}]
} -cleanup {
    restore_settings $saved
} -result {0 {just inside}}

test limits-3.2 {an output that ends just past the tolerance fails as unsettled} -setup {
    set saved [save_settings]
    dict set kit window_factor 1.21
    set ::irvex::deck::retries 0
} -body {
    set log [lindex [run_decks [list [write_point tolerance_past $inverter $inverter_case $slew $load]]] 0]
    set failed [catch {parse_point $log $slew $load} message]
    set unsettled [regexp -all -inline -line {^irvex_unsettled 0 (\S+) \S+ \S+ (\S+)$} $log]
    set result [list $failed [string match *irvex_unsettled* $message]]
    foreach {line edge distance} $unsettled {
        lappend result $edge [expr {$distance > 0.012 && $distance < 0.0126 ? "just past" : "ends $distance V away"}]
    }
    set result
} -cleanup {
    restore_settings $saved
} -result {1 1 up {just past}}

# STEP

# Halving the step moves a value by half its step error when that error is of first order, and by three
# quarters when it is of second order. A bound of 0.25 % on the move therefore sees any step error above
# 0.5 %, far below the 4 % that signoff's bound of 5 % or 2 ps would let through. The largest move we
# measured at these points is 0.080 %, on the xor2_1 fall slew, so the bound is three times that. At a
# 1.5 ns slew and 0.5 fF the window is mostly ramp, so the output edge spans the fewest steps.
test limits-4.1 {halving the step moves no delay or slew of inv_1 or xor2_1 by more than 0.25 %} -setup {
    set saved [save_settings]
} -body {
    set slow 1.5e-9
    set small 5e-16
    set folders [list [write_point step_inverter $inverter $inverter_case $slow $small] \
        [write_point step_xor $xor $xor_case $slow $small]]
    set product $::irvex::deck::steps
    set ::irvex::deck::steps 1600
    lappend folders [write_point step_inverter_halved $inverter $inverter_case $slow $small] \
        [write_point step_xor_halved $xor $xor_case $slow $small]
    set points [lmap log [run_decks $folders] {
        dict get [parse_point $log $slow $small] 0 0 0
    }]
    set moves {}
    foreach cell [list $inverter $xor] coarse [lrange $points 0 1] fine [lrange $points 2 3] {
        foreach name $::names {
            set before [dict get $coarse $name]
            set after [dict get $fine $name]
            set move [expr {($after - $before) / $before * 100}]
            puts [format "%s %s: %.5g s at %d steps, %.5g s at 1600, %+.3f %%" $cell $name $before $product $after $move]
            if {abs($move) > 0.25} {
                lappend moves "$cell $name [format %+.3f $move] %"
            }
        }
    }
    set moves
} -cleanup {
    restore_settings $saved
} -result {}

# SECOND TRANSIENT

# The first transient's span of the rising output is read from a deck with no second transients. The least count is
# then set a thousandth above and below it.
test limits-4.2 {a rising edge just under the least step count runs again at its slew over 20, and one just over it does not} -setup {
    set saved [save_settings]
} -body {
    set slow 1.5e-9
    set small 5e-16
    set ::irvex::deck::least_edge_steps 0
    set log [lindex [run_decks [list [write_point span $inverter $inverter_case $slow $small]]] 0]
    set slew [dict get [parse_point $log $slow $small] 0 0 0 slew_down]
    set step [lindex [dict get [windows $log] down] end 1]
    set span [expr {$slew / $step}]
    set ::irvex::deck::least_edge_steps [format %.6g [expr {$span * 1.001}]]
    set under [write_point span_under $inverter $inverter_case $slow $small]
    set ::irvex::deck::least_edge_steps [format %.6g [expr {$span * 0.999}]]
    set over [write_point span_over $inverter $inverter_case $slow $small]
    lassign [run_decks [list $under $over]] under_log over_log
    puts [format "inv_1 rising output at %.4g s and %.4g F: slew %.5g s over a step of %.5g s, %.4g steps" \
        $slow $small $slew $step $span]
    set result {}
    foreach refined [list [refines $under_log] [refines $over_log]] {
        if {![dict exists $refined down]} {
            lappend result none
            continue
        }
        lassign [lindex [dict get $refined down] 0] second
        lappend result [expr {abs($second / ($slew / 20) - 1) < 2e-5 ? "slew over 20" : "step $second for slew $slew"}]
    }
    set result
} -cleanup {
    restore_settings $saved
} -result {{slew over 20} none}

# The second transient's end is set to 10 ps in the written deck, before either edge, so its measures must fail.
test limits-4.3 {a second transient that ends before its edge fails the run} -setup {
    set saved [save_settings]
} -body {
    set slow 1.5e-9
    set small 5e-16
    set ::irvex::deck::least_edge_steps 1000
    set folder [write_point early_second $inverter $inverter_case $slow $small]
    set deck [file join $folder deck.sp]
    set text [::irvex::read_file $deck]
    set count [regsub -all {\n   let finish = last [^\n]*\n} $text "\n   let finish = 1e-11\n" text]
    ::irvex::write_file $deck $text
    set log [lindex [run_decks [list $folder]] 0]
    list $count [catch {parse_point $log $slow $small} message] [string match {*measure*delay_up*} $message]
} -cleanup {
    restore_settings $saved
} -result {2 1 1}

# LAST WRITTEN SLEW

# Last input slew and first load of a pin's tables in a committed sample, in seconds and farads
proc sample_point {file cell pin related} {
    set library [lindex [::irvex::liberty::parse [::irvex::read_file $file]] 0]
    set header [::irvex::liberty::read_header $file]
    set cell_group [::irvex::library::find_group [dict get $library body] cell $cell]
    set pin_group [::irvex::library::find_group [dict get $cell_group body] pin $pin]
    foreach entry [lindex [::irvex::library::timing_groups [dict get $pin_group body] $related] 0] {
        if {[dict get $entry type] eq "group" && [dict get $entry name] eq "cell_rise"} {
            lassign [::irvex::library::table_values "$cell $pin" [dict get $entry body] [dict get $header time_unit] \
                [dict get $header capacitance_unit]] slews loads
            return [list [lindex $slews end] [lindex $loads 0]]
        }
    }
    error "$file: $cell pin $pin has no cell_rise table related to $related"
}

# The arc deck of one state at the sample's last slew and first load, at the written step and a tenth of it.
# Each value of the deck and of the sample's tables must hold the arcs bound of 5 % or 2 ps against the finer run.
proc step_misses {kit_name corner_name cell case} {
    set kit [::irvex::kit::load $kit_name]
    set header [::irvex::liberty::read_header [dict get $kit liberty]]
    set corner [::irvex::kit::corner $kit $corner_name]
    set sample [file join $::irvex::root lib samples irvex_${kit_name}_$corner_name.lib]
    set related [dict get $case related]
    set output [dict get $case output]
    lassign [sample_point $sample $cell $output $related] slew load

    set written $::irvex::deck::steps
    set folders [list [write_deck last_slew_$kit_name $kit $corner $header $cell $case $slew $load]]
    set ::irvex::deck::steps [expr {10 * $written}]
    lappend folders [write_deck last_slew_${kit_name}_fine $kit $corner $header $cell $case $slew $load]
    lassign [lmap log [run_decks $folders [::irvex::kit::environment $kit]] {
        dict get [parse_point $log $slew $load] 0 0 0
    }] coarse fine

    # The up window raises the related input, so a negative_unate arc's output falls in it.
    if {[dict get $case sense] eq "negative_unate"} {
        set tables {delay_up cell_fall slew_up fall_transition delay_down cell_rise slew_down rise_transition}
    } else {
        set tables {delay_up cell_rise slew_up rise_transition delay_down cell_fall slew_down fall_transition}
    }
    set misses {}
    foreach {name table} $tables {
        set reference [dict get $fine $name]
        set bound [expr {max(0.05 * abs($reference), 2e-12)}]
        set library [::irvex::library::lookup $sample $cell $output $related [dict get $case sense] $table $slew $load]
        foreach source {deck sample} value [list [dict get $coarse $name] $library] {
            puts [format "%s %s %s at %.5g s and %.4g F: %s %.5g s, a tenth of the step %.5g s, %.2f of the bound" \
                $cell $name $table $slew $load $source $value $reference [expr {abs($value - $reference) / $bound}]]
            if {abs($value - $reference) > $bound} {
                lappend misses "$source $table [format %+.2f [expr {($value - $reference) / $reference * 100}]] %"
            }
        }
    }
    return $misses
}

# At the last extended slew and the first load the window is almost all input ramp, while mux2_1 drives X through
# its own output stage in about 20 ps. Its output edge therefore spans the fewest steps of the CI sample.
test limits-5.1 {sky130A mux2_1 S to X with A0 high at the last written slew holds the arcs bound against a tenth of the step} -setup {
    set saved [save_settings]
} -body {
    step_misses sky130A tt_025C_1v80 sky130_fd_sc_hd__mux2_1 \
        [dict create related S output X side {A0 1 A1 0} sense negative_unate]
} -cleanup {
    restore_settings $saved
} -result {}

test limits-5.2 {ihp-sg13g2 mux2_1 S to X with A0 high at the last written slew holds the arcs bound against a tenth of the step} -setup {
    set saved [save_settings]
} -body {
    step_misses ihp-sg13g2 typ_1p20V_25C sg13g2_mux2_1 \
        [dict create related S output X side {A0 1 A1 0} sense negative_unate]
} -cleanup {
    restore_settings $saved
} -result {}

cleanupTests
file delete -force [temporaryDirectory]
