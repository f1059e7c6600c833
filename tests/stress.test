set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

set cases [file join $root tests cases]
set vdd 1.8

proc discovery_of {cellname} {
    return [committed_discovery $cellname]
}

# Truth of a Liberty expression over VARIABLES, first most significant.
proc truth_over {expression variables} {
    set count [llength $variables]
    set result {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        lappend result [::zd::discover::holds $expression [::zd::discover::assignment $variables $index]]
    }
    return $result
}

# Differences between a cell's stress table and EXPECTED (device ->
# expression), with each table's function checked against its own truth.
proc table_faults {table expected} {
    set faults {}
    if {[lsort [dict keys $table]] ne [lsort [dict keys $expected]]} {
        lappend faults "devices [lsort [dict keys $table]], expected [lsort [dict keys $expected]]"
    }
    dict for {devicename expression} $expected {
        if {![dict exists $table $devicename]} {
            continue
        }
        set entry [dict get $table $devicename]
        set variables [dict get $entry variables]
        if {[truth_over $expression $variables] ne [dict get $entry truth]} {
            lappend faults "$devicename is stressed at [dict get $entry truth] over $variables, expected $expression"
        }
        if {[truth_over [dict get $entry function] $variables] ne [dict get $entry truth]} {
            lappend faults "$devicename function [dict get $entry function] does not give its own truth table"
        }
    }
    return $faults
}

# STRESSED-DEVICE TABLES
# Expected tables, written by reading each PMOS's terminals in cells/. Z in
# ebufn_2 is the level at which the floating output is held.

set expected {
    inv_1 {XMP !A}
    inv_4 {X2 !A X5 !A X6 !A X7 !A}
    nand3_1 {XPA !A XPB !B XPC !C}
    aoi22_1 {
        X1 !A2
        X2 !A1
        X5 {!B2&(!A1|!A2)}
        X7 {!B1&(!A1|!A2)}
    }
    mux2_1 {
        XSP !S
        XA0P !A0
        XA1P !A1
        XT0P {!S&!A0}
        XT1P {S&!A1}
        XOP {(!S&A0)|(S&A1)}
    }
    ebufn_2 {
        X3 !A
        X2 !TE_B
        X6 !TE_B
        X10 !TE_B
        X4 {(A&!TE_B)|(A&TE_B&Z)}
        X8 {(A&!TE_B)|(A&TE_B&Z)}
    }
}

set number 0
foreach {cellname devices} $expected {
    incr number
    test stress-1.$number "$cellname: stressed-device table from the bias table" -body {
        lassign [discovery_of $cellname] cell discovery
        table_faults [::zd::stress::table $cell $discovery] $devices
    } -result {}
}

test stress-1.7 {ebufn_2 floating with A high: X4 stressed held high, not held low; with A low in neither} -body {
    lassign [discovery_of ebufn_2] cell discovery
    set states [dict get [::zd::stress::table $cell $discovery] X4 states]
    list [dict get $states 11] [dict get $states 01]
} -result {{up 1 down 0 floating 1} {up 0 down 0 floating 1}}

test stress-1.8 {aoi22_1 lower device X5 is not stressed with B2 low while A1 and A2 are high} -body {
    lassign [discovery_of aoi22_1] cell discovery
    set states [dict get [::zd::stress::table $cell $discovery] X5 states]
    list [dict get $states 1100] [dict get $states 0100] [dict get $states 1110]
} -result {{up 0 down 0 floating 0} {up 1 down 1 floating 0} {up 0 down 0 floating 0}}

test stress-1.9 {mux2_1 transmission-gate PMOS: stressed passing a high level, not passing a low one} -body {
    # XT0P conducts with S low and passes a0b, which is high when A0 is low
    lassign [discovery_of mux2_1] cell discovery
    set states [dict get [::zd::stress::table $cell $discovery] XT0P states]
    list [dict get [dict get $states 000] up] [dict get [dict get $states 100] up]
} -result {1 0}

test stress-1.10 {NMOS devices are not in the table} -body {
    lassign [discovery_of nand3_1] cell discovery
    lsort [dict keys [::zd::stress::table $cell $discovery]]
} -result {XPA XPB XPC}

# STRESS RULE LIMITS

test stress-2.1 {gate 0.91 V below a 1.8 V source is stressed} -body {
    ::zd::stress::stressed {vd 0.0 vg 0.89 vs 1.8} $vdd
} -result 1

test stress-2.2 {gate 0.89 V below a 1.8 V source is not} -body {
    ::zd::stress::stressed {vd 0.0 vg 0.91 vs 1.8} $vdd
} -result 0

test stress-2.3 {source 9% below VDD is stressed} -body {
    ::zd::stress::stressed [list vd 0.0 vg 0.0 vs [expr {0.91 * $vdd}]] $vdd
} -result 1

test stress-2.4 {source 11% below VDD is not} -body {
    ::zd::stress::stressed [list vd 0.0 vg 0.0 vs [expr {0.89 * $vdd}]] $vdd
} -result 0

test stress-2.5 {the higher channel terminal is the source, drawn as the drain} -body {
    list [::zd::stress::stressed {vd 1.8 vg 0.0 vs 0.2} $vdd] \
        [::zd::stress::stressed {vd 1.8 vg 0.0 vs 1.7} $vdd]
} -result {1 1}

test stress-2.6 {the higher channel terminal is the source, drawn as the source} -body {
    list [::zd::stress::stressed {vd 0.2 vg 0.0 vs 1.8} $vdd] \
        [::zd::stress::stressed {vd 1.7 vg 0.0 vs 1.8} $vdd]
} -result {1 1}

test stress-2.7 {both channel terminals low with the gate low is not stressed} -body {
    ::zd::stress::stressed {vd 0.1 vg 0.0 vs 0.0} $vdd
} -result 0

test stress-2.8 {a missing terminal fails} -body {
    ::zd::stress::stressed {vd 0.0 vs 1.8} $vdd
} -returnCodes error -result {no vg in the bias table}

test stress-2.9 {a garbled terminal voltage fails} -body {
    ::zd::stress::stressed {vd 0.0 vg nan vs 1.8} $vdd
} -returnCodes error -result {vg 'nan' is not a number}

# TABLE ERRORS

test stress-3.1 {pull solves that disagree at a driven vector fail, naming device and vector} -body {
    lassign [discovery_of inv_1] cell discovery
    dict set discovery bias 0 down XMP vg 1.8
    ::zd::stress::table $cell $discovery
} -returnCodes error -result {inv_1 PMOS XMP at inputs !A: stressed only in the pull-up solve, though every output is driven}

test stress-3.2 {disagreement the other way round names the pull-down solve} -body {
    lassign [discovery_of inv_1] cell discovery
    dict set discovery bias 0 up XMP vg 1.8
    ::zd::stress::table $cell $discovery
} -returnCodes error -result {inv_1 PMOS XMP at inputs !A: stressed only in the pull-down solve, though every output is driven}

test stress-3.3 {a missing bias table fails} -body {
    lassign [discovery_of inv_1] cell discovery
    dict set discovery bias {}
    ::zd::stress::table $cell $discovery
} -returnCodes error -result {inv_1 PMOS XMP at inputs !A: the bias table has no up solve}

test stress-3.4 {a bias table missing one solve fails} -body {
    lassign [discovery_of nand3_1] cell discovery
    dict unset discovery bias 101 down
    ::zd::stress::table $cell $discovery
} -returnCodes error -result {nand3_1 PMOS XPA at inputs A&!B&C: the bias table has no down solve}

test stress-3.5 {a garbled bias value fails, naming device, vector and solve} -body {
    lassign [discovery_of nand3_1] cell discovery
    dict set discovery bias 011 up XPB vs garbled
    ::zd::stress::table $cell $discovery
} -returnCodes error -result {nand3_1 PMOS XPB at inputs !A&B&C, up solve: vs 'garbled' is not a number}

test stress-3.6 {a discovery output cut short leaves no bias table to take stress from} -body {
    set cell [::zd::netlist::read [file join $root cells aoi22_1.sp] aoi22_1]
    set text [read_text [file join $cases discover_aoi22_1.out]]
    set cut [string range $text 0 [string first "ZD-MARK 1000 up" $text]-1]
    ::zd::discover::analyse $cell [::zd::spice::blocks $cut] $vdd
} -returnCodes error -result {ngspice output has no block '1000 up'}

test stress-3.7 {stress table file: header and one row per PMOS} -body {
    lassign [discovery_of ebufn_2] cell discovery
    set path [file join [use_test_build $root stress] ebufn_2 stress.csv]
    ::zd::stress::write_table [::zd::stress::table $cell $discovery] $path
    split [string trim [read_text $path]] \n
} -result {device,function X3,!A X2,!TE_B X6,!TE_B X10,!TE_B {X4,(A&Z) | (A&!TE_B)} {X8,(A&Z) | (A&!TE_B)}}

test stress-3.8 {a cell with two three-state outputs is refused} -body {
    lassign [discovery_of ebufn_2] cell discovery
    dict set discovery three_states {Z TE_B Z2 TE_B}
    ::zd::stress::table $cell $discovery
} -returnCodes error -result {ebufn_2 has three-state outputs Z, Z2, and the discovery pulls hold them together, so stress is taken for one at most}

finish_tests
