package require Tcl 8.6

namespace eval ::irvex {}

foreach module {util liberty function arcs table libwrite kit deck measure pool characterise library pending map} {
    source [file join [file dirname [file normalize [info script]]] $module.tcl]
}
unset module

package provide irvex 0.1
