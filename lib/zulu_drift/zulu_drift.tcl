package require Tcl 8.6
package provide zulu_drift 0.1

namespace eval ::zd {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cells {}
    variable discovered {}
    variable characterised {}
    variable missions {}
    variable aged {}
    variable builddir [file join [pwd] build]
}

# Whole text of a file; DESCRIPTION names the file in the error for a
# missing one.
proc ::zd::read_text {path description} {
    if {![file isfile $path]} {
        error "$description '$path' does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

foreach part {kit netlist spice timing discover stress mission waveform fst psb table char liberty report verilog sta path disable mapping commands} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
