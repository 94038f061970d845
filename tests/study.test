package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

set irvex [file join $::irvex::root bin irvex]
set work [makeDirectory study]

proc close_enough {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-9 * max(1e-12, abs($expected))}
}
customMatch close close_enough

# Command run as from a shell
proc irvex {args} {
    set code [catch {exec [info nameofexecutable] $::irvex {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $status $output]
    }
    return [list 0 $output]
}

# REFINED TABLES

# Slews in ps and loads in fF, with uneven steps so that no weight is one half
set slews {10 20 40 70 110}
set loads {1 3 4 6 10}
set index_1 [lmap value $slews {expr {$value * 1e-12}}]
set index_2 [lmap value $loads {expr {$value * 1e-15}}]

# Values in ps. The corners of every written interval differ and lie off any plane.
set measured {
    {11 14 16 21 29}
    {13 17 20 26 37}
    {18 23 27 35 49}
    {26 33 39 50 70}
    {37 47 55 71 97}
}
set values [lmap row $measured {lmap value $row {expr {$value * 1e-12}}}]

proc point_at {points row column} {
    foreach point $points {
        if {[dict get $point row] == $row && [dict get $point column] == $column} {
            return $point
        }
    }
    error "no point at $row, $column"
}

# Exactly bilinear in slew and load, so the written index interpolates it without error
proc plane {scale} {
    lmap slew $::slews {
        lmap load $::loads {
            expr {$scale * (5 + 0.1 * $slew + 0.5 * $load + 0.002 * $slew * $load) * 1e-12}
        }
    }
}

# One value moved so that its share of the bound is the given one
proc moved {table row column share} {
    set value [lindex $table $row $column]
    if {0.05 * ($value + $share * 2e-12) > 2e-12} {
        set delta [expr {$share * 0.05 * $value / (1.0 - 0.05 * $share)}]
    } else {
        set delta [expr {$share * 2e-12}]
    }
    lset table $row $column [expr {$value + $delta}]
    return $table
}

# LIBERTY FILES

proc numbers {values scale} {
    join [lmap value $values {format %.12g [expr {$value * $scale}]}] {, }
}

proc table_text {name values} {
    set rows [lmap row $values {string cat \" [numbers $row 1e9] \"}]
    string cat "                $name (\"irvex_delay_5x5\") \{\n" \
        "                    index_1 (\"[numbers $::index_1 1e9]\");\n" \
        "                    index_2 (\"[numbers $::index_2 1e12]\");\n" \
        "                    values ([join $rows ", \\\n                            "]);\n" \
        "                \}\n"
}

# Each cell is a name and its tables, which are a name and values in seconds each.
proc library_file {name cells} {
    set text "library (\"study\") \{\n"
    foreach line {
        {time_unit : "1ns";} {voltage_unit : "1V";} {current_unit : "1mA";} {leakage_power_unit : "1nW";}
        {capacitive_load_unit (1, "pf");}
        {input_threshold_pct_rise : 50;} {input_threshold_pct_fall : 50;}
        {output_threshold_pct_rise : 50;} {output_threshold_pct_fall : 50;}
        {slew_lower_threshold_pct_rise : 20;} {slew_lower_threshold_pct_fall : 20;}
        {slew_upper_threshold_pct_rise : 80;} {slew_upper_threshold_pct_fall : 80;}
    } {
        append text "    $line\n"
    }
    foreach {cell tables} $cells {
        append text "    cell (\"$cell\") \{\n        pin (\"A\") \{\n            direction : \"input\";\n        \}\n"
        append text "        pin (\"Y\") \{\n            direction : \"output\";\n"
        if {[llength $tables] > 0} {
            append text "            timing () \{\n"
            append text "                related_pin : \"A\";\n                timing_sense : \"negative_unate\";\n"
            foreach {table table_values} $tables {
                append text [table_text $table $table_values]
            }
            append text "            \}\n"
        }
        append text "        \}\n    \}\n"
    }
    append text "\}\n"
    set path [file join $::work $name.lib]
    ::irvex::write_file $path $text
    return $path
}

# Four tables, all exact but one
proc one_cell {name table table_values} {
    set tables {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        lappend tables $kind [expr {$kind eq $table ? $table_values : [plane 1]}]
    }
    library_file $name [list cell_a $tables]
}

# INTERPOLATION

test study-1.1 {off the grid in both axes, in the last interval of both} -body {
    dict get [point_at [::irvex::study::points $index_1 $index_2 $values] 3 3] estimate
} -match close -result [expr {(4.0 / 7) * (2.0 / 3) * 27e-12 + (4.0 / 7) * (1.0 / 3) * 49e-12
    + (3.0 / 7) * (2.0 / 3) * 55e-12 + (3.0 / 7) * (1.0 / 3) * 97e-12}]

test study-1.2 {off the grid in both axes, in the first interval of both} -body {
    dict get [point_at [::irvex::study::points $index_1 $index_2 $values] 1 1] estimate
} -match close -result [expr {(2.0 / 3) * (1.0 / 3) * 11e-12 + (2.0 / 3) * (2.0 / 3) * 16e-12
    + (1.0 / 3) * (1.0 / 3) * 18e-12 + (1.0 / 3) * (2.0 / 3) * 27e-12}]

test study-1.3 {off the grid in slew only} -body {
    dict get [point_at [::irvex::study::points $index_1 $index_2 $values] 1 0] estimate
} -match close -result [expr {(2.0 / 3) * 11e-12 + (1.0 / 3) * 18e-12}]

test study-1.4 {off the grid in load only, in the last interval} -body {
    dict get [point_at [::irvex::study::points $index_1 $index_2 $values] 4 3] estimate
} -match close -result [expr {(2.0 / 3) * 55e-12 + (1.0 / 3) * 97e-12}]

test study-1.5 {share of the bound against the measured value} -body {
    set point [point_at [::irvex::study::points $index_1 $index_2 $values] 3 3]
    dict get $point share
} -match close -result [expr {abs(1033.0 / 21 - 50) / 2.5}]

test study-1.6 {every point off the written index is judged, and no written point} -body {
    set points [::irvex::study::points $index_1 $index_2 $values]
    list [llength $points] [llength [lmap point $points {
        if {[dict get $point row] % 2 || [dict get $point column] % 2} continue
        set point
    }]]
} -result {16 0}

test study-1.7 {the slew and load of a point are the refined index's} -body {
    set point [point_at [::irvex::study::points $index_1 $index_2 $values] 3 2]
    list [dict get $point slew] [dict get $point load] [dict get $point measured]
} -result [list [lindex $index_1 3] [lindex $index_2 2] [expr {39 * 1e-12}]]

# BOUND

test study-2.1 {just past the 2 ps floor misses} -body {
    set result [::irvex::study::library [one_cell floor_past cell_fall [moved [plane 1] 1 3 1.001]]]
    list [::irvex::study::misses $result] [format %.4f [dict get $result cells cell_a share]]
} -result {cell_a 1.0010}

test study-2.2 {just inside the 2 ps floor passes} -body {
    set result [::irvex::study::library [one_cell floor_inside cell_fall [moved [plane 1] 1 3 0.999]]]
    list [::irvex::study::misses $result] [format %.4f [dict get $result cells cell_a share]]
} -result {{} 0.9990}

test study-2.3 {just past 5 % misses} -body {
    set result [::irvex::study::library [one_cell percent_past rise_transition [moved [plane 20] 3 1 1.001]]]
    list [::irvex::study::misses $result] [format %.4f [dict get $result cells cell_a share]]
} -result {cell_a 1.0010}

test study-2.4 {just inside 5 % passes} -body {
    set result [::irvex::study::library [one_cell percent_inside rise_transition [moved [plane 20] 3 1 0.999]]]
    list [::irvex::study::misses $result] [format %.4f [dict get $result cells cell_a share]]
} -result {{} 0.9990}

test study-2.5 {an exact table gives no error} -body {
    set result [::irvex::study::library [one_cell exact cell_rise [plane 1]]]
    expr {[dict get $result cells cell_a share] < 1e-9}
} -result 1

# WORST POINT

test study-3.1 {the worse point comes later in the table} -body {
    set table [moved [moved [plane 1] 1 1 0.6] 3 3 0.9]
    set point [::irvex::study::worst [::irvex::study::points $index_1 $index_2 $table]]
    list [dict get $point row] [dict get $point column] [format %.3f [dict get $point share]]
} -result {3 3 0.900}

test study-3.2 {the worse point comes first in the table} -body {
    set table [moved [moved [plane 1] 1 1 0.9] 3 3 0.6]
    set point [::irvex::study::worst [::irvex::study::points $index_1 $index_2 $table]]
    list [dict get $point row] [dict get $point column] [format %.3f [dict get $point share]]
} -result {1 1 0.900}

test study-3.3 {a tie keeps the earlier point} -body {
    set table [lrepeat 5 [lrepeat 5 0.0]]
    lset table 1 1 1.4e-12
    lset table 3 3 1.4e-12
    set point [::irvex::study::worst [::irvex::study::points $index_1 $index_2 $table]]
    list [dict get $point row] [dict get $point column]
} -result {1 1}

test study-3.4 {the worse table comes later in the cell} -body {
    set path [library_file later_table [list cell_a [list cell_rise [moved [plane 1] 1 1 0.5] \
        cell_fall [plane 1] rise_transition [plane 1] fall_transition [moved [plane 1] 3 2 0.8]]]]
    set point [dict get [::irvex::study::library $path] cells cell_a]
    list [dict get $point table] [dict get $point related] [dict get $point row] [dict get $point column] \
        [format %.3f [dict get $point share]]
} -result {fall_transition A 3 2 0.800}

test study-3.5 {the worse table comes first in the cell} -body {
    set path [library_file first_table [list cell_a [list cell_rise [moved [plane 1] 1 1 0.8] \
        cell_fall [plane 1] rise_transition [plane 1] fall_transition [moved [plane 1] 3 2 0.5]]]]
    set point [dict get [::irvex::study::library $path] cells cell_a]
    list [dict get $point table] [dict get $point row] [dict get $point column] [format %.3f [dict get $point share]]
} -result {cell_rise 1 1 0.800}

test study-3.6 {each cell keeps its own worst point} -body {
    set exact [list cell_rise [plane 1] cell_fall [plane 1] rise_transition [plane 1] fall_transition [plane 1]]
    set path [library_file two_cells [list cell_a [lreplace $exact 3 3 [moved [plane 1] 1 2 0.4]] \
        cell_b [lreplace $exact 5 5 [moved [plane 1] 2 1 1.2]]]]
    set result [::irvex::study::library $path]
    list [dict get $result tables] [dict get $result points] [::irvex::study::misses $result] \
        [dict get $result cells cell_a table] [dict get $result cells cell_b table]
} -result {8 128 cell_b cell_fall rise_transition}

# BAD INPUT

test study-4.1 {a missing library fails} -body {
    ::irvex::study::library [file join [temporaryDirectory] nofile.lib]
} -returnCodes error -match glob -result {irvex: cannot read *nofile.lib}

test study-4.2 {a value that is not a number fails} -body {
    set path [one_cell garbled_value cell_fall [plane 1]]
    set text [::irvex::read_file $path]
    regsub {values \("[^,]+,} $text {values ("0.01x,} text
    ::irvex::write_file $path $text
    ::irvex::study::library $path
} -returnCodes error -match glob -result {irvex: *cell_a pin Y related to A * cell_rise row 0: table entry '0.01x' is not a number}

test study-4.3 {a short row fails} -body {
    set path [one_cell short_row cell_fall [lreplace [plane 1] 2 2 [lrange [lindex [plane 1] 2] 0 3]]]
    ::irvex::study::library $path
} -returnCodes error -match glob -result {irvex: *cell_fall row 2 has 4 values for 5 index_2 points}

test study-4.4 {a missing row fails} -body {
    set path [one_cell missing_row rise_transition [lrange [plane 1] 0 3]]
    ::irvex::study::library $path
} -returnCodes error -match glob -result {irvex: *rise_transition has 4 rows of values for 5 index_1 points}

test study-4.5 {an even index is no refined index} -body {
    ::irvex::study::points [lrange $index_1 0 3] $index_2 [lrange $values 0 3]
} -returnCodes error -match glob -result {irvex: index_1 has 4 points, so it is no index split once more*}

test study-4.6 {a table of two points on an axis is no refined index} -body {
    ::irvex::study::points [lrange $index_1 0 1] $index_2 [lrange $values 0 1]
} -returnCodes error -match glob -result {irvex: index_1 has 2 points*}

test study-4.7 {a timing group without one of its tables fails} -body {
    set path [library_file no_fall [list cell_a [list cell_rise [plane 1] rise_transition [plane 1] fall_transition [plane 1]]]]
    ::irvex::study::library $path
} -returnCodes error -match glob -result {irvex: *cell_a pin Y related to A (negative_unate) cell_fall: 0 tables, where one is needed}

test study-4.8 {an unclosed group fails} -body {
    set path [one_cell unclosed cell_rise [plane 1]]
    set text [::irvex::read_file $path]
    ::irvex::write_file $path [string range $text 0 [string last "\}" $text]-1]
    ::irvex::study::library $path
} -returnCodes error -match glob -result {irvex: *library (study) is not closed}

test study-4.9 {a cell without timing tables fails} -body {
    set path [library_file no_tables [list cell_a {}]]
    ::irvex::study::library $path
} -returnCodes error -match glob -result {irvex: *cell_a holds no timing table*}

test study-4.10 {a decreasing index fails} -body {
    ::irvex::study::points [lreverse $index_1] $index_2 $values
} -returnCodes error -match glob -result {irvex: index_1 is not strictly increasing*}

test study-4.11 {a library without cells fails} -body {
    ::irvex::study::library [library_file no_cells {}]
} -returnCodes error -match glob -result {irvex: *no_cells.lib: no cell group}

test study-4.12 {a timing group without its related pin fails} -body {
    set path [one_cell no_related cell_rise [plane 1]]
    set text [::irvex::read_file $path]
    ::irvex::write_file $path [string map {{related_pin : "A";} {}} $text]
    ::irvex::study::library $path
} -returnCodes error -match glob -result {irvex: *cell_a pin Y has a timing group without related_pin}

# COMMAND

test study-5.1 {irvex index prints each cell's worst point and passes inside the bound} -body {
    lassign [irvex index -lib [one_cell command_inside cell_fall [moved [plane 1] 1 3 0.5]]] status output
    list $status [llength [split $output \n]] [regexp {\n  cell_a +0\.500  cell_fall +Y +A +negative_unate +20\.00 +6\.000 } $output]
} -result {0 3 1}

test study-5.2 {irvex index fails when a cell misses the bound} -body {
    irvex index -lib [one_cell command_past cell_fall [moved [plane 1] 1 3 1.5]]
} -match glob -result {1 {*cell_a *1.500  cell_fall*misses the bound
irvex: *command_past.lib: the index at even positions misses the arcs bound in cell_a}}

test study-5.3 {irvex index without a library fails} -body {
    irvex index
} -match glob -result {1 {irvex: -lib is required}}

test study-5.4 {irvex index of a missing library fails} -body {
    irvex index -lib [file join [temporaryDirectory] nofile.lib]
} -match glob -result {1 {irvex: cannot read *nofile.lib}}

removeDirectory study
test study-9.1 {the report of a library past the models' range names it as model extrapolation} -body {
    set result [dict create cells {} points 0 tables 0 extrapolated 1]
    list [lindex [::irvex::study::report /x/irvex_sky130A_hot150_1v8.lib $result] 0] \
        [string match "*extrapolation*" [lindex [::irvex::study::report /x/irvex_sky130A_hot_1v8.lib [dict set result extrapolated 0]] 0]]
} -match glob -result {{irvex_sky130A_hot150_1v8.lib (model extrapolation): the index at even positions*} 0}

cleanupTests
file delete -force [temporaryDirectory]
