set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

use_test_build $root liberty

# SYNTHETIC CHARACTERISATION

# inv_1 on a 2 x 3 grid; every table has its own values, rows follow slews.
read_netlist [file join $root cells inv_1.sp]
dict set ::zd::discovered inv_1 [dict create inputs A outputs Y functions {Y !A} three_states {} \
    arcs [::zd::discover::arcs_of A Y {1 0}]]
set grid {slews {0.01 0.5} loads {0.001 0.01 0.1}}
set tables {
    cell_rise       {{0.011 0.012 0.013} {0.021 0.022 0.023}}
    cell_fall       {{0.031 0.032 0.033} {0.041 0.042 0.043}}
    rise_transition {{0.051 0.052 0.053} {0.061 0.062 0.063}}
    fall_transition {{0.071 0.072 0.073} {0.081 0.082 0.083}}
    rise_power      {{0.0091 0.0092 0.0093} {0.0101 0.0102 0.0103}}
    fall_power      {{0.0111 0.0112 0.0113} {0.0121 0.0122 0.0123}}
}
set arc [lindex [dict get $::zd::discovered inv_1 arcs] 0]
dict set arc tables $tables

proc characterise {cornername arc} {
    set result [dict create cell inv_1 corner $cornername grid $::grid arcs [list $arc] \
        pincaps {A {rise 0.0021 fall 0.0023 slew 0.01 load 0.001}} \
        leakage {!A 0.0035 A 0.51}]
    dict set ::zd::characterised $cornername inv_1 $result
}

proc liberty_of {cornername} {
    set path [file join $::zd::builddir lib $cornername zulu_drift__$cornername.lib]
    write_liberty $path -corner $cornername
    return [lindex [::zd::kit::parse [read_text $path]] 0 3]
}

proc group_of {statements kind {name *}} {
    set found [::zd::kit::find_groups $statements $kind $name]
    if {[llength $found] != 1} {
        error "[llength $found] groups '$kind ($name)'"
    }
    return [lindex $found 0 3]
}

proc complex_values {statements name} {
    set result {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            lappend result [lindex $statement 2]
        }
    }
    return $result
}

characterise fresh_tt_025C_1v80 $arc
characterise fresh_tt_125C_1v80 $arc

# HEADER AND CORNER

test liberty-1.1 {header values equal the kit's} -body {
    set library [liberty_of fresh_tt_025C_1v80]
    set differing {}
    dict for {key value} [::zd::kit::header_values] {
        if {$key eq "capacitive_load_unit"} {
            set written [lindex [complex_values $library $key] 0]
        } else {
            set written [::zd::kit::attribute $library $key]
        }
        if {[string is double -strict $value] && [string is double -strict $written]} {
            set same [expr {$value == $written}]
        } elseif {[llength $value] == 2} {
            set same [expr {[lindex $value 0] == [lindex $written 0] && [lindex $value 1] eq [lindex $written 1]}]
        } else {
            set same [expr {$value eq $written}]
        }
        if {!$same} {
            lappend differing $key $value $written
        }
    }
    set differing
} -result {}

foreach {cornername temp} {fresh_tt_025C_1v80 25 fresh_tt_125C_1v80 125} number {2 3} {
    test liberty-1.$number "operating conditions of $cornername" -body {
        set library [liberty_of $cornername]
        set conditions [group_of $library operating_conditions $cornername]
        list [::zd::kit::attribute $library default_operating_conditions] \
            [::zd::kit::attribute $conditions voltage] [::zd::kit::attribute $conditions temperature] \
            [::zd::kit::attribute $library nom_voltage] [::zd::kit::attribute $library nom_temperature]
    } -result [list $cornername 1.8 $temp 1.8 $temp]
}

test liberty-1.4 {voltage_map matches the corner} -body {
    set library [liberty_of fresh_tt_025C_1v80]
    lsort [complex_values $library voltage_map]
} -result {{VGND 0} {VNB 0} {VPB 1.8} {VPWR 1.8}}

# CELL

test liberty-2.1 {pg_pin groups and their types} -body {
    set cell [group_of [liberty_of fresh_tt_025C_1v80] cell sky130_fd_sc_hd__inv_1]
    lsort [lmap pin [::zd::kit::find_groups $cell pg_pin] {
        list [lindex $pin 2 0] [::zd::kit::attribute [lindex $pin 3] pg_type]
    }]
} -result {{VGND primary_ground} {VNB pwell} {VPB nwell} {VPWR primary_power}}

test liberty-2.2 {every signal pin names its power and ground pins} -body {
    set cell [group_of [liberty_of fresh_tt_025C_1v80] cell sky130_fd_sc_hd__inv_1]
    lmap pin [::zd::kit::find_groups $cell pin] {
        list [lindex $pin 2 0] [::zd::kit::attribute [lindex $pin 3] related_power_pin] \
            [::zd::kit::attribute [lindex $pin 3] related_ground_pin]
    }
} -result {{A VPWR VGND} {Y VPWR VGND}}

test liberty-2.3 {area from the namesake's LEF and function of the output} -body {
    set cell [group_of [liberty_of fresh_tt_025C_1v80] cell sky130_fd_sc_hd__inv_1]
    list [::zd::kit::attribute $cell area] [::zd::kit::attribute [group_of $cell pin Y] function]
} -result {3.7536 !A}

test liberty-2.4 {tables keep the slew-by-load order of a 2 x 3 grid} -body {
    set cell [group_of [liberty_of fresh_tt_025C_1v80] cell sky130_fd_sc_hd__inv_1]
    set timing [group_of [group_of $cell pin Y] timing]
    set power [group_of [group_of $cell pin Y] internal_power]
    set differing {}
    foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set table [group_of [expr {[string match *_power $key] ? $power : $timing}] $key]
        set rows [lmap text [lindex [complex_values $table values] 0] {::zd::kit::numbers $text}]
        set written [concat [::zd::kit::numbers [lindex [complex_values $table index_1] 0 0]] \
                            [::zd::kit::numbers [lindex [complex_values $table index_2] 0 0]] {*}$rows]
        set given [concat [dict get $grid slews] [dict get $grid loads] {*}[dict get $tables $key]]
        if {[lmap row $rows {llength $row}] ne {3 3} || ![::tcltest::near $given $written]} {
            lappend differing $key $rows
        }
    }
    set differing
} -result {}

test liberty-2.5 {templates put the slew on variable_1 and the load on variable_2} -body {
    set library [liberty_of fresh_tt_025C_1v80]
    lmap {kind name} {lu_table_template del_1_2_3 power_lut_template power_outputs_2_3} {
        set template [group_of $library $kind $name]
        list [::zd::kit::attribute $template variable_1] [::zd::kit::attribute $template variable_2] \
            [llength [::zd::kit::numbers [lindex [complex_values $template index_1] 0 0]]] \
            [llength [::zd::kit::numbers [lindex [complex_values $template index_2] 0 0]]]
    }
} -result {{input_net_transition total_output_net_capacitance 2 3} {input_transition_time total_output_net_capacitance 2 3}}

test liberty-2.6 {timing group carries the arc} -body {
    set cell [group_of [liberty_of fresh_tt_025C_1v80] cell sky130_fd_sc_hd__inv_1]
    set timing [group_of [group_of $cell pin Y] timing]
    lmap key {related_pin timing_sense timing_type} {::zd::kit::attribute $timing $key}
} -result {A negative_unate combinational}

test liberty-2.7 {non-numeric table value fails} -setup {
    set broken $arc
    dict set broken tables cell_fall {{0.031 0.032 0.033} {0.041 slow 0.043}}
    characterise fresh_tt_025C_1v80 $broken
} -body {
    liberty_of fresh_tt_025C_1v80
} -cleanup {
    characterise fresh_tt_025C_1v80 $arc
} -returnCodes error -result {Liberty value 'slow' is not a number}

test liberty-2.8 {no characterised cell at the corner fails} -setup {
    set saved $::zd::characterised
    set ::zd::characterised {}
} -body {
    write_liberty [file join $::zd::builddir none.lib] -corner fresh_tt_125C_1v80
} -cleanup {
    set ::zd::characterised $saved
} -returnCodes error -result {write_liberty: no cell is characterised at fresh_tt_125C_1v80}

# THREE-STATE CELL

read_netlist [file join $root cells ebufn_2.sp]
dict set ::zd::discovered ebufn_2 [dict create inputs {A TE_B} outputs Z functions {Z A} three_states {Z TE_B} \
    truth {Z {0 z 1 z}} arcs [::zd::discover::arcs_of {A TE_B} Z {0 z 1 z}]]

proc three_state_result {outcaps} {
    set arcs {}
    foreach arc [dict get $::zd::discovered ebufn_2 arcs] {
        set tables {}
        foreach key [concat [::zd::char::table_keys $arc] [::zd::char::power_keys $arc]] {
            dict set tables $key [dict get $::tables $key]
        }
        dict set arc tables $tables
        lappend arcs $arc
    }
    return [dict create cell ebufn_2 corner fresh_tt_025C_1v80 grid $::grid arcs $arcs \
        pincaps {A {rise 0.0014 fall 0.0015} TE_B {rise 0.0034 fall 0.0035}} \
        outcaps $outcaps leakage {!A&!TE_B 0.004 !A&TE_B 0.002 A&!TE_B 0.003 A&TE_B 0.004}]
}

proc timing_summary {pin} {
    lmap timing [::zd::kit::find_groups $pin timing] {
        set statements [lindex $timing 3]
        set when ""
        catch {set when [::zd::kit::attribute $statements when]}
        list [::zd::kit::attribute $statements timing_type] $when \
            [lmap statement $statements {if {[lindex $statement 0] eq "group"} {lindex $statement 1} else continue}]
    }
}

test liberty-3.1 {three-state output: condition and driver-off capacitance on Z} -setup {
    dict set ::zd::characterised fresh_tt_025C_1v80 ebufn_2 [three_state_result {Z {rise 0.0028 fall 0.0026 vectors {01 11}}}]
} -body {
    set pin [group_of [group_of [liberty_of fresh_tt_025C_1v80] cell sky130_fd_sc_hd__ebufn_2] pin Z]
    lmap key {direction three_state capacitance rise_capacitance fall_capacitance} {::zd::kit::attribute $pin $key}
} -cleanup {
    dict unset ::zd::characterised fresh_tt_025C_1v80 ebufn_2
} -result {output TE_B 0.0027 0.0028 0.0026}

test liberty-3.2 {enable arcs hold the tables of their own edge, disable arcs no power} -setup {
    dict set ::zd::characterised fresh_tt_025C_1v80 ebufn_2 [three_state_result {Z {rise 0.0028 fall 0.0026 vectors {01 11}}}]
} -body {
    set pin [group_of [group_of [liberty_of fresh_tt_025C_1v80] cell sky130_fd_sc_hd__ebufn_2] pin Z]
    list [timing_summary $pin] [llength [::zd::kit::find_groups $pin internal_power]]
} -cleanup {
    dict unset ::zd::characterised fresh_tt_025C_1v80 ebufn_2
} -result {{{combinational {} {cell_rise rise_transition cell_fall fall_transition}} {three_state_enable !A {cell_fall fall_transition}} {three_state_enable A {cell_rise rise_transition}} {three_state_disable !A {cell_rise rise_transition}} {three_state_disable A {cell_fall fall_transition}}} 3}

test liberty-3.3 {a three-state output without its driver-off capacitance fails} -setup {
    dict set ::zd::characterised fresh_tt_025C_1v80 ebufn_2 [three_state_result {}]
} -body {
    liberty_of fresh_tt_025C_1v80
} -cleanup {
    dict unset ::zd::characterised fresh_tt_025C_1v80 ebufn_2
} -returnCodes error -result {ebufn_2: three-state output Z has no capacitance measured with its driver off}

test liberty-3.4 {-cells writes only the named cells, in their order} -setup {
    dict set ::zd::characterised fresh_tt_025C_1v80 ebufn_2 [three_state_result {Z {rise 0.0028 fall 0.0026 vectors {01 11}}}]
} -body {
    set path [file join $::zd::builddir sample.lib]
    write_liberty $path -corner fresh_tt_025C_1v80 -cells {ebufn_2 inv_1}
    lmap cell [::zd::kit::find_groups [lindex [::zd::kit::parse [read_text $path]] 0 3] cell] {lindex $cell 2 0}
} -cleanup {
    dict unset ::zd::characterised fresh_tt_025C_1v80 ebufn_2
} -result {sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__inv_1}

test liberty-3.5 {-cells naming a cell not characterised fails} -body {
    read_netlist [file join $root cells mux2_1.sp]
    write_liberty [file join $::zd::builddir sample.lib] -corner fresh_tt_025C_1v80 -cells {mux2_1}
} -returnCodes error -result {write_liberty: mux2_1 is not characterised at fresh_tt_025C_1v80}

cleanupTests
