set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

set build [use_test_build $root engines]
foreach cellname {inv_1 ebufn_2} {
    load_cell $cellname
}
set inv [dict get $::zd::cells inv_1]
source [file join $root missions clock_mixed.tcl]
source [file join $root missions clock_10hz_25pct.tcl]

proc sessions {} {
    return [dict get [::zd::spice::counts] sessions]
}

# POINTS AND DECK

test engines-1.1 {nine points: the smallest, middle and largest slew by the same three loads} -body {
    ::zd::engines::points {slews {0.01 0.05 0.1 0.5 1.5} loads {0.0005 0.001 0.01 0.1}}
} -result {{0.01 0.0005} {0.01 0.01} {0.01 0.1} {0.1 0.0005} {0.1 0.01} {0.1 0.1} {1.5 0.0005} {1.5 0.01} {1.5 0.1}}

test engines-1.2 {a study netlist that reads back 0.0011 mV off its target fails, and one 0.0009 mV off passes} -body {
    set targets [dict create devices [dict create XMP [dict create delvto_V -0.036446]]]
    set blocks [list delvto [dict create values [dict create delvto_xmp -0.0364469] failed {} aborted 0]]
    set near [catch {::zd::aged::check_readback $blocks $targets $::zd::engines::tolerance_mv}]
    set blocks [list delvto [dict create values [dict create delvto_xmp -0.0364471] failed {} aborted 0]]
    list $near [catch {::zd::aged::check_readback $blocks $targets $::zd::engines::tolerance_mv} message] $message
} -result {0 1 {PMOS XMP reads back delvto -36.447100 mV against its target -36.446000 mV, more than 0.001 mV off}}

test engines-1.3 {a mission that the full engine refuses fails before any run, naming the cell, device and mission} -body {
    set before [sessions]
    list [catch {compare_engines ebufn_2 -mission clock_10hz_25pct} message] [expr {[sessions] - $before}] $message
} -match glob -result {1 0 {*clock_10hz_25pct*ebufn_2 X4*}}

test engines-1.4 {aborted points are read from either step's block, each once and in order} -body {
    set blocks [dict create p0_0 {aborted 0} p3_1 {aborted 1} p1_0 {aborted 1} p1_1 {aborted 1} p2_0 {aborted 0} {delvto fst} {aborted 0}]
    ::zd::engines::AbortedPoints $blocks
} -result {1 3}

# ONE ENTRY AGAINST A FIRST-ORDER ESTIMATE
# inv_1 under clock_mixed at the largest slew and load: PSB's error on the
# rise delay's ageing against the sensitivity of the delay to XMP (a run with
# XMP 1 mV further on the FST netlist) times PSB's total shift less FST's.

test engines-2.1 {inv_1's cell_rise error agrees with the sensitivity times the shift difference} -body {
    set records [compare_engines inv_1 -mission clock_mixed]
    set record [::zd::engines::read [::zd::engines::record_path clock_mixed inv_1]]
    set tables [dict get [lindex [dict get $record arcs] 0] tables cell_rise]
    set index 8
    set d [expr {1000.0 * (([lindex [dict get $tables psb] $index] - [lindex [dict get $tables fresh] $index])
                         - ([lindex [dict get $tables fst] $index] - [lindex [dict get $tables fresh] $index]))}]
    set estimate [::zd::engines::estimate $record A-Y cell_rise $index]
    set difference [expr {[dict get $record devices XMP psb total] - [dict get $record devices XMP fst total]}]
    puts [format "engines-2.1: d %+.4f ps, estimate %+.4f ps, shift difference %+.4f mV" $d $estimate $difference]
    list [expr {abs($d) > 0.1}] [expr {$d * $estimate > 0}] [expr {abs($d - $estimate) <= 0.2 * abs($estimate)}] \
        [dict get $record lumped] [llength [dict get $record arcs]]
} -result {1 1 1 0 1}

test engines-2.2 {the study netlists of both engines and the sensitivity file are written} -body {
    lmap path [list [file join $build engines clock_mixed psb sky130_fd_sc_hd__inv_1.sp] \
                   [file join $build engines clock_mixed fst sky130_fd_sc_hd__inv_1.sp] \
                   [file join $build engines clock_mixed fst sky130_fd_sc_hd__inv_1_XMP.devices.csv]] {file isfile $path}
} -result {1 1 1}

finish_tests
