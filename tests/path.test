set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require zulu_drift
source [file join $home tests support.tcl]

# SCRATCH AREA

close [file tempfile probe]
set scratch [file join [file dirname $probe] zd-path-test-[pid]]
file delete $probe
file mkdir $scratch
set corner fresh_tt_025C_1v80
set liberty [file join $scratch build lib $corner zulu_drift__$corner.lib]
set_build_dir [file join $scratch build]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The committed sample Liberty of the corner, with the netlists of its cells,
# where check_path looks for them. Sign-off's rebuilt check holds the sample to
# the build, so no cell is characterised here. A missing sample fails every
# test that needs it.
proc sample_liberty {} {
    global corner liberty home
    if {![file isfile $liberty]} {
        foreach cellname {inv_1 nand3_1 ebufn_2} {
            read_netlist [file join $home cells $cellname.sp]
            ::zd::char::write_netlist [dict get $::zd::cells $cellname] [::zd::kit::corner $corner]
        }
        file mkdir [file dirname $liberty]
        file copy [file join $home reports liberty [file tail $liberty]] $liberty
    }
    return $liberty
}

# The committed aged sample Liberty, with the aged netlists and devices
# files that age_cell writes from the committed discoveries.
set aged aged_clock_10hz_25pct_tt_125C_1v80
proc aged_sample {} {
    global aged home scratch
    set path [file join $scratch build lib $aged zulu_drift__$aged.lib]
    if {![file isfile $path]} {
        if {![dict exists $::zd::missions clock_10hz_25pct]} {
            source [file join $home missions clock_10hz_25pct.tcl]
        }
        foreach cellname {inv_1 nand3_1 ebufn_2} {
            load_cell $cellname
            age_cell $cellname -mission clock_10hz_25pct
        }
        file mkdir [file dirname $path]
        file copy [file join $home reports liberty [file tail $path]] $path
    }
    return $path
}

proc sessions {} {
    return [dict get [::zd::spice::counts] sessions]
}

# Slew, load and entry at ROW, COLUMN of one delay table of CELL, read from
# the Liberty text.
proc liberty_entry {text cell key row column} {
    set start [string first "cell (\"$cell\")" $text]
    set pattern [string map [list KEY $key] {KEY \("[^"]*"\) \{\s*index_1 \("([^"]*)"\) ;\s*index_2 \("([^"]*)"\) ;\s*values \(([^;]*)\) ;}]
    if {$start < 0 || ![regexp -start $start $pattern $text -> slews loads values]} {
        error "no $key table for $cell"
    }
    set rows [lmap {- line} [regexp -all -inline {"([^"]*)"} $values] {split [string map {" " ""} $line] ,}]
    return [list [lindex [split [string map {" " ""} $slews] ,] $row] \
                 [lindex [split [string map {" " ""} $loads] ,] $column] [lindex $rows $row $column]]
}

# CELLS AND A TWO-STAGE PATH

set cells {
    sky130_fd_sc_hd__inv_1 {inputs A outputs Y senses {Y {A negative_unate}}}
    sky130_fd_sc_hd__nand3_1 {inputs {A B C} outputs Y
        senses {Y {A negative_unate B negative_unate C negative_unate}}}
    sky130_fd_sc_hd__ebufn_2 {inputs {A TE_B} outputs Z senses {Z {A positive_unate TE_B non_unate}}}
}

set two_verilog [write_text [file join $scratch two.v] {// Inverter into a NAND3.
module two (in, out);
  input in;
  output out;
  wire n1;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(out));
endmodule
}]
proc two_stages {} {
    return [::zd::path::trace [::zd::verilog::read_verilog $::two_verilog] $::cells]
}

# BOUND

test path-bound-1.1 {an error just under 10% passes} -body {
    ::zd::path::within [::zd::path::relative_error 1.0999 1.0] 0.10
} -result 1

test path-bound-1.2 {an error just past 10% fails} -body {
    ::zd::path::within [::zd::path::relative_error 1.1001 1.0] 0.10
} -result 0

test path-bound-1.3 {a negative error just past 10% fails} -body {
    ::zd::path::within [::zd::path::relative_error 0.8999 1.0] 0.10
} -result 0

test path-bound-1.4 {a negative error just under 10% passes} -body {
    ::zd::path::within [::zd::path::relative_error 0.9001 1.0] 0.10
} -result 1

test path-bound-1.5 {the error is taken against the simulation} -body {
    format %.6f [::zd::path::relative_error 0.33 0.30]
} -result 0.100000

test path-bound-1.6 {a zero simulated delay fails} -body {
    ::zd::path::relative_error 0.3 0.0
} -returnCodes error -result {simulated path delay 0.0 ns is not positive}

# WORST EDGE

test path-worst-2.1 {the larger fall error is picked after a smaller rise error} -body {
    ::zd::path::worst {rise 0.02 fall -0.05}
} -result {fall -0.05}

test path-worst-2.2 {the larger rise error is picked before a smaller fall error} -body {
    ::zd::path::worst {rise -0.05 fall 0.02}
} -result {rise -0.05}

test path-worst-2.3 {a passing edge does not hide a failing one in either order} -body {
    list [::zd::path::within [lindex [::zd::path::worst {rise 0.03 fall 0.12}] 1] 0.10] \
         [::zd::path::within [lindex [::zd::path::worst {rise 0.12 fall 0.03}] 1] 0.10]
} -result {0 0}

test path-worst-2.4 {a garbled error fails} -body {
    ::zd::path::worst {rise 0.02 fall n/a}
} -returnCodes error -result {error 'n/a' of the fall edge is not a number}

# STRUCTURE

test path-trace-3.1 {the CI path has eight stages and uses every NAND3 input} -body {
    set stages [::zd::path::trace [::zd::verilog::read_verilog [file join $home designs path_ci.v]] $cells]
    list [llength $stages] [lsort -unique [lmap stage $stages {
        if {[string match *nand3* [dict get $stage cell]]} {dict get $stage pin} else continue
    }]]
} -result {8 {A B C}}

test path-trace-3.3 {a side input left open fails} -setup {
    set path [write_text [file join $scratch open.v] {// Open side input.
module open (in, out);
  input in;
  output out;
  sky130_fd_sc_hd__nand3_1 u1 (.A(in), .B(1'b1), .Y(out));
endmodule
}]
} -body {
    ::zd::path::trace [::zd::verilog::read_verilog $path] $cells
} -returnCodes error -match glob -result {*input C of instance 'u1' is not connected}

test path-trace-3.4 {two switching inputs on one stage fail} -setup {
    set path [write_text [file join $scratch fork.v] {// Reconvergent inputs.
module fork (in, out);
  input in;
  output out;
  wire n1;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(in), .C(1'b1), .Y(out));
endmodule
}]
} -body {
    ::zd::path::trace [::zd::verilog::read_verilog $path] $cells
} -returnCodes error -match glob -result {*instance 'u2' has 2 switching inputs*}

# MISSING INPUTS

test path-missing-5.1 {a missing OpenSTA fails with a clear error} -setup {
    set saved $::zd::sta::program
    set ::zd::sta::program zd-no-such-sta
} -body {
    check_path [file join $home designs path_ci.v] -corner $corner
} -cleanup {
    set ::zd::sta::program $saved
} -returnCodes error -result {OpenSTA ('zd-no-such-sta') is not on PATH}

test path-missing-5.2 {a missing Liberty fails with a clear error} -setup {
    set_build_dir [file join $scratch empty]
} -body {
    check_path [file join $home designs path_ci.v] -corner $corner
} -cleanup {
    set_build_dir [file join $scratch build]
} -returnCodes error -match glob -result "no Liberty for $corner: * does not exist"

test path-missing-5.3 {a missing design fails} -body {
    check_path [file join $scratch nothing.v] -corner $corner
} -returnCodes error -match glob -result {check_path: DESIGN: no file '*nothing.v'
usage: check_path DESIGN -corner CORNERS ?-slew NS? ?-load PF?}

# OPENSTA RUNS

test path-sta-6.1 {a one-stage path gives the Liberty table entry of the right edge} -body {
    set lib [sample_liberty]
    set text [read_text $lib]
    lassign [liberty_entry $text sky130_fd_sc_hd__inv_1 cell_rise 3 3] slew load cellrise
    lassign [liberty_entry $text sky130_fd_sc_hd__inv_1 cell_fall 3 3] - - cellfall
    set path [write_text [file join $scratch one.v] {// One inverter.
module one (in, out);
  input in;
  output out;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(out));
endmodule
}]
    set design [::zd::verilog::read_verilog $path]
    set stages [::zd::path::trace $design [::zd::path::liberty_cells $lib]]
    set timed [::zd::sta::delays $design $stages $lib $slew $load [file join $scratch sta one]]
    list [expr {abs([dict get $timed rise arrival] - $cellfall) <= 1e-5}] \
         [expr {abs([dict get $timed fall arrival] - $cellrise) <= 1e-5}] \
         [expr {abs($cellrise - $cellfall) > 1e-3}]
} -result {1 1 1}

test path-sta-6.2 {a real OpenSTA warning fails the run} -body {
    set lib [sample_liberty]
    set path [write_text [file join $scratch warn.v] {// Port that the inverter does not have.
module two (in, out);
  input in;
  output out;
  wire n1;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1), .D(in));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(out));
endmodule
}]
    set design [::zd::verilog::read_verilog $two_verilog]
    dict set design file $path
    ::zd::sta::delays $design [two_stages] $lib 0.1 0.005 [file join $scratch sta warn]
} -returnCodes error -match glob -result {OpenSTA reported 'Warning*port D not found.'}

# WHOLE CHECK

test path-check-7.1 {the CI path passes at 25C and writes its report} -body {
    sample_liberty
    set outcome [check_path [file join $home designs path_ci.v] -corner $corner]
    set text [read_text [file join $scratch build reports path_$corner.txt]]
    list [dict get $outcome $corner pass] [regexp {path_ci fresh_tt_025C_1v80: pass} $text]
} -result {1 1}

test path-check-7.2 {the CI path passes on the aged corner after reading back every aged PMOS of every instance} -body {
    aged_sample
    set outcome [check_path [file join $home designs path_ci.v] -corner $aged]
    set text [read_text [file join $scratch build reports path_$aged.txt]]
    set log [read_text [file join $scratch build runs path path_ci $aged spice run.log]]
    list [dict get $outcome $aged pass] [regexp "path_ci $aged: pass" $text] \
        [regexp -all -line {^ZD-MARK delvto \S+$} $log] [regexp -all -line {^delvto_x\S+ = } $log]
} -result {1 1 12 27}

# AGEING CHANGE

# Hand calculation: sta 0.400 to 0.412 ns is +12 ps, spice 0.390 to 0.4035 ns
# is +13.5 ps, and the difference is 12 - 13.5 = -1.5 ps.
test path-ageing-8.1 {fresh-to-aged changes in ps and their difference against a hand calculation} -body {
    set change [::zd::path::ageing_change 0.400 0.412 0.390 0.4035]
    lmap key {sta_ps spice_ps difference_ps} {format %.4f [dict get $change $key]}
} -result {12.0000 13.5000 -1.5000}

test path-ageing-8.2 {a garbled delay fails} -body {
    ::zd::path::ageing_change 0.4 0.41 n/a 0.4
} -returnCodes error -result {path delay 'n/a' is not a number}

test path-ageing-8.3 {an aged corner is paired with the fresh corner at its temperature only} -body {
    list [::zd::path::ageing_pairs [list fresh_tt_025C_1v80 $aged]] \
         [::zd::path::ageing_pairs [list $aged fresh_tt_025C_1v80 fresh_tt_125C_1v80]]
} -result {{} {aged_clock_10hz_25pct_tt_125C_1v80 fresh_tt_125C_1v80}}

test path-ageing-8.4 {the change report lists each aged corner and edge with both changes} -body {
    set outcome {}
    foreach {corner sta rise fall} {fresh_tt_125C_1v80 sta 0.400 0.450 fresh_tt_125C_1v80 spice 0.390 0.440
                                    aged_clock_10hz_25pct_tt_125C_1v80 sta 0.412 0.459 aged_clock_10hz_25pct_tt_125C_1v80 spice 0.4035 0.451} {
        dict set outcome $corner $sta [dict create rise [dict create arrival $rise] fall [dict create arrival $fall]]
    }
    set path [file join $scratch ageing.txt]
    ::zd::path::WriteAgeing $path {module two file two.v} [list fresh_tt_125C_1v80 $aged] \
        [list $aged fresh_tt_125C_1v80] $outcome 0.1 0.005 2
    lrange [split [read_text $path] \n] 5 end
} -result {{aged_clock_10hz_25pct_tt_125C_1v80 against fresh_tt_125C_1v80} {input   sta fresh   sta aged  spice fresh   spice aged  sta change  spice change  difference} {rise      0.40000    0.41200      0.39000      0.40350      +12.00        +13.50       -1.50} {fall      0.45000    0.45900      0.44000      0.45100       +9.00        +11.00       -2.00} {}}

# AGED READ-BACK

test path-aged-9.1 {the read-back lines of one instance go through its wrapper's inner instance} -body {
    aged_sample
    set models [::zd::path::aged_models [::zd::path::netlist_file $aged sky130_fd_sc_hd__nand3_1] sky130_fd_sc_hd__nand3_1]
    ::zd::path::readback_steps U4 $models
} -result {{echo ZD-MARK delvto u4} {let delvto_xpa = @m.xu4.xpa.xd.msky130_fd_pr__pfet_01v8[delvto]} {print delvto_xpa} {let delvto_xpb = @m.xu4.xpb.xd.msky130_fd_pr__pfet_01v8[delvto]} {print delvto_xpb} {let delvto_xpc = @m.xu4.xpc.xd.msky130_fd_pr__pfet_01v8[delvto]} {print delvto_xpc}}

test path-aged-9.2 {a read-back 0.09 mV off passes and one 0.11 mV off fails, naming the instance} -body {
    set blocks {{delvto u1} {values {delvto_xmp -0.03670} failed {} aborted 0}}
    list [catch {::zd::path::check_readback $blocks u1 {devices {XMP {delvto_V -0.03679}}}}] \
         [catch {::zd::path::check_readback $blocks u1 {devices {XMP {delvto_V -0.03659}}}} message] $message
} -result {0 1 {instance u1: PMOS XMP reads back delvto -36.700000 mV against its target -36.590000 mV, more than 0.1 mV off}}

test path-aged-9.3 {a missing devices file on an aged corner fails with its path before any run} -setup {
    aged_sample
    set bare [file join $scratch bare]
    file mkdir [file join $bare lib $aged]
    file copy [file join $scratch build lib $aged zulu_drift__$aged.lib] [file join $bare lib $aged]
    set_build_dir $bare
    set before [sessions]
} -body {
    list [catch {check_path [file join $home designs path_ci.v] -corner $aged} message] $message \
        [expr {[sessions] - $before}] [file exists [file join $bare runs]]
} -cleanup {
    set_build_dir [file join $scratch build]
} -result [list 1 "no per-device ageing file of sky130_fd_sc_hd__inv_1 at $aged: [file join $scratch bare netlist $aged sky130_fd_sc_hd__inv_1.devices.csv] does not exist" 0 0]

test path-aged-9.4 {a devices file of another corner fails on line 1 when the cell is not read} -setup {
    aged_sample
    set saved $::zd::cells
    set ::zd::cells {}
    set devices [::zd::path::devices_file $aged sky130_fd_sc_hd__inv_1]
    set kept [read_text $devices]
    write_text $devices [string map [list ",$aged\n" ",aged_clock_10hz_25pct_tt_025C_1v80\n"] $kept]
} -body {
    ::zd::path::aged_cell [::zd::kit::corner $aged] sky130_fd_sc_hd__inv_1
} -cleanup {
    write_text $devices $kept
    set ::zd::cells $saved
} -returnCodes error -match glob -result "per-device ageing file *sky130_fd_sc_hd__inv_1.devices.csv line 1: written for aged_clock_10hz_25pct_tt_025C_1v80 under clock_10hz_25pct, not for $aged under clock_10hz_25pct"

test path-aged-9.5 {a cell that is not read takes its targets from its devices file} -setup {
    aged_sample
    set saved $::zd::cells
    set ::zd::cells {}
} -body {
    lassign [::zd::path::aged_cell [::zd::kit::corner $aged] sky130_fd_sc_hd__ebufn_2] targets models
    list [lsort [dict keys [dict get $targets devices]]] [lsort -unique [dict values $models]]
} -cleanup {
    set ::zd::cells $saved
} -result {{X10 X2 X3 X4 X6 X8} sky130_fd_pr__pfet_01v8}

file delete -force $scratch
cleanupTests
