package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib irvex irvex.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irvex-tests-[pid]]
file mkdir [temporaryDirectory]

set kit [::irvex::kit::load sky130A]
set cell sky130_fd_sc_hd__inv_1
set corner [::irvex::kit::corner $kit tt_025C_1v80]
set build [makeDirectory capacitance_build]

# The input charge of a capacitive network depends only on its end states, so the charge drawn
# over one transient edge must equal the small-signal capacitance integrated along the DC
# transfer curve from one rail to the other.

# CHARGE OVER SWING
set plan [::irvex::characterise::prepare $kit $cell]
set folders [::irvex::characterise::write_decks $build $kit $corner $plan]
set folder [lsearch -inline $folders *capacitance]
::irvex::pool::run [list $folder] 1
set measured [::irvex::characterise::capacitances $build $kit $corner $plan]

# ADMITTANCE ALONG THE TRANSFER CURVE
set vdd [dict get $corner vdd]
set steps 60
set biases [lmap k [lsearch -all [lrepeat [expr {$steps + 1}] x] x] {format %.6g [expr {$vdd * $k / double($steps)}]}]
set text [string map [list @MODELS@ [dict get $kit models] @NETLIST@ [dict get $kit netlist] @TEMP@ [dict get $corner temp] \
    @VDD@ $vdd @LOAD@ [::irvex::characterise::middle [dict get $plan loads]] @BIASES@ [join $biases]] \
    [::irvex::read_file [file join [file dirname [info script]] cases input_ac.sp]]]
set ac_folder [file join $build ac]
::irvex::write_file [file join $ac_folder deck.sp] $text
::irvex::write_file [file join $ac_folder .spiceinit] [::irvex::deck::spiceinit $kit]
set status [::irvex::pool::run [list $ac_folder] 1]
set log [::irvex::read_file [file join $ac_folder deck.log]]
set curve {}
foreach {line bias value} [regexp -all -inline -line {^irvex_ac (\S+) (\S+)$} $log] {
    lappend curve $value
}
set integral 0.0
foreach low [lrange $curve 0 end-1] high [lrange $curve 1 end] {
    set integral [expr {$integral + ($low + $high) / 2.0 * $vdd / $steps}]
}
set small_signal [expr {$integral / $vdd}]
puts "charge over swing: [dict get $measured A rise] rise, [dict get $measured A fall] fall; integrated admittance: $small_signal"

test capacitance-1.1 {the admittance deck ran at every bias} -body {
    list [dict get $status $ac_folder] [llength $curve]
} -result [list 0 [expr {$steps + 1}]]

test capacitance-1.2 {rise capacitance agrees with the integrated admittance within 3 %} -body {
    set rise [dict get $measured A rise]
    expr {abs($rise / $small_signal - 1.0) < 0.03 ? "agrees" : "rise $rise against $small_signal"}
} -result agrees

test capacitance-1.3 {fall capacitance agrees with the integrated admittance within 3 %} -body {
    set fall [dict get $measured A fall]
    expr {abs($fall / $small_signal - 1.0) < 0.03 ? "agrees" : "fall $fall against $small_signal"}
} -result agrees

test capacitance-1.4 {the value is that of a 0.15 um inverter gate, in farads} -body {
    set rise [dict get $measured A rise]
    expr {$rise > 1e-15 && $rise < 4e-15}
} -result 1

cleanupTests
file delete -force [temporaryDirectory]
