namespace eval ::irvex::truth {}

# POLYNOMIALS

# Rebuild a monomial in the stored form, so that equal monomials are equal dict keys
proc ::irvex::truth::Monomial {powers} {
    set exponents [dict create]
    foreach {variable exponent} $powers {
        dict incr exponents $variable $exponent
    }
    set monomial {}
    foreach variable [lsort -dictionary [dict keys $exponents]] {
        set exponent [dict get $exponents $variable]
        if {$exponent != 0} {
            lappend monomial $variable $exponent
        }
    }
    return $monomial
}

proc ::irvex::truth::add {a b} {
    set result [dict create]
    foreach polynomial [list $a $b] {
        dict for {monomial coefficient} $polynomial {
            set monomial [Monomial $monomial]
            dict incr result $monomial $coefficient
        }
    }
    Trim $result
}

proc ::irvex::truth::multiply {a b} {
    set result [dict create]
    dict for {left left_coefficient} $a {
        dict for {right right_coefficient} $b {
            set monomial [Monomial [concat $left $right]]
            dict incr result $monomial [expr {$left_coefficient * $right_coefficient}]
        }
    }
    Trim $result
}

proc ::irvex::truth::Trim {polynomial} {
    dict filter $polynomial script {monomial coefficient} {
        expr {$coefficient != 0}
    }
}

proc ::irvex::truth::Degree {monomial} {
    set degree 0
    foreach {variable exponent} $monomial {
        incr degree $exponent
    }
    return $degree
}

proc ::irvex::truth::text {polynomial} {
    set keys {}
    dict for {monomial coefficient} $polynomial {
        lappend keys [list [Degree $monomial] $monomial]
    }
    set keys [lsort -integer -index 0 [lsort -dictionary -index 1 $keys]]

    set result ""
    foreach key $keys {
        set monomial [lindex $key 1]
        set coefficient [dict get $polynomial $monomial]
        set factors {}
        foreach {variable exponent} $monomial {
            if {$exponent == 1} {
                lappend factors $variable
            } else {
                lappend factors $variable^$exponent
            }
        }
        set size [expr {abs($coefficient)}]
        if {$size != 1 || [llength $factors] == 0} {
            set factors [linsert $factors 0 $size]
        }
        set term [join $factors *]

        if {$result eq ""} {
            set result [expr {$coefficient < 0 ? "-$term" : $term}]
        } else {
            append result [expr {$coefficient < 0 ? " - " : " + "}] $term
        }
    }
    if {$result eq ""} {
        return 0
    }
    return $result
}

# EVALUATION

proc ::irvex::truth::Check {values variables} {
    if {[catch {dict size $values}]} {
        ::irvex::fail TRUTH "values '$values' are not a dict of variable and probability"
    }
    dict for {variable value} $values {
        if {![string is double -strict $value] || !($value >= 0.0 && $value <= 1.0)} {
            ::irvex::fail TRUTH "$variable = '$value' is not a probability from 0 to 1"
        }
    }
    foreach variable $variables {
        if {![dict exists $values $variable]} {
            ::irvex::fail TRUTH "no value for variable $variable"
        }
    }
}

proc ::irvex::truth::Variables {polynomial} {
    set variables {}
    dict for {monomial coefficient} $polynomial {
        foreach {variable exponent} $monomial {
            lappend variables $variable
        }
    }
    lsort -dictionary -unique $variables
}

proc ::irvex::truth::Value {polynomial values} {
    set total 0.0
    dict for {monomial coefficient} $polynomial {
        set term [expr {double($coefficient)}]
        foreach {variable exponent} $monomial {
            set term [expr {$term * double([dict get $values $variable]) ** $exponent}]
        }
        set total [expr {$total + $term}]
    }
    return $total
}

proc ::irvex::truth::evaluate {polynomial values} {
    Check $values [Variables $polynomial]
    Value $polynomial $values
}

proc ::irvex::truth::sum {table} {
    set result [dict create]
    foreach row [dict get $table rows] {
        set result [add $result [dict get $row polynomial]]
    }
    return $result
}

# The gate's p when every input vector is equally likely
proc ::irvex::truth::probability {table values} {
    Check $values [dict get $table variables]
    set rows [dict get $table rows]
    set total 0.0
    foreach row $rows {
        set total [expr {$total + [Value [dict get $row polynomial] $values]}]
    }
    expr {$total / [llength $rows]}
}

# STAGE GRAPHS

proc ::irvex::truth::graph {inputs nodes output} {
    if {[catch {dict size $inputs} count] || 2 * $count != [llength $inputs]} {
        ::irvex::fail TRUTH "inputs '$inputs' are not pairs of distinct names and variables"
    }
    if {[llength $nodes] % 3 != 0} {
        ::irvex::fail TRUTH "nodes '$nodes' are not triples of name, function and variable"
    }

    set known {}
    dict for {name variable} $inputs {
        if {[string trim $name] eq ""} {
            ::irvex::fail TRUTH "an input has an empty name"
        }
        if {[string trim $variable] eq ""} {
            ::irvex::fail TRUTH "input $name has an empty variable"
        }
        lappend known $name
    }

    set checked {}
    foreach {name function variable} $nodes {
        if {[string trim $name] eq ""} {
            ::irvex::fail TRUTH "a node has an empty name"
        }
        if {$name in $known} {
            ::irvex::fail TRUTH "name $name is used twice"
        }
        if {[string trim $variable] eq ""} {
            ::irvex::fail TRUTH "node $name has an empty variable"
        }
        if {[catch {::irvex::function::parse $function} tree]} {
            ::irvex::fail TRUTH "node $name: [regsub {^irvex: } $tree {}]"
        }
        foreach operand [::irvex::function::inputs $tree] {
            if {$operand ni $known} {
                ::irvex::fail TRUTH "node $name reads $operand, which is neither an input nor an earlier node.\
                    Nodes go in evaluation order, so a later node or a cycle is not allowed"
            }
        }
        lappend checked [dict create name $name tree $tree variable $variable]
        lappend known $name
    }

    if {$output ni [lmap node $checked {dict get $node name}]} {
        ::irvex::fail TRUTH "output $output is not a node of the graph"
    }
    dict create inputs $inputs nodes $checked output $output
}

proc ::irvex::truth::cell_graph {liberty cell output} {
    set pins [dict get [::irvex::liberty::read_cell $liberty $cell] pins]
    if {![dict exists $pins $output]} {
        ::irvex::fail CELL "$cell has no pin $output in $liberty"
    }
    set pin [dict get $pins $output]
    if {[dict get $pin direction] ne "output"} {
        ::irvex::fail CELL "$cell pin $output is an [dict get $pin direction] pin, not an output"
    }
    set function [dict get $pin function]
    if {$function eq ""} {
        ::irvex::fail CELL "$cell output $output has no function in $liberty"
    }

    if {[catch {::irvex::function::parse $function} tree]} {
        ::irvex::fail TRUTH "$cell output $output: [regsub {^irvex: } $tree {}]"
    }

    # Input pins
    set inputs [dict create]
    foreach name [::irvex::function::inputs $tree] {
        if {![dict exists $pins $name] || [dict get $pins $name direction] ne "input"} {
            ::irvex::fail CELL "$cell output $output reads $name, which is not an input pin of the cell"
        }
        dict set inputs $name $name
    }

    graph $inputs [list $output $function $output] $output
}

# DERIVATION

# v^a (1 - v)^b, from the binomial expansion of (1 - v)^b
proc ::irvex::truth::Factor {variable correct flipped} {
    set result [dict create]
    set choose 1
    for {set power 0} {$power <= $flipped} {incr power} {
        set sign [expr {$power % 2 ? -1 : 1}]
        dict set result [Monomial [list $variable [expr {$correct + $power}]]] [expr {$sign * $choose}]
        set choose [expr {$choose * ($flipped - $power) / ($power + 1)}]
    }
    return $result
}

proc ::irvex::truth::derive {graph} {
    set inputs [dict keys [dict get $graph inputs]]
    set nodes [dict get $graph nodes]
    set output [dict get $graph output]

    # Uses of each variable
    set used {}
    foreach name $inputs {
        lappend used [dict get $graph inputs $name]
    }
    foreach node $nodes {
        lappend used [dict get $node variable]
    }
    set variables [lsort -dictionary -unique $used]
    set slots [lmap variable $used {lsearch -exact $variables $variable}]
    set uses [lrepeat [llength $variables] 0]
    foreach slot $slots {
        lset uses $slot [expr {[lindex $uses $slot] + 1}]
    }

    # Patterns are tallied by how often each variable is flipped, since every pattern with the same tally has the
    # same weight. Each weight is then expanded once for all rows.
    set width [llength $inputs]
    set size [expr {$width + [llength $nodes]}]
    set weights [dict create]
    set rows {}
    for {set vector 0} {$vector < (1 << $width)} {incr vector} {
        set truth [dict create]
        set bit [expr {$width - 1}]
        foreach name $inputs {
            dict set truth $name [expr {($vector >> $bit) & 1}]
            incr bit -1
        }
        set expected [dict get [Values $truth $nodes 0] $output]

        set tallies [dict create]
        for {set pattern 0} {$pattern < (1 << $size)} {incr pattern} {
            set values [dict create]
            set index 0
            foreach name $inputs {
                dict set values $name [expr {[dict get $truth $name] ^ (($pattern >> $index) & 1)}]
                incr index
            }
            if {[dict get [Values $values $nodes [expr {$pattern >> $width}]] $output] != $expected} {
                continue
            }
            set flips [lrepeat [llength $variables] 0]
            for {set index 0} {$index < $size} {incr index} {
                if {($pattern >> $index) & 1} {
                    set slot [lindex $slots $index]
                    lset flips $slot [expr {[lindex $flips $slot] + 1}]
                }
            }
            dict incr tallies $flips
        }

        set polynomial [dict create]
        dict for {flips count} $tallies {
            if {![dict exists $weights $flips]} {
                set weight {{} 1}
                foreach variable $variables total $uses flipped $flips {
                    set weight [multiply $weight [Factor $variable [expr {$total - $flipped}] $flipped]]
                }
                dict set weights $flips $weight
            }
            set polynomial [add $polynomial [multiply [list {} $count] [dict get $weights $flips]]]
        }
        lappend rows [dict create values $truth expected $expected polynomial $polynomial]
    }
    dict create inputs $inputs variables $variables rows $rows
}

# Node values from input values, with node i flipped where bit i of flips is set
proc ::irvex::truth::Values {values nodes flips} {
    foreach node $nodes {
        set value [::irvex::function::eval [dict get $node tree] $values]
        dict set values [dict get $node name] [expr {$value ^ ($flips & 1)}]
        set flips [expr {$flips >> 1}]
    }
    return $values
}
