package require json

namespace eval ::irvex::histogram {
    # Signed bin edges in percent
    variable edges {-10 -5 -2 0 2 5 10}

    variable sources {direct "direct runs" kit "kit tables"}
    variable colours {direct #7b3fb2 kit #2a9d78}
    variable columns {cell arc timing_type table index own_ps kit_ps}
}

# BINS

proc ::irvex::histogram::labels {} {
    variable edges
    set labels [list "below [lindex $edges 0]"]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend labels "$low to $high"
    }
    lappend labels "above [lindex $edges end]"
}

# An error on an edge goes to the bin nearer zero, so exactly 5 % is read as within 5 %, as the arcs bound
# reads it. Zero goes to the bin above it.
proc ::irvex::histogram::bin {error} {
    variable edges
    set bin 0
    foreach edge $edges {
        if {$error > $edge || ($error == $edge && $edge <= 0)} {
            incr bin
        }
    }
    return $bin
}

# FIGURES

proc ::irvex::histogram::median {values} {
    set count [llength $values]
    if {$count == 0} {
        ::irvex::fail ARGS "no error to take the median of"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [expr {double([lindex $sorted $middle])}]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# The first of the largest magnitudes wins, so a tie keeps the earlier entry.
proc ::irvex::histogram::summary {entries} {
    set bins [lrepeat [llength [labels]] 0]
    set errors {}
    set worst ""
    set item ""
    foreach entry $entries {
        lassign $entry corner name error
        lappend errors $error
        set k [bin $error]
        lset bins $k [expr {[lindex $bins $k] + 1}]
        if {$worst eq "" || abs($error) > abs($worst)} {
            set worst $error
            set item $name
        }
    }
    dict create count [llength $entries] median [median $errors] \
        magnitude [median [lmap error $errors {expr {abs($error)}}]] worst $worst item $item bins $bins
}

# DIRECT RUNS

# Errors of signoff's delay and slew items, and counts of the items without a table value by kind
proc ::irvex::histogram::direct_errors {path} {
    if {![file exists $path]} {
        ::irvex::fail FILE "no signoff report $path"
    }
    if {[catch {::json::json2dict [::irvex::read_file $path]} report]} {
        ::irvex::fail PARSE "$path is not a signoff report: $report"
    }
    if {[catch {dict exists $report checks arcs items} present] || !$present} {
        ::irvex::fail PARSE "$path has no arcs items (signoff's arcs check did not run)"
    }

    set entries {}
    set skipped [dict create]
    foreach item [dict get $report checks arcs items] {
        if {[catch {dict exists $item name} named] || !$named} {
            ::irvex::fail PARSE "$path: an arcs item without a name"
        }
        set name [dict get $item name]
        set fields [split $name /]
        if {[llength $fields] < 3} {
            ::irvex::fail PARSE "$path: arcs item '$name' is not CELL/CORNER/KIND/..."
        }
        lassign $fields cell corner kind
        if {$kind ni {delay slew}} {
            dict incr skipped $kind
            continue
        }

        if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps]} {
            ::irvex::fail PARSE "$path: $kind item $name has no table_ps or ngspice_ps"
        }
        set table [dict get $item table_ps]
        set nearest ""
        foreach value [dict get $item ngspice_ps] {
            if {![::irvex::table::finite $value]} {
                set nearest ""
                break
            }
            if {$nearest eq "" || abs($table - $value) < abs($table - $nearest)} {
                set nearest $value
            }
        }
        if {![::irvex::table::finite $table] || ![::irvex::table::finite $nearest] || $nearest == 0} {
            ::irvex::fail PARSE "$path: $kind item $name has no usable table_ps or ngspice_ps\
                ('[dict get $item table_ps]' and '[dict get $item ngspice_ps]')"
        }
        set values [lsort -real [dict get $item ngspice_ps]]
        if {$table >= [lindex $values 0] && $table <= [lindex $values end]} {
            set nearest $table
        }
        lappend entries [list $corner $name [expr {100.0 * ($table - $nearest) / abs($nearest)}]]
    }
    if {[llength $entries] == 0} {
        ::irvex::fail PARSE "$path has no delay or slew item with numbers"
    }
    list $entries $skipped
}

# KIT TABLES

# Signoff writes these files with CRLF line ends.
proc ::irvex::histogram::kit_errors {path corner} {
    variable columns
    set lines [split [string map {\r\n \n} [::irvex::read_file $path]] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set header [split [lindex $lines 0] ,]
    foreach column $columns {
        if {$column ni $header} {
            ::irvex::fail PARSE "$path: the header '[lindex $lines 0]' has no column $column"
        }
        set position($column) [lsearch -exact $header $column]
    }

    set entries {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header] || [string first \" $line] >= 0} {
            ::irvex::fail PARSE "$path:$number: '$line' is not [llength $header] plain fields"
        }
        foreach column $columns {
            set value($column) [lindex $fields $position($column)]
        }
        if {![::irvex::table::finite $value(own_ps)] || ![::irvex::table::finite $value(kit_ps)] || $value(kit_ps) == 0} {
            ::irvex::fail PARSE "$path:$number: own_ps '$value(own_ps)' and kit_ps '$value(kit_ps)' are not two numbers with kit_ps nonzero"
        }
        set name $value(cell)/$corner/$value(table)/$value(arc)/[string map {" " ,} $value(index)]
        lappend entries [list $corner $name [expr {100.0 * ($value(own_ps) - $value(kit_ps)) / abs($value(kit_ps))}]]
    }
    if {[llength $entries] == 0} {
        ::irvex::fail PARSE "$path holds no entries"
    }
    return $entries
}

# GROUPS

# Entries by temperature and source, with the corners of each group
proc ::irvex::histogram::groups {kit sources} {
    set temperatures [dict create]
    set groups [dict create]
    dict for {source entries} $sources {
        foreach entry $entries {
            set corner [lindex $entry 0]
            if {![dict exists $temperatures $corner]} {
                dict set temperatures $corner [dict get [::irvex::kit::corner $kit $corner] temp]
            }
            dict lappend groups [list [dict get $temperatures $corner] $source] $entry
        }
    }

    set result [dict create]
    foreach key [lsort -real -index 0 [dict keys $groups]] {
        lassign $key temp source
        set entries [dict get $groups $key]
        set corners [lsort -unique [lmap entry $entries {lindex $entry 0}]]
        dict set result $temp $source [dict merge [summary $entries] [dict create corners $corners]]
    }
    return $result
}

proc ::irvex::histogram::temperature {kit temp} {
    if {[::irvex::kit::extrapolated $kit $temp]} {
        return "$temp C, model extrapolation"
    }
    return "$temp C"
}

# TEXT

proc ::irvex::histogram::table {header rows} {
    set widths [lmap column $header {string length $column}]
    foreach row $rows {
        set k 0
        foreach cell $row {
            lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
            incr k
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [linsert $rows 0 $header] {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
}

proc ::irvex::histogram::words {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    string cat [join [lrange $names 0 end-1] ", "] " and " [lindex $names end]
}

# The command as typed in a shell
proc ::irvex::histogram::command {kit report out label} {
    set words {}
    foreach word [list bin/irvex histogram -kit [dict get $kit name] -report $report -out $out -run $label] {
        if {[regexp {[^A-Za-z0-9_./,:=+-]} $word]} {
            set word '[string map {' '\\''} $word]'
        }
        lappend words $word
    }
    join $words
}

proc ::irvex::histogram::text {kit report out label groups skipped unshipped png} {
    variable sources
    set name [dict get $kit name]
    set title "Error histograms of $name"
    set lines [list $title [string repeat = [string length $title]] ""]
    lappend lines "These figures come from $label and its signoff report $report." \
        "The file is generated by ``[command $kit $report $out $label]``, so a change is made in the generator and the file written again." ""

    lappend lines "We group every delay and slew entry by the temperature of its corner." \
        "The direct runs are the arcs items of signoff's report, with error 100 (table - ngspice) / |ngspice|," \
        "where ngspice is the run nearest the table value when signoff gives one for each allowed side state." \
        "A table value inside the range of those runs counts as 0, because signoff passes it there." \
        "The kit tables are the entries of models/reference.CORNER.csv beside the report, with error 100 (own - kit) / |kit|." \
        "The magnitude in the divisor keeps a positive error slower than the reference where the kit's delay is negative." \
        "Signoff writes that file only for a corner the kit ships." ""

    lappend lines "The bins are in percent of error." \
        "An error on an edge counts in the bin nearer zero, so 5 % is in 2 to 5 and -5 % in -5 to -2." \
        "An error of exactly 0 counts in 0 to 2." ""

    set extrapolated [lsort -real [lmap temp [dict keys $groups] {
        if {![::irvex::kit::extrapolated $kit $temp]} continue
        set temp
    }]]
    if {[llength $extrapolated] > 0} {
        lassign [dict get $kit qualified_temps] low high
        lappend lines "The rows at [words $extrapolated] C lie beyond the models' qualified range of $low to $high C and are model extrapolation." ""
    }

    lappend lines ".. image:: [file tail $png]" ""

    # Summary table
    set rows {}
    dict for {temp group} $groups {
        dict for {source figures} $group {
            lappend rows [list [temperature $kit $temp] [dict get $sources $source] [join [dict get $figures corners] ", "] \
                [dict get $figures count] [format %+.2f [dict get $figures median]] [format %.2f [dict get $figures magnitude]] \
                [format %+.2f [dict get $figures worst]] ``[dict get $figures item]``]
        }
    }
    lappend lines "The median of magnitudes is the figure that signoff's reference check bounds." ""
    lappend lines {*}[table {Temperature Source Corners Entries "Median %" "Median of magnitudes %" "Worst %" "Worst entry"} $rows] ""

    # Bin table
    set rows {}
    dict for {temp group} $groups {
        dict for {source figures} $group {
            lappend rows [list [temperature $kit $temp] [dict get $sources $source] {*}[dict get $figures bins]]
        }
    }
    lappend lines {*}[table [list Temperature Source {*}[labels]] $rows] ""

    dict for {kind count} $skipped {
        if {$count == 1} {
            lappend lines "The report's one $kind item has no table value and is not counted."
        } else {
            lappend lines "The report's $count $kind items have no table value and are not counted."
        }
    }
    if {[llength $unshipped] > 0} {
        set names [lmap corner $unshipped {
            if {[dict get [::irvex::kit::corner $kit $corner] extrapolated]} {
                set corner "$corner (model extrapolation)"
            }
            set corner
        }]
        lappend lines "The kit ships no tables of [words $names], so only the direct runs are counted there."
    }
    join $lines \n
}

# PLOT

proc ::irvex::histogram::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# One panel per temperature with each source's bins as shares of its entries, since the kit tables hold
# about fifty times as many entries as the direct runs.
proc ::irvex::histogram::script {kit label groups path} {
    variable sources
    variable colours
    set labels [labels]
    set panels [dict size $groups]
    set lines [list "set terminal pngcairo noenhanced size 960,[expr {40 + 280 * $panels}] font 'sans,10'" \
        "set output [quote $path]"]

    set number 0
    dict for {temp group} $groups {
        lappend lines "\$panel$number << EOD"
        set k 0
        foreach bin $labels {
            set row [quote $bin]
            dict for {source figures} $group {
                append row " " [format %.4f [expr {100.0 * [lindex [dict get $figures bins] $k] / [dict get $figures count]}]]
            }
            lappend lines $row
            incr k
        }
        lappend lines EOD
        incr number
    }

    lappend lines "set multiplot layout $panels,1 title [quote "[dict get $kit name], $label"]" \
        "set style data histograms" "set style histogram clustered gap 1" "set style fill solid 0.8 border -1" \
        "set xlabel 'error (%)'" "set ylabel 'share of entries (%)'" "set yrange \[0:100\]" "set grid ytics" "set key outside right top"

    set number 0
    dict for {temp group} $groups {
        set corners [lsort -unique [concat {*}[lmap {source figures} $group {dict get $figures corners}]]]
        lappend lines "set title [quote "[temperature $kit $temp] ([join $corners {, }])"]"
        set plots {}
        set column 2
        dict for {source figures} $group {
            set using [expr {$column == 2 ? "using 2:xtic(1)" : "using $column"}]
            lappend plots "\$panel$number $using linecolor rgb '[dict get $colours $source]'\
                title [quote "[dict get $sources $source] ([dict get $figures count])"]"
            incr column
        }
        lappend lines "plot [join $plots {, }]"
        incr number
    }
    lappend lines "unset multiplot" "unset output"
    join $lines \n
}

proc ::irvex::histogram::draw {kit label groups path} {
    set temporary $path.tmp[pid]
    file delete $temporary
    if {[catch {exec gnuplot << [script $kit $label $groups $temporary]} message]} {
        file delete $temporary
        ::irvex::fail PLOT "gnuplot failed on $path: [string trim $message]"
    }
    if {![file exists $temporary]} {
        ::irvex::fail PLOT "gnuplot wrote no $path"
    }
    set channel [open $temporary rb]
    set signature [read $channel 8]
    close $channel
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        file delete $temporary
        ::irvex::fail PLOT "gnuplot wrote $path, but it is no PNG"
    }
    file rename -force $temporary $path
}

# RUN

proc ::irvex::histogram::run {kit report out label} {
    variable sources
    if {[auto_execok gnuplot] eq ""} {
        ::irvex::fail TOOL "gnuplot is not on PATH (Debian package gnuplot-nox), and the histograms are drawn with it"
    }
    if {[string trim $label] eq ""} {
        ::irvex::fail ARGS "the run label is empty, and the text must say which run made it"
    }

    # Both sources
    lassign [direct_errors $report] direct skipped
    set folder [file join [file dirname $report] models]
    set tables {}
    set shipped {}
    foreach path [lsort [glob -nocomplain -directory $folder -type f reference.*.csv]] {
        regexp {^reference\.(.+)\.csv$} [file tail $path] -> corner
        lappend tables {*}[kit_errors $path $corner]
        lappend shipped $corner
    }
    set unshipped {}
    foreach corner [lsort -unique [lmap entry $direct {lindex $entry 0}]] {
        if {$corner in $shipped} {
            continue
        }
        if {[dict exists $kit corners $corner]} {
            ::irvex::fail FILE "the kit ships $corner, but there is no [file join $folder reference.$corner.csv] (signoff's reference check did not run)"
        }
        lappend unshipped $corner
    }
    set groups [groups $kit [dict create direct $direct kit $tables]]

    # Files
    file mkdir $out
    set name [dict get $kit name]
    set png [file join $out histogram_$name.png]
    set rst [file join $out histogram_$name.rst]
    draw $kit $label $groups $png
    ::irvex::write_file $rst [text $kit $report $out $label $groups $skipped $unshipped $png]\n

    # Lines to print
    set lines [list "error histograms of $name from $report ($label)"]
    dict for {temp group} $groups {
        dict for {source figures} $group {
            lappend lines [format "  %s, %s (%s): %d entries, median %+.2f %%, worst %+.2f %% at %s" \
                [temperature $kit $temp] [dict get $sources $source] [join [dict get $figures corners] {, }] \
                [dict get $figures count] [dict get $figures median] [dict get $figures worst] [dict get $figures item]]
        }
    }
    lappend lines "wrote $rst" "wrote $png"
}
