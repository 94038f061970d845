package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

set irvex [file join $::irvex::root bin irvex]
set build [makeDirectory cli_build]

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

# BAD INPUT

test cli-1.1 {an unknown kit exits non-zero with its name} -body {
    irvex fit -kit nokit -cells {sky130_fd_sc_hd__inv_1} -corners tt_025C_1v80 -build $build
} -match glob -result {1 {irvex: unknown kit 'nokit'*}}

test cli-1.2 {an unknown cell exits non-zero with its name} -body {
    irvex fit -kit sky130A -cells {sky130_fd_sc_hd__nokit_1} -corners tt_025C_1v80 -build $build
} -match glob -result {1 {irvex: *sky130_fd_sc_hd__nokit_1*}}

test cli-1.3 {an empty cell list exits non-zero} -body {
    irvex fit -kit sky130A -cells {} -corners tt_025C_1v80 -build $build
} -match glob -result {1 {irvex: -cells is empty}}

test cli-1.4 {a garbled cell list exits non-zero} -body {
    lassign [irvex fit -kit sky130A -cells "\{sky130_fd_sc_hd__inv_1" -corners tt_025C_1v80 -build $build] status output
    list $status [string match {irvex: unbalanced braces*} $output]
} -result {1 1}

test cli-1.5 {an unknown option exits non-zero} -body {
    irvex fit -kit sky130A -cell sky130_fd_sc_hd__inv_1 -build $build
} -match glob -result {1 {irvex: unknown option '-cell'*}}

test cli-1.6 {temperatures without supplies exit non-zero} -body {
    irvex fit -kit sky130A -cells sky130_fd_sc_hd__inv_1 -temps {-40 27} -build $build
} -match glob -result {1 {irvex: -temps and -vdd go together}}

test cli-1.7 {a garbled supply exits non-zero} -body {
    irvex fit -kit sky130A -cells sky130_fd_sc_hd__inv_1 -temps 27 -vdd {1.2 1.x} -build $build
} -match glob -result {1 {irvex: supply '1.x'*}}

test cli-1.8 {a repeated cell exits non-zero} -body {
    irvex fit -kit sky130A -cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_1} -corners tt_025C_1v80 -build $build
} -match glob -result {1 {irvex: -cells repeats an entry*}}

test cli-1.9 {an unknown command exits non-zero} -body {
    irvex nokit
} -match glob -result {2 {irvex: unknown command 'nokit'*}}

test cli-1.10 {bad input writes nothing} -body {
    irvex fit -kit sky130A -cells {sky130_fd_sc_hd__nokit_1} -corners tt_025C_1v80 -build $build
    glob -nocomplain -directory $build *
} -result {}

# SHELL WORDS

test cli-2.1 {a list split by the shell is joined again} -body {
    ::irvex::shell_words [list -cells "\{a" b "c\}" -kit x]
} -result {-cells {a b c} -kit x}

# LOOKUP

test cli-3.1 {lookup of a two-sense pin asks for the sense} -body {
    irvex lookup -lib [file join $::irvex::root lib samples irvex_sky130A_tt_025C_1v80.lib] -cell sky130_fd_sc_hd__xor2_1 \
        -pin X -related A -table cell_rise -slew 0.1n -load 5f
} -match glob -result {1 {irvex: * has 2 timing groups related to A; name the timing sense}}

# HISTORY AND HOLD STUDY

test cli-4.1 {the bench reader needs its folder} -body {
    list [irvex history] [irvex history -bench [file join $build absent]]
} -match glob -result {{1 {irvex: -bench is required}} {1 {irvex: no bench folder */absent (run signoff first)}}}

test cli-4.2 {the hold study stops before any run when the written library is missing} -body {
    list [irvex hold -kit sky130A -cell sky130_fd_sc_hd__nor3_4 -pin A -edge rise -corners cold_1v2 -slew 4 -load 2 \
        -holds 1e-9 -build $build] [glob -nocomplain -directory $build *]
} -match glob -result {{1 {irvex: no written library */cli_build/lib/sky130A/cold_1v2/irvex_sky130A_cold_1v2.lib to compare with (make lib first)}} {}}

test cli-2.9 {a left-out entry that is not CELL/CORNER is refused} -body {
    irvex merge -kit sky130A -build $build -left-out {sky130_fd_sc_hd__inv_1}
} -result {1 {irvex: -left-out entry 'sky130_fd_sc_hd__inv_1' is not CELL/CORNER}}

# GRID TARGET

# make grid-signoff with a stand-in signoff that prints the given verdict, and true in place of irvex, so only the
# target's own verdict check is exercised. It returns the exit status and whether the histogram line ran.
proc grid_signoff {verdict} {
    set bin [makeDirectory grid_bin_[string tolower [lindex $verdict 1]]]
    set script [file join $bin signoff]
    ::irvex::write_file $script "#!/bin/sh\necho 'signoff 1.6c: sky130 (models, sky130hd)'\necho '$verdict sky130'\n"
    file attributes $script -permissions 0755
    set folder [makeDirectory grid_build_[string tolower [lindex $verdict 1]]]
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    try {
        set code [catch {exec make --no-print-directory -C $::irvex::root grid-signoff IRVEX=true BUILD=$folder 2>@1} output]
    } finally {
        set ::env(PATH) $path
    }
    list $code [regexp -line {^true histogram } $output]
}

test cli-3.1 {the grid target stops before the histograms when signoff fails} -body {
    grid_signoff "SIGNOFF FAIL"
} -result {1 0}

test cli-3.2 {the grid target writes the histograms when signoff is open or passes} -body {
    list [grid_signoff "SIGNOFF OPEN"] [grid_signoff "SIGNOFF PASS"]
} -result {{0 1} {0 1}}

# ALPHA-POWER FIT ARGUMENTS

test cli-5.1 {an unknown model exits non-zero} -body {
    irvex fit -kit sky130A -cells sky130_fd_sc_hd__inv_1 -temps 27 -vdd {1.2 1.8} -models {liberty alpha} -build $build
} -result {1 {irvex: -models entry 'alpha' is neither liberty nor alpha-power}}

test cli-5.2 {the alpha-power fit with corners exits non-zero} -body {
    irvex fit -kit sky130A -cells sky130_fd_sc_hd__inv_1 -temps 27 -vdd {1.2 1.8} -corners tt_025C_1v80 -models alpha-power \
        -build $build
} -result {1 {irvex: the alpha-power fit spans the supplies of a temperature, so it takes -temps and -vdd, not -corners}}

test cli-5.3 {the alpha-power fit without temperatures exits non-zero} -body {
    list [irvex fit -kit sky130A -cells sky130_fd_sc_hd__inv_1 -vdd {1.2 1.8} -models alpha-power -build $build] \
        [irvex fit -kit sky130A -cells sky130_fd_sc_hd__inv_1 -corners tt_025C_1v80 -models alpha-power -build $build]
} -match glob -result {{1 {irvex: *-temps and -vdd*}} {1 {irvex: the alpha-power fit takes -temps and -vdd}}}

test cli-5.4 {bad fit models write nothing} -body {
    glob -nocomplain -directory $build *
} -result {}

cleanupTests
file delete -force [temporaryDirectory]
