set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

# LOGIC HELPERS

# Truth table of a Liberty function over INPUTS, first input most significant.
proc truth_of {function inputs} {
    if {![regexp {^[A-Za-z0-9_!&|*+^() ]+$} $function]} {
        error "function '$function' has characters the test cannot evaluate"
    }
    set count [llength $inputs]
    set result {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set text $function
        foreach input $inputs position [lsearch -all $inputs *] {
            set bit [expr {($index >> ($count - 1 - $position)) & 1}]
            regsub -all "\\m${input}\\M" $text $bit text
        }
        if {[regexp {[A-Za-z_]} $text]} {
            error "function '$function' names a pin outside '$inputs'"
        }
        lappend result [expr [string map {& && | || * && + ||} $text] ? 1 : 0]
    }
    return $result
}

# Number of product terms and literals of a sum of products.
proc sop_size {function} {
    if {$function in {0 1}} {
        return {0 0}
    }
    set terms [split [string map {( "" ) ""} $function] |]
    set literals 0
    foreach term $terms {
        incr literals [llength [split [string trim $term] &]]
    }
    return [list [llength $terms] $literals]
}

proc arc_keys {arcs} {
    lmap arc $arcs {
        list [dict get $arc related_pin] [dict get $arc timing_type] [dict get $arc timing_sense] [dict get $arc when]
    }
}

proc namesake_function {libcell pinname} {
    set pins [::zd::kit::find_groups [::zd::kit::cell_group $libcell] pin $pinname]
    return [::zd::kit::attribute [lindex $pins 0 3] function]
}

# OUTPUT LEVELS

test discover-1.1 {driven high in both solves} -body {
    ::zd::discover::classify 1.8 1.735 1.8
} -result 1

test discover-1.2 {driven low in both solves} -body {
    ::zd::discover::classify 0.025 0.0 1.8
} -result 0

test discover-1.3 {floating output follows both pulls} -body {
    ::zd::discover::classify 1.8 0.0 1.8
} -result z

test discover-1.4 {11% below the high rail in both solves fails} -body {
    ::zd::discover::classify [expr {0.89 * 1.8}] [expr {0.89 * 1.8}] 1.8
} -returnCodes error -match glob -result {output sits at 1.602 V pulled up and 1.602 V pulled down*}

test discover-1.5 {9% below the high rail is still driven} -body {
    ::zd::discover::classify [expr {0.91 * 1.8}] [expr {0.91 * 1.8}] 1.8
} -result 1

test discover-1.6 {11% above the low rail in both solves fails} -body {
    ::zd::discover::classify [expr {0.11 * 1.8}] [expr {0.11 * 1.8}] 1.8
} -returnCodes error -match glob -result {output sits at 0.198 V*}

test discover-1.7 {float whose pull-down solve sits at 11% fails} -body {
    ::zd::discover::classify 1.8 [expr {0.11 * 1.8}] 1.8
} -returnCodes error -match glob -result {output sits at 1.800 V pulled up and 0.198 V pulled down*}

test discover-1.8 {float whose pull-down solve sits at 9% is floating} -body {
    ::zd::discover::classify 1.8 [expr {0.09 * 1.8}] 1.8
} -result z

test discover-1.9 {non-numeric level fails} -body {
    ::zd::discover::classify 1.8 abc 1.8
} -returnCodes error -result {output level 'abc' is not a number}

test discover-1.10 {float whose pull-up solve sits 11% below the high rail fails} -body {
    ::zd::discover::classify [expr {0.89 * 1.8}] 0.0 1.8
} -returnCodes error -match glob -result {output sits at 1.602 V pulled up and 0.000 V pulled down*}

test discover-1.11 {float whose pull-up solve sits 9% below the high rail is floating} -body {
    ::zd::discover::classify [expr {0.91 * 1.8}] 0.0 1.8
} -result z

# MINIMAL SUM OF PRODUCTS

test discover-2.1 {inverter} -body {
    ::zd::discover::sop A {0} {}
} -result !A

test discover-2.2 {nand3: three single-literal terms} -body {
    set function [::zd::discover::sop {A B C} {0 1 2 3 4 5 6} {}]
    list [truth_of $function {A B C}] [sop_size $function]
} -result {{1 1 1 1 1 1 1 0} {3 3}}

test discover-2.3 {xor2: two terms of two literals} -body {
    set function [::zd::discover::sop {A B} {1 2} {}]
    list [truth_of $function {A B}] [sop_size $function]
} -result {{0 1 1 0} {2 4}}

test discover-2.4 {three-state float vectors are don't cares} -body {
    # ebufn: Z follows A while TE_B is low and floats while it is high
    ::zd::discover::sop {A TE_B} {2} {1 3}
} -result A

test discover-2.5 {don't cares merge terms of an and-or function} -body {
    # ones of (A&B)|C, with the vector A=1 B=0 C=0 free
    set function [::zd::discover::sop {A B C} {1 3 5 6 7} {4}]
    list [truth_of $function {A B C}] [sop_size $function]
} -result {{0 1 0 1 1 1 1 1} {2 2}}

test discover-2.6 {constant 0} -body {
    ::zd::discover::sop {A B} {} {}
} -result 0

test discover-2.7 {constant 1} -body {
    ::zd::discover::sop {A B} {0 1 2 3} {}
} -result 1

test discover-2.8 {constant 1 through don't cares} -body {
    ::zd::discover::sop {A B} {0} {1 2 3}
} -result 1

# ARCS FROM TRUTH TABLES

test discover-3.1 {inverter: one negative_unate arc without when} -body {
    arc_keys [::zd::discover::arcs_of A Y {1 0}]
} -result {{A combinational negative_unate {}}}

test discover-3.2 {and-or: one arc per side state, with when} -body {
    # Y = (A&B)|C
    set arcs [::zd::discover::arcs_of {A B C} Y {0 1 0 1 0 1 1 1}]
    arc_keys $arcs
} -result {{A combinational positive_unate {}} {B combinational positive_unate {}} {C combinational positive_unate !A&!B} {C combinational positive_unate !A&B} {C combinational positive_unate A&!B}}

test discover-3.3 {mux: select has both senses under different side states} -body {
    # X = S ? A1 : A0, inputs A0 A1 S
    set arcs [::zd::discover::arcs_of {A0 A1 S} X {0 0 0 1 1 0 1 1}]
    lmap arc $arcs {
        if {[dict get $arc related_pin] ne "S"} continue
        list [dict get $arc timing_sense] [dict get $arc side]
    }
} -result {{positive_unate {A0 0 A1 1}} {negative_unate {A0 1 A1 0}}}

test discover-3.4 {mux: data inputs are positive_unate, one arc per side state} -body {
    set arcs [::zd::discover::arcs_of {A0 A1 S} X {0 0 0 1 1 0 1 1}]
    lmap arc $arcs {
        if {[dict get $arc related_pin] eq "S"} continue
        list [dict get $arc related_pin] [dict get $arc timing_sense] [dict get $arc when]
    }
} -result {{A0 positive_unate !A1&!S} {A0 positive_unate A1&!S} {A1 positive_unate !A0&S} {A1 positive_unate A0&S}}

test discover-3.5 {tri-state buffer with an active-low enable} -body {
    # Z = A while TE_B is low, floating while TE_B is high
    arc_keys [::zd::discover::arcs_of {A TE_B} Z {0 z 1 z}]
} -result {{A combinational positive_unate {}} {TE_B three_state_enable negative_unate !A} {TE_B three_state_enable negative_unate A} {TE_B three_state_disable positive_unate !A} {TE_B three_state_disable positive_unate A}}

test discover-3.6 {tri-state enable arcs agree with the kit's ebufn_2} -body {
    set kit [lmap arc [::zd::kit::namesake_arcs sky130_fd_sc_hd__ebufn_2] {
        list [dict get $arc related_pin] [dict get $arc timing_type] [dict get $arc timing_sense]
    }]
    set found [lsort -unique [lmap key [arc_keys [::zd::discover::arcs_of {A TE_B} Z {0 z 1 z}]] {lrange $key 0 2}]]
    list [lsort $kit] $found
} -result {{{A combinational positive_unate} {TE_B three_state_disable positive_unate} {TE_B three_state_enable negative_unate}} {{A combinational positive_unate} {TE_B three_state_disable positive_unate} {TE_B three_state_enable negative_unate}}}

test discover-3.7 {mux: each select arc carries its own side state as when} -body {
    set arcs [::zd::discover::arcs_of {A0 A1 S} X {0 0 0 1 1 0 1 1}]
    lmap arc $arcs {
        if {[dict get $arc related_pin] ne "S"} continue
        list [dict get $arc timing_sense] [dict get $arc when]
    }
} -result {{positive_unate !A0&A1} {negative_unate A0&!A1}}

# DISCOVERY WITH NGSPICE

use_test_build $root discover
set vdd 1.8

# One session per cell, reused by the tests below.
test discover-4.1 {discovery of the six cells} -body {
    foreach cellname {inv_1 inv_4 nand3_1 aoi22_1 mux2_1 ebufn_2} {
        read_netlist [file join $root cells $cellname.sp]
        lappend counts [discover_arcs $cellname]
    }
    set counts
} -result {1 1 3 12 6 5}

# Numbers 4.2 to 4.8 stay as they were; doc/design_review.rst cites discover-4.8.
foreach {cellname count} {
    inv_1 1 nand3_1 3 inv_4 1 aoi22_1 12 mux2_1 6 ebufn_2 5
} number {2 3 9 10 11 12} {
    test discover-4.$number "$cellname: every namesake arc is discovered" -body {
        set found [lmap arc [dict get $::zd::discovered $cellname arcs] {
            list [dict get $arc related_pin] [dict get $arc timing_sense] [dict get $arc timing_type]
        }]
        set missing {}
        foreach arc [::zd::kit::namesake_arcs [::zd::kit::namesake $cellname]] {
            set key [list [dict get $arc related_pin] [dict get $arc timing_sense] [dict get $arc timing_type]]
            if {$key ni $found} {
                lappend missing $key
            }
        }
        list [llength $found] $missing
    } -result [list $count {}]
}

foreach {cellname output three_state} {
    inv_1 Y 0 nand3_1 Y 0 inv_4 Y 0 aoi22_1 Y 0 mux2_1 X 0 ebufn_2 Z 1
} number {4 5 13 14 15 16} {
    test discover-4.$number "$cellname: function equals the namesake's" -body {
        set discovery [dict get $::zd::discovered $cellname]
        set inputs [dict get $discovery inputs]
        set function [dict get $discovery functions $output]
        set reference [namesake_function [::zd::kit::namesake $cellname] $output]
        list [expr {[truth_of $function $inputs] eq [truth_of $reference $inputs]}] \
            [dict exists $discovery three_states $output]
    } -result [list 1 $three_state]
}

test discover-4.6 {nand3_1 truth table from the simulation} -body {
    dict get $::zd::discovered nand3_1 truth Y
} -result {1 1 1 1 1 1 1 0}

test discover-4.7 {inv_1 bias: PMOS gate-source voltage -VDD with A low, 0 with A high} -body {
    set cell [dict get $::zd::cells inv_1]
    set bias [dict get $::zd::discovered inv_1 bias]
    set pmos [lindex [lmap {devicename device} [dict get $cell devices] {
        if {[dict get $device type] ne "p"} continue
        set devicename
    }] 0]
    set result {}
    foreach vector {0 1} {
        foreach pull {up down} {
            set levels [dict get $bias $vector $pull $pmos]
            lappend result [expr {[dict get $levels vg] - [dict get $levels vs]}]
        }
    }
    set result
} -match near -result [list -$vdd -$vdd 0.0 0.0]

test discover-4.8 {bias table file lists every device, vector and pull} -body {
    set lines [split [string trim [read_text [file join $::zd::builddir discover nand3_1 bias.csv]]] \n]
    list [lindex $lines 0] [expr {[llength $lines] - 1}]
} -result {vector,pull,device,type,vd,vg,vs,vb 96}

test discover-4.17 {ebufn_2 truth table and three_state from the simulation} -body {
    set discovery [dict get $::zd::discovered ebufn_2]
    list [dict get $discovery inputs] [dict get $discovery truth Z] [dict get $discovery three_states Z]
} -result {{A TE_B} {0 z 1 z} TE_B}

test discover-4.18 {every namesake row is covered, and differing counts are split by side state} -body {
    set faults {}
    foreach cellname {inv_1 inv_4 nand3_1 aoi22_1 mux2_1 ebufn_2} {
        set rows [::zd::discover::compare_namesake [dict get $::zd::cells $cellname] \
                      [dict get $::zd::discovered $cellname] \
                      [::zd::kit::namesake_arcs [::zd::kit::namesake $cellname]]]
        foreach row $rows {
            lassign $row pin related sense type kitcount ourcount covered note
            if {!$covered || !$kitcount || !$ourcount
                || ($kitcount != $ourcount && $note ne "split by side state, one arc with its when for each")} {
                lappend faults [list $cellname {*}$row]
            }
        }
    }
    set faults
} -result {}

# Voltages within 50 mV
proc within_50_millivolts {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > 0.05} {
            return 0
        }
    }
    return 1
}
customMatch within_50_millivolts within_50_millivolts

test discover-4.19 {ebufn_2 floating with A high: X4 follows Z up, and stops a threshold short of it down} -body {
    # X4 is a PMOS from Z to pu with gate ab; TE_B high floats Z. Held low,
    # pu cannot follow Z through the PMOS and settles near 0.36 V, where X6
    # and X10 leak as much as X4 and X8 conduct.
    set bias [dict get $::zd::discovered ebufn_2 bias]
    lmap pull {up down} {
        set levels [dict get $bias 11 $pull X4]
        set source [expr {max([dict get $levels vd], [dict get $levels vs])}]
        expr {round(([dict get $levels vg] - $source) * 100) / 100.0}
    }
} -match within_50_millivolts -result [list -$vdd -0.36]

test discover-4.20 {mux whose transmission gates both conduct with S high fails at mid-rail} -body {
    set cell [::zd::netlist::read [file join $root tests cases mux_fight.sp] mux2_1]
    ::zd::discover::run $cell [file join $::zd::builddir runs discover mux_fight]
} -returnCodes error -match glob -result {mux2_1 output X at inputs !A0&A1&S: output sits at * near no rail and not floating}

test discover-4.21 {committed discovery outputs in tests/cases equal this run's} -body {
    # tests/cases/discovery_outputs.tcl writes them again after a deck or netlist change
    lmap cellname {inv_1 inv_4 nand3_1 aoi22_1 mux2_1 ebufn_2} {
        set fresh [read_text [file join $::zd::builddir runs discover $cellname run.log]]
        expr {$fresh eq [read_text [file join $root tests cases discover_$cellname.out]] ? "$cellname same" : "$cellname differs"}
    }
} -result {{inv_1 same} {inv_4 same} {nand3_1 same} {aoi22_1 same} {mux2_1 same} {ebufn_2 same}}

test discover-4.22 {discover_arcs writes the stressed-device table beside the bias table} -body {
    split [string trim [read_text [file join $::zd::builddir discover aoi22_1 stress.csv]]] \n
} -result {device,function X1,!A2 X2,!A1 {X5,(!A1&!B2) | (!A2&!B2)} {X7,(!A1&!B1) | (!A2&!B1)}}

# NAMESAKE COMPARISON

set tristate [dict create inputs {A TE_B} truth {Z {0 z 1 z}} arcs [::zd::discover::arcs_of {A TE_B} Z {0 z 1 z}]]

test discover-5.1 {a namesake arc whose side states are all discovered is covered} -body {
    set kit [list [dict create pin Z related_pin TE_B timing_sense negative_unate timing_type three_state_enable when ""]]
    lmap row [::zd::discover::compare_namesake {} $tristate $kit] {
        if {[lindex $row 1] ne "TE_B" || [lindex $row 3] ne "three_state_enable"} continue
        lrange $row 4 end
    }
} -result {{1 2 1 {split by side state, one arc with its when for each}}}

test discover-5.2 {a side state that the namesake allows and discovery lacks is not covered} -body {
    set partial $tristate
    dict set partial arcs [lmap arc [dict get $tristate arcs] {
        if {[dict get $arc when] eq "!A" && [dict get $arc timing_type] eq "three_state_enable"} continue
        set arc
    }]
    set kit [list [dict create pin Z related_pin TE_B timing_sense negative_unate timing_type three_state_enable when ""]]
    lmap row [::zd::discover::compare_namesake {} $partial $kit] {
        if {[lindex $row 1] ne "TE_B" || [lindex $row 3] ne "three_state_enable"} continue
        lrange $row 4 6
    }
} -result {{1 1 0}}

test discover-5.3 {a namesake when that allows only a discovered side state is covered} -body {
    set partial $tristate
    dict set partial arcs [lmap arc [dict get $tristate arcs] {
        if {[dict get $arc when] eq "!A" && [dict get $arc timing_type] eq "three_state_enable"} continue
        set arc
    }]
    set kit [list [dict create pin Z related_pin TE_B timing_sense negative_unate timing_type three_state_enable when "A"]]
    lmap row [::zd::discover::compare_namesake {} $partial $kit] {
        if {[lindex $row 1] ne "TE_B" || [lindex $row 3] ne "three_state_enable"} continue
        lrange $row 4 6
    }
} -result {{1 1 1}}

test discover-5.4 {a namesake arc that discovery lacks is listed as not discovered} -body {
    set kit [list [dict create pin Z related_pin B timing_sense positive_unate timing_type combinational when ""]]
    lmap row [::zd::discover::compare_namesake {} $tristate $kit] {
        if {[lindex $row 1] ne "B"} continue
        list [lindex $row 4] [lindex $row 5] [lindex $row 7]
    }
} -result {{1 0 {not discovered}}}

test discover-5.5 {a when with other operators fails} -body {
    ::zd::discover::holds {A^B} {A 1 B 0}
} -returnCodes error -result {condition 'A^B' has characters outside !, &, |, parentheses and names}

test discover-5.6 {a when naming another pin fails} -body {
    ::zd::discover::holds {A&C} {A 1 B 0}
} -returnCodes error -result {condition 'A&C' names a pin outside A, B}

# DEGENERATE CELLS

test discover-6.1 {an output tied low through an always-on device fails discovery, naming its level} -body {
    set cell [::zd::netlist::read [file join $root tests cases tied_output.sp] inv_1]
    ::zd::discover::run $cell [file join $::zd::builddir runs discover tied_output]
} -returnCodes error -result {inv_1 output Y never toggles: it is 0 at every input state}

test discover-6.2 {an input that changes no output fails discovery, naming the input} -body {
    set cell [::zd::netlist::read [file join $root tests cases unused_input.sp] nand3_1]
    ::zd::discover::run $cell [file join $::zd::builddir runs discover unused_input]
} -returnCodes error -result {nand3_1 input C changes no output at any state of the other inputs, so it has no arc}

test discover-6.3 {an output floating at every state is named as never driven} -body {
    set cell [dict create name cellx inputs A nets {A Y} devices {} ports {A Y} \
        pins {A {direction input} Y {direction output}}]
    set blocks {}
    foreach label {{0 up} {0 down} {1 up} {1 down}} {
        set level [expr {[lindex $label 1] eq "up" ? 1.8 : 0.0}]
        dict set blocks $label [dict create values [dict create v(a) 0.0 v(y) $level] failed {} aborted 0]
    }
    ::zd::discover::analyse $cell $blocks 1.8
} -returnCodes error -result {cellx output Y is never driven: it floats at every input state}

cleanupTests
