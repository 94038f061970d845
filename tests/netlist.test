package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

set cases [file join $::irvex::root tests cases]
set sample [file join $::irvex::root lib samples irvex_ihp-sg13g2_typ_1p20V_25C.lib]

proc read_case {name} {
    ::irvex::netlist::parse [::irvex::read_file [file join $::cases $name.v]] $name.v
}

proc parse_lines {lines} {
    ::irvex::netlist::parse [join $lines \n] bad.v
}

# Stub cells
proc ports {cell} {
    dict get {sg13g2_xor2_1 {X A B VDD VSS} sg13g2_inv_1 {Y A VDD VSS}} $cell
}

proc directions {type} {
    dict get {
        XOR2 {A input B input X output}
        XOR3 {A input B input C input X output}
        AND2 {A input B input X output}
        INV {A input Y output}
    } $type
}

proc functions {type} {
    set text [dict get {XOR2 {X A^B} XOR3 {X A^B^C} AND2 {X A&B} INV {Y !A}} $type]
    dict create [lindex $text 0] [::irvex::function::parse [lindex $text 1]]
}

# Edges along a path, each stage given as its input pin, output pin and sense
proc edges_along {start edge stages end} {
    set edges [list $start $edge]
    foreach {input output sense} $stages {
        lappend edges $input $edge
        if {$sense eq "-"} {
            set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        }
        lappend edges $output $edge
    }
    lappend edges $end $edge
}

set inverters {u_inv1/A u_inv1/Y - u_inv2/A u_inv2/Y - u_inv3/A u_inv3/Y - u_inv4/A u_inv4/Y - u_inv5/A u_inv5/Y -}

# XOR chain of a given input count
proc chain {count} {
    set inputs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend inputs "input wire a$index"
    }
    set lines [list "module chain$count ([join $inputs {, }], output wire y);"]
    set previous a0
    for {set index 1} {$index < $count} {incr index} {
        set net [expr {$index == $count - 1 ? "y" : "x$index"}]
        if {$net ne "y"} {
            lappend lines "wire $net;"
        }
        lappend lines "XOR2 u$index (.A($previous), .B(a$index), .X($net));"
        set previous $net
    }
    lappend lines endmodule
    parse_lines $lines
}

proc chain_path {count} {
    set stages {}
    for {set index 1} {$index < $count} {incr index} {
        lappend stages u$index/A u$index/X +
    }
    edges_along a0 rise $stages y
}

proc run {program args} {
    if {[catch {exec $program {*}$args 2>@1} output]} {
        return "Error: $program failed: $output"
    }
    return $output
}

# READING

test netlist-1.1 {parity4 gives its ports, wires and instances in order} -body {
    set design [read_case parity4]
    list [dict get $design module] [dict get $design inputs] [dict get $design outputs] [dict get $design wires] \
        [lmap instance [dict get $design instances] {dict get $instance name}] [lindex [dict get $design instances] 1]
} -result {parity4 {a0 a1 a2 a3} y {x1 x2 x3 n1 n2 n3 n4} {u_xor1 u_xor2 u_xor3 u_inv1 u_inv2 u_inv3 u_inv4 u_inv5} {name u_xor2 type XOR2 pins {A x1 B a2 X x2}}}

test netlist-1.2 {the older port style takes directions from the body} -body {
    set design [read_case shuffled]
    list [dict get $design inputs] [dict get $design outputs] [dict get $design wires] [lindex [dict get $design instances] 0]
} -result {{a0 a1 a2 a3} y {x1 x2 x3 n1 n2 n3 n4} {name u_inv5 type INV pins {A n4 Y y}}}

test netlist-1.3 {the older style may declare a port a wire as well} -body {
    set design [parse_lines {{module m (a, y);} {wire a;} {input a; output y;} {wire y, n;} {INV u1 (.A(a), .Y(n));}
        {INV u2 (.A(n), .Y(y));} endmodule}]
    list [dict get $design inputs] [dict get $design outputs] [dict get $design wires]
} -result {a y n}

test netlist-1.4 {comments go and keep the line count} -body {
    parse_lines {
        {// header}
        {module m (input wire a, /* the output */ output wire y);}
        {/* two}
        {   lines */ INV u1 (.A(a), // pin A}
        {    .Y(y));}
        {wire [1:0] b;}
        endmodule
    }
} -returnCodes error -result {irvex: bad.v:6: a bus or bit select, and we read scalar nets only}

test netlist-1.5 {a garbled connection fails with its line} -body {
    parse_lines {{module m (input wire a, output wire y);} {} {INV u1 (.A(a) .Y(y));} endmodule}
} -returnCodes error -result {irvex: bad.v:3: expected ',' or ')' in the connections of u1, found '.'}

test netlist-1.6 {a bus on a pin fails} -body {
    parse_lines {{module m (input wire a, output wire y);} {INV u1 (.A(a[0]), .Y(y));} endmodule}
} -returnCodes error -result {irvex: bad.v:2: a bus or bit select, and we read scalar nets only}

test netlist-1.7 {an assign fails} -body {
    read_case and2
} -returnCodes error -result {irvex: and2.v:3: 'assign' is not read in a structural netlist}

test netlist-1.8 {a reg output fails} -body {
    read_case register
} -returnCodes error -result {irvex: register.v:2: 'reg' is not read in a structural netlist}

test netlist-1.9 {an always block fails} -body {
    parse_lines {{module m (input wire a, output wire y);} {always @(a) y = a;} endmodule}
} -returnCodes error -result {irvex: bad.v:2: 'always' is not read in a structural netlist}

test netlist-1.10 {a positional connection fails} -body {
    parse_lines {{module m (input wire a, output wire y);} {INV u1 (a, y);} endmodule}
} -returnCodes error -result {irvex: bad.v:2: instance u1 connects by position, and we read named connections .PIN(NET) only}

test netlist-1.11 {a constant on a pin fails} -body {
    parse_lines {{module m (input wire a, output wire y);} {XOR2 u1 (.A(a), .B(1'b0), .X(y));} endmodule}
} -returnCodes error -result {irvex: bad.v:2: expected a net on pin B of u1, found '1'}

test netlist-1.12 {a second module fails} -body {
    parse_lines {{module m (input wire a, output wire y);} {INV u1 (.A(a), .Y(y));} endmodule {module n ();} endmodule}
} -returnCodes error -result {irvex: bad.v:4: a second module, and we read one module per netlist}

test netlist-1.13 {text after endmodule fails} -body {
    parse_lines {{module m (input wire a, output wire y);} {INV u1 (.A(a), .Y(y));} {endmodule;}}
} -returnCodes error -result {irvex: bad.v:3: ';' after endmodule}

test netlist-1.14 {a missing endmodule fails} -body {
    parse_lines {{module m (input wire a, output wire y);} {INV u1 (.A(a), .Y(y));}}
} -returnCodes error -result {irvex: bad.v:2: expected a declaration, an instance or endmodule, found the end of the file}

test netlist-1.15 {empty text fails} -body {
    parse_lines {}
} -returnCodes error -result {irvex: bad.v:1: expected a module, found the end of the file}

test netlist-1.16 {an open comment fails with its line} -body {
    parse_lines {{module m (input wire a, output wire y);} {} {/* INV u1 (.A(a), .Y(y));} endmodule}
} -returnCodes error -result {irvex: bad.v:3: comment /* is not closed}

test netlist-1.17 {a port without a direction fails} -body {
    parse_lines {{module m (a, b, y);} {input a;} {output y;} {INV u1 (.A(a), .Y(y));} endmodule}
} -returnCodes error -result {irvex: bad.v:1: port b of m has no direction}

test netlist-1.18 {a direction for a name outside the port list fails} -body {
    parse_lines {{module m (a, y);} {input a, b;} {output y;} endmodule}
} -returnCodes error -result {irvex: bad.v:2: input b is not in the port list of m}

test netlist-1.19 {a body direction in a module with a directed header fails} -body {
    parse_lines {{module m (input wire a, output wire y);} {input b;} endmodule}
} -returnCodes error -result {irvex: bad.v:2: input b declared in the body of a module whose header gives the directions}

test netlist-1.20 {a net declared twice fails} -body {
    parse_lines {{module m (input wire a, output wire y);} {wire n;} {wire n;} endmodule}
} -returnCodes error -result {irvex: bad.v:3: net n is declared twice}

test netlist-1.21 {an instance name or a pin given twice fails} -body {
    list [catch {parse_lines {{module m (input wire a, output wire y);} {INV u1 (.A(a), .Y(y));} {INV u1 (.A(a), .Y(y));} endmodule}} first] \
        $first [catch {parse_lines {{module m (input wire a, output wire y);} {INV u1 (.A(a), .A(y));} endmodule}} second] $second
} -result {1 {irvex: bad.v:3: instance u1 appears twice} 1 {irvex: bad.v:2: instance u1 connects pin A twice}}

test netlist-1.22 {a port declared a wire twice in the older style fails} -body {
    parse_lines {{module m (a, y);} {input a; output y;} {wire a;} {wire a;} endmodule}
} -returnCodes error -result {irvex: bad.v:4: net a is declared twice}

test netlist-1.23 {a port list that directs only some ports fails} -body {
    parse_lines {{module m (a, output wire y);} endmodule}
} -returnCodes error -result {irvex: bad.v:1: a port list that gives directions to some ports only}

test netlist-1.24 {a direction holds for the ports after it} -body {
    set design [parse_lines {{module m (input wire a, b, output wire y, z);} endmodule}]
    list [dict get $design inputs] [dict get $design outputs]
} -result {{a b} {y z}}

test netlist-1.25 {an inout port fails} -body {
    parse_lines {{module m (inout wire a);} endmodule}
} -returnCodes error -result {irvex: bad.v:1: 'inout' is not read in a structural netlist}

# MAPPING

test netlist-2.1 {parity4 maps onto kit cells with its pins unchanged} -body {
    set mapped [::irvex::netlist::map [read_case parity4] {XOR2 sg13g2_xor2_1 INV sg13g2_inv_1} ports]
    list [lmap instance [dict get $mapped instances] {dict get $instance type}] [lindex [dict get $mapped instances] 3] \
        [dict get $mapped inputs]
} -result {{sg13g2_xor2_1 sg13g2_xor2_1 sg13g2_xor2_1 sg13g2_inv_1 sg13g2_inv_1 sg13g2_inv_1 sg13g2_inv_1 sg13g2_inv_1} {name u_inv1 type sg13g2_inv_1 pins {A x3 Y n1}} {a0 a1 a2 a3}}

test netlist-2.2 {a type outside the cell map fails with the instance} -body {
    ::irvex::netlist::map [read_case parity4] {XOR2 sg13g2_xor2_1} ports
} -returnCodes error -result {irvex: instance u_inv1: cell INV is not in the cell map (XOR2)}

test netlist-2.3 {a pin the kit cell lacks fails with the instance} -body {
    set design [parse_lines {{module m (input wire a, output wire y);} {INV u1 (.A(a), .Z(y));} endmodule}]
    ::irvex::netlist::map $design {INV sg13g2_inv_1} ports
} -returnCodes error -result {irvex: instance u1: sg13g2_inv_1, which the cell map gives for INV, has no pin Z}

test netlist-2.4 {the real ihp-sg13g2 ports take the mapped parity4} -body {
    set kit [::irvex::kit::load ihp-sg13g2]
    set mapped [::irvex::netlist::map [read_case parity4] {XOR2 sg13g2_xor2_1 INV sg13g2_inv_1} [list ::irvex::kit::ports $kit]]
    lsort -unique [lmap instance [dict get $mapped instances] {dict get $instance type}]
} -result {sg13g2_inv_1 sg13g2_xor2_1}

# CONNECTIVITY

test netlist-3.1 {parity4 and the loop pass the check} -body {
    list [::irvex::netlist::check [read_case parity4] directions] [::irvex::netlist::check [read_case cycle] directions]
} -result {{} {}}

test netlist-3.2 {a net with two cell drivers fails} -body {
    set design [parse_lines {{module m (input wire a, output wire y);} {wire n;} {INV u1 (.A(a), .Y(n));} {INV u2 (.A(a), .Y(n));}
        {INV u3 (.A(n), .Y(y));} endmodule}]
    ::irvex::netlist::check $design directions
} -returnCodes error -result {irvex: net n has 2 drivers: u1/Y, u2/Y}

test netlist-3.3 {a cell that drives an input fails} -body {
    set design [parse_lines {{module m (input wire a, output wire y);} {INV u1 (.A(a), .Y(y));} {INV u2 (.A(y), .Y(a));} endmodule}]
    ::irvex::netlist::check $design directions
} -returnCodes error -result {irvex: net a has 2 drivers: input a, u2/Y}

test netlist-3.4 {an undriven net that a cell reads fails} -body {
    set design [parse_lines {{module m (input wire a, output wire y);} {wire n;} {XOR2 u1 (.A(a), .B(n), .X(y));} endmodule}]
    ::irvex::netlist::check $design directions
} -returnCodes error -result {irvex: net n has no driver, though it feeds u1/B}

test netlist-3.5 {an undriven output fails} -body {
    set design [parse_lines {{module m (input wire a, output wire y, output wire z);} {INV u1 (.A(a), .Y(y));} endmodule}]
    ::irvex::netlist::check $design directions
} -returnCodes error -result {irvex: net z has no driver, though it feeds output z}

test netlist-3.6 {a declared net that nothing drives fails} -body {
    set design [parse_lines {{module m (input wire a, output wire y);} {wire spare;} {INV u1 (.A(a), .Y(y));} endmodule}]
    ::irvex::netlist::check $design directions
} -returnCodes error -result {irvex: net spare has no driver}

test netlist-3.7 {an undeclared net fails} -body {
    ::irvex::netlist::check [read_case implicit] directions
} -returnCodes error -result {irvex: instance u1: net n1 on pin X is not declared}

test netlist-3.8 {an unconnected cell pin fails} -body {
    set design [parse_lines {{module m (input wire a, output wire y);} {XOR2 u1 (.A(a), .X(y));} endmodule}]
    ::irvex::netlist::check $design directions
} -returnCodes error -result {irvex: instance u1: pin B of XOR2 is not connected}

test netlist-3.9 {a pin without a direction fails} -body {
    set design [parse_lines {{module m (input wire a, output wire y);} {INV u1 (.A(a), .Y(y), .Q(a));} endmodule}]
    ::irvex::netlist::check $design directions
} -returnCodes error -result {irvex: instance u1: INV has no signal pin Q}

# ORDER

test netlist-4.1 {parity4 in topological order} -body {
    ::irvex::netlist::order [read_case parity4] directions
} -result {u_xor1 u_xor2 u_xor3 u_inv1 u_inv2 u_inv3 u_inv4 u_inv5}

test netlist-4.2 {instances listed from the output back come out drivers first} -body {
    ::irvex::netlist::order [read_case shuffled] directions
} -result {u_xor1 u_xor2 u_xor3 u_inv1 u_inv2 u_inv3 u_inv4 u_inv5}

test netlist-4.3 {a loop fails with its instances from the first listed} -body {
    ::irvex::netlist::order [read_case cycle] directions
} -returnCodes error -result {irvex: a loop runs through instances u_xor1, u_inv1}

test netlist-4.4 {the same loop listed the other way round} -body {
    set design [parse_lines {{module m (input wire a, output wire y);} {wire x, n;} {INV u_inv1 (.A(x), .Y(n));}
        {XOR2 u_xor1 (.A(a), .B(n), .X(x));} {INV u_inv2 (.A(n), .Y(y));} endmodule}]
    ::irvex::netlist::order $design directions
} -returnCodes error -result {irvex: a loop runs through instances u_inv1, u_xor1}

test netlist-4.5 {an instance that feeds itself fails} -body {
    set design [parse_lines {{module m (input wire a, output wire y);} {XOR2 u1 (.A(a), .B(y), .X(y));} endmodule}]
    ::irvex::netlist::order $design directions
} -returnCodes error -result {irvex: a loop runs through instances u1}

# WRITING

test netlist-5.1 {the written netlist reads back the same} -body {
    set mapped [::irvex::netlist::map [read_case shuffled] {XOR2 sg13g2_xor2_1 INV sg13g2_inv_1} ports]
    set path [file join [temporaryDirectory] shuffled.v]
    ::irvex::netlist::write $mapped $path
    expr {[::irvex::netlist::parse [::irvex::read_file $path] $path] eq $mapped}
} -result 1

test netlist-5.2 {OpenSTA links the written parity4 without warning} -body {
    set kit [::irvex::kit::load ihp-sg13g2]
    set mapped [::irvex::netlist::map [read_case parity4] {XOR2 sg13g2_xor2_1 INV sg13g2_inv_1} [list ::irvex::kit::ports $kit]]
    set netlist [file join [temporaryDirectory] parity4.v]
    ::irvex::netlist::write $mapped $netlist
    set script [file join [temporaryDirectory] link.tcl]
    ::irvex::write_file $script [join [list "read_liberty $sample" "read_verilog $netlist" "link_design parity4" \
        {puts "instances [llength [get_cells *]] ports [llength [get_ports *]]"}] \n]\n
    set output [run sta -no_init -exit $script]
    concat [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}] \
        [lsearch -all -inline -regexp [split $output \n] {^instances }]
} -result {{instances 8 ports 5}}

# LOGIC SIMULATION

test netlist-6.1 {parity4 against hand-worked vectors} -body {
    set design [read_case parity4]
    list [::irvex::netlist::simulate $design functions {a0 1 a1 0 a2 1 a3 1}] \
        [dict get [::irvex::netlist::simulate $design functions {a3 0 a2 0 a1 0 a0 0}] y]
} -result {{a0 1 a1 0 a2 1 a3 1 x1 1 x2 0 x3 1 n1 0 n2 1 n3 0 n4 1 y 0} 1}

test netlist-6.2 {the shuffled listing simulates in topological order} -body {
    ::irvex::netlist::simulate [read_case shuffled] functions {a0 1 a1 0 a2 1 a3 1}
} -result {a0 1 a1 0 a2 1 a3 1 x1 1 x2 0 x3 1 n1 0 n2 1 n3 0 n4 1 y 0}

test netlist-6.3 {a missing input value fails} -body {
    ::irvex::netlist::simulate [read_case parity4] functions {a0 1 a1 0 a2 1}
} -returnCodes error -result {irvex: no value for input a3}

test netlist-6.4 {a value other than 0 or 1 fails} -body {
    ::irvex::netlist::simulate [read_case parity4] functions {a0 1 a1 0 a2 1 a3 x}
} -returnCodes error -result {irvex: input a3 has value 'x', not 0 or 1}

test netlist-6.5 {a value for a name that is no input fails} -body {
    ::irvex::netlist::simulate [read_case parity4] functions {a0 1 a1 0 a2 1 a3 1 y 0}
} -returnCodes error -result {irvex: y is not an input of parity4}

# SIDE INPUTS

test netlist-7.1 {a0 rising through three positive XORs holds every B low} -body {
    ::irvex::netlist::sensitise [read_case parity4] functions a0 \
        [edges_along a0 rise [concat {u_xor1/A u_xor1/X + u_xor2/A u_xor2/X + u_xor3/A u_xor3/X +} $inverters] y]
} -result {inputs {a1 0 a2 0 a3 0} sides {u_xor1/B 0 u_xor2/B 0 u_xor3/B 0}}

test netlist-7.2 {a0 falling through three positive XORs holds every B low} -body {
    ::irvex::netlist::sensitise [read_case parity4] functions a0 \
        [edges_along a0 fall [concat {u_xor1/A u_xor1/X + u_xor2/A u_xor2/X + u_xor3/A u_xor3/X +} $inverters] y]
} -result {inputs {a1 0 a2 0 a3 0} sides {u_xor1/B 0 u_xor2/B 0 u_xor3/B 0}}

test netlist-7.3 {a negative first XOR holds its B high} -body {
    ::irvex::netlist::sensitise [read_case parity4] functions a0 \
        [edges_along a0 rise [concat {u_xor1/A u_xor1/X - u_xor2/A u_xor2/X + u_xor3/A u_xor3/X +} $inverters] y]
} -result {inputs {a1 1 a2 0 a3 0} sides {u_xor1/B 1 u_xor2/B 0 u_xor3/B 0}}

test netlist-7.4 {a negative second XOR after a positive first holds only its own B high} -body {
    ::irvex::netlist::sensitise [read_case parity4] functions a0 \
        [edges_along a0 fall [concat {u_xor1/A u_xor1/X + u_xor2/A u_xor2/X - u_xor3/A u_xor3/X +} $inverters] y]
} -result {inputs {a1 0 a2 1 a3 0} sides {u_xor1/B 0 u_xor2/B 1 u_xor3/B 0}}

test netlist-7.5 {two vectors from a2 agree at u_xor2/A} -body {
    ::irvex::netlist::sensitise [read_case parity4] functions a2 \
        [edges_along a2 rise [concat {u_xor2/B u_xor2/X + u_xor3/A u_xor3/X +} $inverters] y]
} -result {inputs {a0 0 a1 0 a3 0} sides {u_xor2/A 0 u_xor3/B 0}}

test netlist-7.6 {the first vector counts the first input as the most significant, in both input orders} -body {
    set edges [edges_along a2 rise [concat {u_xor2/B u_xor2/X - u_xor3/A u_xor3/X +} $inverters] y]
    set design [read_case parity4]
    set forward [::irvex::netlist::sensitise $design functions a2 $edges]
    dict set design inputs [lreverse [dict get $design inputs]]
    list $forward [::irvex::netlist::sensitise $design functions a2 $edges]
} -result {{inputs {a0 0 a1 1 a3 0} sides {u_xor2/A 1 u_xor3/B 0}} {inputs {a3 0 a1 0 a0 1} sides {u_xor2/A 1 u_xor3/B 0}}}

test netlist-7.7 {edges that no vector gives fail} -body {
    ::irvex::netlist::sensitise [read_case parity4] functions a0 {a0 rise u_xor1/A rise u_xor1/X rise u_xor2/A fall}
} -returnCodes error -result {irvex: no vector of the other inputs of parity4 gives a0 rise along the path}

test netlist-7.8 {kept vectors that differ at side pins fail} -body {
    ::irvex::netlist::sensitise [read_case xor3] functions a {a rise u_xor1/A rise u_xor1/X rise y rise}
} -returnCodes error -result {irvex: the vectors that give a rise along the path differ at side pins u_xor1/B, u_xor1/C}

test netlist-7.9 {a side pin that toggles with the start fails} -body {
    ::irvex::netlist::sensitise [read_case reconverge] functions a {a rise u_and1/A rise u_and1/X rise y rise}
} -returnCodes error -result {irvex: side pin u_and1/B toggles with a rise, so it has no level to hold}

test netlist-7.10 {twelve other inputs are tried in full} -body {
    ::irvex::netlist::sensitise [chain 13] functions a0 [chain_path 13]
} -result {inputs {a1 0 a2 0 a3 0 a4 0 a5 0 a6 0 a7 0 a8 0 a9 0 a10 0 a11 0 a12 0} sides {u1/B 0 u2/B 0 u3/B 0 u4/B 0 u5/B 0 u6/B 0 u7/B 0 u8/B 0 u9/B 0 u10/B 0 u11/B 0 u12/B 0}}

test netlist-7.11 {thirteen other inputs are too many vectors} -body {
    ::irvex::netlist::sensitise [chain 14] functions a0 [chain_path 14]
} -returnCodes error -result {irvex: chain14 has 13 inputs besides a0, too many vectors to try (at most 12 inputs)}

test netlist-7.12 {a start that is no input fails} -body {
    ::irvex::netlist::sensitise [read_case parity4] functions x1 {x1 rise u_xor2/A rise}
} -returnCodes error -result {irvex: x1 is not an input of parity4}

test netlist-7.13 {a path that begins elsewhere than its start fails} -body {
    ::irvex::netlist::sensitise [read_case parity4] functions a0 {a1 rise u_xor1/B rise}
} -returnCodes error -result {irvex: the path begins at a1, not at its start a0}

test netlist-7.14 {a garbled edge list fails} -body {
    set design [read_case parity4]
    list [catch {::irvex::netlist::sensitise $design functions a0 {a0 rise u_xor1/A}} odd] $odd \
        [catch {::irvex::netlist::sensitise $design functions a0 {a0 rise u_xor1/A up}} word] $word
} -result {1 {irvex: the path 'a0 rise u_xor1/A' is not a list of pins, each with rise or fall} 1 {irvex: the path gives u_xor1/A the edge 'up', neither rise nor fall}}

test netlist-7.15 {a pin that the netlist lacks fails} -body {
    ::irvex::netlist::sensitise [read_case parity4] functions a0 {a0 rise u_xor1/C rise}
} -returnCodes error -result {irvex: the path names u_xor1/C, which is no connected pin of parity4}

test netlist-7.16 {a netlist with no other input has one empty vector} -body {
    set design [parse_lines {{module m (input wire a, output wire y);} {INV u1 (.A(a), .Y(y));} endmodule}]
    ::irvex::netlist::sensitise $design functions a {a rise u1/A rise u1/Y fall y fall}
} -result {inputs {} sides {}}

foreach file {shuffled.v parity4.v link.tcl} {
    file delete [file join [temporaryDirectory] $file]
}
cleanupTests
file delete -force [temporaryDirectory]
