package require Tcl 8.6

namespace eval ::irvex {}

foreach module {util liberty function arcs table libwrite kit deck measure pool schedule model characterise library merge pending map study history histogram alpha fit netlist path erf truth noise propagate} {
    source [file join [file dirname [file normalize [info script]]] $module.tcl]
}
unset module

package provide irvex 0.1
