namespace eval ::irvex::alpha {
    # Bound of the fitted delay against ngspice, the specification's 5 % or 2 ps
    variable relative 0.05
    variable floor 2e-12

    variable lowest_threshold 0.05
    variable threshold_share 0.95
    variable lowest_alpha 1.0
    variable highest_alpha 3.0

    variable threshold_steps 24
    variable alpha_steps 21
    variable iterations 200
    variable fewest_supplies 3

    # A parameter closer to its bound than this share of its range lies on the bound.
    variable on_bound 1e-6
    variable singular 1e-12
}

# MODEL

proc ::irvex::alpha::drive {vdd threshold alpha} {
    expr {$vdd / pow($vdd - $threshold, $alpha)}
}

# Equation (3)
proc ::irvex::alpha::delay {fit vdd slew} {
    set threshold [dict get $fit vth]
    if {!($vdd > $threshold)} {
        ::irvex::fail FIT_RANGE "supply $vdd V does not exceed the fitted Vth of $threshold V"
    }
    expr {[dict get $fit k1] * $slew + [dict get $fit k2] * [drive $vdd $threshold [dict get $fit alpha]]}
}

# The bound at a reference delay
proc ::irvex::alpha::bound {reference} {
    variable relative
    variable floor
    expr {max($relative * $reference, $floor)}
}

# Error of a model value as its share of the bound, and in per cent
proc ::irvex::alpha::share {model reference} {
    if {![::irvex::table::finite $model] || ![::irvex::table::finite $reference] || !($reference > 0.0)} {
        ::irvex::fail FIT_DATA "no error of $model s against a reference of $reference s"
    }
    expr {abs($model - $reference) / [bound $reference]}
}

proc ::irvex::alpha::percent {model reference} {
    expr {100.0 * ($model - $reference) / $reference}
}

# Largest share of entries {share ...}, the first of equals
proc ::irvex::alpha::worst {entries} {
    set result ""
    foreach entry $entries {
        if {$result eq "" || [lindex $entry 0] > [lindex $result 0]} {
            set result $entry
        }
    }
    return $result
}

# LINEAR PART

# K1 and K2 of each group of points by weighted least squares at one Vth and alpha. A point is a supply, a slew, a
# delay and, where fits share Vth and alpha, the name of its group.
proc ::irvex::alpha::constants {points threshold alpha} {
    variable singular
    set sums [dict create]
    foreach point $points {
        lassign $point vdd slew value group
        set weight [expr {1.0 / [bound $value]}]
        set x [expr {$weight * $slew}]
        set y [expr {$weight * [drive $vdd $threshold $alpha]}]
        set z [expr {$weight * $value}]
        if {![dict exists $sums $group]} {
            dict set sums $group {0.0 0.0 0.0 0.0 0.0}
        }
        lassign [dict get $sums $group] a b d e f
        dict set sums $group [list [expr {$a + $x * $x}] [expr {$b + $x * $y}] [expr {$d + $y * $y}] \
            [expr {$e + $x * $z}] [expr {$f + $y * $z}]]
    }
    set result [dict create]
    dict for {group sum} $sums {
        lassign $sum a b d e f
        set determinant [expr {$a * $d - $b * $b}]
        if {!($a > 0.0) || !($d > 0.0) || $determinant <= $singular * $a * $d} {
            ::irvex::fail FIT_SINGULAR [format "the normal matrix%s is singular at Vth %.4g V and alpha %.4g (determinant %.3g of %.3g)" \
                [expr {$group eq "" ? "" : " of $group"}] $threshold $alpha $determinant [expr {$a * $d}]]
        }
        dict set result $group [list [expr {($d * $e - $b * $f) / $determinant}] [expr {($a * $f - $b * $e) / $determinant}]]
    }
    return $result
}

# Residuals in shares of the bound, with the constants of each group
proc ::irvex::alpha::residuals {points threshold alpha} {
    set constants [constants $points $threshold $alpha]
    set result {}
    foreach point $points {
        lassign $point vdd slew value group
        lassign [dict get $constants $group] k1 k2
        lappend result [expr {($k1 * $slew + $k2 * [drive $vdd $threshold $alpha] - $value) / [bound $value]}]
    }
    list $result $constants
}

proc ::irvex::alpha::cost {residuals} {
    set sum 0.0
    foreach value $residuals {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# SEARCH

proc ::irvex::alpha::bounds {points} {
    variable lowest_threshold
    variable threshold_share
    variable lowest_alpha
    variable highest_alpha
    set lowest [lindex [lsort -real [lmap point $points {lindex $point 0}]] 0]
    list $lowest_threshold [expr {$threshold_share * $lowest}] $lowest_alpha $highest_alpha
}

proc ::irvex::alpha::held {value low high descent} {
    variable on_bound
    set margin [expr {$on_bound * ($high - $low)}]
    expr {($value <= $low + $margin && $descent < 0.0) || ($value >= $high - $margin && $descent > 0.0)}
}

proc ::irvex::alpha::clamp {value low high} {
    expr {min(max($value, $low), $high)}
}

# Best point of a fixed grid over the bounds
proc ::irvex::alpha::grid_start {points} {
    variable threshold_steps
    variable alpha_steps
    lassign [bounds $points] low high first last
    set best ""
    for {set i 0} {$i < $threshold_steps} {incr i} {
        set threshold [expr {$low + ($high - $low) * ($i + 0.5) / $threshold_steps}]
        for {set j 0} {$j < $alpha_steps} {incr j} {
            set alpha [expr {$first + ($last - $first) * ($j + 0.5) / $alpha_steps}]
            if {[catch {residuals $points $threshold $alpha} result]} {
                continue
            }
            set value [cost [lindex $result 0]]
            if {$best eq "" || $value < [lindex $best 0]} {
                set best [list $value $threshold $alpha]
            }
        }
    }
    if {$best eq ""} {
        ::irvex::fail FIT_SINGULAR "the normal matrix is singular at every point of the grid search"
    }
    lrange $best 1 2
}

# Solve a 2x2 system
proc ::irvex::alpha::solve {a b d g h} {
    set determinant [expr {$a * $d - $b * $b}]
    if {$determinant == 0.0} {
        return ""
    }
    list [expr {($d * $g - $b * $h) / $determinant}] [expr {($a * $h - $b * $g) / $determinant}]
}

# Levenberg-Marquardt over Vth and alpha from a start, with the constants solved at each evaluation. Trial steps are
# held inside the bounds, and a result on a bound is a failure.
proc ::irvex::alpha::fit {points {limit ""}} {
    variable iterations
    variable on_bound
    variable singular
    if {$limit eq ""} {
        set limit $iterations
    }
    foreach point $points {
        if {[llength $point] ni {3 4}} {
            ::irvex::fail FIT_DATA "a point is a supply, a slew, a delay and a group, not '$point'"
        }
        lassign $point vdd slew value
        foreach number [lrange $point 0 2] {
            if {![::irvex::table::finite $number]} {
                ::irvex::fail FIT_DATA "point '$point' holds a value that is not a finite number"
            }
        }
        if {!($vdd > 0.0) || $slew < 0.0 || !($value > 0.0)} {
            ::irvex::fail FIT_DATA "point '$point' needs a positive supply and delay and a slew of at least 0"
        }
    }
    lassign [bounds $points] low high first last
    lassign [grid_start $points] threshold alpha
    lassign [residuals $points $threshold $alpha] current
    set value [cost $current]
    set lambda 1e-3
    set count 0
    set converged 0
    while {!$converged} {
        if {[incr count] > $limit} {
            fail_with FIT_ITERATIONS [format "no convergence within %d iterations (Vth %.4g V, alpha %.4g)" $limit $threshold $alpha] \
                [summary $points $threshold $alpha $limit]
        }

        # Jacobian by central differences
        set columns {}
        foreach {parameter step} [list threshold [expr {1e-6 * ($high - $low)}] alpha [expr {1e-6 * ($last - $first)}]] {
            set up [list $threshold $alpha]
            set down [list $threshold $alpha]
            set position [expr {$parameter eq "threshold" ? 0 : 1}]
            lset up $position [expr {[lindex $up $position] + $step}]
            lset down $position [expr {[lindex $down $position] - $step}]
            set plus [lindex [residuals $points {*}$up] 0]
            set minus [lindex [residuals $points {*}$down] 0]
            lappend columns [lmap p $plus m $minus {expr {($p - $m) / (2.0 * $step)}}]
        }
        lassign $columns jt ja
        set a 0.0
        set b 0.0
        set d 0.0
        set g 0.0
        set h 0.0
        foreach x $jt y $ja r $current {
            set a [expr {$a + $x * $x}]
            set b [expr {$b + $x * $y}]
            set d [expr {$d + $y * $y}]
            set g [expr {$g - $x * $r}]
            set h [expr {$h - $y * $r}]
        }

        if {!($a > 0.0) || !($d > 0.0) || $a * $d - $b * $b <= $singular * $a * $d} {
            fail_with FIT_SINGULAR [format "the normal matrix of Vth and alpha is singular at Vth %.4g V and alpha %.4g" $threshold $alpha] \
                [summary $points $threshold $alpha $count]
        }

        # Parameters held on a bound
        # A parameter on its bound whose descent points outward stays there, and the other moves alone. Clamping a
        # joint step instead lets the held one step off and back and the free one crawl.
        set held_threshold [held $threshold $low $high $g]
        set held_alpha [held $alpha $first $last $h]
        if {$held_threshold && $held_alpha} {
            break
        }

        # Damped step
        set accepted 0
        while {!$accepted} {
            if {$held_threshold} {
                set delta [list 0.0 [expr {$h / ($d * (1.0 + $lambda))}]]
            } elseif {$held_alpha} {
                set delta [list [expr {$g / ($a * (1.0 + $lambda))}] 0.0]
            } else {
                set delta [solve [expr {$a * (1.0 + $lambda)}] $b [expr {$d * (1.0 + $lambda)}] $g $h]
            }
            if {$delta eq "" || $lambda > 1e12} {
                set converged 1
                break
            }
            set next_threshold [clamp [expr {$threshold + [lindex $delta 0]}] $low $high]
            set next_alpha [clamp [expr {$alpha + [lindex $delta 1]}] $first $last]
            if {[catch {residuals $points $next_threshold $next_alpha} trial]} {
                set lambda [expr {$lambda * 10.0}]
                continue
            }
            set next_value [cost [lindex $trial 0]]
            if {$next_value <= $value} {
                set moved [expr {max(abs($next_threshold - $threshold) / ($high - $low), abs($next_alpha - $alpha) / ($last - $first))}]
                set gain [expr {$value - $next_value}]
                set threshold $next_threshold
                set alpha $next_alpha
                set current [lindex $trial 0]
                set value $next_value
                set lambda [expr {max($lambda / 10.0, 1e-12)}]
                set accepted 1
                if {$moved < 1e-10 || $gain <= 1e-12 * $value || $value < 1e-20} {
                    set converged 1
                }
            } else {
                set lambda [expr {$lambda * 10.0}]
            }
        }
    }

    # Bounds and signs
    set fitted [summary $points $threshold $alpha $count]
    foreach {name parameter lower upper} [list Vth $threshold $low $high alpha $alpha $first $last] {
        set margin [expr {$on_bound * ($upper - $lower)}]
        if {$parameter <= $lower + $margin || $parameter >= $upper - $margin} {
            fail_with FIT_BOUND [format "%s %.4g lies on its bound of %.4g to %.4g" $name $parameter $lower $upper] $fitted
        }
    }
    dict for {group values} [dict get $fitted groups] {
        foreach name {K1 K2} constant [lrange $values 0 1] {
            if {$constant < 0.0} {
                fail_with FIT_NEGATIVE [format "%s%s is negative (%.4g)" $name [expr {$group eq "" ? "" : " of $group"}] $constant] $fitted
            }
        }
    }
    return $fitted
}

# Values of a fit with its worst training point {share percent vdd slew}, overall and for each group. K1 and K2
# stand at the top where there is one group.
proc ::irvex::alpha::summary {points threshold alpha count} {
    lassign [residuals $points $threshold $alpha] current constants
    set fitted [dict create vth $threshold alpha $alpha iterations $count]
    if {[dict size $constants] == 1} {
        lassign [lindex [dict values $constants] 0] k1 k2
        dict set fitted k1 $k1
        dict set fitted k2 $k2
    }
    dict set fitted rms [expr {sqrt([cost $current] / [llength $points])}]
    set entries [dict create]
    foreach point $points r $current {
        lassign $point vdd slew value group
        lassign [dict get $constants $group] k1 k2
        set model [expr {$k1 * $slew + $k2 * [drive $vdd $threshold $alpha]}]
        dict lappend entries $group [list [expr {abs($r)}] [percent $model $value] $vdd $slew]
    }
    set groups [dict create]
    dict for {group values} $constants {
        dict set groups $group [list {*}$values [worst [dict get $entries $group]]]
    }
    dict set fitted groups $groups
    dict set fitted worst [worst [lmap values [dict values $groups] {lindex $values 2}]]
    dict set fitted supplies [lsort -real -unique [lmap point $points {lindex $point 0}]]
    return $fitted
}

# A failure that carries the values the fit ended with, so that a left-out fit can give its error
proc ::irvex::alpha::fail_with {code message values} {
    return -code error -errorcode [list IRVEX $code $values] "irvex: $message"
}

# SUPPLY SELECTION

# Fit every supply first and drop the lowest while the fit fails or its worst training point misses the bound. The
# result says pass with the fit, or fail with the last attempt's message and, where the fit ended with values, those
# values.
proc ::irvex::alpha::select {points {limit ""}} {
    variable fewest_supplies
    set supplies [lsort -real -unique [lmap point $points {lindex $point 0}]]
    if {[llength $supplies] < $fewest_supplies} {
        ::irvex::fail FIT_SUPPLIES "[llength $supplies] supplies ([join $supplies {, }] V) cannot determine Vth and alpha, which take at least $fewest_supplies"
    }
    set attempts {}
    while 1 {
        set used [lmap point $points {
            if {[lindex $point 0] < [lindex $supplies 0]} {
                continue
            }
            set point
        }]
        if {[catch {fit $used $limit} result options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "IRVEX"} {
                return -options $options $result
            }
            set outcome [dict create status fail code [lindex [dict get $options -errorcode] 1] \
                message [regsub {^irvex: } $result ""] supplies $supplies]
            if {[llength [dict get $options -errorcode]] > 2} {
                dict set outcome values [lindex [dict get $options -errorcode] 2]
            }
        } elseif {[lindex [dict get $result worst] 0] > 1.0} {
            lassign [dict get $result worst] share error vdd slew
            set outcome [dict create status fail code FIT_MISS supplies $supplies values $result \
                message [format "worst training point %+.2f %% (%.2f of the bound) at %g V and %.4g ps" $error $share $vdd [expr {$slew * 1e12}]]]
        } else {
            set outcome [dict create status pass code "" message "" supplies $supplies fit $result]
        }
        set attempt [dict remove $outcome fit values]
        foreach key {fit values} {
            if {[dict exists $outcome $key]} {
                dict set attempt worst [dict get $outcome $key worst]
            }
        }
        lappend attempts $attempt
        dict set outcome attempts $attempts
        if {[dict get $outcome status] eq "pass" || [llength $supplies] <= $fewest_supplies} {
            return $outcome
        }
        set supplies [lrange $supplies 1 end]
    }
}
