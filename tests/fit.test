package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

testConstraint gate 1

set cases [file join $::irvex::root tests cases fit]
set inverter sky130_fd_sc_hd__inv_1

# Error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list ok $message]
    }
    list [lrange [dict get $options -errorcode] 0 1] $message
}

# PULL-UP THRESHOLD

test fit-1.1 {the threshold deck takes the temperature and the supplies} -body {
    set kit [dict create threshold_deck [file join $::irvex::root tests cases sky130_threshold.sp]]
    set text [::irvex::fit::threshold_deck $kit 125 {0.9 1.2 1.35 1.8}]
    list [regexp -all -inline -line {^\.temp.*$} $text] [regexp -all -inline -line {^foreach vds.*$} $text] \
        [regexp -all -inline -line {^\.lib.*$} $text]
} -result {{{.temp 125}} {{foreach vds 0.9 1.2 1.35 1.8}} {{.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt}}}

test fit-1.2 {a threshold deck without a .temp line, or with two, fails} -body {
    set deck "* threshold\n.control\nforeach vds 0.9 1.8\nend\n.endc\n.end\n"
    lmap text [list $deck ".temp 27\n.temp 85\n$deck"] {
        set kit [dict create threshold_deck [makeFile $text threshold[incr ::decks].sp]]
        failure {::irvex::fit::threshold_deck $kit 125 {0.9 1.8}}
    }
} -match glob -result {{{IRVEX DECK} {irvex: */threshold1.sp holds no single .temp line *}} {{IRVEX DECK} {irvex: */threshold2.sp holds no single .temp line *}}}

# IHP THRESHOLD

# The IHP deck runs at -40 C over the grid's lowest and highest supplies. A second deck holds each device at the
# threshold read at 0.6 V and must draw the deck's constant current, 100 nA times W/L, within 1 %.
set ihp [::irvex::kit::load ihp-sg13g2]
set threshold_folder [makeDirectory ihp_threshold]
::irvex::write_file [file join $threshold_folder deck.sp] [::irvex::fit::threshold_deck $ihp -40 {0.6 1.2}]
::irvex::write_file [file join $threshold_folder .spiceinit] [::irvex::deck::spiceinit $ihp]
::irvex::pool::run [list $threshold_folder] 1 "" [::irvex::kit::environment $ihp]
set threshold_log [file join $threshold_folder deck.log]
set ihp_thresholds [dict create]
foreach device {pfet nfet} {
    catch {dict set ihp_thresholds $device [::irvex::fit::thresholds [::irvex::read_file $threshold_log] $threshold_log $device {0.6 1.2}]}
}

proc ihp_current {device vgs vds} {
    global ihp
    set folder [makeDirectory ihp_current_$device]
    set model [lindex [dict get $ihp models tt] 0]
    set sign [expr {$device eq "pfet" ? -1 : 1}]
    set type [expr {$device eq "pfet" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    ::irvex::write_file [file join $folder deck.sp] [join [list "* $device at a fixed bias" \
        ".lib \"[lindex $model 0]\" [lindex $model 1]" ".temp -40" \
        "X1 d g 0 0 $type w=1u l=0.13u ng=1" "Vd d 0 [expr {$sign * $vds}]" "Vg g 0 [expr {$sign * $vgs}]" \
        ".control" "op" "let current = abs(i(Vd))" "echo irvex_current \$&current" ".endc" ".end"] \n]\n
    ::irvex::write_file [file join $folder .spiceinit] [::irvex::deck::spiceinit $ihp]
    ::irvex::pool::run [list $folder] 1 "" [::irvex::kit::environment $ihp]
    if {![regexp -line {^irvex_current (\S+)$} [::irvex::read_file [file join $folder deck.log]] -> current]} {
        error "no current in $folder/deck.log"
    }
    return $current
}

test fit-1.3 {IHP thresholds at -40 C lie between 0.35 and 0.55 V and fall as the drain voltage rises} -body {
    lmap device {pfet nfet} {
        set low [dict get $ihp_thresholds $device 0.6]
        set high [dict get $ihp_thresholds $device 1.2]
        list $device [expr {$low > 0.35 && $low < 0.55}] [expr {$high < $low}]
    }
} -result {{pfet 1 1} {nfet 1 1}}

test fit-1.4 {each IHP device held at its threshold draws the deck's current in a second simulation} -body {
    set target [expr {100e-9 * 1.0 / 0.13}]
    lmap device {pfet nfet} {
        set current [ihp_current $device [dict get $ihp_thresholds $device 0.6] 0.6]
        set error [expr {$current / $target - 1.0}]
        expr {abs($error) < 0.01 ? "agrees" : [format "%s %.4g A against %.4g A" $device $current $target]}
    }
} -result {agrees agrees}

set supplies {0.6 0.9 1.2 1.35 1.65 1.8}

test fit-2.1 {pull-up thresholds are read by supply from the log} -body {
    set log [file join $cases threshold.log]
    ::irvex::fit::thresholds [::irvex::read_file $log] $log pfet $supplies
} -result {0.6 0.611409 0.9 0.592706 1.2 0.576104 1.35 0.568396 1.65 0.55395 1.8 0.547145}

test fit-2.2 {a supply missing from the log fails} -body {
    set log [file join $cases threshold.log]
    ::irvex::fit::thresholds [::irvex::read_file $log] $log pfet {0.6 0.9 1.2 1.35 1.5 1.65 1.8}
} -returnCodes error -errorCode {IRVEX MEASURE} -match glob -result {irvex: */threshold.log: no pfet threshold at 1.5 V}

test fit-2.3 {a garbled threshold line fails} -body {
    set text [string map {"pfet vds 1.2 vth -0.576104" "pfet vds 1.2 vth"} [::irvex::read_file [file join $cases threshold.log]]]
    ::irvex::fit::thresholds $text threshold.log pfet $supplies
} -returnCodes error -errorCode {IRVEX MEASURE} -result {irvex: threshold.log:14: threshold line 'pfet vds 1.2 vth' does not parse}

test fit-2.4 {a log with a failed measure fails} -body {
    set text [string map {"pfet vds 1.2 vth" "meas dc pfet_vth failed!\npfet vds 1.2 vth"} [::irvex::read_file [file join $cases threshold.log]]]
    ::irvex::fit::thresholds $text threshold.log pfet $supplies
} -returnCodes error -errorCode {IRVEX MEASURE} -result {irvex: threshold.log:14: meas dc pfet_vth failed!}

test fit-3.1 {a supply 1 mV above its threshold is fitted and 1 mV below is not} -body {
    ::irvex::fit::above {0.9 0.901 1.2 1.199 1.8 0.547145}
} -result {1.2 1.8}

test fit-3.2 {an unseen supply lies strictly between fitted ones and is none of them} -body {
    list [::irvex::fit::between {1.05} {0.9 1.2 1.8}] [::irvex::fit::between {1.05} {1.2 1.35 1.8}] \
        [::irvex::fit::between {1.35} {1.2 1.35 1.8}]
} -result {1.05 {} {}}

# POINTS

test fit-4.1 {fit loads run up to the first at or above the fit load} -body {
    list [::irvex::fit::loads {1e-15 5e-16 4e-15 8e-15} 4e-15] [::irvex::fit::loads {5e-16 1e-15 3e-15 5e-15 8e-15} 4e-15]
} -result {{5e-16 1e-15 4e-15} {5e-16 1e-15 3e-15 5e-15}}

test fit-4.2 {an index short of the fit load fails} -body {
    ::irvex::fit::loads {5e-16 1e-15 3e-15} 4e-15
} -returnCodes error -errorCode {IRVEX ARC} -result {irvex: the load index ends at 3e-15 F, short of the fit load of 4e-15 F}

# MEASURES

set unate {{sense positive_unate} {sense negative_unate}}

test fit-5.1 {each edge takes the slowest case of the xor2_1 log} -body {
    ::irvex::fit::edge_delays [file join $cases xor2_1_A_X.log] $unate {1e-11} {5e-16 8.2869e-16}
} -result {rise {0 {0 1.08131e-10 1 1.16659e-10}} fall {0 {0 1.59717e-10 1 1.64389e-10}}}

# Case 0 is slower at the first load and case 1 at the second, for both edges.
test fit-5.2 {the slowest case is taken whichever case it is} -body {
    set log [makeFile [join {
        {irvex_point 0 1e-11 5e-16 100e-12 40e-12 200e-12 30e-12 0}
        {irvex_point 0 1e-11 1e-15 110e-12 41e-12 160e-12 31e-12 0}
        {irvex_point 1 1e-11 5e-16 150e-12 42e-12 90e-12 32e-12 0}
        {irvex_point 1 1e-11 1e-15 180e-12 43e-12 130e-12 33e-12 0}
    } \n] both.log]
    ::irvex::fit::edge_delays $log $unate {1e-11} {5e-16 1e-15}
} -result {rise {0 {0 1e-10 1 1.3e-10}} fall {0 {0 2e-10 1 1.8e-10}}}

test fit-5.3 {a negative-unate rise comes from the falling input} -body {
    set log [makeFile "irvex_point 0 1e-11 5e-16 70e-12 40e-12 50e-12 30e-12 0" negative.log]
    ::irvex::fit::edge_delays $log {{sense negative_unate}} {1e-11} {5e-16}
} -result {rise {0 {0 5e-11}} fall {0 {0 7e-11}}}

test fit-5.4 {a missing or garbled deck log fails} -body {
    set garbled [makeFile "irvex_point 0 1e-11 5e-16 70e-12 40e-12 5x-11 30e-12 0" garbled.log]
    lmap log [list [file join [temporaryDirectory] absent deck.log] $garbled] {
        failure {::irvex::fit::edge_delays $log {{sense negative_unate}} {1e-11} {5e-16}}
    }
} -match glob -result {{{IRVEX FILE} {irvex: cannot read */absent/deck.log}} {{IRVEX MEASURE} {irvex: */garbled.log:1: point field '5x-11' is not a number}}}

# UNSEEN POINTS

# Vth 0.45 V and alpha 1.5 on 1.2, 1.35 and 1.8 V, with K1 and K2 of three loads
set loads {5e-16 1e-15 2e-15}
set constants {{0.3 1e-11} {0.35 1.2e-11} {0.4 1.6e-11}}
set unseen_slews {1e-11 1.5e-11 2.5e-11 3.5e-11 4e-11}

# Values as the fitter returns them, with the worst training point of each load
proc fitted {{training {}}} {
    global constants
    set groups [dict create]
    set j 0
    foreach pair $constants {
        set worst [expr {[dict exists $training $j] ? [dict get $training $j] : {0.5 2.5 1.8 1e-11}}]
        dict set groups A-Y_rise@$j [list {*}$pair $worst]
        incr j
    }
    dict create vth 0.45 alpha 1.5 iterations 6 rms 0.3 supplies {1.2 1.35 1.8} groups $groups
}

# Equation (3) at position M of the loads and their midpoints
proc equation {vdd slew m} {
    global constants
    set values [lmap pair [lrange $constants [expr {$m / 2}] [expr {($m + 1) / 2}]] {
        lassign $pair k1 k2
        expr {$k1 * $slew + $k2 * $vdd / pow($vdd - 0.45, 1.5)}
    }]
    expr {([lindex $values 0] + [lindex $values end]) / 2.0}
}

# ngspice's delays at the unseen points, 1 % above the model
proc references {candidates} {
    global unseen_slews
    set data [dict create]
    foreach vdd $candidates {
        set i 0
        foreach slew $unseen_slews {
            for {set m 0} {$m < 5} {incr m} {
                dict set data A-Y_rise unseen $vdd $i $m [expr {1.01 * [equation $vdd $slew $m]}]
            }
            incr i
        }
    }
    return $data
}

# Entries of each load at one point
proc entries_at {entries vdd slew load} {
    lmap per_load $entries {
        lmap entry $per_load {
            lassign $entry share error v s l
            if {abs($v - $vdd) > 1e-9 || abs($s - $slew) > 1e-20 || abs($l - $load) > 1e-24} {
                continue
            }
            set entry
        }
    }
}

test fit-6.1 {a point between two loads reads T_s between their fits and counts for both} -body {
    set candidates {1.2 1.5 1.8}
    set entries [::irvex::fit::unseen [fitted] A-Y_rise [references $candidates] $loads $candidates]
    set found [entries_at $entries 1.5 2.5e-11 1.5e-15]
    set hand [expr {(0.35 * 2.5e-11 + 1.2e-11 * 1.5 / 1.05**1.5 + 0.4 * 2.5e-11 + 1.6e-11 * 1.5 / 1.05**1.5) / 2}]
    list [lmap per_load $found {llength $per_load}] [expr {[lindex $found 1 0] eq [lindex $found 2 0]}] \
        [expr {abs([lindex $found 1 0 5] - $hand) <= 1e-9 * $hand}]
} -result {{0 1 1} 1 1}

test fit-6.2 {a point is skipped only where its supply, slew and load are all fitted} -body {
    set entries [::irvex::fit::unseen [fitted] A-Y_rise [references {1.2 1.8}] $loads {1.2 1.8}]
    lmap point {{1.2 1e-11 5e-16} {1.8 4e-11 1e-15} {1.2 1.5e-11 5e-16} {1.2 1e-11 7.5e-16}} {
        lmap per_load [entries_at $entries {*}$point] {llength $per_load}
    }
} -result {{0 0 0} {0 0 0} {1 0 0} {1 1 0}}

test fit-6.3 {a supply outside the fitted ones is skipped} -body {
    set candidates {1.05 1.5 2.0}
    set entries [::irvex::fit::unseen [fitted] A-Y_rise [references $candidates] $loads $candidates]
    list [lmap per_load $entries {llength $per_load}] [lsort -unique [lmap entry [concat {*}$entries] {lindex $entry 2}]]
} -result {{10 15 10} 1.5}

test fit-6.4 {T_s between two loads is linear in the load} -body {
    ::irvex::fit::between_loads 10.0 20.0 1e-15 2e-15 1.25e-15
} -result 12.5

# JUDGEMENT

proc passed {{training {}}} {
    dict create status pass code "" message "" supplies {1.2 1.35 1.8} fit [fitted $training] \
        attempts {{status pass code "" message "" supplies {1.2 1.35 1.8}}}
}

# References with one unseen point, at 1.5 V, 25 ps and 1.5 fF, raised by a delay
proc raised_point {delay} {
    set data [references {1.2 1.5 1.8}]
    dict set data A-Y_rise unseen 1.5 2 3 [expr {[equation 1.5 2.5e-11 3] + $delay}]
}

test fit-7.1 {an arc within the bound passes with its unseen points by load} -body {
    set verdict [::irvex::fit::judge [passed] A-Y_rise $loads [references {1.2 1.5 1.8}] {1.2 1.5 1.8}]
    list [dict get $verdict status] [llength [dict get $verdict entries]] [expr {[dict get $verdict share] < 1.0}]
} -result {pass 3 1}

test fit-7.2 {a training point just past the bound fails the arc and just within passes it} -body {
    lmap share {1.001 0.999} {
        set verdict [::irvex::fit::judge [passed [list 1 [list $share 5.0 1.2 4e-11]]] A-Y_rise $loads \
            [references {1.2 1.5 1.8}] {1.2 1.5 1.8}]
        list [dict get $verdict status] [dict get $verdict message]
    }
} -result {{fail {worst training error +5.00 % (1.00 of the bound) at 1.2 V and 40 ps on 1.2, 1.35, 1.8 V}} {pass {}}}

# The 2 ps floor is the bound at 1.5 V, 25 ps and 1.5 fF.
test fit-7.3 {an unseen point just past the bound fails the arc and just within passes it} -body {
    lmap delay {2.002e-12 1.998e-12} {
        set verdict [::irvex::fit::judge [passed] A-Y_rise $loads [raised_point $delay] {1.2 1.5 1.8}]
        list [dict get $verdict status] [format %.4f [dict get $verdict share]] [format "%g %g %g" {*}[lrange [dict get $verdict worst] 2 4]]
    }
} -result {{fail 1.0010 {1.5 2.5e-11 1.5e-15}} {pass 0.9990 {1.5 2.5e-11 1.5e-15}}}

test fit-7.4 {a fit that failed on a bound leaves the arc out with its training error} -body {
    set outcome [dict create status fail code FIT_BOUND message "Vth 0.05 lies on its bound of 0.05 to 1.14" \
        supplies {1.2 1.35 1.8} values [fitted {1 {0.7 -3.5 1.2 4e-11}}] attempts {}]
    set verdict [::irvex::fit::judge $outcome A-Y_rise $loads [references {1.2 1.5 1.8}] {1.2 1.5 1.8}]
    list [dict get $verdict status] [dict get $verdict share] [dict get $verdict error] [dict get $verdict message]
} -result {fail 0.7 -3.5 {the fit on 1.2, 1.35, 1.8 V failed, FIT_BOUND: Vth 0.05 lies on its bound of 0.05 to 1.14, worst training error there -3.50 % (0.70 of the bound) at 1.2 V and 40 ps}}

test fit-7.5 {a load fit with no unseen point fails} -body {
    set verdict [::irvex::fit::judge [passed] A-Y_rise $loads [references {1.05}] {1.05}]
    list [dict get $verdict status] [dict get $verdict message]
} -result {fail {the fit at load 1 of 3 has no unseen point within its supplies}}

test fit-8.1 {each dropped supply comes with the attempt that dropped it} -body {
    set attempts {
        {status fail code FIT_MISS message {worst training point +25.33 %} supplies {0.9 1.2 1.35 1.65 1.8}}
        {status fail code FIT_NEGATIVE message {K1 of A-Y_fall@0 is negative} supplies {1.2 1.35 1.65 1.8}}
        {status pass code {} message {} supplies {1.35 1.65 1.8}}
    }
    set outcome [dict create status pass supplies {1.35 1.65 1.8} attempts $attempts]
    list [::irvex::fit::dropped $outcome] [::irvex::fit::dropped [dict create supplies {1.35 1.65 1.8} attempts [lrange $attempts 2 2]]]
} -result {{{0.9 {status fail code FIT_MISS message {worst training point +25.33 %} supplies {0.9 1.2 1.35 1.65 1.8}}} {1.2 {status fail code FIT_NEGATIVE message {K1 of A-Y_fall@0 is negative} supplies {1.2 1.35 1.65 1.8}}}} {}}

# Points of one arc at one load from equation (3) with Vth 0.42 V and alpha 1.35
proc arc_points {group k1 k2} {
    set points {}
    foreach vdd {0.9 1.2 1.35 1.65 1.8} {
        foreach slew {1e-11 2e-11 3e-11 4e-11} {
            lappend points [list $vdd $slew [expr {$k1 * $slew + $k2 * $vdd / pow($vdd - 0.42, 1.35)}] $group]
        }
    }
    return $points
}

set slowing [concat [arc_points A-Y_rise@0 0.25 1.2e-11] [arc_points A-Y_rise@1 0.3 1.6e-11]]
set quickening [arc_points B-Y_fall@0 -0.05 1e-11]

test fit-8.2 {an arc whose K1 comes out negative is left out and the rest refitted, in either order} -body {
    lmap points [list [concat $slowing $quickening] [concat $quickening $slowing]] {
        lassign [::irvex::fit::fit_arcs $points] outcome excluded
        list [dict get $outcome status] [lsort [dict keys [dict get $outcome fit groups]]] \
            [format %.4f [dict get $outcome fit vth]] [dict keys $excluded] [dict get $excluded B-Y_fall code]
    }
} -result [lrepeat 2 {pass {A-Y_rise@0 A-Y_rise@1} 0.4200 B-Y_fall FIT_NEGATIVE}]

test fit-8.3 {the last arc left is never taken out, and its negative K fails the fit} -body {
    lassign [::irvex::fit::fit_arcs $quickening] outcome excluded
    list [dict get $outcome status] [dict get $outcome code] [dict size $excluded]
} -result {fail FIT_NEGATIVE 0}

test fit-8.4 {a fit that fails on a bound, with a K of each arc positive, takes no arc out} -body {
    set points [concat $slowing [lmap point [arc_points B-Y_fall@0 0.1 1e-11] {
        if {[lindex $point 0] == 1.8 && [lindex $point 1] == 4e-11} {
            lset point 2 [expr {1.3 * [lindex $point 2]}]
        }
        set point
    }]]
    lassign [::irvex::fit::fit_arcs $points] outcome excluded
    list [dict get $outcome status] [dict get $outcome code] [dict size $excluded] \
        [::irvex::fit::negative_constants [dict get $outcome values]]
} -result {fail FIT_BOUND 0 {}}

test fit-8.5 {each negative K1 or K2 is named under its arc, and a K of zero is not} -body {
    ::irvex::fit::negative_constants {groups {
        A-Y_rise@0 {0.0 1e-11 {}} A-Y_fall@1 {-0.1 1e-11 {}} A-Y_fall@0 {0.2 -1e-13 {}} B-Y_rise@0 {-0.2 1e-11 {}}
    }}
} -result {A-Y_fall {K2 of A-Y_fall@0 is negative (-1e-13), K1 of A-Y_fall@1 is negative (-0.1)} B-Y_rise {K1 of B-Y_rise@0 is negative (-0.2)}}

test fit-8.6 {a left-out arc is judged on the fit that left it out} -body {
    lassign [::irvex::fit::fit_arcs [concat $slowing $quickening]] outcome excluded
    set verdict [::irvex::fit::judge [dict get $excluded B-Y_fall] B-Y_fall {5e-16} {} {1.2 1.5 1.8}]
    list [dict get $verdict status] [string match "the fit on 1.35, 1.65, 1.8 V failed, FIT_NEGATIVE: K1 of B-Y_fall@0 is negative (-0.05*), worst training error there *" [dict get $verdict message]]
} -result {fail 1}

# Scripted outcomes of the cell's fit, looked up by the arcs it holds
proc scripted {script points} {
    dict get $script [lsort -unique [lmap point $points {::irvex::fit::group_arc [lindex $point 3]}]]
}

proc negative {code args} {
    set groups [dict create]
    foreach {group k1} $args {
        dict set groups $group [list $k1 1e-11 {0.5 2.5 1.8 1e-11}]
    }
    dict create status fail code $code message "first negative" supplies {1.35 1.65 1.8} \
        values [dict create vth 0.5 alpha 1.5 iterations 4 groups $groups] attempts {}
}

set passing {status pass code "" message "" supplies {1.35 1.65 1.8} fit {} attempts {}}
set tags [lmap group {A@0 B@0 B@1 C@0 D@0} {list 1.8 1e-11 2e-11 $group}]

test fit-8.7 {arcs are taken out over rounds, each with its own constants, until the fit passes} -body {
    set script [dict create {A B C D} [negative FIT_NEGATIVE A@0 -0.1 B@0 0.2 B@1 -0.3 C@0 0.1 D@0 0.1] \
        {C D} [negative FIT_NEGATIVE C@0 -0.4 D@0 0.1] D $passing]
    lassign [::irvex::fit::fit_arcs $tags [list scripted $script]] outcome excluded
    list [dict get $outcome status] [dict map {arc left} $excluded {dict get $left message}]
} -result {pass {A {K1 of A@0 is negative (-0.1)} B {K1 of B@1 is negative (-0.3)} C {K1 of C@0 is negative (-0.4)}}}

test fit-8.8 {two arcs both negative are kept and fail, and two of three are taken out} -body {
    set two [lrange $tags 0 2]
    set both [dict create {A B} [negative FIT_NEGATIVE A@0 -0.1 B@0 -0.2 B@1 0.1]]
    lassign [::irvex::fit::fit_arcs $two [list scripted $both]] outcome excluded
    set first [list [dict get $outcome code] [dict size $excluded]]
    set three [dict create {A B C} [negative FIT_NEGATIVE A@0 -0.1 B@0 -0.2 B@1 0.1 C@0 0.1] C $passing]
    lassign [::irvex::fit::fit_arcs [lrange $tags 0 3] [list scripted $three]] outcome excluded
    list $first [dict get $outcome status] [dict keys $excluded]
} -result {{FIT_NEGATIVE 0} pass {A B}}

test fit-8.9 {the arcs that remain are counted in the fit, not in all points} -body {
    set script [dict create {A B C} [negative FIT_NEGATIVE A@0 -0.1 B@0 0.2 B@1 0.1 C@0 0.1] \
        {B C} [negative FIT_NEGATIVE B@0 -0.2 B@1 0.1 C@0 -0.1]]
    lassign [::irvex::fit::fit_arcs [lrange $tags 0 3] [list scripted $script]] outcome excluded
    list [dict get $outcome code] [dict keys $excluded]
} -result {FIT_NEGATIVE A}

test fit-8.10 {a fit that fails with another code takes out no arc, even with a negative K} -body {
    lmap code {FIT_BOUND FIT_MISS FIT_SINGULAR} {
        set script [dict create {A B C} [negative $code A@0 -0.1 B@0 0.2 B@1 0.1 C@0 0.1]]
        lassign [::irvex::fit::fit_arcs [lrange $tags 0 3] [list scripted $script]] outcome excluded
        list [dict get $outcome code] [dict size $excluded]
    }
} -result {{FIT_BOUND 0} {FIT_MISS 0} {FIT_SINGULAR 0}}

test fit-8.11 {the summary names the arcs taken out of a temperature's fit} -body {
    set outcome [dict create status pass code "" supplies {1.35 1.65 1.8} excluded {A-SUM_fall B-SUM_fall} \
        fit {vth 0.774 alpha 1.5557 supplies {1.35 1.65 1.8} iterations 5}]
    lindex [::irvex::fit::summary_lines [dict create summaries [list [list sky130_fd_sc_hd__fa_1 12 30 {} {} \
        [list [list 125 $outcome]]]]]] 1
} -result {  125 C: Vth 0.7740 V, alpha 1.5557 on 1.35, 1.65, 1.8 V after 5 iterations without A-SUM_fall, B-SUM_fall, passed}

# ROWS

set header "# [join $::irvex::fit::columns \t]"
set written [lindex [split [::irvex::read_file [file join $cases inv_1.tsv]] \n] 1]

test fit-9.1 {a row is written as the run wrote it and read back by name} -body {
    set values [dict create vth 0.63496821 alpha 1.760598 iterations 5 rms 0.3735 supplies {1.35 1.65 1.8} \
        groups {A-Y_rise@0 {0.37388409 9.0660804e-12 {0.9715 -4.86 1.8 1e-11}}}]
    set entries {{0.3 1.5 1.5 2.5e-11 5e-16 3.045e-11 3e-11} {0.9002 -4.501 1.35 4e-11 6.04396e-16 4.3e-11 4.5e-11}}
    set line [::irvex::fit::row $inverter A Y rise 125 5e-16 $values A-Y_rise@0 $entries]
    set row [lindex [::irvex::fit::read_rows [makeFile $header\n$line row.tsv]] 0]
    list [expr {$line eq $written}] [dict get $row temperature] [dict get $row k2] [dict get $row supplies] \
        [dict get $row unseen_share] [dict get $row unseen_load]
} -result {1 125 9.0660804e-12 {1.35 1.65 1.8} 0.9002 6.04396e-16}

test fit-9.2 {a missing or garbled fit table fails} -body {
    set fields [split $written \t]
    set paths [list [file join [temporaryDirectory] absent.tsv]]
    foreach text [list "# [join [lrange $::irvex::fit::columns 0 end-1] \t]\n$written" \
            "$header\n[join [lrange $fields 0 end-1] \t]" "$header\n[join [lreplace $fields 8 8 fast] \t]"] {
        lappend paths [makeFile $text table[incr ::tables].tsv]
    }
    lmap path $paths {
        failure {::irvex::fit::read_rows $path}
    }
} -match glob -result {{{IRVEX FILE} {irvex: cannot read */absent.tsv}} {{IRVEX PARSE} {irvex: */table1.tsv: the first line is not the column header of a fit table}} {{IRVEX PARSE} {irvex: */table2.tsv:2: 18 fields, not 19}} {{IRVEX PARSE} {irvex: */table3.tsv:2: k1 'fast' is not a number}}}

test fit-10.1 {a written T_s is equation (3) with the row's numbers} -body {
    set row [lindex [::irvex::fit::read_rows [file join $cases inv_1.tsv]] 0]
    set value [::irvex::fit::row_delay $row 1.65 10e-12]
    set hand [expr {0.37388409 * 10e-12 + 9.0660804e-12 * 1.65 / (1.65 - 0.63496821)**1.760598}]
    expr {abs($value - $hand) <= 1e-9 * $hand}
} -result 1

# UNSEEN-POINTS GATE

set run [file join $cases run]
set run_rows [lrange [split [string trimright [::irvex::read_file [file join $run $inverter.tsv]] \n] \n] 1 end]

# The fixture run with other fit rows
proc run_copy {name rows} {
    global run inverter header
    set folder [makeDirectory $name]
    foreach file [list manifest.tsv $inverter.left_out] {
        file copy -force [file join $run $file] $folder
    }
    ::irvex::write_file [file join $folder $inverter.tsv] $header\n[join $rows \n]\n
    return $folder
}

test fit-11.1 {the fixture run passes the gate and knows its left-out parts} -constraints gate -body {
    set fits [::irvex::pending::fits $run]
    set absent [lmap {part written} [dict get $fits parts] {
        if {$written} {
            continue
        }
        set part
    }]
    list [dict get $fits misses] $absent [dict keys [dict get $fits left_out]] [dict get $fits labels]
} -result {{} {sky130_fd_sc_hd__inv_1/fit_cold/A-Y_fall sky130_fd_sc_hd__inv_1/fit_cold/supply_1v2 sky130_fd_sc_hd__inv_1/fit_hot/A-Y_fall sky130_fd_sc_hd__inv_1/fit_hot/supply_0v9 sky130_fd_sc_hd__inv_1/fit_hot/supply_1v2} {sky130_fd_sc_hd__inv_1/fit_cold/A-Y_fall sky130_fd_sc_hd__inv_1/fit_cold/supply_1v2 sky130_fd_sc_hd__inv_1/fit_hot/A-Y_fall sky130_fd_sc_hd__inv_1/fit_hot/supply_0v9 sky130_fd_sc_hd__inv_1/fit_hot/supply_1v2} {fit_cold fit_hot}}

test fit-11.2 {a written fit just past the bound at an unseen point misses, and just within does not} -constraints gate -body {
    lassign $run_rows cold hot
    lmap share {1.001 0.999} {
        set rows [list $cold [join [lreplace [split $hot \t] 15 15 $share] \t]]
        dict get [::irvex::pending::fits [run_copy share_$share $rows]] misses
    }
} -result {{{the written fit sky130_fd_sc_hd__inv_1/fit_hot/A-Y_rise at 5e-16 F has an unseen error of -4.501 %, 1.001 of the bound, at 1.35 V, 4e-11 s and 6.04396e-16 F}} {}}

test fit-11.3 {a fit temperature with no written row misses} -constraints gate -body {
    dict get [::irvex::pending::fits [run_copy cold_only [lrange $run_rows 0 0]]] misses
} -result {{no fit at fit_hot is written, so the gate judged no unseen point there}}

test fit-11.4 {a missing, empty or garbled manifest fails} -constraints gate -body {
    set missing [makeDirectory no_manifest]
    set empty [makeDirectory empty_manifest]
    ::irvex::write_file [file join $empty manifest.tsv] ""
    set garbled [makeDirectory garbled_manifest]
    ::irvex::write_file [file join $garbled manifest.tsv] "$inverter\tfit_cold\tA-Y_rise\n$inverter\tfit_cold\n"
    lmap folder [list $missing $empty $garbled] {
        failure {::irvex::pending::fits $folder}
    }
} -match glob -result {{{IRVEX FILE} {irvex: cannot read */no_manifest/manifest.tsv}} {{IRVEX PARSE} {irvex: */empty_manifest/manifest.tsv names no fit}} {{IRVEX PARSE} {irvex: */garbled_manifest/manifest.tsv:2: '*' is not a cell, a fit temperature and an arc}}}

cleanupTests
file delete -force [temporaryDirectory]
