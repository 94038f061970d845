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
            tests noise.test row irvex:noise:command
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
    foreach cell [dict get [lindex $tree 0] body] {
        if {[dict get $cell type] ne "group" || [dict get $cell name] ne "cell"} {
            continue
        }
        set arcs {}
        foreach pin [dict get $cell body] {
            if {[dict get $pin type] ne "group" || [dict get $pin name] ne "pin"} {
                continue
            }
            foreach timing [dict get $pin body] {
                if {[dict get $timing type] eq "group" && [dict get $timing name] eq "timing"} {
                    lappend arcs [::irvex::library::attribute [dict get $timing body] related_pin]-[lindex [dict get $pin args] 0]
                }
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
        return [judge_left_out $row $part $context]
    }
    verdict $row ok "signoff row"
}

# Missing parts without rows
proc ::irvex::pending::unlisted_parts {verdicts context} {
    if {![dict exists $context run]} {
        return {}
    }
    set run [dict get $context run]
    set listed {}
    foreach verdict $verdicts {
        set key [dict get $verdict key]
        if {[regexp {^irvex:left-out:([^/]+/[^/]+)$} $key -> part]
                || [regexp {^[^:]+:liberty:([^/]+/[^/]+)/present$} $key -> part]} {
            lappend listed $part
        } elseif {[regexp {^irvex:left-out:([^/]+)$} $key -> corner]
                || [regexp {^[^:]+:liberty:([^/]+)/present$} $key -> corner]} {
            lappend listed $corner
        }
    }
    set missing {}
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

# Judging all rows
proc ::irvex::pending::judge {rows context} {
    if {![dict exists $context cases]} {
        dict set context cases [gate_cases [dict get $context tests]]
    }
    set verdicts [lmap row $rows {judge_row $row $context}]
    list $verdicts [unlisted_parts $verdicts $context]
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
    dict create cells $cells corners $corners libraries $libraries
}
