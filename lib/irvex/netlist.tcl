namespace eval ::irvex::netlist {
    # Words that begin a construct we do not read
    variable keywords {
        always and assign buf bufif0 bufif1 defparam function generate genvar initial inout integer localparam logic
        nand nor not notif0 notif1 or parameter primitive real reg specify supply0 supply1 task tri wand wor xnor xor
    }

    # The side-input search simulates every vector of the other inputs twice, so it takes a bounded count of them.
    variable most_inputs 12
}

# READING

proc ::irvex::netlist::parse {text path} {
    set tokens [Tokens [Strip $text $path]]
    set position 0

    # Header
    Expect module "a module"
    set module [Name "a module name"]
    set module_line [Line]
    set ports {}
    set style ""
    set declared [dict create]
    if {[Peek] eq "("} {
        incr position
        set direction ""
        while {[Peek] ne ")"} {
            if {[Peek] in {input output}} {
                if {$style eq "plain"} {
                    Fail "a port list that gives directions to some ports only"
                }
                set style ansi
                set direction [Peek]
                incr position
                if {[Peek] eq "wire"} {
                    incr position
                }
            } elseif {$style eq ""} {
                set style plain
            }
            set port [Name "a port name"]
            if {$port in $ports} {
                Fail "port $port is listed twice" 1
            }
            lappend ports $port
            if {$style eq "ansi"} {
                dict set declared $port $direction
            }
            if {[Peek] ne ","} {
                break
            }
            incr position
            if {[Peek] eq ")"} {
                Fail "a port list that ends in ','"
            }
        }
        Expect ")" "',' or ')' in the port list"
    }
    Expect ";" "';' after the port list"

    # Declarations and instances
    set wires {}
    set port_wires [dict create]
    set instances {}
    set names {}
    while {[Peek] ne "endmodule"} {
        set word [Peek]
        if {$word eq "module"} {
            Fail "a module inside module $module"
        }
        if {$word in {input output wire}} {
            incr position
            if {$word ne "wire" && [Peek] eq "wire"} {
                incr position
            }
            while 1 {
                set net [Name "a net name"]
                if {$word eq "wire"} {
                    # The older style may declare a port a wire as well.
                    if {$net in $ports && $style eq "plain" && ![dict exists $port_wires $net]} {
                        dict set port_wires $net 1
                    } elseif {[dict exists $declared $net] || $net in $ports} {
                        Fail "net $net is declared twice" 1
                    } else {
                        lappend wires $net
                        dict set declared $net wire
                    }
                } elseif {$style eq "ansi"} {
                    Fail "$word $net declared in the body of a module whose header gives the directions" 1
                } elseif {$net ni $ports} {
                    Fail "$word $net is not in the port list of $module" 1
                } elseif {[dict exists $declared $net]} {
                    Fail "net $net is declared twice" 1
                } else {
                    dict set declared $net $word
                }
                if {[Peek] ne ","} {
                    break
                }
                incr position
            }
            Expect ";" "',' or ';' in the $word declaration"
            continue
        }

        # Instance
        set type [Name "a declaration, an instance or endmodule"]
        set name [Name "an instance name after $type"]
        if {$name in $names} {
            Fail "instance $name appears twice" 1
        }
        Expect "(" "'(' after instance $name"
        set pins [dict create]
        while {[Peek] ne ")"} {
            if {[Peek] ne "."} {
                Fail "instance $name connects by position, and we read named connections .PIN(NET) only"
            }
            incr position
            set pin [Name "a pin name of $name"]
            if {[dict exists $pins $pin]} {
                Fail "instance $name connects pin $pin twice" 1
            }
            Expect "(" "'(' after pin $pin of $name"
            dict set pins $pin [Name "a net on pin $pin of $name"]
            Expect ")" "')' after the net on pin $pin of $name"
            if {[Peek] ne ","} {
                break
            }
            incr position
            if {[Peek] eq ")"} {
                Fail "instance $name ends its connections in ','"
            }
        }
        Expect ")" "',' or ')' in the connections of $name"
        Expect ";" "';' after instance $name"
        lappend names $name
        lappend instances [dict create name $name type $type pins $pins]
    }
    incr position

    # Nothing after endmodule
    if {[Peek] eq "module"} {
        Fail "a second module, and we read one module per netlist"
    }
    if {$position < [llength $tokens] - 1} {
        Fail "'[Peek]' after endmodule"
    }

    # Ports by direction
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {![dict exists $declared $port]} {
            ::irvex::fail PARSE "$path:$module_line: port $port of $module has no direction"
        }
        if {[dict get $declared $port] eq "input"} {
            lappend inputs $port
        } else {
            lappend outputs $port
        }
    }
    dict create module $module inputs $inputs outputs $outputs wires $wires instances $instances
}

# Blank out comments, keeping their line breaks so that errors give the right line
proc ::irvex::netlist::Strip {text path} {
    set result ""
    while {[regexp -indices {//|/\*} $text found]} {
        set first [lindex $found 0]
        append result [string range $text 0 [expr {$first - 1}]]
        if {[string range $text $first [expr {$first + 1}]] eq "//"} {
            set end [string first \n $text $first]
            if {$end < 0} {
                set text ""
                break
            }
        } else {
            set end [string first */ $text [expr {$first + 2}]]
            if {$end < 0} {
                set line [expr {[regexp -all \n $result] + 1}]
                ::irvex::fail PARSE "$path:$line: comment /* is not closed"
            }
            append result " " [string repeat \n [regexp -all \n [string range $text $first $end]]]
            incr end 2
        }
        set text [string range $text $end end]
    }
    append result $text
}

# Words and single characters with their line numbers, ending in an empty token on the last line
proc ::irvex::netlist::Tokens {text} {
    set tokens {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*|[0-9]+|\S} $line] {
            lappend tokens [list $token $number]
        }
    }
    lappend tokens [list "" [expr {max($number, 1)}]]
}

# Parser steps, which work on the caller's tokens, position and path
proc ::irvex::netlist::Peek {} {
    upvar 1 tokens tokens position position
    lindex $tokens $position 0
}

proc ::irvex::netlist::Line {} {
    upvar 1 tokens tokens position position
    lindex $tokens [expr {$position - 1}] 1
}

# The line of the current token, or of one taken already
proc ::irvex::netlist::Fail {message {back 0}} {
    upvar 1 tokens tokens position position path path
    ::irvex::fail PARSE "$path:[lindex $tokens [expr {$position - $back}] 1]: $message"
}

proc ::irvex::netlist::Expect {word expected} {
    upvar 1 tokens tokens position position path path
    if {[lindex $tokens $position 0] ne $word} {
        Unexpected $path [lindex $tokens $position] $expected
    }
    incr position
}

proc ::irvex::netlist::Name {expected} {
    variable keywords
    upvar 1 tokens tokens position position path path
    set token [lindex $tokens $position]
    set word [lindex $token 0]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $word] || $word in $keywords || $word in {module endmodule input output wire}} {
        Unexpected $path $token $expected
    }
    incr position
    return $word
}

proc ::irvex::netlist::Unexpected {path token expected} {
    variable keywords
    lassign $token word line
    if {$word eq ""} {
        ::irvex::fail PARSE "$path:$line: expected $expected, found the end of the file"
    }
    if {$word eq "\["} {
        ::irvex::fail PARSE "$path:$line: a bus or bit select, and we read scalar nets only"
    }
    if {$word in $keywords} {
        ::irvex::fail PARSE "$path:$line: '$word' is not read in a structural netlist"
    }
    ::irvex::fail PARSE "$path:$line: expected $expected, found '$word'"
}

# MAPPING

proc ::irvex::netlist::map {design cell_map ports_of} {
    set ports [dict create]
    set mapped {}
    foreach instance [dict get $design instances] {
        set name [dict get $instance name]
        set type [dict get $instance type]
        if {![dict exists $cell_map $type]} {
            ::irvex::fail NETLIST "instance $name: cell $type is not in the cell map ([join [dict keys $cell_map] {, }])"
        }
        set cell [dict get $cell_map $type]
        if {![dict exists $ports $cell]} {
            dict set ports $cell [{*}$ports_of $cell]
        }
        foreach pin [dict keys [dict get $instance pins]] {
            if {$pin ni [dict get $ports $cell]} {
                ::irvex::fail NETLIST "instance $name: $cell, which the cell map gives for $type, has no pin $pin"
            }
        }
        dict set instance type $cell
        lappend mapped $instance
    }
    dict set design instances $mapped
}

# CONNECTIVITY

proc ::irvex::netlist::check {design directions_of} {
    set nets [concat [dict get $design inputs] [dict get $design outputs] [dict get $design wires]]
    set drivers [dict create]
    set readers [dict create]
    foreach net $nets {
        dict set drivers $net {}
        dict set readers $net {}
    }
    foreach net [dict get $design inputs] {
        dict lappend drivers $net "input $net"
    }
    foreach net [dict get $design outputs] {
        dict lappend readers $net "output $net"
    }

    # Cell pins
    set directions [dict create]
    foreach instance [dict get $design instances] {
        set name [dict get $instance name]
        set type [dict get $instance type]
        if {![dict exists $directions $type]} {
            dict set directions $type [{*}$directions_of $type]
        }
        set pins [dict get $instance pins]
        dict for {pin net} $pins {
            if {![dict exists $directions $type $pin]} {
                ::irvex::fail NETLIST "instance $name: $type has no signal pin $pin"
            }
            if {$net ni $nets} {
                ::irvex::fail NETLIST "instance $name: net $net on pin $pin is not declared"
            }
            switch -- [dict get $directions $type $pin] {
                input {
                    dict lappend readers $net $name/$pin
                }
                output {
                    dict lappend drivers $net $name/$pin
                }
                default {
                    ::irvex::fail NETLIST "instance $name: pin $pin of $type is [dict get $directions $type $pin], neither input nor output"
                }
            }
        }
        foreach pin [dict keys [dict get $directions $type]] {
            if {![dict exists $pins $pin]} {
                ::irvex::fail NETLIST "instance $name: pin $pin of $type is not connected"
            }
        }
    }

    # One driver per net
    foreach net $nets {
        set count [llength [dict get $drivers $net]]
        if {$count == 0} {
            set read [dict get $readers $net]
            ::irvex::fail NETLIST "net $net has no driver[expr {[llength $read] ? ", though it feeds [join $read {, }]" : ""}]"
        }
        if {$count > 1} {
            ::irvex::fail NETLIST "net $net has $count drivers: [join [dict get $drivers $net] {, }]"
        }
    }
}

# Instance names, each after the instances that drive its inputs
proc ::irvex::netlist::order {design directions_of} {
    set directions [dict create]
    set source [dict create]
    foreach instance [dict get $design instances] {
        set type [dict get $instance type]
        if {![dict exists $directions $type]} {
            dict set directions $type [{*}$directions_of $type]
        }
        dict for {pin net} [dict get $instance pins] {
            if {[dict exists $directions $type $pin] && [dict get $directions $type $pin] eq "output"} {
                dict set source $net [dict get $instance name]
            }
        }
    }

    # Driving instances of each instance
    set waiting {}
    set needs [dict create]
    foreach instance [dict get $design instances] {
        set name [dict get $instance name]
        set type [dict get $instance type]
        set drivers {}
        dict for {pin net} [dict get $instance pins] {
            if {[dict exists $directions $type $pin] && [dict get $directions $type $pin] eq "output"} {
                continue
            }
            if {[dict exists $source $net] && [dict get $source $net] ni $drivers} {
                lappend drivers [dict get $source $net]
            }
        }
        dict set needs $name $drivers
        lappend waiting $name
    }

    # Place each ready instance in netlist order
    set result {}
    set placed [dict create]
    while {[llength $waiting] > 0} {
        set left {}
        foreach name $waiting {
            set ready 1
            foreach driver [dict get $needs $name] {
                if {![dict exists $placed $driver]} {
                    set ready 0
                    break
                }
            }
            if {$ready} {
                lappend result $name
                dict set placed $name 1
            } else {
                lappend left $name
            }
        }
        if {[llength $left] == [llength $waiting]} {
            ::irvex::fail NETLIST "a loop runs through instances [join [Loop $left $needs] {, }]"
        }
        set waiting $left
    }
    return $result
}

# Walk back through unplaced drivers until an instance repeats, then give the loop in signal order from its
# first-listed instance
proc ::irvex::netlist::Loop {waiting needs} {
    set walk {}
    set name [lindex $waiting 0]
    while {$name ni $walk} {
        lappend walk $name
        foreach driver [dict get $needs $name] {
            if {$driver in $waiting} {
                set name $driver
                break
            }
        }
    }
    set loop [lreverse [lrange $walk [lsearch -exact $walk $name] end]]
    set first [lindex [lsort -command [list ::irvex::netlist::Listed $waiting] $loop] 0]
    set at [lsearch -exact $loop $first]
    concat [lrange $loop $at end] [lrange $loop 0 [expr {$at - 1}]]
}

proc ::irvex::netlist::Listed {names left right} {
    expr {[lsearch -exact $names $left] - [lsearch -exact $names $right]}
}

# WRITING

proc ::irvex::netlist::write {design path} {
    set inputs [dict get $design inputs]
    set outputs [dict get $design outputs]
    set lines [list "module [dict get $design module] ([join [concat $inputs $outputs] {, }]);"]
    foreach net $inputs {
        lappend lines "    input $net;"
    }
    foreach net $outputs {
        lappend lines "    output $net;"
    }
    foreach net [dict get $design wires] {
        lappend lines "    wire $net;"
    }
    lappend lines ""
    foreach instance [dict get $design instances] {
        set connections [lmap {pin net} [dict get $instance pins] {string cat . $pin ( $net )}]
        lappend lines "    [dict get $instance type] [dict get $instance name] ([join $connections {, }]);"
    }
    lappend lines endmodule
    ::irvex::write_file $path [join $lines \n]\n
}

# LOGIC SIMULATION

proc ::irvex::netlist::simulate {design functions_of values} {
    Evaluate $design [Sequence $design $functions_of] $values
}

# Instances in topological order, each as its name, pins and output functions
proc ::irvex::netlist::Sequence {design functions_of} {
    set functions [dict create]
    set directions [dict create]
    foreach instance [dict get $design instances] {
        set type [dict get $instance type]
        if {[dict exists $functions $type]} {
            continue
        }
        set trees [{*}$functions_of $type]
        dict set functions $type $trees
        dict set directions $type {}
        dict for {output tree} $trees {
            foreach pin [::irvex::function::inputs $tree] {
                dict set directions $type $pin input
            }
        }
        foreach output [dict keys $trees] {
            dict set directions $type $output output
        }
    }
    set instances [dict create]
    foreach instance [dict get $design instances] {
        dict set instances [dict get $instance name] $instance
    }
    lmap name [order $design [list dict get $directions]] {
        set instance [dict get $instances $name]
        list $name [dict get $instance pins] [dict get $functions [dict get $instance type]]
    }
}

proc ::irvex::netlist::Evaluate {design sequence values} {
    set inputs [dict get $design inputs]
    dict for {name value} $values {
        if {$name ni $inputs} {
            ::irvex::fail ARGS "$name is not an input of [dict get $design module]"
        }
    }
    set nets [dict create]
    foreach input $inputs {
        if {![dict exists $values $input]} {
            ::irvex::fail ARGS "no value for input $input"
        }
        set value [dict get $values $input]
        if {$value ni {0 1}} {
            ::irvex::fail ARGS "input $input has value '$value', not 0 or 1"
        }
        dict set nets $input $value
    }
    foreach step $sequence {
        lassign $step name pins functions
        set levels [dict create]
        dict for {pin net} $pins {
            if {[dict exists $nets $net]} {
                dict set levels $pin [dict get $nets $net]
            }
        }
        dict for {output tree} $functions {
            if {![dict exists $pins $output]} {
                continue
            }
            if {[catch {::irvex::function::eval $tree $levels} level]} {
                ::irvex::fail ARGS "instance $name: [regsub {^irvex: } $level {}]"
            }
            dict set nets [dict get $pins $output] $level
        }
    }
    return $nets
}

# SIDE INPUTS OF A PATH

proc ::irvex::netlist::sensitise {design functions_of start edges} {
    variable most_inputs
    set module [dict get $design module]
    set inputs [dict get $design inputs]
    if {$start ni $inputs} {
        ::irvex::fail ARGS "$start is not an input of $module"
    }
    if {[llength $edges] == 0 || [llength $edges] % 2} {
        ::irvex::fail ARGS "the path '$edges' is not a list of pins, each with rise or fall"
    }
    if {[lindex $edges 0] ne $start} {
        ::irvex::fail ARGS "the path begins at [lindex $edges 0], not at its start $start"
    }
    set instances [dict create]
    foreach instance [dict get $design instances] {
        dict set instances [dict get $instance name] $instance
    }

    # Nets and levels after the edge along the path
    set points {}
    set path_pins [dict create]
    foreach {point edge} $edges {
        if {$edge ni {rise fall}} {
            ::irvex::fail ARGS "the path gives $point the edge '$edge', neither rise nor fall"
        }
        if {[regexp {^(.+)/([^/]+)$} $point -> name pin]} {
            if {![dict exists $instances $name pins $pin]} {
                ::irvex::fail ARGS "the path names $point, which is no connected pin of $module"
            }
            lappend points [dict get $instances $name pins $pin] [expr {$edge eq "rise"}]
            dict lappend path_pins $name $pin
        } elseif {$point in $inputs || $point in [dict get $design outputs]} {
            lappend points $point [expr {$edge eq "rise"}]
        } else {
            ::irvex::fail ARGS "the path names $point, which is no pin or port of $module"
        }
    }
    set sequence [Sequence $design $functions_of]

    # Side pins of the path's cells
    set steps [dict create]
    foreach step $sequence {
        dict set steps [lindex $step 0] [lrange $step 1 end]
    }
    set sides {}
    dict for {name listed} $path_pins {
        lassign [dict get $steps $name] pins functions
        dict for {pin net} $pins {
            if {![dict exists $functions $pin] && $pin ni $listed} {
                lappend sides $name/$pin $net
            }
        }
    }

    # Every vector of the other inputs
    set others [lsearch -all -inline -exact -not $inputs $start]
    set count [llength $others]
    if {$count > $most_inputs} {
        ::irvex::fail ARGS "$module has $count inputs besides $start, too many vectors to try (at most $most_inputs inputs)"
    }
    set start_edge [lindex $edges 1]
    set low [expr {$start_edge eq "rise" ? 0 : 1}]
    set kept_count 0
    set seen [dict create]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values [dict create]
        set bit [expr {$count - 1}]
        foreach input $others {
            dict set values $input [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        set before [Evaluate $design $sequence [dict merge $values [list $start $low]]]
        set after [Evaluate $design $sequence [dict merge $values [list $start [expr {1 - $low}]]]]
        set kept 1
        foreach {net level} $points {
            if {[dict get $before $net] == [dict get $after $net] || [dict get $after $net] != $level} {
                set kept 0
                break
            }
        }
        if {!$kept} {
            continue
        }
        if {[incr kept_count] == 1} {
            set first $values
        }
        foreach {label net} $sides {
            if {[dict get $before $net] != [dict get $after $net]} {
                ::irvex::fail NETLIST "side pin $label toggles with $start $start_edge, so it has no level to hold"
            }
            dict set seen $label [dict get $before $net] 1
        }
    }
    if {$kept_count == 0} {
        ::irvex::fail NETLIST "no vector of the other inputs of $module gives $start $start_edge along the path"
    }

    # One level per side pin
    set differing {}
    set levels [dict create]
    foreach {label net} $sides {
        set found [dict keys [dict get $seen $label]]
        if {[llength $found] > 1} {
            lappend differing $label
        }
        dict set levels $label [lindex $found 0]
    }
    if {[llength $differing] > 0} {
        ::irvex::fail NETLIST "the vectors that give $start $start_edge along the path differ at side pins [join $differing {, }]"
    }
    dict create inputs $first sides $levels
}
