package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

set kit [::irvex::kit::load sky130A]
set xor sky130_fd_sc_hd__xor2_1
set inverter sky130_fd_sc_hd__inv_1
set label "make grid on commit abc1234"
set outputs {}

proc close_enough {expected actual} {
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-9 * max(1.0, abs($e))} {
            return 0
        }
    }
    return 1
}
customMatch close close_enough

# FIXTURES

# One arcs item as signoff writes it, with ngspice_ps a list
proc item {name table ngspice} {
    format {{"name": "%s", "status": "pass", "gate": true, "table_ps": %s, "ngspice_ps": [%s]}} \
        $name $table [join $ngspice ", "]
}

proc capacitance {name} {
    format {{"name": "%s", "status": "pass", "text": "capacitance is 3.84 fF"}} $name
}

proc report_text {items} {
    return "\{\"verdict\": \"pass\", \"checks\": \{\"arcs\": \{\"status\": \"pass\", \"items\": \[\n[join $items ",\n"]\n\]\}\}\}\n"
}

# A signoff folder with its report and the kit's tables of some corners. Rows are written with CRLF as
# signoff writes them.
proc signoff_folder {items tables} {
    set folder [makeDirectory signoff[incr ::folders]]
    ::irvex::write_file [file join $folder report.json] [report_text $items]
    dict for {corner rows} $tables {
        set text "cell,arc,timing_type,table,index,own_ps,kit_ps\r\n"
        foreach row $rows {
            append text [join $row ,] \r\n
        }
        ::irvex::write_file [file join $folder models reference.$corner.csv] $text
    }
    file join $folder report.json
}

# Four corners, of which two share -40 C and one lies beyond the qualified range
proc grid_report {} {
    global xor inverter
    signoff_folder [list \
        [item $xor/tt_025C_1v80/delay/A-X~pos/rise 105.0 {100.0 100.0}] \
        [item $xor/tt_025C_1v80/slew/A-X~pos/rise 19.2 {20.0}] \
        [capacitance $xor/tt_025C_1v80/capacitance/A] \
        [item $xor/ff_n40C_1v95/delay/A-X~pos/fall 51.0 {50.0}] \
        [item $inverter/cold_1v2/delay/A-Y/fall 88.0 {80.0}] \
        [item $inverter/hot150_1v8/slew/A-Y/rise 30.0 {25.0}]] \
        [dict create \
            tt_025C_1v80 [list [list $xor A-X combinational cell_rise {0 0} 18.0 20.0] \
                [list $xor A-X combinational cell_rise {0 1} 21.0 20.0] \
                [list $xor A-X combinational rise_transition {0 0} 20.5 20.0]] \
            ff_n40C_1v95 [list [list $xor A-X combinational cell_fall {0 0} 9.0 10.0]]]
}

# Folders of output, which the runs make themselves
proc output {name} {
    lappend ::outputs [file join [temporaryDirectory] $name]
    lindex $::outputs end
}

proc run_grid {name} {
    global kit label
    ::irvex::histogram::run $kit [grid_report] [output $name] $label
}

# Message of a run that must fail
proc failure {report {out failed}} {
    global kit label
    catch {::irvex::histogram::run $kit $report [output $out] $label} message
    return $message
}

# A PATH that holds only the named stand-in programs
proc stand_in_path {programs} {
    set bin [makeDirectory bin[incr ::bins]]
    dict for {name text} $programs {
        ::irvex::write_file [file join $bin $name] $text
        file attributes [file join $bin $name] -permissions 0755
    }
    return $bin
}

# auto_execok caches what it has found, so the cache is emptied around each change of PATH.
proc with_path {path script} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    array unset ::auto_execs
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
        array unset ::auto_execs
    }
}

# BINS

test histogram-1.1 {each edge and a value just past it fall in the bins the text names} -body {
    set values {-10.001 -10 -5.001 -5 -2.001 -2 -0.001 0 2 2.001 5 5.001 10 10.001}
    lmap value $values {lindex [::irvex::histogram::labels] [::irvex::histogram::bin $value]}
} -result {{below -10} {-10 to -5} {-10 to -5} {-5 to -2} {-5 to -2} {-2 to 0} {-2 to 0} {0 to 2} {0 to 2} {2 to 5} {2 to 5} {5 to 10} {5 to 10} {above 10}}

test histogram-1.2 {the counts of five errors against a hand count} -body {
    set entries [lmap error {-12.0 -3.0 0.0 0.5 4.0} {list tt_025C_1v80 entry $error}]
    set summary [::irvex::histogram::summary $entries]
    list [dict get $summary count] [dict get $summary bins]
} -result {5 {1 0 1 0 2 1 0 0}}

# MEDIAN AND WORST

test histogram-2.1 {median of an odd and an even count against a hand calculation} -body {
    list [::irvex::histogram::median {3.0 -1.0 7.0}] [::irvex::histogram::median {4.0 -2.0 10.0 1.0}]
} -result {3.0 2.5}

test histogram-2.2 {the worst is the largest magnitude with its sign and entry, in both orders} -body {
    set result {}
    foreach entries {
        {{c a -7.0} {c b 6.0}} {{c b 6.0} {c a -7.0}}
        {{c a 7.0} {c b -6.0}} {{c b -6.0} {c a 7.0}}
    } {
        set summary [::irvex::histogram::summary $entries]
        lappend result [dict get $summary worst] [dict get $summary item]
    }
    return $result
} -result {-7.0 a -7.0 a 7.0 a 7.0 a}

# -30, -1 and +30 % have a signed median of -1 % and a median of magnitudes of 30 %.
test histogram-2.4 {the median of magnitudes beside the signed one, in both orders} -body {
    lmap order {{-30.0 -1.0 30.0} {30.0 -1.0 -30.0}} {
        set summary [::irvex::histogram::summary [lmap error $order {list tt_025C_1v80 item $error}]]
        list [dict get $summary median] [dict get $summary magnitude]
    }
} -result {{-1.0 30.0} {-1.0 30.0}}

test histogram-2.3 {of two equal magnitudes the earlier entry is the worst} -body {
    set result {}
    foreach entries {{{c a 5.0} {c b -5.0}} {{c b -5.0} {c a 5.0}}} {
        lappend result [dict get [::irvex::histogram::summary $entries] item]
    }
    return $result
} -result {a b}

# ERRORS OF ONE ENTRY

# 100 (125 - 120) / 120 = +4.1667 % and 100 (80 - 90) / 90 = -11.111 %, with the nearest ngspice value in either order
test histogram-3.1 {a direct error takes the nearest ngspice value, against a hand calculation} -body {
    set report [signoff_folder [list \
        [item $xor/tt_025C_1v80/delay/A-X~pos/rise 125.0 {90.0 100.0 120.0}] \
        [item $xor/tt_025C_1v80/delay/A-X~pos/fall 80.0 {120.0 100.0 90.0}]] {}]
    lmap entry [lindex [::irvex::histogram::direct_errors $report] 0] {lindex $entry 2}
} -match close -result {4.166666666666667 -11.11111111111111}

test histogram-3.5 {a table value inside the range of ngspice values counts as no error, just outside it does not} -body {
    set report [signoff_folder [list \
        [item $xor/tt_025C_1v80/slew/A-X~pos/rise 96.32 {91.72 102.32}] \
        [item $xor/tt_025C_1v80/slew/A-X~pos/fall 102.33 {102.32 91.72}]] {}]
    lmap entry [lindex [::irvex::histogram::direct_errors $report] 0] {format %.4f [lindex $entry 2]}
} -result {0.0000 0.0098}

# 100 (18 - 20) / 20 = -10 %
test histogram-3.2 {a kit-table error against a hand calculation, with its entry named} -body {
    set report [signoff_folder {} [dict create tt_025C_1v80 [list [list $xor A-X combinational cell_rise {3 4} 18.0 20.0]]]]
    lassign [lindex [::irvex::histogram::kit_errors [file join [file dirname $report] models reference.tt_025C_1v80.csv] tt_025C_1v80] 0] \
        corner name error
    list $corner $name [format %.6f $error]
} -result {tt_025C_1v80 sky130_fd_sc_hd__xor2_1/tt_025C_1v80/cell_rise/A-X/3,4 -10.000000}

# The kit's delay is -20 ps and ours -18 ps, so ours is the slower: 100 (-18 + 20) / 20 = +10 %. A divisor with its
# sign would give -10 %.
test histogram-3.4 {a kit-table error keeps slower as positive where the kit's delay is negative} -body {
    set report [signoff_folder {} [dict create tt_025C_1v80 [list [list $xor A-X combinational cell_fall {0 0} -18.0 -20.0]]]]
    format %.6f [lindex [::irvex::histogram::kit_errors [file join [file dirname $report] models reference.tt_025C_1v80.csv] tt_025C_1v80] 0 2]
} -result 10.000000

test histogram-3.3 {capacitance items are counted apart and not binned} -body {
    set report [signoff_folder [list [capacitance $xor/tt_025C_1v80/capacitance/A] \
        [capacitance $xor/tt_025C_1v80/capacitance/B] [item $xor/tt_025C_1v80/slew/A-X~pos/rise 19.0 {20.0}]] {}]
    lassign [::irvex::histogram::direct_errors $report] entries skipped
    list [llength $entries] $skipped
} -result {1 {capacitance 2}}

# WHOLE RUN

test histogram-4.1 {a run writes the text and a PNG and returns the lines to print} -body {
    set lines [run_grid whole]
    set folder [file join [temporaryDirectory] whole]
    set channel [open [file join $folder histogram_sky130A.png] rb]
    set signature [read $channel 8]
    close $channel
    list [expr {$signature eq "\x89PNG\r\n\x1a\n"}] [lrange $lines end-1 end]
} -match glob -result {1 {{wrote */whole/histogram_sky130A.rst} {wrote */whole/histogram_sky130A.png}}}

test histogram-4.2 {the text says first which run made it and which command generates it} -body {
    run_grid header
    set text [::irvex::read_file [file join [temporaryDirectory] header histogram_sky130A.rst]]
    lrange [split $text \n] 0 4
} -match glob -result {{Error histograms of sky130A} =========================== {} {These figures come from make grid on commit abc1234 and its signoff report */report.json.} {The file is generated by ``bin/irvex histogram -kit sky130A -report */report.json -out */header -run 'make grid on commit abc1234'``*}}

test histogram-4.3 {groups by temperature, with two corners at -40 C and the kit tables where the kit ships them} -body {
    lrange [run_grid groups] 1 end-2
} -match glob -result {{  -40 C, direct runs (cold_1v2, ff_n40C_1v95): 2 entries, median +6.00 %, worst +10.00 % at sky130_fd_sc_hd__inv_1/cold_1v2/delay/A-Y/fall} {  -40 C, kit tables (ff_n40C_1v95): 1 entries, median -10.00 %, worst -10.00 % at *} {  25 C, direct runs (tt_025C_1v80): 2 entries, median +0.50 %, worst +5.00 % at sky130_fd_sc_hd__xor2_1/tt_025C_1v80/delay/A-X~pos/rise} {  25 C, kit tables (tt_025C_1v80): 3 entries, median +2.50 %, worst -10.00 % at sky130_fd_sc_hd__xor2_1/tt_025C_1v80/cell_rise/A-X/0,0} {  150 C, model extrapolation, direct runs (hot150_1v8): 1 entries, median +20.00 %, worst +20.00 % at *}}

test histogram-4.4 {every line of the text, the printout and the plot that names 150 C or hot150_1v8 says model extrapolation} -body {
    global kit label
    set lines [run_grid extrapolation]
    set text [::irvex::read_file [file join [temporaryDirectory] extrapolation histogram_sky130A.rst]]
    set groups [::irvex::histogram::groups $kit [dict create direct [lindex [::irvex::histogram::direct_errors [grid_report]] 0]]]
    set script [split [::irvex::histogram::script $kit $label $groups plot.png] \n]
    set naming 0
    set missing {}
    foreach line [concat [split $text \n] $lines $script] {
        if {[regexp {(^|[^0-9])150 C|hot150_1v8} $line]} {
            incr naming
            if {![string match "*model extrapolation*" $line]} {
                lappend missing $line
            }
        }
    }
    list [expr {$naming >= 4}] $missing
} -result {1 {}}

test histogram-4.5 {the text states the bin edges and what was not counted} -body {
    run_grid notes
    set text [::irvex::read_file [file join [temporaryDirectory] notes histogram_sky130A.rst]]
    list [string match "*An error on an edge counts in the bin nearer zero, so 5 % is in 2 to 5 and -5 % in -5 to -2.*" $text] \
        [string match "*The report's one capacitance item has no table value and is not counted.*" $text] \
        [string match "*The kit ships no tables of cold_1v2 and hot150_1v8 (model extrapolation), so*" $text]
} -result {1 1 1}

# FAILURES

test histogram-5.1 {a missing report fails} -body {
    failure [file join [temporaryDirectory] absent report.json]
} -match glob -result {irvex: no signoff report */absent/report.json}

test histogram-5.2 {a garbled report and a report without arcs items fail} -body {
    set garbled [makeDirectory garbled]
    ::irvex::write_file [file join $garbled report.json] "\{\"checks\": \{\"arcs\": \n"
    set empty [makeDirectory without_arcs]
    ::irvex::write_file [file join $empty report.json] "\{\"checks\": \{\"lock\": \{\"status\": \"pass\"\}\}\}\n"
    list [failure [file join $garbled report.json]] [failure [file join $empty report.json]]
} -match glob -result {{irvex: */report.json is not a signoff report: *} {irvex: */report.json has no arcs items (signoff's arcs check did not run)}}

test histogram-5.3 {a delay or slew item without numbers fails} -body {
    set name $xor/tt_025C_1v80/delay/A-X~pos/rise
    list [failure [signoff_folder [list [format {{"name": "%s", "status": "pass", "ngspice_ps": [100.0]}} $name]] {}]] \
        [failure [signoff_folder [list [item $name null {100.0}]] {}]] \
        [failure [signoff_folder [list [item $name 105.0 {}]] {}]] \
        [failure [signoff_folder [list [item $name 105.0 {0.0}]] {}]]
} -match glob -result {{irvex: *: delay item */rise has no table_ps or ngspice_ps} {irvex: *: delay item */rise has no usable table_ps or ngspice_ps ('null' and '100.0')} {irvex: *: delay item */rise has no usable table_ps or ngspice_ps ('105.0' and '')} {irvex: *: delay item */rise has no usable table_ps or ngspice_ps ('105.0' and '0.0')}}

test histogram-5.4 {a report of capacitances alone fails} -body {
    failure [signoff_folder [list [capacitance $xor/tt_025C_1v80/capacitance/A]] {}]
} -match glob -result {irvex: */report.json has no delay or slew item with numbers}

test histogram-5.5 {a corner the kit ships without its table file fails} -body {
    failure [signoff_folder [list [item $xor/tt_025C_1v80/delay/A-X~pos/rise 105.0 {100.0}]] {}]
} -match glob -result {irvex: the kit ships tt_025C_1v80, but there is no */models/reference.tt_025C_1v80.csv (signoff's reference check did not run)}

test histogram-5.6 {a garbled table line, a zero kit value and a missing column fail} -body {
    set item [item $xor/tt_025C_1v80/delay/A-X~pos/rise 105.0 {100.0}]
    set short [signoff_folder [list $item] [dict create tt_025C_1v80 [list \
        [list $xor A-X combinational cell_rise {0 0} 18.0 20.0] [list $xor A-X combinational cell_rise {0 1} 18.0]]]]
    set zero [signoff_folder [list $item] [dict create tt_025C_1v80 [list [list $xor A-X combinational cell_rise {0 0} 18.0 0]]]]
    set header [signoff_folder [list $item] {}]
    ::irvex::write_file [file join [file dirname $header] models reference.tt_025C_1v80.csv] \
        "cell,arc,timing_type,table,index,own_ps,kit\r\n$xor,A-X,combinational,cell_rise,0 0,18.0,20.0\r\n"
    list [failure $short] [failure $zero] [failure $header]
} -match glob -result {{irvex: */reference.tt_025C_1v80.csv:3: 'sky130_fd_sc_hd__xor2_1,A-X,combinational,cell_rise,0 1,18.0' is not 7 plain fields} {irvex: */reference.tt_025C_1v80.csv:2: own_ps '18.0' and kit_ps '0' are not two numbers with kit_ps nonzero} {irvex: */reference.tt_025C_1v80.csv: the header 'cell,arc,timing_type,table,index,own_ps,kit' has no column kit_ps}}

test histogram-5.7 {a table file with a header alone fails} -body {
    failure [signoff_folder [list [item $xor/tt_025C_1v80/delay/A-X~pos/rise 105.0 {100.0}]] [dict create tt_025C_1v80 {}]]
} -match glob -result {irvex: */reference.tt_025C_1v80.csv holds no entries}

test histogram-5.8 {a corner the kit does not know fails} -body {
    failure [signoff_folder [list [item $xor/nokit_1v80/delay/A-X~pos/rise 105.0 {100.0}]] {}]
} -result {irvex: unknown corner 'nokit_1v80' for kit sky130A}

test histogram-5.9 {a missing gnuplot fails before anything is written} -body {
    set report [grid_report]
    with_path [stand_in_path {}] {
        set message [failure $report no_gnuplot]
    }
    list $message [file exists [file join [temporaryDirectory] no_gnuplot]]
} -result {{irvex: gnuplot is not on PATH (Debian package gnuplot-nox), and the histograms are drawn with it} 0}

test histogram-5.10 {a gnuplot that fails or writes no PNG fails, and no text is written} -body {
    set report [grid_report]
    with_path [stand_in_path [dict create gnuplot "#!/bin/sh\necho 'line 3: unknown terminal' >&2\nexit 1\n"]] {
        set failed [failure $report failing_gnuplot]
    }
    with_path [stand_in_path [dict create gnuplot "#!/bin/sh\nexit 0\n"]] {
        set silent [failure $report silent_gnuplot]
    }
    list $failed $silent [glob -nocomplain -directory [file join [temporaryDirectory] failing_gnuplot] *] \
        [glob -nocomplain -directory [file join [temporaryDirectory] silent_gnuplot] *]
} -match glob -result {{irvex: gnuplot failed on */failing_gnuplot/histogram_sky130A.png: line 3: unknown terminal*} {irvex: gnuplot wrote no */silent_gnuplot/histogram_sky130A.png} {} {}}

test histogram-5.11 {an empty run label fails} -body {
    ::irvex::histogram::run $kit [grid_report] [output unlabelled] " "
} -returnCodes error -result {irvex: the run label is empty, and the text must say which run made it}

file delete -force {*}$outputs
cleanupTests
file delete -force [temporaryDirectory]
