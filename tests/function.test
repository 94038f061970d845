package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]

# Count the first pin as the most significant bit of the truth table.
proc truth {text pins} {
    set tree [::irvex::function::parse $text]
    set count [llength $pins]
    set table {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        set bit [expr {$count - 1}]
        foreach pin $pins {
            dict set values $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        append table [::irvex::function::eval $tree $values]
    }
    return $table
}

# OPERATORS

test operator-1.1 {prefix and postfix not} -body {
    list [::irvex::function::parse !A] [::irvex::function::parse A'] [::irvex::function::parse "!A'"]
} -result {{not {pin A}} {not {pin A}} {not {not {pin A}}}}

test operator-1.2 {and as &, * and juxtaposition} -body {
    list [::irvex::function::parse A&B] [::irvex::function::parse A*B] [::irvex::function::parse "A B"] \
        [::irvex::function::parse (A)(B)]
} -result {{and {pin A} {pin B}} {and {pin A} {pin B}} {and {pin A} {pin B}} {and {pin A} {pin B}}}

test operator-1.3 {or as | and +, xor as ^} -body {
    list [::irvex::function::parse A|B] [::irvex::function::parse A+B] [::irvex::function::parse A^B]
} -result {{or {pin A} {pin B}} {or {pin A} {pin B}} {xor {pin A} {pin B}}}

test operator-1.4 {constants, brackets and pin names with digits} -body {
    list [::irvex::function::parse 0] [::irvex::function::parse 1] [::irvex::function::parse ((A1))] \
        [::irvex::function::parse "TE_B & A\[0\]"]
} -result {{const 0} {const 1} {pin A1} {and {pin TE_B} {pin {A[0]}}}}

# PRECEDENCE

test precedence-1.1 {and binds tighter than or} -body {
    list [::irvex::function::parse "A | B & C"] [::irvex::function::parse "A & B + C"]
} -result {{or {pin A} {and {pin B} {pin C}}} {or {and {pin A} {pin B}} {pin C}}}

test precedence-1.2 {xor binds tighter than and} -body {
    list [::irvex::function::parse "A & B ^ C"] [::irvex::function::parse "A ^ B & C"]
} -result {{and {pin A} {xor {pin B} {pin C}}} {and {xor {pin A} {pin B}} {pin C}}}

test precedence-1.3 {not binds tighter than xor} -body {
    list [::irvex::function::parse "!A ^ B"] [::irvex::function::parse "A ^ B'"]
} -result {{xor {not {pin A}} {pin B}} {xor {pin A} {not {pin B}}}}

test precedence-1.4 {juxtaposition is an and below xor and above or} -body {
    list [::irvex::function::parse "A B ^ C"] [::irvex::function::parse "A B + C"] [::irvex::function::parse "A' B'"]
} -result {{and {pin A} {xor {pin B} {pin C}}} {or {and {pin A} {pin B}} {pin C}} {and {not {pin A}} {not {pin B}}}}

test precedence-1.5 {postfix not of a bracket and left association} -body {
    list [::irvex::function::parse "(A + B)'"] [::irvex::function::parse "A + B + C"]
} -result {{not {or {pin A} {pin B}}} {or {or {pin A} {pin B}} {pin C}}}

# EVALUATION

test eval-1.1 {kit functions against their truth tables} -body {
    list [truth "(A&!B) | (!A&B)" {A B}] [truth "(!A1&!B1) | (!A2&!B1)" {A1 A2 B1}] \
        [truth "(A0&!S) | (A1&S)" {A0 A1 S}] [truth "(A&B) | (A&CIN) | (B&CIN)" {A B CIN}] \
        [truth "(A^B)" {A B}] [truth "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)" {A B CIN}]
} -result {0110 10101000 00011011 00010111 0110 01101001}

test eval-1.2 {constants and every operator} -body {
    list [truth "A & 1" A] [truth "A | 1" A] [truth "A ^ 1" A] [truth "A + 0" A] [truth "A' * B" {A B}] \
        [truth "A B + C'" {A B C}]
} -result {01 11 10 01 0100 10101011}

test eval-2.1 {a missing pin fails} -body {
    ::irvex::function::eval [::irvex::function::parse "A & B"] {A 1}
} -returnCodes error -match glob -result {irvex: no value for pin B}

test eval-2.2 {a value other than 0 or 1 fails} -body {
    ::irvex::function::eval [::irvex::function::parse "A & B"] {A 1 B 2}
} -returnCodes error -match glob -result {irvex: pin B has value '2', not 0 or 1}

# INPUTS AND TEXT

test inputs-1.1 {sorted unique pin names} -body {
    ::irvex::function::inputs [::irvex::function::parse "(S & B) | !S & A1 | A0 ^ B & 1"]
} -result {A0 A1 B S}

test text-1.1 {canonical text} -body {
    list [::irvex::function::text [::irvex::function::parse "(A&!B) | (!A&B)"]] \
        [::irvex::function::text [::irvex::function::parse "(A+B)' C"]] \
        [::irvex::function::text [::irvex::function::parse "A&(B&C)"]]
} -result {{A & !B | !A & B} {!(A | B) & C} {A & (B & C)}}

test text-1.2 {text parses back to the same tree} -body {
    set failures {}
    foreach text {"A B ^ C + !D" "(A|B)^(C&D)" "!(A^B)'" "A&(B|C)&D" "A^(B^C)" "1 + A 0"} {
        set tree [::irvex::function::parse $text]
        if {[::irvex::function::parse [::irvex::function::text $tree]] ne $tree} {
            lappend failures $text
        }
    }
    return $failures
} -result {}

# VERILOG

# Truth table of a Verilog condition in Tcl expr, whose operators bind as Verilog's do
proc verilog_truth {text pins} {
    set expression [regsub -all {([A-Za-z_][A-Za-z0-9_]*) == 1'b([01])} $text {$value(\1) == \2}]
    set expression [regsub -all {1'b([01])} $expression {\1}]
    set count [llength $pins]
    set table {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set bit [expr {$count - 1}]
        foreach pin $pins {
            set value($pin) [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        append table [expr $expression]
    }
    return $table
}

test verilog-1.1 {a literal becomes a comparison} -body {
    lmap text {!B B B' !!B} {::irvex::function::verilog [::irvex::function::parse $text]}
} -result {{B == 1'b0} {B == 1'b1} {B == 1'b0} {B == 1'b1}}

test verilog-1.2 {a product of two literals in kit style} -body {
    lmap text {"(A1 * !A2)" "!A1&A2" "A1' A2'"} {::irvex::function::verilog [::irvex::function::parse $text]}
} -result {{A1 == 1'b1 && A2 == 1'b0} {A1 == 1'b0 && A2 == 1'b1} {A1 == 1'b0 && A2 == 1'b0}}

test verilog-1.3 {trees that are no product bracket every mixed operand} -body {
    lmap text {"A&!B | !A&B" "A & (B | !C)" "A ^ !B" "!(A & B)" "(A ^ B) & C" "!A | 1"} {
        ::irvex::function::verilog [::irvex::function::parse $text]
    }
} -result {{(A == 1'b1 && B == 1'b0) || (A == 1'b0 && B == 1'b1)} {A == 1'b1 && (B == 1'b1 || C == 1'b0)} {(A == 1'b1) ^ (B == 1'b0)} {!(A == 1'b1 && B == 1'b1)} {((A == 1'b1) ^ (B == 1'b1)) && C == 1'b1} {A == 1'b0 || 1'b1}}

test verilog-1.4 {the Verilog form has the truth table of the function} -body {
    set failures {}
    foreach {text pins} {
        "(A&!B) | (!A&B)" {A B}  "!(C & (B | A))" {A B C}  "A ^ B ^ !C" {A B C}  "(A0&!S) | (A1&S)" {A0 A1 S}
        "!(A ^ B) + C'" {A B C}  "(A1 * !A2)" {A1 A2}  "A & 0 | B" {A B}
    } {
        set verilog [::irvex::function::verilog [::irvex::function::parse $text]]
        if {[verilog_truth $verilog $pins] ne [truth $text $pins]} {
            lappend failures $text
        }
    }
    return $failures
} -result {}

test verilog-2.1 {a garbled condition fails in the parser} -body {
    ::irvex::function::verilog [::irvex::function::parse "!B &"]
} -returnCodes error -result {irvex: function '!B &': operand missing at the end}

test verilog-2.2 {a garbled tree fails} -body {
    lmap tree {{nand {pin A} {pin B}} {and {pin A}} {const 2} {not {pin}} {}} {
        list [catch {::irvex::function::verilog $tree} message] $message
    }
} -result {{1 {irvex: not a function tree: nand {pin A} {pin B}}} {1 {irvex: not a function tree: and {pin A}}} {1 {irvex: not a function tree: const 2}} {1 {irvex: not a function tree: pin}} {1 {irvex: not a function tree: }}}

# GARBLED FUNCTIONS

foreach {number text message} {
    1  ""        {empty function}
    2  "   "     {empty function}
    3  "A &"     {*operand missing at the end}
    4  "& A"     {*operand missing before '&'}
    5  "(A"      {*missing ')'}
    6  "A)"      {*unexpected ')'}
    7  "A + + B" {*operand missing before '+'}
    8  "A # B"   {*unexpected character '#'}
    9  "2"       {*bad constant '2'}
    10 "!"       {*operand missing at the end}
    11 "'A"      {*operand missing before '''}
    12 "A ^"     {*operand missing at the end}
    13 "()"      {*operand missing before ')'}
    14 "A (B"    {*missing ')'}
} {
    test garbled-1.$number "garbled function '$text' fails" -body {
        ::irvex::function::parse $text
    } -returnCodes error -match glob -result "irvex: $message"
}

cleanupTests
