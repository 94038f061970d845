namespace eval ::irvex::function {
    variable precedence {or 1 and 2 xor 3 not 4 pin 5 const 5}
    variable symbols {or " | " and " & " xor " ^ "}
    variable verilog_symbols {or " || " and " && " xor " ^ "}
}

# PARSING

# Bind operators as OpenSTA does, with ^ above & and juxtaposition, so a
# function means the same here as in STA.
proc ::irvex::function::parse {text} {
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_.\[\]]*|[0-9]+|[!'&*|+^()]|[^\sA-Za-z0-9_!'&*|+^()]} $text] {
        if {[regexp {^[0-9]} $token] && $token ni {0 1}} {
            ::irvex::fail PARSE "function '$text': bad constant '$token'"
        }
        if {![regexp {^(?:[A-Za-z_0-9]|[!'&*|+^()])} $token]} {
            ::irvex::fail PARSE "function '$text': unexpected character '$token'"
        }
        lappend tokens $token
    }
    if {[llength $tokens] == 0} {
        ::irvex::fail PARSE "empty function"
    }

    set position 0
    set tree [Or $text $tokens position]
    if {$position < [llength $tokens]} {
        ::irvex::fail PARSE "function '$text': unexpected '[lindex $tokens $position]'"
    }
    return $tree
}

proc ::irvex::function::Or {text tokens position_name} {
    upvar 1 $position_name position
    set tree [And $text $tokens position]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set tree [list or $tree [And $text $tokens position]]
    }
    return $tree
}

proc ::irvex::function::And {text tokens position_name} {
    upvar 1 $position_name position
    set tree [Xor $text $tokens position]
    while 1 {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + ^ ) '}} {
            break
        }
        set tree [list and $tree [Xor $text $tokens position]]
    }
    return $tree
}

proc ::irvex::function::Xor {text tokens position_name} {
    upvar 1 $position_name position
    set tree [Not $text $tokens position]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set tree [list xor $tree [Not $text $tokens position]]
    }
    return $tree
}

proc ::irvex::function::Not {text tokens position_name} {
    upvar 1 $position_name position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        return [list not [Not $text $tokens position]]
    }

    # Operand or bracketed group
    incr position
    if {$token eq "("} {
        set tree [Or $text $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            ::irvex::fail PARSE "function '$text': missing ')'"
        }
        incr position
    } elseif {$token in {0 1}} {
        set tree [list const $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set tree [list pin $token]
    } elseif {$token eq ""} {
        ::irvex::fail PARSE "function '$text': operand missing at the end"
    } else {
        ::irvex::fail PARSE "function '$text': operand missing before '$token'"
    }

    # Postfix not
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

# EVALUATION

proc ::irvex::function::eval {tree values} {
    switch -- [lindex $tree 0] {
        const {
            return [lindex $tree 1]
        }
        pin {
            set name [lindex $tree 1]
            if {![dict exists $values $name]} {
                ::irvex::fail ARGS "no value for pin $name"
            }
            set value [dict get $values $name]
            if {$value ni {0 1}} {
                ::irvex::fail ARGS "pin $name has value '$value', not 0 or 1"
            }
            return $value
        }
        not {
            return [expr {1 - [eval [lindex $tree 1] $values]}]
        }
        and {
            return [expr {[eval [lindex $tree 1] $values] & [eval [lindex $tree 2] $values]}]
        }
        or {
            return [expr {[eval [lindex $tree 1] $values] | [eval [lindex $tree 2] $values]}]
        }
        xor {
            return [expr {[eval [lindex $tree 1] $values] ^ [eval [lindex $tree 2] $values]}]
        }
    }
    ::irvex::fail ARGS "not a function tree: $tree"
}

proc ::irvex::function::inputs {tree} {
    lsort -unique [Pins $tree]
}

proc ::irvex::function::Pins {tree} {
    switch -- [lindex $tree 0] {
        pin {
            return [list [lindex $tree 1]]
        }
        const {
            return {}
        }
    }
    set pins {}
    foreach operand [lrange $tree 1 end] {
        lappend pins {*}[Pins $operand]
    }
    return $pins
}

# TEXT

proc ::irvex::function::text {tree} {
    variable precedence
    variable symbols
    set kind [lindex $tree 0]
    switch -- $kind {
        const - pin {
            return [lindex $tree 1]
        }
        not {
            set operand [lindex $tree 1]
            set inner [text $operand]
            if {[dict get $precedence [lindex $operand 0]] < [dict get $precedence not]} {
                set inner ($inner)
            }
            return !$inner
        }
    }

    # Bracket operands of lower precedence and a right operand of equal
    # precedence, so the text parses back to the same tree.
    lassign $tree kind left right
    set level [dict get $precedence $kind]
    set left_text [text $left]
    if {[dict get $precedence [lindex $left 0]] < $level} {
        set left_text ($left_text)
    }
    set right_text [text $right]
    if {[dict get $precedence [lindex $right 0]] <= $level} {
        set right_text ($right_text)
    }
    return $left_text[dict get $symbols $kind]$right_text
}

# VERILOG

# Pin and value of a literal, or nothing for any other tree
proc ::irvex::function::Literal {tree} {
    switch -- [lindex $tree 0] {
        pin {
            if {[llength $tree] == 2 && [lindex $tree 1] ne ""} {
                return [list [lindex $tree 1] 1]
            }
        }
        not {
            if {[llength $tree] == 2} {
                set literal [Literal [lindex $tree 1]]
                if {$literal ne ""} {
                    return [list [lindex $literal 0] [expr {1 - [lindex $literal 1]}]]
                }
            }
        }
    }
    return ""
}

# Text and kind of one tree
proc ::irvex::function::Verilog {tree} {
    variable verilog_symbols
    set literal [Literal $tree]
    if {$literal ne ""} {
        lassign $literal pin value
        return [list "$pin == 1'b$value" compare]
    }

    set kind [lindex $tree 0]
    if {$kind eq "const" && [llength $tree] == 2 && [lindex $tree 1] in {0 1}} {
        return [list "1'b[lindex $tree 1]" const]
    }
    if {$kind eq "not" && [llength $tree] == 2} {
        lassign [Verilog [lindex $tree 1]] inner inner_kind
        if {$inner_kind in {and or xor}} {
            set inner ($inner)
        }
        return [list !$inner not]
    }
    if {$kind ni {and or xor} || [llength $tree] != 3} {
        ::irvex::fail ARGS "not a function tree: $tree"
    }

    # Bracket every operand of another operator, and a comparison under ^,
    # even where Verilog precedence would not need it, so that the text
    # reads without those rules.
    set texts {}
    foreach operand [lrange $tree 1 2] {
        lassign [Verilog $operand] text operand_kind
        if {($operand_kind in {and or xor} && $operand_kind ne $kind) || ($kind eq "xor" && $operand_kind eq "compare")} {
            set text ($text)
        }
        lappend texts $text
    }
    list [join $texts [dict get $verilog_symbols $kind]] $kind
}

# Verilog form of a condition, as sdf_cond takes it
proc ::irvex::function::verilog {tree} {
    lindex [Verilog $tree] 0
}
