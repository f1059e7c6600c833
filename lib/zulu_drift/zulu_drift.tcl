package require Tcl 8.6
package provide zulu_drift 0.1

# Files and the console are UTF-8 whatever the locale. Without one, Tcl
# takes iso8859-1 and a Greek delta in a report prints as "?".
encoding system utf-8
foreach channel {stdout stderr} {
    fconfigure $channel -encoding utf-8
}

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

# Lines of a keyword file as NUMBER WORDS pairs, leaving out blank and
# comment lines, up to its end line. MISSING names the file when it does
# not exist, and KIND starts every other error.
proc ::zd::records {path missing kind} {
    set records {}
    set number 0
    set ended 0
    foreach line [split [read_text $path $missing] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {$ended} {
            error "$kind $path line $number: text after the end line"
        }
        if {[catch {llength $line}]} {
            error "$kind $path line $number: not a list of words"
        }
        if {[lindex $line 0] eq "end"} {
            if {[llength $line] > 1} {
                error "$kind $path line $number: the end line has words after it"
            }
            set ended 1
            continue
        }
        lappend records $number $line
    }
    if {!$ended} {
        error "$kind $path has no end line, so it is cut short"
    }
    return $records
}

foreach part {output kit netlist spice timing discover stress mission waveform scenario calibration fst psb table char aged mis mis_check liberty report report_signoff report_scenarios report_mis report_engines verilog sta path sdf disable derate engines mapping commands} {
    source -encoding utf-8 [file join [file dirname [file normalize [info script]]] $part.tcl]
}
