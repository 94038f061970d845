package require json

namespace eval ::irvex::pending {
    # ACCURACY GATES
    # Match rows to gates by key and never by their words, so a miss fails however it is worded. While a
    # gate is not built, the one row named in it stands for it.
    variable gates {
        extracted-median {
            about "median error against the kit's tables on extracted netlists, 10 %"
            checks {reference goals:kit_median_error_*} names {*extracted*}
            configuration sky130-extracted.toml row irvex:kit:extracted
        }
        kit-median {
            about "median error against the kit's tables, 25 %"
            checks {reference goals:kit_median_error_*}
        }
        arcs {
            about "table entries against fresh ngspice, on and between grid points, 5 % or 2 ps"
            checks {arcs}
        }
        unseen-points {
            about "fitted T_s at points the fit never saw, worst 5 % or 2 ps"
            tests fit.test row irvex:fit:alpha-power
        }
        whole-paths {
            about "whole-path arrival, STA against SPICE, 10 %"
            tests path.test row irvex:path:command
        }
        noise-p {
            about "analytic against simulated p, 0.03 absolute"
            tests noise.test row irvex:noise:playback
        }
    }

    # Signoff checks
    variable signoff_checks {
        lock logic liberty arcs reference spec rebuilt goals faults
        drc abutment lvs pex lef original routed
    }
}

# ROWS

# Rows of signoff/pending
proc ::irvex::pending::parse {text path} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            ::irvex::fail PARSE "$path:$number: a row is a key and a reason: '$line'"
        }
        if {![regexp {^[A-Za-z0-9_.*-]+(:[^:\s]+)+$} $key]} {
            ::irvex::fail PARSE "$path:$number: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        lappend rows [list $key [string trim $reason] $number]
    }
    return $rows
}

# GATE CASES

# Split words as the Tcl parser does but substitute nothing, so a test file is read without running it.
proc ::irvex::pending::words {command} {
    set words {}
    set length [string length $command]
    set i 0
    while 1 {
        while {$i < $length && ([string is space [string index $command $i]]
                || [string range $command $i $i+1] eq "\\\n")} {
            incr i [expr {[string index $command $i] eq "\\" ? 2 : 1}]
        }
        if {$i >= $length} {
            return $words
        }
        set first [string index $command $i]
        set j [expr {$first in {\{ \"} ? $i + 1 : $i}]
        set braces [expr {$first eq "\{"}]
        set brackets 0
        while 1 {
            if {$j >= $length} {
                if {$braces > 0 || $brackets > 0 || $first eq "\""} {
                    ::irvex::fail PARSE "a word is not closed: '[string range $command $i $i+40]'"
                }
                break
            }
            set character [string index $command $j]
            if {$character eq "\\"} {
                incr j 2
                continue
            }
            if {$first eq "\{"} {
                if {$character eq "\{"} {
                    incr braces
                } elseif {$character eq "\}" && [incr braces -1] == 0} {
                    break
                }
            } elseif {$brackets > 0 && $braces > 0} {
                if {$character eq "\{"} {
                    incr braces
                } elseif {$character eq "\}"} {
                    incr braces -1
                }
            } elseif {$character eq "\["} {
                incr brackets
            } elseif {$character eq "\]" && $brackets > 0} {
                incr brackets -1
            } elseif {$character eq "\{" && $brackets > 0} {
                incr braces
            } elseif {$brackets == 0 && (($first eq "\"" && $character eq "\"") || ($first ne "\"" && [string is space $character]))} {
                break
            }
            incr j
        }
        if {$first in {\{ \"}} {
            lappend words [string range $command $i+1 $j-1]
            set i [expr {$j + 1}]
        } else {
            lappend words [string range $command $i $j-1]
            set i $j
        }
    }
}

# Gate cases by file
proc ::irvex::pending::gate_cases {folder} {
    set cases [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder -type f *.test]] {
        set file [file tail $path]
        dict set cases $file {}
        set command ""
        set number 0
        foreach line [split [::irvex::read_file $path] \n] {
            incr number
            append command $line \n
            if {![info complete $command]} {
                continue
            }
            if {[regexp {^\s*test\s} $command]} {
                if {[catch {words $command} words]} {
                    ::irvex::fail PARSE "$path:$number: $words"
                }
                set position [lsearch -exact $words -constraints]
                if {$position > 0 && "gate" in [split [lindex $words $position+1]]} {
                    dict lappend cases $file [lindex $words 1]
                }
            }
            set command ""
        }
        if {[string trim $command] ne ""} {
            ::irvex::fail PARSE "$path: ends inside an unfinished command"
        }
    }
    return $cases
}

# Whether a gate is built
proc ::irvex::pending::gate_built {gate context} {
    if {[dict exists $gate configuration]} {
        return [file exists [file join [dict get $context signoff] [dict get $gate configuration]]]
    }
    if {[dict exists $gate tests]} {
        set file [dict get $gate tests]
        return [expr {[dict exists $context cases $file] && [llength [dict get $context cases $file]] > 0}]
    }
    return 1
}

# Gate named by a key
proc ::irvex::pending::gate_of {key context} {
    variable gates
    set fields [split $key :]
    set name [lindex $fields 0]
    set check [join [lrange $fields 1 end] :]
    if {$name eq "test"} {
        lassign [lrange $fields 1 end] file case
        if {![dict exists $context cases $file] || $case ni [dict get $context cases $file]} {
            return ""
        }
        dict for {gate data} $gates {
            if {[dict exists $data tests] && [dict get $data tests] eq $file} {
                return $gate
            }
        }
        return gate-case
    }
    dict for {gate data} $gates {
        if {![dict exists $data checks]} {
            continue
        }
        set names [expr {[dict exists $data names] ? [dict get $data names] : "*"}]
        if {![string match $names $name]} {
            continue
        }
        foreach pattern [dict get $data checks] {
            if {[string match $pattern $check] || [string match $pattern:* $check]} {
                return $gate
            }
        }
    }
    return ""
}

# RUN PARTS

# Arcs of each library cell
proc ::irvex::pending::library_parts {path} {
    set tree [::irvex::liberty::parse [::irvex::read_file $path]]
    set parts [dict create]
    foreach cell [::irvex::library::groups [dict get [lindex $tree 0] body] cell] {
        set arcs {}
        foreach pin [::irvex::library::groups [dict get $cell body] pin] {
            foreach timing [::irvex::library::groups [dict get $pin body] timing] {
                lappend arcs [::irvex::library::attribute [dict get $timing body] related_pin]-[lindex [dict get $pin args] 0]
            }
        }
        dict set parts [lindex [dict get $cell args] 0] [lsort -unique $arcs]
    }
    return $parts
}

# Worst arcs item by part
proc ::irvex::pending::side_figures {path} {
    if {![file exists $path]} {
        ::irvex::fail FILE "no side sign-off report $path"
    }
    if {[catch {::json::json2dict [::irvex::read_file $path]} report]} {
        ::irvex::fail PARSE "$path is not a signoff report: $report"
    }
    if {![dict exists $report checks arcs items]} {
        ::irvex::fail PARSE "$path has no arcs items"
    }
    set figures [dict create]
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item name] || ![dict exists $item status]} {
            ::irvex::fail PARSE "$path: an arcs item without a name or status"
        }
        lassign [split [dict get $item name] /] cell corner kind
        set part $cell/$corner
        if {![dict exists $figures $part]} {
            dict set figures $part [dict create passed 1 share -1.0 error "" item ""]
        }
        if {[dict get $item status] ne "pass"} {
            dict set figures $part passed 0
        }
        if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps]} {
            continue
        }
        set table [dict get $item table_ps]
        set nearest ""
        foreach value [dict get $item ngspice_ps] {
            if {$nearest eq "" || abs($table - $value) < abs($table - $nearest)} {
                set nearest $value
            }
        }
        if {![::irvex::table::finite $table] || ![::irvex::table::finite $nearest] || $nearest == 0} {
            ::irvex::fail PARSE "$path: item [dict get $item name] has no usable table_ps or ngspice_ps"
        }
        set share [::irvex::table::arcs_share [expr {$table * 1e-12}] [expr {$nearest * 1e-12}]]
        if {$share > [dict get $figures $part share]} {
            dict set figures $part share $share
            dict set figures $part error [expr {100.0 * ($table - $nearest) / $nearest}]
            dict set figures $part item [join [lrange [split [dict get $item name] /] 2 end] /]
        }
    }
    return $figures
}

# CONFIGURATIONS

# Blanks, line ends and comments
proc ::irvex::pending::toml_blank {text index} {
    while {[regexp -start $index {\A(\s+|#[^\n]*)} $text skipped]} {
        incr index [string length $skipped]
    }
    return $index
}

# A value cut off by the end of the text is coded TOML OPEN, so the caller reads on to the next line.
proc ::irvex::pending::toml_unexpected {character where} {
    if {$character eq ""} {
        return -code error -errorcode {TOML OPEN} "$where is not closed"
    }
    return -code error -errorcode {TOML GARBLED} "'$character' in $where"
}

# One TOML value as the value and the index after it
proc ::irvex::pending::toml_value {text index} {
    set first [string index $text $index]
    if {$first eq ""} {
        toml_unexpected "" "a value"
    }
    if {[string is space $first]} {
        return -code error -errorcode {TOML GARBLED} "a value is missing"
    }
    if {$first eq "\""} {
        if {![regexp -start $index {\A"((?:[^"\\\n]|\\.)*)"} $text whole content]} {
            return -code error -errorcode {TOML GARBLED} "a string is not closed on its line"
        }
        return [list [subst -nocommands -novariables $content] [expr {$index + [string length $whole]}]]
    }
    if {$first eq "'"} {
        if {![regexp -start $index {\A'([^'\n]*)'} $text whole content]} {
            return -code error -errorcode {TOML GARBLED} "a string is not closed on its line"
        }
        return [list $content [expr {$index + [string length $whole]}]]
    }
    if {$first eq "\["} {
        set values {}
        set index [toml_blank $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\]"} {
            lassign [toml_value $text $index] value index
            lappend values $value
            set index [toml_blank $text $index]
            set next [string index $text $index]
            if {$next eq ","} {
                set index [toml_blank $text [expr {$index + 1}]]
            } elseif {$next ne "\]"} {
                toml_unexpected $next "an array"
            }
        }
        return [list $values [expr {$index + 1}]]
    }
    if {$first eq "\{"} {
        set table [dict create]
        set index [toml_blank $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\}"} {
            if {![regexp -start $index {\A([A-Za-z0-9_-]+|"[^"\n]*")\s*=\s*} $text whole key]} {
                toml_unexpected [string index $text $index] "an inline table"
            }
            lassign [toml_value $text [expr {$index + [string length $whole]}]] value index
            dict set table [string trim $key \"] $value
            set index [toml_blank $text $index]
            set next [string index $text $index]
            if {$next eq ","} {
                set index [toml_blank $text [expr {$index + 1}]]
            } elseif {$next ne "\}"} {
                toml_unexpected $next "an inline table"
            }
        }
        return [list $table [expr {$index + 1}]]
    }
    if {![regexp -start $index {\A[^\s,\]\}#]+} $text word]} {
        toml_unexpected $first "a value"
    }
    if {![regexp {^[A-Za-z0-9_.:+-]+$} $word]} {
        return -code error -errorcode {TOML GARBLED} "'$word' is no value"
    }
    list $word [expr {$index + [string length $word]}]
}

# Keys of a TOML file as far as signoff's configurations use it. A [table] becomes a dictionary under its name,
# an [[array]] a list of them, and each value a string, list or dictionary.
proc ::irvex::pending::toml {text path} {
    set values [dict create]
    set table ""
    set array 0
    set statement ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$statement eq ""} {
            set start $number
            set trimmed [string trim $line]
            if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
                continue
            }
            if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $trimmed -> table]} {
                set array 1
                dict lappend values $table [dict create]
                continue
            }
            if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $trimmed -> table]} {
                set array 0
                if {[dict exists $values $table]} {
                    ::irvex::fail PARSE "$path:$number: \[$table\] comes twice"
                }
                dict set values $table [dict create]
                continue
            }
        }
        append statement $line \n
        if {![regexp {^\s*([A-Za-z0-9_.-]+|"[^"\n]*")[ \t]*=[ \t]*(.*)$} $statement -> key rest]} {
            ::irvex::fail PARSE "$path:$start: '[string trim $line]' is no key = value, \[table\] or \[\[table\]\]"
        }
        try {
            lassign [toml_value $rest 0] value index
        } trap {TOML OPEN} {} {
            continue
        } trap {TOML} {message} {
            ::irvex::fail PARSE "$path:$start: $message"
        }
        if {![regexp {^[ \t]*(#[^\n]*)?\s*$} [string range $rest $index end]]} {
            ::irvex::fail PARSE "$path:$start: the value of $key is followed by '[string trim [string range $rest $index end]]'"
        }
        set statement ""
        set key [string trim $key \"]

        # Newest entry of an array
        if {$table ne "" && $array} {
            set entries [dict get $values $table]
            set fields [lindex $entries end]
            if {[dict exists $fields $key]} {
                ::irvex::fail PARSE "$path:$start: $key is set twice in one \[\[$table\]\]"
            }
            dict set fields $key $value
            lset entries end $fields
            dict set values $table $entries
            continue
        }

        set location [expr {$table eq "" ? [list $key] : [list $table $key]}]
        if {[dict exists $values {*}$location]} {
            ::irvex::fail PARSE "$path:$start: [join $location .] is set twice"
        }
        dict set values {*}$location $value
    }
    if {$statement ne ""} {
        ::irvex::fail PARSE "$path:$start: the value of $key is not closed"
    }
    return $values
}

# Corners, their libs and cells of one file and the files it includes
proc ::irvex::pending::configuration_parts {path root parents} {
    if {[file normalize $path] in $parents} {
        ::irvex::fail PARSE "$path includes itself"
    }
    lappend parents [file normalize $path]
    set values [toml [::irvex::read_file $path] $path]
    set corners [dict create]
    set parts [dict create]
    if {[dict exists $values include]} {
        foreach include [dict get $values include] {
            set included [file join $root $include]
            if {![file exists $included]} {
                ::irvex::fail FILE "$path includes $include, which is not there"
            }
            set inner [configuration_parts $included $root $parents]
            dict for {corner libraries} [dict get $inner corners] {
                dict lappend corners $corner {*}$libraries
            }
            dict unset inner corners
            dict for {key value} $inner {
                if {[dict exists $parts $key] && [dict get $parts $key] ne $value} {
                    ::irvex::fail PARSE "$path: two included files set $key to different values"
                }
                dict set parts $key $value
            }
        }
    }

    # Own corners and keys
    foreach corner [expr {[dict exists $values corner] ? [dict get $values corner] : {}}] {
        if {[catch {dict exists $corner name} named] || !$named} {
            ::irvex::fail PARSE "$path: a \[\[corner\]\] has no name"
        }
        set libraries [expr {[dict exists $corner lib] ? [dict get $corner lib] : {}}]
        dict lappend corners [dict get $corner name] {*}$libraries
    }
    dict set parts corners $corners
    foreach {key location} {name name cells {library cells}} {
        if {[catch {dict exists $values {*}$location} given]} {
            ::irvex::fail PARSE "$path: [join $location .] is not inside a table"
        }
        if {!$given} {
            continue
        }
        set value [dict get $values {*}$location]
        if {[dict exists $parts $key] && [dict get $parts $key] ne $value} {
            ::irvex::fail PARSE "$path: [join $location .] is already set, to another value, by an included file"
        }
        dict set parts $key $value
    }
    return $parts
}

# Name, corners and cells of a signoff configuration. Includes are read from the project's root, as signoff does.
proc ::irvex::pending::configuration {path root} {
    if {![file exists $path]} {
        ::irvex::fail FILE "no signoff configuration $path"
    }
    set parts [configuration_parts $path $root {}]
    if {![dict exists $parts name]} {
        # Signoff names signoff.toml main and every other file by its name.
        set name [file rootname [file tail $path]]
        dict set parts name [expr {$name eq "signoff" ? "main" : $name}]
    }
    set name [dict get $parts name]
    if {[string first \$ $name] >= 0} {
        ::irvex::fail PARSE "$path: name '$name' takes \[vars\], and irvex pending does not expand them"
    }
    if {![regexp {^\w[\w.+-]*$} $name]} {
        ::irvex::fail PARSE "$path: name '$name' is not a signoff name"
    }
    if {![dict exists $parts cells]} {
        dict set parts cells {}
    }
    return $parts
}

# JUDGEMENT

proc ::irvex::pending::verdict {row status message} {
    lassign $row key reason number
    dict create key $key reason $reason line $number status $status message $message
}

# Judging a left-out row
proc ::irvex::pending::judge_left_out {row part context} {
    lassign $row key reason
    if {![regexp {^[-+]?[0-9]+(\.[0-9]+)?\s*%} $reason]} {
        return [verdict $row fail "a left-out part gives its measured error first, as a number with %"]
    }
    if {[string match */fit_* [file dirname $part]]} {
        return [judge_fit_left_out $row $part $context]
    }
    if {![dict exists $context run] && [dict exists $context fits]} {
        return [verdict $row ok "not judged, since only a fit was given"]
    }
    if {![dict exists $context run]} {
        return [verdict $row fail "no run was given, so the part's absence cannot be judged"]
    }
    set run [dict get $context run]
    set fields [split $part /]
    if {[llength $fields] == 1} {
        set corner [lindex $fields 0]
        if {$corner ni [dict get $run corners]} {
            return [verdict $row fail "$corner is not a corner of this run"]
        }
        if {[dict exists $run libraries $corner]} {
            return [verdict $row fail "the library of $corner was merged, so the corner is not left out"]
        }
        return [verdict $row ok "corner left out"]
    }
    lassign $fields cell corner arc
    if {$cell ni [dict get $run cells] && [set owner [other_kit $cell $context]] ne ""} {
        return [verdict $row ok "a cell of $owner, judged by that kit's run"]
    }
    if {[llength $fields] > 3 || $cell ni [dict get $run cells] || $corner ni [dict get $run corners]} {
        return [verdict $row fail "$part is not CELL/CORNER or CELL/CORNER/ARC of a cell and corner of this run"]
    }
    if {[dict exists $run libraries $corner] && [dict exists $run libraries $corner $cell]} {
        if {$arc eq ""} {
            return [verdict $row fail "$cell is in the merged library of $corner"]
        }
        if {$arc in [dict get $run libraries $corner $cell]} {
            return [verdict $row fail "arc $arc of $cell is in the merged library of $corner"]
        }
        return [verdict $row ok "arc left out"]
    }
    if {$arc ne ""} {
        return [verdict $row fail "$cell is missing from the merged library of $corner, so the row names the cell, not one arc"]
    }
    if {![dict exists $context side]} {
        return [verdict $row fail "no side sign-off report, so the left-out cell has no fresh error"]
    }
    if {![dict exists $context side $cell/$corner]} {
        return [verdict $row fail "the side sign-off report has no arcs item of $cell at $corner"]
    }
    set figure [dict get $context side $cell/$corner]
    if {[dict get $figure share] < 0} {
        set fresh "fresh: no table item"
    } else {
        set fresh [format "fresh: %+.1f %% at %s, %.2f of the bound" [dict get $figure error] [dict get $figure item] [dict get $figure share]]
    }
    if {[dict get $figure passed]} {
        return [verdict $row fail "$fresh, and signoff passed the cell there: put it back into the library and remove the row"]
    }
    verdict $row ok $fresh
}

# Judging a left-out fit, CELL/fit_TEMPERATURE/ARC or CELL/fit_TEMPERATURE/supply_SUPPLY. A fit of a cell or
# temperature that this run did not fit is judged by the run that does.
proc ::irvex::pending::judge_fit_left_out {row part context} {
    set cell [lindex [split $part /] 0]
    if {![dict exists $context fits] && [dict exists $context run] && $cell ni [dict get $context run cells]
            && [set owner [other_kit $cell $context]] ne ""} {
        return [verdict $row ok "a fit of $owner, not judged in this kit's run"]
    }
    if {![dict exists $context fits]} {
        return [verdict $row fail "no fit was given (-fits), so the fit's absence cannot be judged"]
    }
    set fits [dict get $context fits]
    set fields [split $part /]
    if {[llength $fields] != 3} {
        return [verdict $row fail "$part is not CELL/fit_TEMPERATURE/ARC or CELL/fit_TEMPERATURE/supply_SUPPLY"]
    }
    lassign $fields cell label
    if {$cell ni [dict get $fits cells] || $label ni [dict get $fits labels]} {
        return [verdict $row ok "outside this run's fit"]
    }
    if {![dict exists $fits parts $part]} {
        return [verdict $row fail "$part is not a fit of this run"]
    }
    if {[dict get $fits parts $part]} {
        return [verdict $row fail "$part is written in build/fit, so it is not left out"]
    }
    if {![dict exists $fits left_out $part]} {
        return [verdict $row ok "fit left out"]
    }
    verdict $row ok "fresh: [dict get $fits left_out $part message]"
}

# Another kit whose netlist holds the cell, or nothing. A kit that does not load owns no cell here, so its rows fail
# as parts of no run.
proc ::irvex::pending::other_kit {cell context} {
    if {![dict exists $context run kit]} {
        return ""
    }
    set own [dict get $context run kit]
    foreach path [lsort [glob -nocomplain -directory [file join $::irvex::root kits] *.tcl]] {
        set name [file rootname [file tail $path]]
        if {$name eq $own || [catch {::irvex::kit::load $name} kit]} {
            continue
        }
        if {![catch {::irvex::kit::ports $kit $cell}]} {
            return $name
        }
    }
    return ""
}

# Judging a present row of another configuration. Signoff's run of that configuration judges its own rows, so
# we only hold each row to the parts that configuration has.
proc ::irvex::pending::judge_other {row name part context} {
    lassign $row key reason
    if {[string first * $name] >= 0} {
        return [verdict $row fail "a present row names one configuration, with no * in NAME"]
    }
    set signoff [dict get $context signoff]
    set path [file join $signoff $name.toml]
    if {![file exists $path]} {
        if {[dict exists $context configuration]} {
            set run "the run's configuration is [dict get $context configuration]"
        } else {
            set run "no configuration was given for the run"
        }
        return [verdict $row fail "$run, and $name has no configuration $path"]
    }
    try {
        set configuration [configuration $path [file dirname $signoff]]
    } trap {IRVEX} {message} {
        return [verdict $row fail [regsub {^irvex: } $message ""]]
    }
    if {[dict get $configuration name] ne $name} {
        return [verdict $row fail "$path names its configuration [dict get $configuration name], not $name"]
    }
    set corners [dict get $configuration corners]

    set fields [split $part /]
    if {[llength $fields] == 1} {
        set corner [lindex $fields 0]
        if {![dict exists $corners $corner]} {
            return [verdict $row fail "$corner is not a corner of $name"]
        }
        if {[llength [dict get $corners $corner]] > 0} {
            return [verdict $row fail "$corner has a lib in $name, so the corner is built and its row must go"]
        }
        if {[regexp {^[-+]?[0-9]+(\.[0-9]+)?\s*%} $reason]} {
            return [verdict $row ok "left out of $name"]
        }
        if {![string match "*not built yet*" $reason]} {
            return [verdict $row fail "a corner of $name with no lib stands as not built yet or gives its measured error first, as a number with %"]
        }
        return [verdict $row ok "not built yet in $name"]
    }
    if {[llength $fields] != 2} {
        return [verdict $row fail "a present row of $name is CORNER or CELL/CORNER"]
    }
    lassign $fields cell corner
    if {[string match "*not built yet*" $reason]} {
        return [verdict $row fail "a cell of $name gives its measured error, since not built yet could hide an accuracy miss"]
    }
    if {![regexp {^[-+]?[0-9]+(\.[0-9]+)?\s*%} $reason]} {
        return [verdict $row fail "a left-out part gives its measured error first, as a number with %"]
    }
    if {$cell ni [dict get $configuration cells]} {
        return [verdict $row fail "$cell is not a cell of $name"]
    }
    if {![dict exists $corners $corner]} {
        return [verdict $row fail "$corner is not a corner of $name"]
    }
    if {[llength [dict get $corners $corner]] == 0} {
        return [verdict $row fail "$corner has no lib in $name, so no run judges $cell there"]
    }
    verdict $row ok "judged by the run of $name"
}

proc ::irvex::pending::judge_row {row context} {
    variable gates
    variable signoff_checks
    lassign $row key reason
    set fields [split $key :]
    set name [lindex $fields 0]
    set check [lindex $fields 1]
    set item [join [lrange $fields 2 end] :]

    set gate [gate_of $key $context]
    if {$gate eq "gate-case"} {
        return [verdict $row fail "names a test case with the gate constraint, which never stands on the list"]
    }
    if {$gate ne ""} {
        return [verdict $row fail "names the accuracy gate $gate ([dict get $gates $gate about]), which never stands on the list"]
    }

    if {$name eq "test"} {
        if {[llength $fields] != 3} {
            return [verdict $row fail "a listed test case is test:FILE:NAME"]
        }
        return [verdict $row ok "listed miss"]
    }

    if {$name eq "irvex"} {
        if {$check eq "left-out"} {
            return [judge_left_out $row $item $context]
        }
        if {[string match tool:* $reason]} {
            return [verdict $row ok "signoff cannot serve this item"]
        }
        if {[string match "*not built yet*" $reason]} {
            dict for {gate data} $gates {
                if {[dict exists $data row] && [dict get $data row] eq $key && [gate_built $data $context]} {
                    return [verdict $row fail "the accuracy gate $gate is built, so a miss of it never stands on the list"]
                }
            }
            return [verdict $row ok "not built yet"]
        }
        return [verdict $row fail "a row of ours says that its part is not built yet, starts with tool:, or is irvex:left-out:CELL/CORNER\[/ARC\]"]
    }

    if {$check ni $signoff_checks} {
        return [verdict $row fail "'$check' is not a check of signoff, and a row of our own starts with irvex:"]
    }
    if {$check eq "liberty" && [regexp {^(.+)/present$} $item -> part]} {
        if {[dict exists $context configuration] && $name eq [dict get $context configuration]} {
            return [judge_left_out $row $part $context]
        }
        return [judge_other $row $name $part $context]
    }
    verdict $row ok "signoff row"
}

# Missing parts without rows
proc ::irvex::pending::unlisted_parts {verdicts context} {
    set missing {}
    if {[dict exists $context fits]} {
        set keys [lmap verdict $verdicts {dict get $verdict key}]
        dict for {part present} [dict get $context fits parts] {
            if {!$present && "irvex:left-out:$part" ni $keys} {
                lappend missing $part
            }
        }
    }
    if {![dict exists $context run]} {
        return $missing
    }
    set run [dict get $context run]
    set name [expr {[dict exists $context configuration] ? [dict get $context configuration] : ""}]
    set listed {}
    foreach verdict $verdicts {
        set key [dict get $verdict key]
        if {[regexp {^irvex:left-out:([^/]+(/[^/]+)?)$} $key -> part]
                || ([regexp {^([^:]+):liberty:([^/]+(/[^/]+)?)/present$} $key -> owner part] && $owner eq $name)} {
            lappend listed $part
        }
    }
    foreach corner [dict get $run corners] {
        foreach cell [dict get $run cells] {
            set present [expr {[dict exists $run libraries $corner] && [dict exists $run libraries $corner $cell]}]
            if {!$present && "$cell/$corner" ni $listed && $corner ni $listed} {
                lappend missing $cell/$corner
            }
        }
    }
    return $missing
}

# Judging all rows. The third list holds the written fits that miss the unseen-points gate.
proc ::irvex::pending::judge {rows context} {
    if {![dict exists $context cases]} {
        dict set context cases [gate_cases [dict get $context tests]]
    }
    set verdicts [lmap row $rows {judge_row $row $context}]
    set misses [expr {[dict exists $context fits] ? [dict get $context fits misses] : {}}]
    list $verdicts [unlisted_parts $verdicts $context] $misses
}

# UNSEEN-POINTS GATE

# Fits a run expected, whether each is written, the written rows that miss the bound and the left-out ones' errors.
# A supply counts as written where the cell has rows at that temperature on it. Where the cell has none there, its
# arcs' rows leave it out, and its supplies need none.
proc ::irvex::pending::fits {folder} {
    set manifest [file join $folder manifest.tsv]
    set parts [dict create]
    set cells {}
    set labels {}
    set number 0
    foreach line [split [::irvex::read_file $manifest] \n] {
        incr number
        if {$line eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 3 || ![string match fit_* [lindex $fields 1]]} {
            ::irvex::fail PARSE "$manifest:$number: '$line' is not a cell, a fit temperature and an arc"
        }
        dict set parts [join $fields /] 0
        if {[lindex $fields 0] ni $cells} {
            lappend cells [lindex $fields 0]
        }
        if {[lindex $fields 1] ni $labels} {
            lappend labels [lindex $fields 1]
        }
    }
    if {[dict size $parts] == 0} {
        ::irvex::fail PARSE "$manifest names no fit"
    }
    set misses {}
    set left_out [dict create]
    foreach cell $cells {
        set path [file join $folder $cell.tsv]
        if {![file exists $path]} {
            continue
        }
        set written [dict create]
        foreach row [::irvex::fit::read_rows $path] {
            set label [::irvex::fit::temperature_label [dict get $row temperature]]
            set part $cell/$label/[::irvex::fit::arc_name [dict get $row related] [dict get $row output] [dict get $row edge]]
            if {[dict get $row cell] ne $cell || ![dict exists $parts $part]} {
                ::irvex::fail PARSE "$path holds a fit of $part, which the run's manifest does not name"
            }
            dict set parts $part 1
            dict lappend written $label {*}[dict get $row supplies]
            if {[dict get $row unseen_share] > 1.0} {
                lappend misses [format "the written fit %s at %s F has an unseen error of %s %%, %s of the bound, at %s V, %s s and %s F" $part \
                    [dict get $row load] [dict get $row unseen_error] [dict get $row unseen_share] \
                    [dict get $row unseen_vdd] [dict get $row unseen_slew] [dict get $row unseen_load]]
            }
        }
        set path [file join $folder $cell.left_out]
        if {[file exists $path]} {
            set number 0
            foreach line [split [string trimright [::irvex::read_file $path] \n] \n] {
                incr number
                set fields [split $line \t]
                if {[llength $fields] != 5} {
                    ::irvex::fail PARSE "$path:$number: a left-out fit is a temperature, an arc, a share, an error and a message"
                }
                lassign $fields label arc share error message
                dict set left_out $cell/$label/$arc [dict create share $share error $error message $message]
            }
        }

        # A temperature with no written row has no supplies to read, so there a supply is left out when the run
        # dropped it, and otherwise it served the fit that failed.
        foreach part [dict keys $parts $cell/*/supply_*] {
            lassign [split $part /] -> label supply
            set vdd [string map {v .} [string range $supply 7 end]]
            if {[dict exists $written $label]} {
                set present [expr {[::irvex::measure::nearest [dict get $written $label] $vdd] >= 0}]
            } else {
                set present [expr {![dict exists $left_out $part]}]
            }
            if {$present} {
                dict set parts $part 1
            }
        }
    }

    # Nothing judged
    foreach label $labels {
        set arcs [lmap {part present} $parts {
            if {![string match */$label/* $part] || [string match */supply_* $part] || !$present} {
                continue
            }
            set part
        }]
        if {[llength $arcs] == 0} {
            lappend misses "no fit at $label is written, so the gate judged no unseen point there"
        }
    }
    dict create parts $parts misses $misses left_out $left_out cells $cells labels $labels
}

# Run of one kit
proc ::irvex::pending::run {build kit corners cells} {
    set libraries [dict create]
    foreach corner $corners {
        set path [::irvex::library::path $build $kit [::irvex::kit::corner $kit $corner]]
        if {[file exists $path]} {
            dict set libraries $corner [library_parts $path]
        }
    }
    dict create kit [dict get $kit name] cells $cells corners $corners libraries $libraries
}
