package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

set inverter sky130_fd_sc_hd__inv_1
set nand sky130_fd_sc_hd__nand2_1
set nor sky130_fd_sc_hd__nor3_4

# Tests and signoff folders
proc context {{gates {}} {configurations {}}} {
    set folder [makeDirectory context[incr ::contexts]]
    set tests [file join $folder tests]
    set signoff [file join $folder signoff]
    file mkdir $tests $signoff
    foreach file {fit.test path.test noise.test} {
        set text "test [file rootname $file]-1.1 {an ordinary case} -body {expr 1} -result 1\n"
        foreach name [expr {[dict exists $gates $file] ? [dict get $gates $file] : {}}] {
            append text "test $name {a gate case} -constraints gate -body {expr 1} -result 1\n"
        }
        ::irvex::write_file [file join $tests $file] $text
    }
    foreach name $configurations {
        ::irvex::write_file [file join $signoff $name] "include = \"signoff/sky130.limits.toml\"\n"
    }
    dict create tests $tests signoff $signoff
}

# CI run of three corners
proc with_run {context} {
    global inverter nand nor
    dict set context configuration sky130-ci
    dict set context run [dict create cells [list $inverter $nand $nor] corners {tt_025C_1v80 hot_1v2 cold_1v2} \
        libraries [dict create \
            tt_025C_1v80 [dict create $inverter A-Y $nand {A-Y B-Y}] \
            hot_1v2 [dict create $inverter A-Y $nand {A-Y}] \
            cold_1v2 [dict create $nand {A-Y B-Y}]]]
    dict set context side [dict create \
        $nor/tt_025C_1v80 {passed 0 share 2.18 error 10.9 item delay/A-Y/rise} \
        $nor/hot_1v2 {passed 1 share 0.4 error -2.0 item slew/B-Y/fall} \
        $nor/cold_1v2 {passed 0 share 1.2 error 6.0 item delay/A-Y/rise}]
    return $context
}

proc judge {text context} {
    lassign [::irvex::pending::judge [::irvex::pending::parse $text pending] $context] verdicts
    lmap verdict $verdicts {dict get $verdict status}
}

# Parts no row covers
proc missing {text context} {
    lindex [::irvex::pending::judge [::irvex::pending::parse $text pending] $context] 1
}

proc message {text context} {
    lassign [::irvex::pending::judge [::irvex::pending::parse $text pending] $context] verdicts
    dict get [lindex $verdicts 0] message
}

# Messages of all rows
proc messages {text context} {
    lassign [::irvex::pending::judge [::irvex::pending::parse $text pending] $context] verdicts
    lmap verdict $verdicts {dict get $verdict message}
}

# A full configuration beside the CI run, whose corners partly come from the file it includes. Its room_0v9
# has an empty lib and hot_1v2 is a corner of the CI run too.
proc with_grid {context} {
    global inverter nor
    set signoff [dict get $context signoff]
    ::irvex::write_file [file join $signoff sky130.limits.toml] {kind = "models"

[[corner]]
name = "tt_025C_1v80"
vdd = 1.8
temp = 25

[[corner]]
name = "hot_1v2"
vdd = 1.2
temp = 125

[[corner]]
name = "room_0v9"
vdd = 0.9
temp = 27

[[corner]]
name = "hot150_1v8"
vdd = 1.8
temp = 150
}
    ::irvex::write_file [file join $signoff sky130.toml] [subst -nocommands {include = "signoff/sky130.limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/kit/lib/sky130A/tt_025C_1v80/irvex_sky130A_tt_025C_1v80.lib"]  # built by make kit-corners

[[corner]]
name = "room_0v9"
lib = []

[library]
cells = [
    "$inverter",
    "$nor",
]
}]
    return $context
}

# ROWS

test pending-1.1 {rows are keys and reasons, comments and blank lines aside} -body {
    ::irvex::pending::parse "# open items\n\nirvex:noise:playback  not built yet\nsky130-ci:liberty:inv_2/hot_1v2/present  12 % off\n" pending
} -result {{irvex:noise:playback {not built yet} 3} {sky130-ci:liberty:inv_2/hot_1v2/present {12 % off} 4}}

test pending-1.2 {a row with no reason is refused} -body {
    ::irvex::pending::parse "irvex:noise:playback\n" pending
} -returnCodes error -match glob -result {irvex: pending:1: a row is a key and a reason*}

test pending-1.3 {a key with no check is refused} -body {
    ::irvex::pending::parse "noise  not built yet\n" pending
} -returnCodes error -match glob -result {irvex: pending:1: key 'noise' is not NAME:CHECK*}

test pending-1.4 {a row that starts with a blank is refused} -body {
    ::irvex::pending::parse "  irvex:noise  not built yet\n" pending
} -returnCodes error -match glob -result {irvex: pending:1: *}

# GATES

test pending-2.1 {a missed arc fails whatever its prefix} -body {
    judge "sky130-ci:arcs:inv_8/tt_025C_1v80  34 %\nirvex:arcs:inv_8  not built yet\nsky130-ci:arcs  tool: wrong\n" [context]
} -result {fail fail fail}

test pending-2.2 {a signoff row of another check stands} -body {
    judge "sky130-ci:liberty:tt_025C_1v80/opensta  tool: reads a warning into a note\nsky130-ci:rebuilt  sample not rebuilt yet\n" [context]
} -result {ok ok}

test pending-2.3 {a missed kit median fails, as check or as goal} -body {
    set context [context]
    list [judge "sky130-ci:reference  26 %\nsky130-ci:goals:kit_median_error_tt_025C_1v80_pct  30 %\n" $context] \
        [message "sky130-ci:reference  26 %\n" $context]
} -result {{fail fail} {names the accuracy gate kit-median (median error against the kit's tables, 25 %), which never stands on the list}}

test pending-2.3b {a kit median worded as not built yet fails} -body {
    judge "sky130-ci:reference  the kit median is not built yet\n" [context]
} -result fail

test pending-2.4 {a goal that is no accuracy figure stands} -body {
    judge "sky130-ci:goals:area_um2  12 % over, the cells are still the kit's\n" [context]
} -result ok

test pending-2.5 {a missed extracted median fails in any wording} -body {
    set context [context]
    list [judge "sky130-extracted:reference  14 %\nsky130-extracted:median  14 %\n" $context] \
        [message "sky130-extracted:reference  14 %\n" $context]
} -result {{fail fail} {names the accuracy gate extracted-median (median error against the kit's tables on extracted netlists, 10 %), which never stands on the list}}

test pending-2.6 {the extracted run stands as not built until its configuration exists} -body {
    set row "irvex:kit:extracted  the extracted netlists are not built yet\n"
    list [judge $row [context]] [judge $row [context {} sky130-extracted.toml]]
} -result {ok fail}

test pending-2.7 {a missed unseen point fails as a signoff-style row or as a listed gate case} -body {
    judge "sky130-ci:unseen:inv_1/hot_1v2  7 %\ntest:fit.test:fit-2.1  misses by 7 %\n" [context {fit.test fit-2.1}]
} -result {fail fail}

test pending-2.8 {the fit stands as not built until fit.test holds a gate case} -body {
    set row "irvex:fit:alpha-power  the alpha-power fit is not built yet\n"
    list [judge $row [context]] [judge $row [context {fit.test fit-2.1}]]
} -result {ok fail}

test pending-2.9 {a missed path fails in the signoff form and in the left-out form} -body {
    judge "sky130-ci:paths:parity4/hot_1v2  12 %\nirvex:left-out:parity4/hot_1v2  12 %\n" [with_run [context]]
} -result {fail fail}

test pending-2.10 {irvex path stands as not built until path.test holds a gate case} -body {
    set row "irvex:path:command  irvex path is not built yet\n"
    list [judge $row [context]] [judge $row [context {path.test path-3.1}]]
} -result {ok fail}

test pending-2.11 {a listed noise case fails only when it is a gate case} -body {
    set context [context {noise.test noise-3.1}]
    list [judge "test:noise.test:noise-3.1  p off by 0.04\n" $context] [judge "test:noise.test:noise-1.1  erf off\n" $context]
} -result {fail ok}

test pending-2.12 {irvex noise stands as not built until noise.test holds a gate case} -body {
    set row "irvex:noise:playback  irvex noise is not built yet\n"
    list [judge $row [context]] [judge $row [context {noise.test noise-3.1}]]
} -result {ok fail}

test pending-2.13 {a gate constraint is found among others and on a later line} -body {
    set folder [makeDirectory gate_cases]
    set text "test sample-1.1 {plain} -body {expr 1} -result 1\n"
    append text "test sample-1.2 {gate among others} -constraints {unix gate} -body {expr 1} -result 1\n"
    append text "test sample-1.3 {gate on a later line} -body {\n    expr 1\n} -constraints gate -result \[list 1 \[expr {2}\]\]\n"
    append text "test sample-1.4 {another constraint} -constraints {unix} -body {expr 1} -result 1\n"
    ::irvex::write_file [file join $folder sample.test] $text
    ::irvex::pending::gate_cases $folder
} -result {sample.test {sample-1.2 sample-1.3}}

test pending-2.14 {a test file cut short is refused} -body {
    set folder [makeDirectory cut_cases]
    ::irvex::write_file [file join $folder cut.test] "test cut-1.1 {cut} -constraints gate -body \{\n"
    ::irvex::pending::gate_cases $folder
} -returnCodes error -match glob -result {irvex: *cut.test: ends inside an unfinished command}

test pending-2.15 {the project's own test cases are read} -body {
    set cases [::irvex::pending::gate_cases [file join $::irvex::root tests]]
    list [dict exists $cases pending.test] [dict exists $cases kit.test]
} -result {1 1}

# LEFT-OUT PARTS

test pending-3.1 {a left-out cell absent from its library stands with its fresh error} -body {
    set context [with_run [context]]
    set text "irvex:left-out:$nor/tt_025C_1v80  +10.9 % at A to Y rise\nirvex:left-out:$nor/hot_1v2  -2 %\nirvex:left-out:$nor/cold_1v2  6 %\nirvex:left-out:$inverter/cold_1v2  5.5 %\n"
    list [judge $text $context] [message $text $context]
} -result {{ok fail ok fail} {fresh: +10.9 % at delay/A-Y/rise, 2.18 of the bound}}

test pending-3.2 {a left-out cell that signoff now passes fails} -body {
    message "irvex:left-out:$nor/hot_1v2  -2 %\n" [with_run [context]]
} -result {fresh: -2.0 % at slew/B-Y/fall, 0.40 of the bound, and signoff passed the cell there: put it back into the library and remove the row}

test pending-3.3 {a left-out cell present in its library fails} -body {
    set row "irvex:left-out:$nand/tt_025C_1v80  6 %\n"
    list [judge $row [with_run [context]]] [message $row [with_run [context]]]
} -result {fail {sky130_fd_sc_hd__nand2_1 is in the merged library of tt_025C_1v80}}

test pending-3.4 {a left-out part without its error as a number fails} -body {
    judge "irvex:left-out:$nor/tt_025C_1v80  misses at A to Y rise\nirvex:left-out:$nor/tt_025C_1v80  about 10 %\n" [with_run [context]]
} -result {fail fail}

test pending-3.5 {a left-out cell with no fresh figure fails} -body {
    set context [with_run [context]]
    dict unset context side $nor/cold_1v2
    set without [with_run [context]]
    dict unset without side
    list [message "irvex:left-out:$nor/cold_1v2  6 %\n" $context] [message "irvex:left-out:$nor/cold_1v2  6 %\n" $without]
} -result {{the side sign-off report has no arcs item of sky130_fd_sc_hd__nor3_4 at cold_1v2} {no side sign-off report, so the left-out cell has no fresh error}}

test pending-3.6 {a left-out part with no run to judge it fails} -body {
    message "irvex:left-out:$nor/cold_1v2  6 %\n" [context]
} -result {no run was given, so the part's absence cannot be judged}

test pending-3.7 {a left-out arc stands while the library lacks it} -body {
    judge "irvex:left-out:$nand/hot_1v2/B-Y  7 %\nirvex:left-out:$nand/tt_025C_1v80/B-Y  7 %\n" [with_run [context]]
} -result {ok fail}

test pending-3.8 {signoff's left-out form is judged the same way} -body {
    set text "sky130-ci:liberty:$nor/cold_1v2/present  6 %\nsky130-ci:liberty:$nand/cold_1v2/present  6 %\nsky130-ci:liberty:$nor/tt_025C_1v80/present  present\n"
    judge $text [with_run [context]]
} -result {ok fail fail}

test pending-3.9 {a left-out corner stands only while its library is not merged} -body {
    set context [with_run [context]]
    dict unset context run libraries cold_1v2
    judge "irvex:left-out:cold_1v2  12 %\nirvex:left-out:hot_1v2  12 %\n" $context
} -result {ok fail}

test pending-3.10 {a part of the run missing with no row fails} -body {
    set context [with_run [context]]
    set rows "irvex:left-out:$nor/tt_025C_1v80  10.9 %\nirvex:left-out:$nor/cold_1v2  6 %\n"
    list [missing $rows $context] [missing "${rows}sky130-ci:liberty:$inverter/cold_1v2/present  5 %\n" $context]
} -result {{sky130_fd_sc_hd__nor3_4/hot_1v2 sky130_fd_sc_hd__inv_1/cold_1v2} sky130_fd_sc_hd__nor3_4/hot_1v2}

test pending-3.11 {a part that is no cell and corner of the run fails} -body {
    judge "irvex:left-out:$nor/ss_100C_1v60  9 %\nirvex:left-out:$nor/cold_1v2/A-Y/rise  9 %\n" [with_run [context]]
} -result {fail fail}

# ROWS OF OUR OWN

test pending-4.1 {a part not built yet and a tool row stand} -body {
    judge "irvex:peer:charlib  irvex peer charlib is not built yet\nirvex:kit:ihp-osdi  tool: signoff cannot load the kit's OSDI files\n" [context]
} -result {ok ok}

test pending-4.2 {a row of ours in other words fails} -body {
    set context [context]
    list [judge "irvex:fit:unseen-inv_1  misses by 7 %\n" $context] [message "irvex:fit:unseen-inv_1  misses by 7 %\n" $context]
} -result {fail {a row of ours says that its part is not built yet, starts with tool:, or is irvex:left-out:CELL/CORNER[/ARC]}}

test pending-4.3 {a key with a check that signoff does not have fails} -body {
    message "sky130-ci:median  14 %\n" [context]
} -result {'median' is not a check of signoff, and a row of our own starts with irvex:}

test pending-4.4 {a listed test that is no FILE:NAME fails} -body {
    judge "test:capacitance.test  off\ntest:capacitance.test:capacitance-1.2  off\n" [context]
} -result {fail ok}

# A row of ours that says "not built yet" is judged by its key alone, so one that excuses a built gate under a
# key of its own still stands. This case holds the rule that such a row must fail.
test pending-4.5 {a not-built row under another key of a built gate fails} -body {
    judge "irvex:fit:unseen-inv_1  the unseen points of inv_1 at hot_1v2 are not built yet\n" [context {fit.test fit-2.1}]
} -result fail

# SIDE REPORT

proc side_report {items} {
    set path [makeFile "" side[incr ::reports].json]
    set texts [lmap item $items {
        lassign $item name status table ngspice
        if {$table eq ""} {
            format {{"name": "%s", "status": "%s", "text": "capacitance"}} $name $status
        } else {
            format {{"name": "%s", "status": "%s", "text": "", "gate": true, "table_ps": %s, "ngspice_ps": [%s]}} \
                $name $status $table [join $ngspice {, }]
        }
    }]
    ::irvex::write_file $path "{\"verdict\": \"FAIL\", \"checks\": {\"arcs\": {\"status\": \"fail\", \"items\": \[[join $texts {, }]\]}}}"
    return $path
}

# Place the items at twice the bound (110 against 100 ps), at the bound (38 against 40 ps) and at a quarter
# of the floor (20.5 against 20 ps), so the share decides which item is worst.
test pending-5.1 {the worst item of a cell and corner is taken by its share of the bound, in either order} -body {
    set items {
        {nor/cold_1v2/delay/A-Y/rise fail 110.0 {100.0 100.0}}
        {nor/cold_1v2/slew/A-Y/rise pass 38.0 {40.0 40.0}}
        {nor/cold_1v2/capacitance/A pass}
        {nor/tt_025C_1v80/delay/A-Y/fall pass 20.5 {20.0 20.0}}
    }
    set forward [::irvex::pending::side_figures [side_report $items]]
    set backward [::irvex::pending::side_figures [side_report [lreverse $items]]]
    lmap figures [list $forward $backward] {
        set cold [dict get $figures nor/cold_1v2]
        set typical [dict get $figures nor/tt_025C_1v80]
        list [dict get $cold item] [format %.2f [dict get $cold error]] [format %.3f [dict get $cold share]] [dict get $cold passed] \
            [format %.2f [dict get $typical error]] [format %.3f [dict get $typical share]] [dict get $typical passed]
    }
} -result {{delay/A-Y/rise 10.00 2.000 0 2.50 0.250 1} {delay/A-Y/rise 10.00 2.000 0 2.50 0.250 1}}

test pending-5.2 {a small delay is judged against the 2 ps floor and the nearest ngspice value} -body {
    set figures [::irvex::pending::side_figures [side_report {{cell/hot_1v2/delay/A-Y/rise pass 13.0 {10.0 12.0}}}]]
    list [format %.2f [dict get $figures cell/hot_1v2 error]] [format %.2f [dict get $figures cell/hot_1v2 share]]
} -result {8.33 0.50}

test pending-5.3 {a missing, garbled or incomplete report fails} -body {
    set garbled [makeFile "\{\"checks\": " garbled.json]
    set empty [makeFile "\{\"checks\": \{\}\}" empty.json]
    lmap path [list [file join [temporaryDirectory] nokit.json] $garbled $empty] {
        catch {::irvex::pending::side_figures $path} message
        lindex [split $message \n] 0
    }
} -match glob -result {{irvex: no side sign-off report *} {irvex: * is not a signoff report*} {irvex: * has no arcs items}}

# RUN FROM A BUILD

test pending-6.1 {the parts of a merged library are its cells and arcs} -body {
    set parts [::irvex::pending::library_parts [file join $::irvex::root lib samples irvex_sky130A_tt_025C_1v80.lib]]
    list [dict get $parts $nand] [dict get $parts sky130_fd_sc_hd__xor2_1] [dict exists $parts sky130_fd_sc_hd__nor2_1]
} -result {{A-Y B-Y} {A-X B-X} 0}

test pending-6.2 {a run reads the merged library of each corner it finds} -body {
    set build [makeDirectory run_build]
    set kit [::irvex::kit::load sky130A]
    set path [::irvex::library::path $build $kit [::irvex::kit::corner $kit tt_025C_1v80]]
    file mkdir [file dirname $path]
    file copy -force [file join $::irvex::root lib samples irvex_sky130A_tt_025C_1v80.lib] $path
    set run [::irvex::pending::run $build $kit {tt_025C_1v80 hot_1v2} [list $nand sky130_fd_sc_hd__nor2_1]]
    list [dict keys [dict get $run libraries]] [dict get $run libraries tt_025C_1v80 $inverter]
} -result {tt_025C_1v80 A-Y}

# COMMAND

test pending-7.1 {the command fails on an accuracy row and on a missing list, and passes a clean one} -body {
    set irvex [file join $::irvex::root bin irvex]
    set accuracy [makeFile "sky130-ci:arcs  off\n" pending_accuracy]
    set clean [makeFile "irvex:peer:charlib  not built yet\n" pending_clean]
    list [catch {exec [info nameofexecutable] $irvex pending $accuracy 2>@1}] \
        [catch {exec [info nameofexecutable] $irvex pending [file join [temporaryDirectory] nokit] 2>@1}] \
        [catch {exec [info nameofexecutable] $irvex pending $clean 2>@1}]
} -result {1 1 0}

test pending-7.2 {the command judges a run from its build} -body {
    set irvex [file join $::irvex::root bin irvex]
    set list [makeFile "irvex:peer:charlib  not built yet\n" pending_run]
    catch {exec [info nameofexecutable] $irvex pending $list -kit sky130A -corners {tt_025C_1v80} \
        -cells [list $nand sky130_fd_sc_hd__nor2_1] -build [file join [temporaryDirectory] run_build] 2>@1} output
    lindex [split $output \n] end-1
} -result {irvex: sky130_fd_sc_hd__nor2_1/tt_025C_1v80 is a part of the run, missing from its merged library, and no row leaves it out}

test pending-7.3 {the command takes the run's configuration name from -configuration} -body {
    set irvex [file join $::irvex::root bin irvex]
    set list [makeFile "fixture-ci:liberty:cold_1v2/present  6 %\n" pending_named]
    set configuration [makeFile "name = \"fixture-ci\"\n" fixture.toml]
    lmap options [list [list -configuration $configuration] {} [list -configuration [file join [temporaryDirectory] nokit.toml]]] {
        catch {exec [info nameofexecutable] $irvex pending $list {*}$options 2>@1} output
        lindex [split $output \n] end-1
    }
} -match glob -result {{*fixture-ci:liberty:cold_1v2/present no run was given, so the part's absence cannot be judged} {*no configuration was given for the run, and fixture-ci has no configuration */signoff/fixture-ci.toml} {irvex: no signoff configuration */nokit.toml}}

# OTHER CONFIGURATIONS

test pending-8.1 {a row of another configuration hides no missing part of the run} -body {
    set context [with_grid [with_run [context]]]
    set rows "irvex:left-out:$nor/tt_025C_1v80  10.9 %\nirvex:left-out:$nor/cold_1v2  6 %\n"
    set ours "sky130-ci:liberty:$nor/hot_1v2/present  -2 %\nsky130-ci:liberty:$inverter/cold_1v2/present  5 %\n"
    set theirs "sky130:liberty:hot_1v2/present  not built yet\nsky130:liberty:$inverter/cold_1v2/present  5 %\n"
    set unnamed $context
    dict unset unnamed configuration
    list [missing $rows$theirs $context] [missing $rows$ours $context] [missing $rows$ours $unnamed]
} -result {{sky130_fd_sc_hd__nor3_4/hot_1v2 sky130_fd_sc_hd__inv_1/cold_1v2} {} {sky130_fd_sc_hd__nor3_4/hot_1v2 sky130_fd_sc_hd__inv_1/cold_1v2}}

test pending-8.2 {a corner of another configuration stands as not built yet while it has no lib there} -body {
    set context [with_grid [with_run [context]]]
    set text "sky130:liberty:hot150_1v8/present  not built yet\nsky130:liberty:hot_1v2/present  not built yet\n"
    append text "sky130:liberty:room_0v9/present  not built yet\nsky130:liberty:tt_025C_1v80/present  not built yet\n"
    list [judge $text $context] [lindex [messages $text $context] 0] [lindex [messages $text $context] end]
} -result {{ok ok ok fail} {not built yet in sky130} {tt_025C_1v80 has a lib in sky130, so the corner is built and its row must go}}

test pending-8.3 {a corner that another configuration does not have, or one with neither words nor error, fails} -body {
    set context [with_grid [with_run [context]]]
    set text "sky130:liberty:ss_100C_1v60/present  not built yet\nsky130:liberty:hot150_1v8/present  off by a lot\n"
    list [judge $text $context] [messages $text $context]
} -result {{fail fail} {{ss_100C_1v60 is not a corner of sky130} {a corner of sky130 with no lib stands as not built yet or gives its measured error first, as a number with %}}}

test pending-8.3b {a corner of another configuration left out with its measured error stands while it has no lib} -body {
    set context [with_grid [with_run [context]]]
    set text "sky130:liberty:hot150_1v8/present  27.19 % kit median\nsky130:liberty:tt_025C_1v80/present  27.19 % kit median\n"
    list [judge $text $context] [messages $text $context]
} -result {{ok fail} {{left out of sky130} {tt_025C_1v80 has a lib in sky130, so the corner is built and its row must go}}}

test pending-8.4 {a cell of another configuration stands with its error at a corner with a lib there} -body {
    set context [with_grid [with_run [context]]]
    set text "sky130:liberty:$nor/tt_025C_1v80/present  -0.5 % at A to Y rise\nsky130:liberty:$inverter/tt_025C_1v80/present  +6%\n"
    list [judge $text $context] [message $text $context]
} -result {{ok ok} {judged by the run of sky130}}

test pending-8.5 {a cell of another configuration that is not built yet or gives no error fails} -body {
    set context [with_grid [with_run [context]]]
    set text "sky130:liberty:$nor/tt_025C_1v80/present  not built yet\nsky130:liberty:$nor/tt_025C_1v80/present  .5 %\n"
    append text "sky130:liberty:$nor/tt_025C_1v80/present  12 %, not built yet at the slow slews\n"
    list [judge $text $context] [lrange [messages $text $context] 0 1]
} -result {{fail fail fail} {{a cell of sky130 gives its measured error, since not built yet could hide an accuracy miss} {a left-out part gives its measured error first, as a number with %}}}

test pending-8.6 {a cell row outside another configuration's cells and built corners fails} -body {
    set context [with_grid [with_run [context]]]
    set text "sky130:liberty:$nand/tt_025C_1v80/present  6 %\nsky130:liberty:$nor/room_0v9/present  6 %\n"
    append text "sky130:liberty:$nor/ss_100C_1v60/present  6 %\nsky130:liberty:$nor/tt_025C_1v80/A-Y/present  6 %\n"
    list [judge $text $context] [messages $text $context]
} -result {{fail fail fail fail} {{sky130_fd_sc_hd__nand2_1 is not a cell of sky130} {room_0v9 has no lib in sky130, so no run judges sky130_fd_sc_hd__nor3_4 there} {ss_100C_1v60 is not a corner of sky130} {a present row of sky130 is CORNER or CELL/CORNER}}}

test pending-8.7 {a row of a configuration that is missing, garbled, renamed or given with * fails} -body {
    set context [with_grid [with_run [context]]]
    set signoff [dict get $context signoff]
    ::irvex::write_file [file join $signoff garbled.toml] "\[\[corner\]\nname = \"hot_1v2\nlib = \[\]\n"
    ::irvex::write_file [file join $signoff renamed.toml] "name = \"sky130\"\n"
    set text "nokit:liberty:hot_1v2/present  not built yet\ngarbled:liberty:hot_1v2/present  not built yet\n"
    append text "renamed:liberty:hot_1v2/present  not built yet\nsky130*:liberty:hot_1v2/present  not built yet\n"
    list [judge $text $context] [messages $text $context]
} -match glob -result {{fail fail fail fail} {{the run's configuration is sky130-ci, and nokit has no configuration */signoff/nokit.toml} {*/signoff/garbled.toml:1: '\[\[corner\]' is no key = value, \[table\] or \[\[table\]\]} {*/signoff/renamed.toml names its configuration sky130, not renamed} {a present row names one configuration, with no * in NAME}}}

test pending-8.8 {a row of the run's own name is judged against the run, not its configuration file} -body {
    set context [with_grid [with_run [context]]]
    ::irvex::write_file [file join [dict get $context signoff] sky130-ci.toml] "\[\[corner\]\]\nname = \"cold_1v2\"\n"
    set text "sky130-ci:liberty:cold_1v2/present  not built yet\nsky130-ci:liberty:$nor/cold_1v2/present  6 %\n"
    set unnamed $context
    dict unset unnamed configuration
    list [judge $text $context] [judge $text $unnamed]
} -result {{fail ok} {ok fail}}

test pending-8.9 {the real full configuration stands for its corner without a lib and not for its built corners} -body {
    set context [with_run [context]]
    dict set context signoff [file join $::irvex::root signoff]
    set built {tt_025C_1v80 ff_n40C_1v95 cold_0v6 cold_0v9 cold_1v2 cold_1v8 room_0v6 room_0v9 room_1v2 room_1v8 hot_0v6
        hot_0v9 hot_1v2 hot_1v8 hot150_1v8}
    set text [join [lmap corner $built {format "sky130:liberty:%s/present  not built yet" $corner}] \n]\n
    append text "sky130:liberty:ss_100C_1v60/present  not built yet\nsky130:liberty:$nor/cold_0v6/present  7 %\n"
    append text "sky130:liberty:$nand/cold_0v6/present  7 %\nsky130:liberty:$nor/ss_100C_1v60/present  7 %\n"
    set statuses [judge $text $context]
    list [lsort -unique [lrange $statuses 0 14]] [lrange $statuses 15 end]
} -result {fail {ok ok fail fail}}

# CONFIGURATION FILES

test pending-9.1 {a configuration is named by its file, by its name key or by an included file} -body {
    set folder [makeDirectory names]
    file mkdir [file join $folder signoff]
    ::irvex::write_file [file join $folder signoff plain.toml] "kind = \"models\"\n"
    ::irvex::write_file [file join $folder signoff named.toml] "name = \"sky130-grid\"  # after the grid\n"
    ::irvex::write_file [file join $folder signoff signoff.toml] "kind = \"models\"\n"
    ::irvex::write_file [file join $folder signoff outer.toml] "include = \[\"signoff/named.toml\"\]\n"
    lmap file {plain named signoff outer} {
        dict get [::irvex::pending::configuration [file join $folder signoff $file.toml] $folder] name
    }
} -result {plain sky130-grid main sky130-grid}

test pending-9.2 {a name that signoff would expand or refuse fails} -body {
    set folder [makeDirectory bad_names]
    ::irvex::write_file [file join $folder variant.toml] "name = \"sky130-\$variant\"\n"
    ::irvex::write_file [file join $folder spaced.toml] "name = \"sky130 grid\"\n"
    ::irvex::write_file [file join $folder twice.toml] "include = \"variant.toml\"\nname = \"sky130\"\n"
    lmap file {variant spaced twice} {
        catch {::irvex::pending::configuration [file join $folder $file.toml] $folder} message
        regsub {^irvex: .*/} $message ""
    }
} -result {{variant.toml: name 'sky130-$variant' takes [vars], and irvex pending does not expand them} {spaced.toml: name 'sky130 grid' is not a signoff name} {twice.toml: name is already set, to another value, by an included file}}

test pending-9.3 {corners gather their libs over includes, and cells may span lines} -body {
    set context [with_grid [context]]
    set configuration [::irvex::pending::configuration [file join [dict get $context signoff] sky130.toml] [file dirname [dict get $context signoff]]]
    list [dict get $configuration corners] [dict get $configuration cells]
} -result {{tt_025C_1v80 build/kit/lib/sky130A/tt_025C_1v80/irvex_sky130A_tt_025C_1v80.lib hot_1v2 {} room_0v9 {} hot150_1v8 {}} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor3_4}}

test pending-9.4 {a garbled, unclosed, looping or incomplete configuration fails} -body {
    set folder [makeDirectory garbled]
    ::irvex::write_file [file join $folder unclosed.toml] "\[library\]\ncells = \[\"inv_1\",\n"
    ::irvex::write_file [file join $folder string.toml] "name = \"sky130\n"
    ::irvex::write_file [file join $folder trailing.toml] "name = \"sky130\" \"grid\"\n"
    ::irvex::write_file [file join $folder twice.toml] "\[\[corner\]\]\nname = \"hot_1v2\"\nname = \"cold_1v2\"\n"
    ::irvex::write_file [file join $folder nameless.toml] "\[\[corner\]\]\nlib = \[\]\n"
    ::irvex::write_file [file join $folder loop.toml] "include = \"loop.toml\"\n"
    ::irvex::write_file [file join $folder lost.toml] "include = \"nokit.limits.toml\"\n"
    lmap file {unclosed string trailing twice nameless loop lost} {
        catch {::irvex::pending::configuration [file join $folder $file.toml] $folder} message
        regsub -all {/\S*/} $message ""
    }
} -result {{irvex: unclosed.toml:2: the value of cells is not closed} {irvex: string.toml:1: a string is not closed on its line} {irvex: trailing.toml:1: the value of name is followed by '"grid"'} {irvex: twice.toml:3: name is set twice in one [[corner]]} {irvex: nameless.toml: a [[corner]] has no name} {irvex: loop.toml includes itself} {irvex: lost.toml includes nokit.limits.toml, which is not there}}

# FIT ROWS

set fit_run [file join $::irvex::root tests cases fit run]

proc with_fits {context {folder ""}} {
    dict set context fits [::irvex::pending::fits [expr {$folder eq "" ? $::fit_run : $folder}]]
    return $context
}

test pending-10.1 {a left-out fit of an absent part stands with its fresh error} -body {
    set row "irvex:left-out:$inverter/fit_cold/A-Y_fall  -24.04 % at 1.8 V and 10 ps\n"
    list [judge $row [with_fits [context]]] [message $row [with_fits [context]]]
} -result {ok {fresh: worst training error -24.04 % (2.84 of the bound) at 1.8 V and 10 ps on 1.35, 1.65, 1.8 V}}

test pending-10.2 {a left-out fit of a written part fails} -body {
    set row "irvex:left-out:$inverter/fit_hot/A-Y_rise  -4.5 %\n"
    list [judge $row [with_fits [context]]] [message $row [with_fits [context]]]
} -result {fail {sky130_fd_sc_hd__inv_1/fit_hot/A-Y_rise is written in build/fit, so it is not left out}}

test pending-10.3 {a left-out fit without its error as a number fails} -body {
    judge "irvex:left-out:$inverter/fit_cold/A-Y_fall  misses at 1.8 V\n" [with_fits [context]]
} -result fail

test pending-10.4 {a left-out fit of a cell or temperature outside the run's fit stands} -body {
    set text "irvex:left-out:$nand/fit_cold/A-Y_rise  7 %\nirvex:left-out:$inverter/fit_room/A-Y_rise  7 %\n"
    list [judge $text [with_fits [context]]] [messages $text [with_fits [context]]]
} -result {{ok ok} {{outside this run's fit} {outside this run's fit}}}

test pending-10.5 {a left-out fit of an arc the cell does not have fails} -body {
    set row "irvex:left-out:$inverter/fit_cold/B-Y_rise  7 %\n"
    list [judge $row [with_fits [context]]] [message $row [with_fits [context]]]
} -result {fail {sky130_fd_sc_hd__inv_1/fit_cold/B-Y_rise is not a fit of this run}}

test pending-10.6 {an absent fit with no row is missing} -body {
    missing "irvex:left-out:$inverter/fit_cold/A-Y_fall  -24.04 %\n" [with_fits [context]]
} -result {sky130_fd_sc_hd__inv_1/fit_cold/supply_1v2 sky130_fd_sc_hd__inv_1/fit_hot/A-Y_fall sky130_fd_sc_hd__inv_1/fit_hot/supply_0v9 sky130_fd_sc_hd__inv_1/fit_hot/supply_1v2}

test pending-10.7 {a supply is written where the cell has rows on it at that temperature} -body {
    judge "irvex:left-out:$inverter/fit_cold/supply_1v35  4 %\nirvex:left-out:$inverter/fit_cold/supply_1v2  -32.04 %\n" [with_fits [context]]
} -result {fail ok}

# The rows at 125 C are dropped, so fit_hot has none. Its fit dropped 0.9 and 1.2 V and failed on 1.35 to 1.8 V.
test pending-10.8 {where the cell has no row at a temperature, a supply needs a row only if the run dropped it} -body {
    set folder [makeDirectory fit_cold_only]
    foreach file [list manifest.tsv $inverter.left_out] {
        file copy -force [file join $fit_run $file] $folder
    }
    set lines [split [::irvex::read_file [file join $fit_run $inverter.tsv]] \n]
    ::irvex::write_file [file join $folder $inverter.tsv] [join [lrange $lines 0 1] \n]\n
    set rows "irvex:left-out:$inverter/fit_cold/A-Y_fall  -24.04 %\nirvex:left-out:$inverter/fit_cold/supply_1v2  -32.04 %\n"
    set hot "irvex:left-out:$inverter/fit_hot/supply_0v9  25.33 %\nirvex:left-out:$inverter/fit_hot/supply_1v35  4 %\n"
    list [missing $rows [with_fits [context] $folder]] [judge $hot [with_fits [context] $folder]]
} -result {{sky130_fd_sc_hd__inv_1/fit_hot/A-Y_rise sky130_fd_sc_hd__inv_1/fit_hot/A-Y_fall sky130_fd_sc_hd__inv_1/fit_hot/supply_0v9 sky130_fd_sc_hd__inv_1/fit_hot/supply_1v2} {ok fail}}

test pending-10.9 {a left-out library part with only a fit given is not judged} -body {
    set row "irvex:left-out:$nor/cold_1v2  6 %\n"
    list [judge $row [with_fits [context]]] [message $row [with_fits [context]]]
} -result {ok {not judged, since only a fit was given}}

# ROWS OF THE OTHER KIT

# The IHP run of make check judges the sky130A rows as parts of that kit's run, and the other way round.
proc with_ihp_run {context} {
    dict set context configuration ihp-sg13g2-ci
    dict set context run [dict create kit ihp-sg13g2 cells {sg13g2_inv_1 sg13g2_nand2_1} corners {typ_1p20V_25C hot_1v0 cold_0v6} \
        libraries [dict create typ_1p20V_25C {sg13g2_inv_1 A-Y sg13g2_nand2_1 {A-Y B-Y}}]]
    return $context
}

test pending-11.1 {a left-out cell or fit of the other kit stands in this kit's run} -body {
    set text "irvex:left-out:$nor/cold_1v2  6 %\nirvex:left-out:$inverter/fit_cold/A-Y_fall  -24.04 %\n"
    list [judge $text [with_ihp_run [context]]] [messages $text [with_ihp_run [context]]]
} -result {{ok ok} {{a cell of sky130A, judged by that kit's run} {a fit of sky130A, not judged in this kit's run}}}

test pending-11.2 {a left-out cell that no kit's netlist holds fails} -body {
    set row "irvex:left-out:sg13g2_nokit_1/cold_0v6  6 %\n"
    list [judge $row [with_ihp_run [context]]] [message $row [with_ihp_run [context]]]
} -result {fail {sg13g2_nokit_1/cold_0v6 is not CELL/CORNER or CELL/CORNER/ARC of a cell and corner of this run}}

test pending-11.3 {a left-out cell of the run's own kit is judged by the run} -body {
    set row "irvex:left-out:sg13g2_inv_1/typ_1p20V_25C  6 %\n"
    list [judge $row [with_ihp_run [context]]] [message $row [with_ihp_run [context]]]
} -result {fail {sg13g2_inv_1 is in the merged library of typ_1p20V_25C}}

test pending-11.4 {a run without the kit's name judges another kit's cell as before} -body {
    set context [with_ihp_run [context]]
    dict unset context run kit
    judge "irvex:left-out:$nor/cold_1v2  6 %\n" $context
} -result fail

cleanupTests
file delete -force [temporaryDirectory]
