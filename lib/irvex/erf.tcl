namespace eval ::irvex::erf {
    # Below this |x| erf comes from its series and erfc as 1 - erf. Above it erfc comes from its continued
    # fraction and erf as 1 - erfc. At 1.0 the subtraction loses at most a factor 5.3 of relative accuracy and the
    # fraction needs about 190 terms. A switch near 2.5 would cost erfc a factor 2500, up to 2e-12 just below it.
    variable crossover 1.0

    # Past this x erfc underflows to 0 and erf rounds to 1.
    variable underflow 27.3

    variable epsilon [expr {pow(2.0, -52)}]
    variable pi [expr {acos(-1.0)}]
    variable root_pi [expr {sqrt(acos(-1.0))}]

    # Halley from the starts below settles within 5 steps anywhere in range.
    variable steps 10
    variable terms 500
}

# ARGUMENTS

proc ::irvex::erf::number {name value} {
    if {![::irvex::table::finite $value]} {
        ::irvex::fail ARGS "$name argument '$value' is not a finite number"
    }
    expr {double($value)}
}

# SERIES AND FRACTION

# Split x^2 into an exact square and a small rest before taking exp(-x^2). Rounding x^2 itself puts a relative
# error of up to x^2 times 1.1e-16 on erfc, 4e-15 at x = 6 and 7e-14 at x = 26. The high part keeps 20 bits
# after the point, so below |x| = 32 its square is exact.
proc ::irvex::erf::gauss {x} {
    set high [expr {round($x * 1048576.0) / 1048576.0}]
    set low [expr {$x - $high}]
    expr {exp(-$high * $high) * exp(-$low * ($x + $high))}
}

proc ::irvex::erf::series {x} {
    variable epsilon
    variable root_pi
    set square [expr {$x * $x}]
    set term $x
    set sum $x
    set n 0
    while {abs($term) > 0.25 * $epsilon * abs($sum)} {
        incr n
        set term [expr {$term * 2.0 * $square / (2 * $n + 1)}]
        set sum [expr {$sum + $term}]
    }
    expr {2.0 / $root_pi * [gauss $x] * $sum}
}

# Laplace's fraction x + (1/2)/(x + 1/(x + (3/2)/(x + ...))). Modified Lentz finds how deep it must go, and the
# value is then taken backward from that depth. Lentz's own running product gathers up to 17 ulp over the 190
# terms needed at x = 1, while the backward pass over positive terms stays within 3 ulp.
proc ::irvex::erf::fraction {x} {
    variable epsilon
    variable root_pi
    variable terms

    # Depth by Lentz
    set c $x
    set d 0.0
    set depth 0
    for {set n 1} {$n <= $terms} {incr n} {
        set a [expr {0.5 * $n}]
        set d [expr {1.0 / ($x + $a * $d)}]
        set c [expr {$x + $a / $c}]
        if {abs($c * $d - 1.0) <= $epsilon} {
            set depth $n
            break
        }
    }
    if {$depth == 0} {
        ::irvex::fail CONVERGE "erfc fraction at x = $x did not settle in $terms terms"
    }

    # Value from the bottom up
    set value $x
    for {set n $depth} {$n >= 1} {incr n -1} {
        set value [expr {$x + 0.5 * $n / $value}]
    }
    expr {[gauss $x] / ($root_pi * $value)}
}

# FUNCTIONS

proc ::irvex::erf::erf {x} {
    variable crossover
    variable underflow
    set x [number erf $x]
    set size [expr {abs($x)}]
    if {$size < $crossover} {
        return [series $x]
    }
    if {$size >= $underflow} {
        set tail 0.0
    } else {
        set tail [fraction $size]
    }
    if {$x < 0.0} {
        return [expr {$tail - 1.0}]
    }
    expr {1.0 - $tail}
}

proc ::irvex::erf::erfc {x} {
    variable crossover
    variable underflow
    set x [number erfc $x]
    if {$x < 0.0} {
        return [expr {2.0 - [erfc [expr {-$x}]]}]
    }
    if {$x < $crossover} {
        return [expr {1.0 - [series $x]}]
    }
    if {$x >= $underflow} {
        return 0.0
    }
    fraction $x
}

# INVERSES

# Halley steps on erf or erfc. Both have f''/f' = -2x, so the step is r / (1 + x r) with r = f/f'.
proc ::irvex::erf::refine {function target x} {
    variable epsilon
    variable root_pi
    variable steps
    for {set step 1} {$step <= $steps} {incr step} {
        set slope [expr {2.0 / $root_pi * [gauss $x]}]
        if {$function eq "erfc"} {
            set ratio [expr {([erfc $x] - $target) / -$slope}]
        } else {
            set ratio [expr {([erf $x] - $target) / $slope}]
        }
        set change [expr {$ratio / (1.0 + $x * $ratio)}]
        set x [expr {$x - $change}]
        if {abs($change) <= 8.0 * $epsilon * abs($x)} {
            return $x
        }
    }
    ::irvex::fail CONVERGE "inverse $function of $target did not settle in $steps steps"
}

# Above y = 0.5 the root is found on erfc, since 1 - y is exact there and erfc keeps the digits of the tail.
proc ::irvex::erf::inverse {y} {
    variable pi
    variable root_pi
    set y [number inverse $y]
    if {$y <= -1.0 || $y >= 1.0} {
        ::irvex::fail ARGS "inverse erf needs -1 < y < 1, not $y"
    }
    if {$y < 0.0} {
        return [expr {-[inverse [expr {-$y}]]}]
    }
    if {$y == 0.0} {
        return $y
    }
    if {$y > 0.5} {
        return [inverse_complement [expr {1.0 - $y}]]
    }

    # Series start, within 1 %
    set start [expr {0.5 * $root_pi * $y * (1.0 + $pi / 12.0 * $y * $y)}]
    refine erf $y $start
}

proc ::irvex::erf::inverse_complement {q} {
    variable pi
    set q [number inverse_complement $q]
    if {$q <= 0.0 || $q >= 2.0} {
        ::irvex::fail ARGS "inverse erfc needs 0 < q < 2, not $q"
    }
    if {$q > 1.0} {
        return [expr {-[inverse_complement [expr {2.0 - $q}]]}]
    }
    if {$q == 1.0} {
        return 0.0
    }
    if {$q >= 0.5} {
        return [inverse [expr {1.0 - $q}]]
    }

    # Start from Winitzki's closed form, good to 0.25 % for q below 0.5 and down to 1e-300. It is fed
    # log(q (2 - q)) in place of log(1 - y^2) so that a small q keeps its digits.
    set a 0.147
    set logarithm [expr {log($q * (2.0 - $q))}]
    set shift [expr {2.0 / ($pi * $a) + 0.5 * $logarithm}]
    set start [expr {sqrt(sqrt($shift * $shift - $logarithm / $a) - $shift)}]
    refine erfc $q $start
}
