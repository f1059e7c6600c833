package require Tcl 8.6
package provide zulu_drift 0.1

namespace eval ::zd {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cells {}
    variable discovered {}
    variable characterised {}
    variable builddir [file join [pwd] build]
}

foreach part {kit netlist spice timing discover table char liberty report verilog sta path disable mapping commands} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
