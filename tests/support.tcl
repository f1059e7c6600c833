package require tcltest 2.5
namespace import ::tcltest::*

# NUMERIC MATCH

# Lists of numbers that agree to rounding. The absolute term is far below
# any value the tests compare, so femto-scale numbers are still checked.
proc ::tcltest::near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]} {
            return 0
        }
        if {abs($want - $got) > 1e-9 * abs($want) + 1e-24} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch near ::tcltest::near

# FILES

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Run folders of a test file, kept apart from the flows' own build outputs.
proc use_test_build {root name} {
    set dir [file join $root build tests $name]
    file delete -force $dir
    file mkdir $dir
    set_build_dir $dir
    return $dir
}

# COUNTS

# cleanupTests, then a failing exit when the file is run on its own, as a
# sign-off fault command does. Under tests/all.tcl the totals decide.
proc finish_tests {} {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    if {$failed && ![info exists ::env(ZD_TEST_SUITE)]} {
        exit 1
    }
}

# COMMITTED DISCOVERY

set ::project_root [file dirname [file dirname [file normalize [info script]]]]

# A committed discovery loaded as discover_arcs leaves it, with the stress
# table.
proc load_cell {cellname} {
    lassign [committed_discovery $cellname] cell discovery
    dict set discovery stress [::zd::stress::table $cell $discovery]
    dict set ::zd::cells $cellname $cell
    dict set ::zd::discovered $cellname $discovery
}

# A cell and its discovery from the committed discovery output in
# tests/cases; no ngspice is run.
proc committed_discovery {cellname} {
    set cell [::zd::netlist::read [file join $::project_root cells $cellname.sp] $cellname]
    set output [read_text [file join $::project_root tests cases discover_$cellname.out]]
    set discovery [::zd::discover::analyse $cell [::zd::spice::blocks $output] 1.8]
    return [list $cell $discovery]
}
