package require tcltest
namespace import ::tcltest::*

set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require zulu_drift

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

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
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

file delete -force $scratch
cleanupTests
