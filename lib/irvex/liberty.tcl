namespace eval ::irvex::liberty {
    # Caches by normalized path
    variable files
    variable headers
    variable cells
    array set files {}
    array set headers {}
    array set cells {}

    # Match the opening of an unterminated comment or string and a stray
    # backslash last, so the parser reports them instead of skipping them.
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|\\[ \t]*\r?\n|[{}();:,]|(?:[^\s{}();:,"\\/]|/(?!\*))+|/\*|"|\\}

    variable threshold_names {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }

    variable prefixes {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6 G 1e9}
}

# PARSING

proc ::irvex::liberty::parse {text {first_line 1}} {
    set source [list text $text offset 0 first_line $first_line label ""]
    lindex [Statements $text $source 0] 0
}

# Line number of an error
proc ::irvex::liberty::LineAt {source index} {
    set offset [dict get $source offset]
    if {[dict exists $source variable]} {
        upvar #0 [dict get $source variable] whole
    } else {
        set whole [dict get $source text]
    }
    set before [string range $whole 0 [expr {$offset + $index - 1}]]
    expr {[dict get $source first_line] + [regexp -all {\n} $before]}
}

proc ::irvex::liberty::SyntaxError {source index message} {
    set line [LineAt $source $index]
    set label [dict get $source label]
    if {$label ne ""} {
        ::irvex::fail PARSE "$label line $line: $message"
    }
    ::irvex::fail PARSE "line $line: $message"
}

proc ::irvex::liberty::Unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [regsub -all {\\[ \t]*\r?\n} [string range $token 1 end-1] {}]
    }
    return $token
}

# Stop after the first top-level statement when first_only is set, so the
# text that follows a cell group is never parsed.
proc ::irvex::liberty::Statements {text source first_only} {
    variable token_pattern

    # Tokens and their positions
    set tokens {}
    set positions {}
    foreach range [regexp -all -inline -indices $token_pattern $text] {
        lassign $range first last
        set token [string range $text $first $last]
        switch -glob -- $token {
            "/\\**" {
                if {[string length $token] < 4} {
                    SyntaxError $source $first "unterminated comment"
                }
                continue
            }
            "\\\\*" {
                if {$token eq "\\"} {
                    SyntaxError $source $first "stray backslash"
                }
                continue
            }
            "\"" {
                SyntaxError $source $first "unterminated string"
            }
        }
        lappend tokens $token
        lappend positions $first
    }
    set count [llength $tokens]

    # Statements and groups
    set stack {}
    set body {}
    set i 0
    while {$i < $count} {
        set token [lindex $tokens $i]
        set position [lindex $positions $i]

        if {$token eq "\}"} {
            if {[llength $stack] == 0} {
                SyntaxError $source $position "unbalanced '\}'"
            }
            lassign [lindex $stack end] parent name arguments
            set stack [lrange $stack 0 end-1]
            set group [list type group name $name args $arguments body $body]
            set body $parent
            lappend body $group
            incr i
            if {$first_only && [llength $stack] == 0} {
                return [list $body $i]
            }
            continue
        }

        if {$token in {"\{" ( ) : ; ,} || [string index $token 0] eq "\""} {
            SyntaxError $source $position "unexpected '$token'"
        }
        set name $token
        set next [lindex $tokens [expr {$i + 1}]]

        if {$next eq ":"} {
            set value [lindex $tokens [expr {$i + 2}]]
            if {$i + 2 >= $count || $value in {"\{" "\}" ( ) : ; ,}} {
                SyntaxError $source $position "attribute $name has no value"
            }
            if {[lindex $tokens [expr {$i + 3}]] ne ";"} {
                SyntaxError $source $position "missing ';' after attribute $name"
            }
            lappend body [list type simple name $name value [Unquote $value]]
            incr i 4
            if {$first_only && [llength $stack] == 0} {
                return [list $body $i]
            }
            continue
        }

        if {$next ne "("} {
            SyntaxError $source $position "expected ':' or '(' after $name"
        }

        # Argument list
        set arguments {}
        set j [expr {$i + 2}]
        set expect_value 1
        while 1 {
            if {$j >= $count} {
                SyntaxError $source $position "unclosed '(' after $name"
            }
            set argument [lindex $tokens $j]
            incr j
            if {$argument eq ")"} {
                break
            }
            if {$argument eq ","} {
                if {$expect_value} {
                    SyntaxError $source $position "empty argument of $name"
                }
                set expect_value 1
                continue
            }
            if {$argument in {"\{" "\}" ( : ;} || !$expect_value} {
                SyntaxError $source $position "bad argument list of $name"
            }
            lappend arguments [Unquote $argument]
            set expect_value 0
        }
        if {$expect_value && [llength $arguments] > 0} {
            SyntaxError $source $position "empty argument of $name"
        }

        set after [lindex $tokens $j]
        if {$after eq ";"} {
            lappend body [list type complex name $name args $arguments]
            set i [expr {$j + 1}]
            if {$first_only && [llength $stack] == 0} {
                return [list $body $i]
            }
        } elseif {$after eq "\{"} {
            lappend stack [list $body $name $arguments $position]
            set body {}
            set i [expr {$j + 1}]
        } else {
            SyntaxError $source $position "missing ';' after $name (...)"
        }
    }

    if {[llength $stack] > 0} {
        lassign [lindex $stack end] parent name arguments position
        SyntaxError $source $position "group $name ([join $arguments {, }]) is not closed"
    }
    list $body $i
}

# STATEMENT ACCESS

proc ::irvex::liberty::Simple {statements name {default ""}} {
    foreach statement $statements {
        if {[dict get $statement type] eq "simple" && [dict get $statement name] eq $name} {
            return [dict get $statement value]
        }
    }
    return $default
}

proc ::irvex::liberty::Find {statements type name} {
    set found {}
    foreach statement $statements {
        if {[dict get $statement type] eq $type && [dict get $statement name] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

proc ::irvex::liberty::Numbers {label text} {
    set numbers {}
    foreach field [split $text ", \t\n"] {
        if {$field eq ""} {
            continue
        }
        if {![string is double -strict $field]} {
            ::irvex::fail PARSE "$label: not a number: '$field'"
        }
        lappend numbers $field
    }
    return $numbers
}

# Unit text in SI
proc ::irvex::liberty::UnitScale {label text base} {
    variable prefixes
    if {![regexp {^\s*([-+0-9.eE]+)\s*([A-Za-z]*)\s*$} $text -> number unit]
            || ![string is double -strict $number]} {
        ::irvex::fail PARSE "$label: cannot read unit '$text'"
    }
    set length [string length $base]
    if {[string length $unit] < $length
            || ![string equal -nocase [string range $unit end-[expr {$length - 1}] end] $base]} {
        ::irvex::fail PARSE "$label: unit '$text' is not in $base"
    }
    set prefix [string range $unit 0 end-$length]
    if {![dict exists $prefixes $prefix]} {
        ::irvex::fail PARSE "$label: unknown prefix in unit '$text'"
    }
    expr {$number * [dict get $prefixes $prefix]}
}

# FILE ACCESS

proc ::irvex::liberty::forget {{path ""}} {
    variable files
    variable headers
    variable cells
    if {$path eq ""} {
        array unset files
        array unset headers
        array unset cells
        return
    }
    set key [file normalize $path]
    array unset files $key
    array unset headers $key
    foreach name [array names cells] {
        if {[lindex $name 0] eq $key} {
            unset cells($name)
        }
    }
}

proc ::irvex::liberty::Text {key} {
    variable files
    if {![info exists files($key)]} {
        set files($key) [::irvex::read_file $key]
    }
    return ::irvex::liberty::files($key)
}

# Read the header in blocks up to the first cell group, so the cell data
# of a large library is never loaded for it.
proc ::irvex::liberty::HeaderText {key} {
    variable files
    if {[info exists files($key)]} {
        set text $files($key)
        if {![regexp -indices -line {^\s*cell\s*\(} $text found]} {
            ::irvex::fail PARSE "$key: no cell group"
        }
        return [string range $text 0 [lindex $found 0]-1]
    }

    if {![file readable $key]} {
        ::irvex::fail FILE "cannot read $key"
    }
    set channel [open $key r]
    set text ""
    set searched 0
    while 1 {
        set block [read $channel 65536]
        append text $block
        set start [expr {max(0, [string last "\n" $text [expr {$searched - 1}]])}]
        if {[regexp -indices -line -start $start {^\s*cell\s*\(} $text found]} {
            close $channel
            return [string range $text 0 [lindex $found 0]-1]
        }
        set searched [string length $text]
        if {[eof $channel]} {
            close $channel
            ::irvex::fail PARSE "$key: no cell group"
        }
    }
}

# HEADER

proc ::irvex::liberty::read_header {path} {
    variable headers
    variable threshold_names

    set key [file normalize $path]
    if {[info exists headers($key)]} {
        return $headers($key)
    }

    set text [HeaderText $key]
    set source [list text $text offset 0 first_line 1 label $key]
    lassign [Statements "$text\n\}" $source 1] statements
    set library [lindex $statements 0]
    if {[llength $statements] != 1 || [dict get $library type] ne "group"
            || [dict get $library name] ne "library"} {
        ::irvex::fail PARSE "$key: the file does not begin with a library group"
    }
    set body [dict get $library body]
    set header [dict create library [lindex [dict get $library args] 0]]

    # Units in SI
    set text_units {}
    foreach {name base required} {
        time_unit s 1 voltage_unit V 1 current_unit A 1
        leakage_power_unit W 1 pulling_resistance_unit ohm 0
    } {
        set value [Simple $body $name]
        if {$value eq ""} {
            if {$required} {
                ::irvex::fail PARSE "$key: missing $name"
            }
            dict set header $name ""
            continue
        }
        dict set header $name [UnitScale "$key $name" $value $base]
        dict set text_units $name $value
    }
    set load [lindex [Find $body complex capacitive_load_unit] 0]
    if {$load eq ""} {
        ::irvex::fail PARSE "$key: missing capacitive_load_unit"
    }
    set arguments [dict get $load args]
    if {[llength $arguments] != 2} {
        ::irvex::fail PARSE "$key: capacitive_load_unit needs a number and a unit"
    }
    lassign $arguments number unit
    dict set header capacitance_unit [UnitScale "$key capacitive_load_unit" "$number[string tolower $unit]" f]
    dict set text_units capacitive_load_unit $arguments
    dict set header text_units $text_units

    # Threshold percentages
    set thresholds {}
    foreach name $threshold_names {
        set value [Simple $body $name]
        if {$value eq ""} {
            ::irvex::fail PARSE "$key: missing $name"
        }
        if {![string is double -strict $value]} {
            ::irvex::fail PARSE "$key: $name is not a number: '$value'"
        }
        dict set thresholds $name $value
    }
    dict set header thresholds $thresholds

    set derate [Simple $body slew_derate_from_library 1.0]
    if {![string is double -strict $derate]} {
        ::irvex::fail PARSE "$key: slew_derate_from_library is not a number: '$derate'"
    }
    dict set header slew_derate $derate

    # Table templates
    set templates {}
    foreach group [Find $body group lu_table_template] {
        set name [lindex [dict get $group args] 0]
        set template {}
        foreach statement [dict get $group body] {
            set attribute [dict get $statement name]
            if {[string match variable_? $attribute] && [dict get $statement type] eq "simple"} {
                dict set template $attribute [dict get $statement value]
            } elseif {[string match index_? $attribute] && [dict get $statement type] eq "complex"} {
                dict set template $attribute [Numbers "$key template $name $attribute" [join [dict get $statement args] ,]]
            }
        }
        dict set templates $name $template
    }
    dict set header templates $templates

    foreach name {delay_model default_max_transition} {
        set value [Simple $body $name]
        if {$value ne ""} {
            dict set header $name $value
        }
    }

    set headers($key) $header
    return $header
}

# CELLS

# Search for the plain cell name and match the group header only around each
# hit, which keeps a cell of a large library quick to find.
proc ::irvex::liberty::CellOffset {variable cell} {
    upvar #0 $variable text
    set escaped [regsub -all {[][{}()*+?.\\^$|]} $cell {\\&}]
    set pattern [string map [list NAME $escaped] {(?:^|[^A-Za-z0-9_])cell\s*\(\s*("?)NAME\1\s*\)\s*\{}]
    set start 0
    while {[set hit [string first $cell $text $start]] >= 0} {
        set start [expr {$hit + 1}]
        set first [expr {max(0, $hit - 40)}]
        set window [string range $text $first [expr {$hit + [string length $cell] + 20}]]
        if {[regexp -indices $pattern $window whole]} {
            return [expr {$first + [string first cell $window [lindex $whole 0]]}]
        }
    }
    return -1
}

proc ::irvex::liberty::read_cell {path cell} {
    variable cells

    set key [file normalize $path]
    if {[info exists cells([list $key $cell])]} {
        return $cells([list $key $cell])
    }

    set variable [Text $key]
    upvar #0 $variable text
    set offset [CellOffset $variable $cell]
    if {$offset < 0} {
        ::irvex::fail CELL "no cell $cell in $key"
    }

    # Cell group range
    if {[regexp -indices -line -start [expr {$offset + 4}] {^\s*cell\s*\(} $text next]} {
        set end [expr {[lindex $next 0] - 1}]
    } else {
        set end [string length $text]
    }
    set source [list variable $variable offset $offset first_line 1 label $key]
    lassign [Statements [string range $text $offset $end] $source 1] statements
    set group [lindex $statements 0]

    set body [dict get $group body]
    set result [dict create name $cell area [Simple $body area] footprint [Simple $body cell_footprint]]
    foreach statement $body {
        if {[dict get $statement type] eq "group" && [dict get $statement name] in {bus bundle}} {
            ::irvex::fail CELL "$cell: [dict get $statement name] groups are not supported"
        }
    }

    # Power pins
    set pg_pins {}
    foreach group [Find $body group pg_pin] {
        set pg_pin [list name [lindex [dict get $group args] 0]]
        foreach attribute {pg_type voltage_name related_bias_pin physical_connection} {
            dict set pg_pin $attribute [Simple [dict get $group body] $attribute]
        }
        lappend pg_pins $pg_pin
    }
    dict set result pg_pins $pg_pins

    # Signal pins
    set pins {}
    foreach group [Find $body group pin] {
        set pin_body [dict get $group body]
        set pin [dict create]
        foreach attribute {direction function three_state related_power_pin related_ground_pin} {
            dict set pin $attribute [Simple $pin_body $attribute]
        }
        set timing {}
        foreach arc_group [Find $pin_body group timing] {
            foreach arc [Arcs $key $cell $arc_group] {
                lappend timing $arc
            }
        }
        dict set pin timing $timing
        foreach name [dict get $group args] {
            dict set pins $name $pin
        }
    }
    dict set result pins $pins

    set cells([list $key $cell]) $result
    return $result
}

# Arcs of a timing group
proc ::irvex::liberty::Arcs {key cell group} {
    set body [dict get $group body]
    set arc [dict create]
    foreach attribute {timing_sense timing_type when} {
        dict set arc $attribute [Simple $body $attribute]
    }

    # Index of first table
    set table ""
    foreach name {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint} {
        set table [lindex [Find $body group $name] 0]
        if {$table ne ""} {
            break
        }
    }
    dict set arc template ""
    dict set arc index_1 {}
    dict set arc index_2 {}
    if {$table ne ""} {
        set template [lindex [dict get $table args] 0]
        dict set arc template $template
        foreach index {index_1 index_2} {
            set statement [lindex [Find [dict get $table body] complex $index] 0]
            if {$statement ne ""} {
                dict set arc $index [Numbers "$key $cell $index" [join [dict get $statement args] ,]]
            } elseif {$template ne "scalar"} {
                set templates [dict get [read_header $key] templates]
                if {[dict exists $templates $template $index]} {
                    dict set arc $index [dict get $templates $template $index]
                }
            }
        }
    }

    set related [Simple $body related_pin]
    if {[llength $related] == 0} {
        ::irvex::fail PARSE "$key $cell: timing group without related_pin"
    }
    set arcs {}
    foreach pin $related {
        lappend arcs [dict merge [list related_pin $pin] $arc]
    }
    return $arcs
}
