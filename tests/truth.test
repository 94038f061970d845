package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]

set samples [file join [file dirname [file dirname [file normalize [info script]]]] lib samples]
set sky130 [file join $samples irvex_sky130A_tt_025C_1v80.lib]
set sg13g2 [file join $samples irvex_ihp-sg13g2_typ_1p20V_25C.lib]

# Fig. 1 of the paper, with one variable for the three inner nodes
proc xor_graph {} {
    ::irvex::truth::graph {in1 p1 in2 p2} {inv1 !in1 p3 inv2 !in2 p3 out {!(in1 & in2 | inv1 & inv2)} p3} out
}

proc sorted {polynomial} {
    lsort -dictionary -stride 2 -index 0 $polynomial
}

# BRUTE FORCE

# Expected output and its probability of being correct, summed over every flip state with numbers. The last
# input or node is the lowest bit of a state, the reverse of the deriver, so that the two share no indexing.
proc brute {graph truth point} {
    set output [dict get $graph output]
    set items {}
    dict for {name variable} [dict get $graph inputs] {
        lappend items [list input $name $variable {}]
    }
    foreach node [dict get $graph nodes] {
        lappend items [list node [dict get $node name] [dict get $node variable] [dict get $node tree]]
    }

    set clean $truth
    foreach node [dict get $graph nodes] {
        dict set clean [dict get $node name] [::irvex::function::eval [dict get $node tree] $clean]
    }
    set wanted [dict get $clean $output]

    set count [llength $items]
    set total 0.0
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set values {}
        set weight 1.0
        set bit [expr {$count - 1}]
        foreach item $items {
            lassign $item kind name variable tree
            set flipped [expr {($state >> $bit) & 1}]
            incr bit -1
            if {$kind eq "input"} {
                set value [dict get $truth $name]
            } else {
                set value [::irvex::function::eval $tree $values]
            }
            dict set values $name [expr {$value ^ $flipped}]
            set p [dict get $point $variable]
            set weight [expr {$weight * ($flipped ? 1.0 - $p : $p)}]
        }
        if {[dict get $values $output] == $wanted} {
            set total [expr {$total + $weight}]
        }
    }
    list $wanted $total
}

# Values of the sorted variables, all different within a point and across the points
set points {
    {0.93 0.81 0.77 0.64 0.58}
    {0.62 0.97 0.71 0.86 0.53}
    {0.55 0.68 0.99 0.74 0.89}
}

# Every row of the derived table against the brute force, as a list of the rows that differ
proc mismatches {graph} {
    global points
    set table [::irvex::truth::derive $graph]
    set inputs [dict keys [dict get $graph inputs]]
    set width [llength $inputs]
    set rows [dict get $table rows]
    if {[llength $rows] != (1 << $width)} {
        return "[llength $rows] rows for $width inputs"
    }

    set problems {}
    foreach numbers $points {
        set point {}
        foreach variable [dict get $table variables] number $numbers {
            dict set point $variable $number
        }
        for {set vector 0} {$vector < (1 << $width)} {incr vector} {
            set truth {}
            set bit [expr {$width - 1}]
            foreach name $inputs {
                dict set truth $name [expr {($vector >> $bit) & 1}]
                incr bit -1
            }
            set row [lindex $rows $vector]
            lassign [brute $graph $truth $point] wanted probability
            set derived [::irvex::truth::evaluate [dict get $row polynomial] $point]
            if {[dict get $row values] ne $truth || [dict get $row expected] != $wanted
                    || abs($derived - $probability) > 1e-12} {
                lappend problems "row $vector at $point gives [dict get $row values] [dict get $row expected]\
                    $derived, brute force $truth $wanted $probability"
            }
        }
    }
    return $problems
}

# GRAPHS

test graph-1.1 {a stage graph keeps its inputs, parsed nodes and output} -body {
    set graph [::irvex::truth::graph {a pa} {y !a py} y]
    list [dict get $graph inputs] [dict get $graph nodes] [dict get $graph output]
} -result {{a pa} {{name y tree {not {pin a}} variable py}} y}

test graph-1.2 {a cell is one node named after its output pin} -body {
    set graph [::irvex::truth::cell_graph $sky130 sky130_fd_sc_hd__a21oi_2 Y]
    list [dict get $graph inputs] [lmap node [dict get $graph nodes] {dict get $node name}] \
        [lmap node [dict get $graph nodes] {dict get $node variable}] [dict get $graph output]
} -result {{A1 A1 A2 A2 B1 B1} Y Y Y}

test graph-1.3 {rows count up with the first input as the most significant bit} -body {
    set table [::irvex::truth::derive [::irvex::truth::cell_graph $sg13g2 sg13g2_mux2_1 X]]
    list [dict get $table inputs] [dict get $table variables] \
        [lmap row [dict get $table rows] {dict get $row values}] \
        [join [lmap row [dict get $table rows] {dict get $row expected}] ""]
} -result {{A0 A1 S} {A0 A1 S X} {{A0 0 A1 0 S 0} {A0 0 A1 0 S 1} {A0 0 A1 1 S 0} {A0 0 A1 1 S 1} {A0 1 A1 0 S 0} {A0 1 A1 0 S 1} {A0 1 A1 1 S 0} {A0 1 A1 1 S 1}} 00011011}

# BRUTE FORCE CHECKS

test brute-1.1 {the XOR of Fig. 1 against the brute force} -body {
    mismatches [xor_graph]
} -result {}

test brute-1.2 {two stages with a variable each against the brute force} -body {
    mismatches [::irvex::truth::graph {a pa b pb} {n {!(a & b)} pn y !n py} y]
} -result {}

test brute-1.3 {a constant operand and a node after the output against the brute force} -body {
    mismatches [::irvex::truth::graph {a pa b pb} {n {a ^ 1} pn y {n | b} py z !y pz} y]
} -result {}

set number 0
foreach {library cell output} {
    sky130 sky130_fd_sc_hd__xor2_1 X
    sky130 sky130_fd_sc_hd__a21oi_2 Y
    sky130 sky130_fd_sc_hd__mux2_1 X
    sky130 sky130_fd_sc_hd__fa_1 SUM
    sky130 sky130_fd_sc_hd__fa_1 COUT
    sky130 sky130_fd_sc_hd__nor3_4 Y
    sky130 sky130_fd_sc_hd__inv_8 Y
    sky130 sky130_fd_sc_hd__inv_1 Y
    sky130 sky130_fd_sc_hd__buf_1 X
    sky130 sky130_fd_sc_hd__nand2_1 Y
    sg13g2 sg13g2_inv_1 Y
    sg13g2 sg13g2_inv_8 Y
    sg13g2 sg13g2_xor2_1 X
    sg13g2 sg13g2_buf_1 X
    sg13g2 sg13g2_nand2_1 Y
    sg13g2 sg13g2_nor3_2 Y
    sg13g2 sg13g2_a21oi_2 Y
    sg13g2 sg13g2_mux2_1 X
} {
    incr number
    set graph [list ::irvex::truth::cell_graph [set $library] $cell $output]
    test cell-1.$number "$cell $output against the brute force" -body "mismatches \[$graph\]" -result {}
}
unset number library cell output graph

# PAPER

# Four times equation (2), the sum of the four rows of Fig. 2
test paper-1.1 {the XOR rows sum to four times equation (2)} -body {
    sorted [::irvex::truth::sum [::irvex::truth::derive [xor_graph]]]
} -result [sorted {
    {} 1 {p1 1} 2 {p2 1} 2 {p1 1 p2 1} -4
    {p3 1} 4 {p1 1 p3 1} -8 {p2 1 p3 1} -8 {p1 1 p2 1 p3 1} 16
    {p3 2} -7 {p1 1 p3 2} 14 {p2 1 p3 2} 14 {p1 1 p2 1 p3 2} -28
    {p3 3} 6 {p1 1 p3 3} -12 {p2 1 p3 3} -12 {p1 1 p2 1 p3 3} 24
}]

test paper-1.2 {the XOR sum as text} -body {
    ::irvex::truth::text [::irvex::truth::sum [::irvex::truth::derive [xor_graph]]]
} -result {1 + 2*p1 + 2*p2 + 4*p3 - 4*p1*p2 - 8*p1*p3 - 8*p2*p3 - 7*p3^2 + 16*p1*p2*p3 + 14*p1*p3^2 + 14*p2*p3^2 + 6*p3^3 - 28*p1*p2*p3^2 - 12*p1*p3^3 - 12*p2*p3^3 + 24*p1*p2*p3^3}

# With A = 0, Y is right when both A and Y hold, A Y, or when both flip, (1 - A)(1 - Y). Their sum is
# 1 - A - Y + 2 A Y.
test paper-1.3 {inv_1 row A=0 by hand} -body {
    set row [lindex [dict get [::irvex::truth::derive [::irvex::truth::cell_graph $sky130 sky130_fd_sc_hd__inv_1 Y]] rows] 0]
    list [dict get $row values] [dict get $row expected] [sorted [dict get $row polynomial]]
} -result [list {A 0} 1 [sorted {{} 1 {A 1} -1 {Y 1} -1 {A 1 Y 1} 2}]]

# Equation (2) at p1 = 0.9, p2 = 0.8, p3 = 0.7, where 1 - 2 p1 - 2 p2 + 4 p1 p2 = 0.48.
#   1/4 + 0.45 + 0.4 - 0.72         = 0.38
#   0.48 * 0.7                      = 0.336
#   -7/4 * 0.48 * 0.49 = -0.84 * 0.49 = -0.4116
#   3/2 * 0.48 * 0.343 = 0.72 * 0.343 = 0.24696
# and the sum is 0.55136.
test paper-1.4 {the XOR probability is the sum over four at one point} -body {
    set table [::irvex::truth::derive [xor_graph]]
    set point {p1 0.9 p2 0.8 p3 0.7}
    set p [::irvex::truth::probability $table $point]
    set average [expr {[::irvex::truth::evaluate [::irvex::truth::sum $table] $point] / 4.0}]
    list [expr {abs($p - 0.55136) < 1e-12}] [expr {abs($p - $average) < 1e-12}]
} -result {1 1}

test paper-1.5 {every row is certain without noise} -body {
    set table [::irvex::truth::derive [::irvex::truth::cell_graph $sky130 sky130_fd_sc_hd__fa_1 COUT]]
    lmap row [dict get $table rows] {::irvex::truth::evaluate [dict get $row polynomial] {A 1 B 1 CIN 1 COUT 1}}
} -result {1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0}

# POLYNOMIALS

test polynomial-1.1 {add drops cancelled terms and sorts new monomials} -body {
    list [sorted [::irvex::truth::add {{} 1 {p1 1} 2} {{p1 1} -2 {p3 1 p2 1} 5}]] [::irvex::truth::add {{p1 1} 3} {{p1 1} -3}]
} -result {{{} 1 {p2 1 p3 1} 5} {}}

test polynomial-1.2 {multiply keeps integer coefficients} -body {
    sorted [::irvex::truth::multiply {{} 1 {p1 1} -1} {{} 1 {p1 1} 1 {p2 1} 100000000000000000000}]
} -result {{} 1 {p1 1 p2 1} -100000000000000000000 {p1 2} -1 {p2 1} 100000000000000000000}

test polynomial-1.3 {text of signs, unit coefficients and the zero polynomial} -body {
    list [::irvex::truth::text {{p2 1} -1 {} -3 {p1 2} 1}] [::irvex::truth::text {}] [::irvex::truth::text {{} 1}]
} -result {{-3 - p2 + p1^2} 0 1}

test polynomial-1.4 {evaluate gives a double} -body {
    ::irvex::truth::evaluate {{} 1 {p1 1 p2 2} 2} {p1 0.5 p2 1}
} -result 2.0

# ERRORS

test error-1.1 {a node reading an unknown name fails} -body {
    ::irvex::truth::graph {a pa} {y {a & q} py} y
} -returnCodes error -errorCode {IRVEX TRUTH} -match glob -result {irvex: node y reads q, which is neither an input nor an earlier node.*cycle*}

test error-1.2 {a node reading a later node fails} -body {
    ::irvex::truth::graph {a pa} {n !y pn y !n py} y
} -returnCodes error -errorCode {IRVEX TRUTH} -match glob -result {irvex: node n reads y, *later node or a cycle*}

test error-1.3 {a node reading itself fails} -body {
    ::irvex::truth::graph {a pa} {y {a | y} py} y
} -returnCodes error -errorCode {IRVEX TRUTH} -match glob -result {irvex: node y reads y, *}

test error-1.4 {a name used twice fails} -body {
    list [catch {::irvex::truth::graph {a pa} {a !a py} a} message options] [dict get $options -errorcode] $message \
        [catch {::irvex::truth::graph {a pa} {y !a py y !y pz} y} message options] [dict get $options -errorcode] $message
} -result {1 {IRVEX TRUTH} {irvex: name a is used twice} 1 {IRVEX TRUTH} {irvex: name y is used twice}}

test error-1.5 {an input named twice fails} -body {
    ::irvex::truth::graph {a pa a pb} {y !a py} y
} -returnCodes error -errorCode {IRVEX TRUTH} -match glob -result {irvex: inputs 'a pa a pb' are not pairs of distinct *}

test error-1.6 {an output that is not a node fails} -body {
    list [catch {::irvex::truth::graph {a pa} {y !a py} z} message options] [dict get $options -errorcode] $message \
        [catch {::irvex::truth::graph {a pa} {y !a py} a} message options] [dict get $options -errorcode] $message
} -result {1 {IRVEX TRUTH} {irvex: output z is not a node of the graph} 1 {IRVEX TRUTH} {irvex: output a is not a node of the graph}}

test error-1.7 {a garbled function fails} -body {
    ::irvex::truth::graph {a pa b pb} {y {a & (b |} py} y
} -returnCodes error -errorCode {IRVEX TRUTH} -match glob -result {irvex: node y: function 'a & (b |': *}

test error-1.8 {an empty variable fails} -body {
    list [catch {::irvex::truth::graph {a pa} {y !a {}} y} message options] [dict get $options -errorcode] $message \
        [catch {::irvex::truth::graph {a { }} {y !a py} y} message options] [dict get $options -errorcode] $message
} -result {1 {IRVEX TRUTH} {irvex: node y has an empty variable} 1 {IRVEX TRUTH} {irvex: input a has an empty variable}}

test error-2.1 {evaluate without a variable fails} -body {
    ::irvex::truth::evaluate {{} 1 {p1 1 p2 1} -1} {p1 0.9}
} -returnCodes error -errorCode {IRVEX TRUTH} -result {irvex: no value for variable p2}

test error-2.2 {evaluate at 1.5 fails} -body {
    ::irvex::truth::evaluate {{} 1 {p1 1} -1} {p1 1.5}
} -returnCodes error -errorCode {IRVEX TRUTH} -result {irvex: p1 = '1.5' is not a probability from 0 to 1}

test error-2.3 {evaluate at abc fails} -body {
    ::irvex::truth::evaluate {{} 1 {p1 1} -1} {p1 abc}
} -returnCodes error -errorCode {IRVEX TRUTH} -result {irvex: p1 = 'abc' is not a probability from 0 to 1}

test error-2.4 {evaluate at NaN and below 0 fails} -body {
    list [catch {::irvex::truth::evaluate {{p1 1} 1} {p1 NaN}} message options] [dict get $options -errorcode] \
        [catch {::irvex::truth::evaluate {{p1 1} 1} {p1 -0.1}} message options] [dict get $options -errorcode]
} -result {1 {IRVEX TRUTH} 1 {IRVEX TRUTH}}

test error-2.5 {probability without a variable of the table fails} -body {
    ::irvex::truth::probability [::irvex::truth::derive [xor_graph]] {p1 0.9 p2 0.8}
} -returnCodes error -errorCode {IRVEX TRUTH} -result {irvex: no value for variable p3}

test error-3.1 {cell_graph of a missing pin fails} -body {
    ::irvex::truth::cell_graph $sky130 sky130_fd_sc_hd__nand2_1 Z
} -returnCodes error -errorCode {IRVEX CELL} -match glob -result {irvex: sky130_fd_sc_hd__nand2_1 has no pin Z in *}

test error-3.2 {cell_graph of an input pin fails} -body {
    ::irvex::truth::cell_graph $sg13g2 sg13g2_nand2_1 A
} -returnCodes error -errorCode {IRVEX CELL} -result {irvex: sg13g2_nand2_1 pin A is an input pin, not an output}

test error-3.3 {cell_graph of a missing cell fails} -body {
    ::irvex::truth::cell_graph $sg13g2 sg13g2_nand7_1 Y
} -returnCodes error -errorCode {IRVEX CELL} -match glob -result {irvex: no cell sg13g2_nand7_1 in *}

cleanupTests
