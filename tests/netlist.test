set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

set cases [file join $root tests cases]

proc device_summary {cell} {
    set result {}
    dict for {devicename device} [dict get $cell devices] {
        lappend result [list $devicename [dict get $device type] \
            [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b] \
            [dict get $device w] [dict get $device l]]
    }
    return $result
}

# SPICE NUMBERS

test netlist-1.1 {suffixes meg, u and f} -body {
    lmap text {1meg 2.5MEG 0.65u 3f 1e+06u 1M} {::zd::netlist::number $text}
} -match near -result {1e6 2.5e6 6.5e-7 3e-15 1.0 1e-3}

test netlist-1.2 {plain and signed numbers} -body {
    lmap text {0.15 -2 .5 1e-3} {::zd::netlist::number $text}
} -match near -result {0.15 -2.0 0.5 0.001}

test netlist-1.5 {leading zeros are decimal, as SPICE reads them} -body {
    lmap text {010u 08 -009.5n 0.65u} {::zd::netlist::number $text}
} -match near -result {1e-5 8.0 -9.5e-9 6.5e-7}

test netlist-1.3 {garbled number fails} -body {
    ::zd::netlist::number 0.6.5u
} -returnCodes error -match glob -result {'0.6.5u' is not a SPICE number}

test netlist-1.4 {word without digits fails} -body {
    ::zd::netlist::number meg
} -returnCodes error -match glob -result {*not a SPICE number}

# CELL NETLISTS

test netlist-2.1 {inv_1 ports and directions from topology} -body {
    set cell [::zd::netlist::read [file join $root cells inv_1.sp] inv_1]
    list [dict get $cell libcell] [dict get $cell ports] \
        [::zd::netlist::ports_by_direction $cell input] \
        [::zd::netlist::ports_by_direction $cell output] \
        [::zd::netlist::ports_by_direction $cell supply]
} -result {sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y} A Y {VGND VNB VPB VPWR}}

test netlist-2.2 {inv_1 supply roles} -body {
    set cell [::zd::netlist::read [file join $root cells inv_1.sp] inv_1]
    lmap port {VPWR VGND VPB VNB} {dict get $cell pins $port role}
} -result {primary_power primary_ground nwell pwell}

test netlist-2.3 {inv_1 device types, W and L} -body {
    set cell [::zd::netlist::read [file join $root cells inv_1.sp] inv_1]
    device_summary $cell
} -result {{XMN n Y A VGND VNB 0.65 0.15} {XMP p Y A VPWR VPB 1.0 0.15}}

test netlist-2.4 {nand3_1 ports and directions} -body {
    set cell [::zd::netlist::read [file join $root cells nand3_1.sp] nand3_1]
    list [dict get $cell ports] \
        [::zd::netlist::ports_by_direction $cell input] \
        [::zd::netlist::ports_by_direction $cell output]
} -result {{A B C VGND VNB VPB VPWR Y} {A B C} Y}

test netlist-2.5 {nand3_1 devices, stack with A nearest the output} -body {
    set cell [::zd::netlist::read [file join $root cells nand3_1.sp] nand3_1]
    join [device_summary $cell] \n
} -result {XPA p Y A VPWR VPB 1.0 0.15
XPB p Y B VPWR VPB 1.0 0.15
XPC p Y C VPWR VPB 1.0 0.15
XNA n Y A sa VNB 0.65 0.15
XNB n sa B sb VNB 0.65 0.15
XNC n sb C VGND VNB 0.65 0.15}

test netlist-2.6 {nand3_1 internal nets are listed} -body {
    set cell [::zd::netlist::read [file join $root cells nand3_1.sp] nand3_1]
    lsort [dict get $cell nets]
} -result {A B C VGND VNB VPB VPWR Y sa sb}

# NETLIST FAULTS

test netlist-3.1 {unterminated subcircuit fails} -body {
    ::zd::netlist::read [file join $cases unterminated.sp] inv_1
} -returnCodes error -match glob -result {*.subckt without .ends}

test netlist-3.2 {device line with three nodes fails} -body {
    ::zd::netlist::read [file join $cases three_nodes.sp] inv_1
} -returnCodes error -match glob -result {*three_nodes.sp line *: a device needs four nodes and a model*XMN*}

test netlist-3.3 {unknown device model fails} -body {
    ::zd::netlist::read [file join $cases unknown_model.sp] inv_1
} -returnCodes error -match glob -result {*unknown device model 'sky130_fd_pr__nfet_05v0_nvt'*}

test netlist-3.4 {file whose subcircuit has another name fails} -body {
    ::zd::netlist::read [file join $cases other_subckt.sp] inv_1
} -returnCodes error -match glob -result {*no subcircuit 'sky130_fd_sc_hd__inv_1'}

test netlist-3.5 {port on both a gate and a channel fails} -body {
    ::zd::netlist::read [file join $cases gate_and_channel.sp] inv_1
} -returnCodes error -match glob -result {*port 'A' touches both gates and channels*}

test netlist-3.6 {missing netlist file fails} -body {
    ::zd::netlist::read [file join $cases no_such_cell.sp] inv_1
} -returnCodes error -match glob -result {*does not exist}

test netlist-3.7 {cell outside the project's set fails} -body {
    ::zd::netlist::read [file join $root cells inv_1.sp] inv_9
} -returnCodes error -match glob -result {cell 'inv_9' is not in the project's cell set*}

test netlist-3.8 {a negative width fails with its line} -body {
    ::zd::netlist::read [file join $cases negative_width.sp] inv_1
} -returnCodes error -match glob -result {*negative_width.sp line 3: device XMN has w=-0.65, not a positive size}

test netlist-3.9 {a zero length on a continuation line fails with the statement's line} -body {
    ::zd::netlist::read [file join $cases zero_length.sp] inv_1
} -returnCodes error -match glob -result {*zero_length.sp line 4: device XMP has l=0, not a positive size}

test netlist-3.10 {a cell with no input is refused before any run} -body {
    ::zd::netlist::read [file join $cases no_input.sp] inv_1
} -returnCodes error -match glob -result {*no_input.sp: the cell has no input port, and zulu-drift characterises cells with at least one input and one output}

test netlist-3.11 {a channel-only data input is named as a pass-gate input} -body {
    ::zd::netlist::read [file join $cases pass_gate.sp] mux2_1
} -returnCodes error -match glob -result {*pass_gate.sp: port 'A0' touches only channels and no channel path from it reaches a supply, so the cell never drives it. It reads as a pass-gate data input, and pass-gate inputs are not characterised}

test netlist-3.12 {a size that is not a SPICE number fails with its line} -body {
    ::zd::netlist::read [file join $cases bad_number.sp] inv_1
} -returnCodes error -match glob -result {*bad_number.sp line 3: '0.6.5' is not a SPICE number}

test netlist-3.13 {every project cell reaches a supply from each output} -body {
    lmap cell {inv_1 inv_4 nand3_1 aoi22_1 mux2_1 ebufn_2} {
        llength [::zd::netlist::ports_by_direction [::zd::netlist::read [file join $root cells $cell.sp] $cell] output]
    }
} -result {1 1 1 1 1 1}

cleanupTests
