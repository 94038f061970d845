package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

set sample [file join $::irvex::root lib samples irvex_sky130A_tt_025C_1v80.lib]
set cases [file join $::irvex::root tests cases]

test map-1.1 {parity4 maps onto the sample with only its cells} -body {
    set counts [::irvex::map::run $sample [file join $cases parity4.v] parity4 [file join [temporaryDirectory] parity4]]
    list [dict exists $counts sky130_fd_sc_hd__xor2_1] [expr {[llength [dict keys $counts]] <= 3}]
} -result {1 1}

test map-1.2 {an AND gate maps onto nand2_1 and an inverter} -body {
    lsort [dict keys [::irvex::map::run $sample [file join $cases and2.v] and2 [file join [temporaryDirectory] and2]]]
} -result {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}

test map-1.5 {a design the library cannot build fails} -body {
    ::irvex::map::run $sample [file join $cases register.v] register [file join [temporaryDirectory] register]
} -returnCodes error -match glob -result {irvex: the mapped register keeps 1 of *$_DFF_P_, which is not a cell of*}

test map-1.3 {a garbled library fails} -body {
    set garbled [makeFile "library (broken) \{\n  cell (x) \{\n" garbled.lib]
    ::irvex::map::run $garbled [file join $cases parity4.v] parity4 [file join [temporaryDirectory] garbled]
} -returnCodes error -match glob -result {irvex: cannot read the cells of *garbled.lib: line 2: group cell (x) is not closed}

test map-1.6 {fa_1 is the one cell of the sample that ABC may not use} -body {
    ::irvex::map::multiple_output_cells $sample
} -result sky130_fd_sc_hd__fa_1

test map-1.7 {the map script keeps fa_1 out of ABC's choice} -body {
    set folder [makeDirectory script]
    ::irvex::map::run $sample [file join $cases and2.v] and2 $folder
    regexp -line {^abc -liberty \S+ -dont_use sky130_fd_sc_hd__fa_1$} [::irvex::read_file [file join $folder map.ys]]
} -result 1

test map-1.4 {a missing netlist fails} -body {
    ::irvex::map::run $sample [file join $cases nokit.v] nokit [file join [temporaryDirectory] missing]
} -returnCodes error -match glob -result {irvex: cannot read *nokit.v}

test map-1.6 {a real Yosys warning fails the map} -body {
    ::irvex::map::run $sample [file join $cases implicit.v] implicit [file join [temporaryDirectory] implicit]
} -returnCodes error -match glob -result {irvex: yosys warned: *implicit.v:4: Warning: Identifier `\\n1' is implicitly declared.*}

foreach folder {parity4 register garbled and2 implicit} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
file delete -force [temporaryDirectory]
