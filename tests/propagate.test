package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

set here [file dirname [file normalize [info script]]]
set irvex [file join $::irvex::root bin irvex]
set library [file join $here cases noise.lib]
set fits [::irvex::fit::read_rows [file join $here cases noise_fit.tsv]]
set cell_map {XOR2 noise_xor INV noise_inv}

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lindex [dict get $options -errorcode] 1] $message]
    }
    return "no failure"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

proc design {name {map ""}} {
    if {$map eq ""} {
        set map $::cell_map
    }
    ::irvex::propagate::design [file join $::here cases $name.v] $map $::library
}

# Rows of one reader pin
proc reader {result name} {
    lmap row [dict get $result rows] {
        if {[dict get $row reader] ne $name} {
            continue
        }
        set row
    }
}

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

# INVERTER CHAIN

# Three noise_inv stages with T_s of 100 ps on both edges, T_n 10 ps, 1.2 V and sigma 0.5 V. An inverter output is
# correct when neither or both of its input and its own node flip, p = p_eq p0 + (1 - p_eq)(1 - p0).
#   node a      p0 = 1 - erfc(1.2 / (2 sqrt(2) 0.5)) / 2 = 0.884930330
#   stage 1     sigma 0.5 from p0, sigma_eq = 0.5 sqrt(0.1) = 0.158114, p_eq = 0.999926099, p = 0.884873436
#   stage 2     sigma 0.500122 from p, sigma_eq 0.158152, p_eq 0.999925822, p = 0.884873223
#   stage 3     sigma 0.500123, sigma_eq 0.158153, p_eq 0.999925821, p = 0.884873223
test chain-1.1 {inverter chain stage by stage} -body {
    set result [::irvex::propagate::run [design noise_chain] $library {} 1.2 125 0.5 10e-12 4e-15]
    list [near [dict get $result node_p] 0.884930330 1e-9] \
        [lmap {name sigma_eq p_eq} {u_inv1/A 0.158114 0.999926099 u_inv2/A 0.158152 0.999925822 u_inv3/A 0.158153 0.999925821} {
            set row [lindex [reader $result $name] 0]
            list [near [dict get $row ts] 100e-12 1e-18] [dict get $row source] [near [dict get $row sigma_eq] $sigma_eq 1e-6] \
                [near [dict get $row p_eq] $p_eq 1e-9]
        }] \
        [lmap net {n1 n2 y} expected {0.884873436 0.884873223 0.884873223} {
            near [dict get $result nets $net] $expected 1e-9
        }] \
        [near [dict get $result outputs y] 0.884873223 1e-9]
} -result {ok {{ok table ok ok} {ok table ok ok} {ok table ok ok}} {ok ok ok} ok}

# u_inv1 drives u_inv2's 2 fF, on the first fitted load. At 1.2 V and 10 ps the fit gives
# T_s = 0.5 * 10 + 30 * 1.677051 = 55.3115 ps, so sigma_eq = 0.5 sqrt(10 / 55.3115) = 0.212600 V.
test chain-1.2 {T_s from a covering fit, and the row says fit} -body {
    set result [::irvex::propagate::run [design noise_chain] $library $fits 1.2 125 0.5 10e-12 4e-15]
    set row [lindex [reader $result u_inv2/A] 0]
    list [dict get $row source] [near [dict get $row ts] 55.3115e-12 1e-16] [near [dict get $row load] 2e-15 1e-27] \
        [near [lindex [dict get [lindex [reader $result u_inv1/A] 0] sigma_eq] 0] 0.212600 1e-6]
} -result {fit ok ok ok}

test chain-1.3 {the output row carries the output load} -body {
    set row [lindex [reader [::irvex::propagate::run [design noise_chain] $library {} 1.2 125 0.5 10e-12 4e-15] output] 0]
    list [dict get $row node] [near [dict get $row load] 4e-15 1e-27] [lrange [dict get $row driver] 0 0]
} -result {y ok u_inv3}

# ONE GATE, TWO UNEQUAL T_S

# noise_xor has T_s 100 ps on A and 25 ps on B, noise_xor_swapped the reverse. A one-stage XOR is correct when an
# even number of its three nodes flip, p = (1 + (2 pA - 1)(2 pB - 1)(2 p0 - 1)) / 2. At sigma 0.5 V and T_n 10 ps,
# the 100 ps input gives p_eq 0.999926099 and the 25 ps input sigma_eq 0.5 sqrt(0.4) = 0.316228 V and p_eq
# 0.971110214, so p = 0.862635614 either way round.
test gate-1.1 {each input is filtered with its own T_s, in both orders} -body {
    lmap cell {noise_xor noise_xor_swapped} {
        set result [::irvex::propagate::run [design noise_gate [list XOR2 $cell]] $library {} 1.2 125 0.5 10e-12 4e-15]
        list [near [dict get [lindex [reader $result u_xor/A] 0] ts] [expr {$cell eq "noise_xor" ? 100e-12 : 25e-12}] 1e-18] \
            [near [dict get [lindex [reader $result u_xor/B] 0] ts] [expr {$cell eq "noise_xor" ? 25e-12 : 100e-12}] 1e-18] \
            [near [dict get [lindex [reader $result u_xor/[expr {$cell eq "noise_xor" ? "B" : "A"}]] 0] p_eq] 0.971110214 1e-9] \
            [near [dict get $result outputs y] 0.862635614 1e-9]
    }
} -result {{ok ok ok ok} {ok ok ok ok}}

# noise_near has T_s 10.01 ps on A and 9.99 ps on B, noise_near_swapped the reverse. At T_n 10 ps the 10.01 ps input
# is filtered to 0.5 sqrt(10 / 10.01) = 0.4997502 V and the 9.99 ps input keeps its 0.5 V.
test gate-1.4 {T_n / T_s just below and just above 1 on one gate, in both orders} -body {
    lmap cell {noise_near noise_near_swapped} {
        set result [::irvex::propagate::run [design noise_gate [list XOR2 $cell]] $library {} 1.2 125 0.5 10e-12 4e-15]
        lmap pin {A B} {
            set sigma_eq [dict get [lindex [reader $result u_xor/$pin] 0] sigma_eq]
            expr {abs($sigma_eq - 0.5) < 1e-12 ? "unfiltered" : [near $sigma_eq 0.4997502 1e-7]}
        }
    }
} -result {{ok unfiltered} {unfiltered ok}}

test gate-1.2 {loads count the reader pins of each net} -body {
    set result [::irvex::propagate::run [design parity4] $library {} 1.2 125 0.2 10e-12 4e-15]
    list [near [dict get [lindex [reader $result u_xor2/A] 0] load] 2e-15 1e-27] \
        [near [dict get [lindex [reader $result u_inv1/A] 0] load] 2e-15 1e-27] \
        [llength [dict get $result rows]]
} -result {ok ok 12}

# n1 carries the XOR's A pin and the second inverter's A pin, 2 fF each, and T_s of u_inv1 is read at their 4 fF.
# Each primary output carries the 4 fF output load alone.
test gate-1.3 {a net with two readers sums their pins, and each output has a row} -body {
    set result [::irvex::propagate::run [design noise_fanout] $library {} 1.2 125 0.2 10e-12 4e-15]
    list [near [dict get [lindex [reader $result u_inv1/A] 0] load] 4e-15 1e-27] \
        [llength [reader $result u_xor/A]] [llength [reader $result u_inv2/A]] \
        [lmap row [reader $result output] {dict get $row node}] [lsort [dict keys [dict get $result outputs]]]
} -result {ok 1 1 {y z} {y z}}

# NAMED ERRORS

test errors-1.1 {a cycle} -body {
    failure {::irvex::propagate::run [design cycle] $library {} 1.2 125 0.2 10e-12 4e-15}
} -result {NETLIST {irvex: a loop runs through instances u_xor1, u_inv1}}

test errors-1.2 {an unknown cell} -body {
    lindex [failure {design noise_unknown}] 0
} -result NETLIST

test errors-1.3 {an unconnected input} -body {
    failure {design noise_open}
} -result {NETLIST {irvex: instance u_xor: pin B of noise_xor is not connected}}

test errors-1.4 {a net with two drivers} -body {
    failure {design noise_drivers}
} -result {NETLIST {irvex: net y has 2 drivers: u_inv1/Y, u_inv2/Y}}

test errors-1.5 {a T_n below the table index} -body {
    lindex [failure {::irvex::propagate::run [design noise_chain] $library {} 1.2 125 0.2 1e-12 4e-15}] 0
} -result NOISE

test errors-1.6 {a sigma that is not positive} -body {
    failure {::irvex::propagate::run [design noise_chain] $library {} 1.2 125 0 10e-12 4e-15}
} -result {ARGS {irvex: noise RMS 0 is not above 0}}

# COMMAND

# The committed sky130A sample stands in for a built library at tt_025C_1v80.
proc sample_build {name} {
    set build [makeDirectory $name]
    set folder [file join $build lib sky130A tt_025C_1v80]
    file mkdir $folder
    file copy -force [file join $::irvex::root lib samples irvex_sky130A_tt_025C_1v80.lib] $folder
    return $build
}

test command-1.1 {without -analytic the command names the playback row and fails} -body {
    irvex noise -path parity4 -sigma {0.15 0.2 0.25} -tn 10p -samples 2000 -seed 7
} -result {1 {irvex: the ngspice playback of irvex noise is not built yet (signoff/pending row irvex:noise:playback), so only `irvex noise -analytic` runs}}

test command-1.2 {a row per reader, the source of each T_s and the path p} -body {
    set build [sample_build noise_command]
    lassign [irvex noise -analytic -path parity4 -sigma 0.2 -tn 10p -kit sky130A -corner tt_025C_1v80 -build $build] status output
    list $status [regexp -all -line {^  (a[0-3]|x[1-3]|n[1-4]) +(input|sky130_fd_sc_hd__\S+) +u_\S+ .* table } $output] \
        [regexp -line {^  path p at y: 0\.99\d+ } $output] [regexp -line {^fit sky130_fd_sc_hd__xor2_1: no fit table} $output]
} -cleanup {
    removeDirectory noise_command
} -result {0 11 1 1}

test command-1.3 {option errors} -body {
    set build [sample_build noise_options]
    list [irvex noise -analytic -path parity4 -sigma 0.2 -tn 10p -corner tt_025C_1v80 -build $build] \
        [irvex noise -analytic -path parity4 -sigma 0.2 -tn 10p -kit sky130A -corner tt_025C_1v80 -seed 7 -build $build] \
        [irvex noise -analytic -path nopath -sigma 0.2 -tn 10p -kit sky130A -corner tt_025C_1v80 -build $build] \
        [irvex noise -analytic -path parity4 -sigma 0.2x -tn 10p -kit sky130A -corner tt_025C_1v80 -build $build] \
        [irvex noise -analytic -path parity4 -sigma 0.2 -kit sky130A -corner tt_025C_1v80 -build $build] \
        [irvex noise -analytic -path parity4 -sigma 0.2 -tn 10p -kit nokit -build $build]
} -cleanup {
    removeDirectory noise_options
} -result {{1 {irvex: -corner needs -kit, because corner names differ between kits}} {1 {irvex: -seed sets the ngspice playback, which -analytic does not run}} {1 {irvex: no path 'nopath': -path names a netlist of tests/cases, such as parity4}} {1 {irvex: not a number: '0.2x'}} {1 {irvex: -tn is required}} {1 {irvex: unknown kit 'nokit' (known: ihp-sg13g2, sky130A)}}}

test command-1.4 {a missing library names the commands that build it} -body {
    lassign [irvex noise -analytic -path parity4 -sigma 0.2 -tn 10p -kit sky130A -build [makeDirectory noise_empty]] status output
    list $status [string match "irvex: no library of sky130A at hot_1v2 *irvex fit -kit sky130A*" $output]
} -cleanup {
    removeDirectory noise_empty
} -result {1 1}

test command-1.5 {on ihp-sg13g2 a corner whose temperature has no fit fails by name} -body {
    set build [makeDirectory noise_ihp_typical]
    set folder [file join $build lib ihp-sg13g2 typ_1p20V_25C]
    file mkdir $folder
    file copy -force [file join $::irvex::root lib samples irvex_ihp-sg13g2_typ_1p20V_25C.lib] $folder
    lassign [irvex noise -analytic -path parity4 -sigma 0.2 -tn 10p -kit ihp-sg13g2 -corner typ_1p20V_25C -build $build] \
        status output
    list $status [string match "*input_transition 10 ps lies outside the table's index, 18.6 to *No passing fit covers*" $output]
} -cleanup {
    removeDirectory noise_ihp_typical
} -result {1 1}

# KIT FIT LOADS

# The noise model reads T_s at each instance's load, so the fit of each parity4 cell must reach the largest load that
# the cell drives in parity4. The committed typical libraries stand in for the corners.
test kit-1.1 {the fit loads of each kit cover every instance load of parity4} -body {
    lmap name {sky130A ihp-sg13g2} sample {irvex_sky130A_tt_025C_1v80.lib irvex_ihp-sg13g2_typ_1p20V_25C.lib} {
        set kit [::irvex::kit::load $name]
        set liberty [file join $::irvex::root lib samples $sample]
        set design [::irvex::propagate::design [file join $here cases parity4.v] [dict get $kit cell_map] $liberty]
        set loads [::irvex::propagate::loads $design $liberty [dict get $kit path_load]]
        set short {}
        foreach instance [dict get $design instances] {
            set cell [dict get $instance type]
            dict for {output fitted} [dict get [::irvex::fit::cell_plan $kit $cell] fit_loads] {
                set load [dict get $loads [dict get $instance pins $output]]
                if {$load > [lindex [dict get $fitted fit] end]} {
                    lappend short [format "%s %.3g fF" [dict get $instance name] [expr {$load * 1e15}]]
                }
            }
        }
        list $name $short
    }
} -result {{sky130A {}} {ihp-sg13g2 {}}}

file delete -force [temporaryDirectory]
cleanupTests
