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
    sky130_fd_sc_hd__ebufn_2 {inputs {A TE_B} outputs Z senses {Z {A positive_unate TE_B non_unate}}
        enables {Z {TE_B {{when !A edges fall sense negative_unate} {when A edges rise sense negative_unate}}}}}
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

# The enable path with the tie of ebufn_2's A and the cells before TE_B
# given, written under NAME.
proc enable_verilog {name tie before} {
    set lines {}
    set wires {}
    set net in
    foreach cell $before {
        set next m[expr {[llength $wires] + 1}]
        lappend lines "  sky130_fd_sc_hd__$cell b[llength $lines] (.A($net), .Y($next));"
        lappend wires $next
        set net $next
    }
    return [write_text [file join $::scratch $name.v] [format {// Enable path variant.
module %s (in, out);
  input in;
  output out;
  wire %s;
%s
  sky130_fd_sc_hd__ebufn_2 u2 (.A(%s), .TE_B(%s), .Z(n2));
  sky130_fd_sc_hd__inv_1   u3 (.A(n2), .Y(out));
endmodule
} $name [join [concat $wires n2] {, }] [join $lines \n] $tie $net]]
}

proc stages_of {path {cells {}}} {
    if {$cells eq ""} {
        set cells $::cells
    }
    return [::zd::path::trace [::zd::verilog::read_verilog $path] $cells]
}

# Delays in ns and errors in % of each edge of a path report, with its verdict.
proc report_figures {path} {
    set text [read_text $path]
    set result {}
    foreach edge {rise fall} {
        if {[regexp -line "^$edge +(\\S+) +(\\S+) +(\\S+)\$" $text -> sta spice error]} {
            lappend result $edge $sta $spice $error
        } elseif {[regexp -line "^$edge +(not timed, disables \\S+)\$" $text -> reason]} {
            lappend result $edge $reason
        }
    }
    regexp -line {^\S+ \S+: (pass|FAIL),} $text -> verdict
    return [lappend result $verdict]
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

test path-trace-3.5 {the ebufn_2 chain has four A to Z stages and times both edges} -body {
    set stages [stages_of [file join $home designs path_ebufn_chain.v]]
    list [llength $stages] [lmap stage $stages {dict get $stage pin}] [::zd::path::timed_edges $stages] \
        [::zd::path::edges $stages rise] [::zd::path::edges $stages fall]
} -result {4 {A A A A} {rise fall} {rise rise rise rise} {fall fall fall fall}}

test path-trace-3.6 {the enable path rises at Z on TE_B's fall with A tied high and times the rising input only} -body {
    set stages [stages_of [file join $home designs path_ebufn_enable.v]]
    set stage [lindex $stages 1]
    list [llength $stages] [dict get $stage instance] [dict get $stage pin] [dict get $stage enable] \
        [::zd::path::timed_edges $stages] [::zd::path::edges $stages rise] [::zd::path::disabled $stages fall]
} -result {4 u2 TE_B {when A edge rise} rise {fall rise fall rise} u2}

test path-trace-3.7 {A tied low picks the enable arc that falls} -body {
    set stages [stages_of [enable_verilog enable_low 1'b0 inv_1]]
    list [dict get [lindex $stages 1] enable edge] [::zd::path::timed_edges $stages] [::zd::path::edges $stages rise]
} -result {fall rise {fall fall rise}}

test path-trace-3.8 {A left switching fails as a second switching input} -body {
    stages_of [enable_verilog enable_switching in inv_1]
} -returnCodes error -match glob -result {*enable_switching.v: instance 'u2' has 2 switching inputs*}

test path-trace-3.9 {enable arcs of which none or two hold with the tied inputs fail, naming the file, instance, cell and pins} -body {
    set path [enable_verilog enable_high 1'b1 inv_1]
    set result {}
    foreach arcs {
        {{when !A edges fall sense negative_unate}}
        {{when {} edges fall sense negative_unate} {when A edges rise sense negative_unate}}
    } {
        set variant [dict replace $cells sky130_fd_sc_hd__ebufn_2 \
            [dict replace [dict get $cells sky130_fd_sc_hd__ebufn_2] enables [list Z [list TE_B $arcs]]]]
        catch {stages_of $path $variant} message
        lappend result [string map [list $path FILE] $message]
    }
    set result
} -result {{FILE: instance 'u2' (sky130_fd_sc_hd__ebufn_2) has 0 enable arcs from TE_B to Z whose when holds with A=1 tied, not one (whens '!A')} {FILE: instance 'u2' (sky130_fd_sc_hd__ebufn_2) has 2 enable arcs from TE_B to Z whose when holds with A=1 tied, not one (whens '', 'A')}}

test path-trace-3.10 {a garbled when of an enable arc fails, naming the instance} -body {
    set variant [dict replace $cells sky130_fd_sc_hd__ebufn_2 \
        [dict replace [dict get $cells sky130_fd_sc_hd__ebufn_2] enables {Z {TE_B {{when A|B edges rise sense negative_unate}}}}]]
    stages_of [enable_verilog enable_high 1'b1 inv_1] $variant
} -returnCodes error -match glob -result {*enable_high.v: instance 'u2' (sky130_fd_sc_hd__ebufn_2) enable arc TE_B to Z: when 'A|B' is not a conjunction of pins}

# TIMED EDGES

test path-edges-4.1 {a second inverter before TE_B times the falling input only} -body {
    set stages [stages_of [enable_verilog enable_fall 1'b1 {inv_1 inv_1}]]
    list [::zd::path::timed_edges $stages] [::zd::path::edges $stages fall] [::zd::path::disabled $stages rise] \
        [::zd::path::disabled $stages fall]
} -result {fall {rise fall rise fall} u2 {}}

test path-edges-4.2 {asking for the edges of an input edge that disables a stage fails} -body {
    ::zd::path::edges [stages_of [enable_verilog enable_fall 1'b1 {inv_1 inv_1}]] rise
} -returnCodes error -result {the rise input edge reaches TE_B of instance 'u2' (sky130_fd_sc_hd__ebufn_2) as a rise, which disables it, so that edge is not timed}

test path-edges-4.3 {a path that either input edge disables fails before any run and leaves no report} -setup {
    set path [write_text [file join $scratch blocked.v] {// Second three-state buffer disabled by the first one's enabled edge.
module blocked (in, out);
  input in;
  output out;
  wire n1;
  sky130_fd_sc_hd__ebufn_2 u1 (.A(1'b1), .TE_B(in), .Z(n1));
  sky130_fd_sc_hd__ebufn_2 u2 (.A(1'b1), .TE_B(n1), .Z(out));
endmodule
}]
    sample_liberty
    set before [sessions]
} -body {
    list [catch {check_path $path -corner $corner} message] $message [expr {[sessions] - $before}] \
        [file exists [file join $scratch build runs path blocked]] \
        [file exists [::zd::path::report_file blocked $corner]]
} -result [list 1 "[file join $scratch blocked.v]: neither input edge enables every three-state stage (the rise disables u1, the fall disables u2), so no edge is timed" 0 0 0]

# WIRE CAPACITANCE

test path-wire-4.4 {a wire just below 0 pF is refused before any run, and 0 is taken as the default} -setup {
    sample_liberty
    set before [sessions]
} -body {
    set design [file join $home designs path_ebufn_enable.v]
    list [catch {check_path $design -corner $corner -wire -1e-9} message] $message \
        [expr {[sessions] - $before}] [file exists [file join $scratch build runs path path_ebufn_enable]] \
        [catch {check_path $design -corner $corner -wire 0.001p} message] $message \
        [dict get [::zd::commands::parse check_path [list $design -corner $corner -wire 0]] wire] \
        [dict get [::zd::commands::parse check_path [list $design -corner $corner]] wire] \
        [catch {::zd::path::require_inputs check_path $corner 0.05 0.005 0}]
} -result {1 {wire must be a number of at least 0, not '-1e-9'} 0 0 1 {check_path: -wire: '0.001p' is not a number
usage: check_path DESIGN -corner CORNERS ?-slew NS? ?-load PF? ?-wire PF?} 0 0 0}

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
usage: check_path DESIGN -corner CORNERS ?-slew NS? ?-load PF? ?-wire PF?}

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

# OpenSTA adds Z's own pin capacitance to the net, so a load of the index
# less Z's capacitance of the edge gives the table entry at that index.
test path-sta-6.6 {a one-stage ebufn_2 path reads its tables at the load plus Z's own capacitance of each edge} -body {
    set lib [sample_liberty]
    set text [read_text $lib]
    set own [dict get [::zd::kit::three_state_capacitances $lib [lindex [::zd::kit::read_liberty $lib] 1]] sky130_fd_sc_hd__ebufn_2 Z]
    lassign [liberty_entry $text sky130_fd_sc_hd__ebufn_2 cell_rise 3 3] slew load cellrise
    lassign [liberty_entry $text sky130_fd_sc_hd__ebufn_2 cell_fall 3 3] - - cellfall
    set path [write_text [file join $scratch buffer.v] {// One three-state buffer, enabled.
module buffer (in, out);
  input in;
  output out;
  sky130_fd_sc_hd__ebufn_2 u1 (.A(in), .TE_B(1'b0), .Z(out));
endmodule
}]
    set design [::zd::verilog::read_verilog $path]
    set stages [::zd::path::trace $design [::zd::path::liberty_cells $lib]]
    set arrivals {}
    foreach edge {rise fall} {
        set external [format %.9g [expr {$load - [dict get $own $edge]}]]
        set timed [::zd::sta::delays $design $stages $lib $slew $external [file join $scratch sta buffer_$edge]]
        lappend arrivals [dict get $timed $edge arrival]
    }
    set whole [::zd::sta::delays $design $stages $lib $slew $load [file join $scratch sta buffer_index]]
    list [expr {abs([lindex $arrivals 0] - $cellrise) <= 1e-5}] [expr {abs([lindex $arrivals 1] - $cellfall) <= 1e-5}] \
        [expr {[dict get $whole rise arrival] - $cellrise > 0.001}] [expr {abs($cellrise - $cellfall) > 1e-3}]
} -result {1 1 1 1}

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

test path-sta-6.3 {the enable path's STA script loads each inner net and asks for the rising input only} -body {
    set lib [sample_liberty]
    set design [::zd::verilog::read_verilog [file join $home designs path_ebufn_enable.v]]
    set stages [::zd::path::trace $design [::zd::path::liberty_cells $lib]]
    set rundir [file join $scratch sta enable]
    set timed [::zd::sta::delays $design $stages $lib 0.05 0.005 $rundir 0.001]
    set script [read_text [file join $rundir sta.tcl]]
    regexp -line {^foreach edge \{(.*)\} \{$} $script -> edges
    list [regexp -all -line -inline {^set_load .*$} $script] $edges [dict keys $timed] [expr {[dict get $timed rise arrival] > 0}]
} -result {{{set_load 0.005 [get_ports out]} {set_load 0.001 [get_nets n1]} {set_load 0.001 [get_nets n2]} {set_load 0.001 [get_nets n3]}} rise rise 1}

# SPICE DECK

test path-deck-6.4 {the enable path's deck holds Z at 0 V, a capacitor on each inner net and the rising input's measures only} -body {
    sample_liberty
    set design [::zd::verilog::read_verilog [file join $home designs path_ebufn_enable.v]]
    set libcells [::zd::path::liberty_cells $liberty]
    set stages [::zd::path::trace $design $libcells]
    set deck [::zd::path::deck $design $libcells $stages $corner 0.05 0.005 0.001]
    list [regexp -all -line -inline {^\.ic .*$} $deck] [regexp -all -line -inline {^C.*$} $deck] \
        [regexp -line -inline {^Vin .*$} $deck] [regexp -all -line -inline {^meas tran (?:delay|level)_\S+} $deck] \
        [regexp -all -line {^meas tran stage_rise_[0-9]+ } $deck] [regexp -all {td=|trig v\(in\) val=\S+ fall} $deck]
} -result {{{.ic v(n2)=0}} {{Cload out 0 0.005p} {Cwire_n1 n1 0 0.001p} {Cwire_n2 n2 0 0.001p} {Cwire_n3 n3 0 0.001p}} {{Vin in 0 pwl(0 0 0.1n 0 0.183333n 1.8)}} {{meas tran delay_rise} {meas tran level_rise}} 4 0}

test path-deck-6.5 {with only the falling input timed the input starts at VDD, and a path of both edges gets no .ic and no wire} -body {
    sample_liberty
    set libcells [::zd::path::liberty_cells $liberty]
    set result {}
    foreach path [list [enable_verilog enable_fall 1'b1 {inv_1 inv_1}] [file join $home designs path_ci.v]] {
        set design [::zd::verilog::read_verilog $path]
        set stages [::zd::path::trace $design $libcells]
        set deck [::zd::path::deck $design $libcells $stages $corner 0.1 0.005 0]
        lappend result [regexp -all -line -inline {^\.ic .*$} $deck] [regexp -all -line -inline {^Cwire.*$} $deck] \
            [regexp -line -inline {^Vin .*$} $deck] [regexp -all -line -inline {^meas tran (?:delay|level)_\S+} $deck]
    }
    set result
} -result {{{.ic v(n2)=0}} {} {{Vin in 0 pwl(0 1.8 0.1n 1.8 0.266667n 0)}} {{meas tran delay_fall} {meas tran level_fall}} {} {} {{Vin in 0 pwl(0 0 0.1n 0 0.266667n 1.8 3.4667n 1.8 3.63337n 0)}} {{meas tran delay_rise} {meas tran level_rise} {meas tran delay_fall} {meas tran level_fall}}}

# WHOLE CHECK

test path-check-7.1 {the CI path passes at 25C and writes its report} -body {
    sample_liberty
    set outcome [check_path [file join $home designs path_ci.v] -corner $corner]
    set text [read_text [file join $scratch build reports path_path_ci_$corner.txt]]
    list [dict get $outcome $corner pass] [regexp {path_ci fresh_tt_025C_1v80: pass} $text]
} -result {1 1}

test path-check-7.2 {the CI path passes on the aged corner after reading back every aged PMOS of every instance} -body {
    aged_sample
    set outcome [check_path [file join $home designs path_ci.v] -corner $aged]
    set text [read_text [file join $scratch build reports path_path_ci_$aged.txt]]
    set log [read_text [file join $scratch build runs path path_ci $aged spice run.log]]
    list [dict get $outcome $aged pass] [regexp "path_ci $aged: pass" $text] \
        [regexp -all -line {^ZD-MARK delvto \S+$} $log] [regexp -all -line {^delvto_x\S+ = } $log]
} -result {1 1 12 27}

# Paths in which ebufn_2 carries the delay. Its tables are indexed by the
# total net capacitance, Z's own included, which is what OpenSTA looks up.
test path-check-7.3 {the ebufn_2 chain is within 10% of ngspice on both input edges at 25 C} -body {
    sample_liberty
    set outcome [check_path [file join $home designs path_ebufn_chain.v] -corner $corner -slew 0.05 -load 0.0033]
    set figures [report_figures [::zd::path::report_file path_ebufn_chain $corner]]
    puts "path-check-7.3: $figures"
    list [dict get $outcome $corner pass] [lindex $figures 0] [lindex $figures 4] [lindex $figures end]
} -result {1 rise fall pass}

test path-check-7.4 {the enable path is within 10% of ngspice on its only timed edge at 25 C} -body {
    sample_liberty
    set outcome [check_path [file join $home designs path_ebufn_enable.v] -corner $corner -slew 0.05 -load 0.005 -wire 0.001]
    set figures [report_figures [::zd::path::report_file path_ebufn_enable $corner]]
    puts "path-check-7.4: $figures"
    list [dict get $outcome $corner pass] [lindex $figures 0] [lrange $figures 4 end]
} -result {1 rise {fall {not timed, disables u2} pass}}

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
        [list $aged fresh_tt_125C_1v80] $outcome 0.1 0.005 0 2
    lrange [split [read_text $path] \n] 5 end
} -result {{aged_clock_10hz_25pct_tt_125C_1v80 against fresh_tt_125C_1v80} {input   sta fresh   sta aged  spice fresh   spice aged  sta change  spice change  difference} {rise      0.40000    0.41200      0.39000      0.40350      +12.00        +13.50       -1.50} {fall      0.45000    0.45900      0.44000      0.45100       +9.00        +11.00       -2.00} {}}

test path-ageing-8.5 {the change report of a path with one timed edge marks the other, and an edge timed at one corner only fails} -body {
    set outcome {}
    foreach {cornername tool rise} {fresh_tt_125C_1v80 sta 0.400 fresh_tt_125C_1v80 spice 0.390
                                    aged_clock_10hz_25pct_tt_125C_1v80 sta 0.412 aged_clock_10hz_25pct_tt_125C_1v80 spice 0.4035} {
        dict set outcome $cornername $tool [dict create rise [dict create arrival $rise]]
    }
    set path [file join $scratch ageing_one.txt]
    set pairs [list $aged fresh_tt_125C_1v80]
    ::zd::path::WriteAgeing $path {module one file one.v} [list fresh_tt_125C_1v80 $aged] $pairs $outcome 0.05 0.005 0.001 4
    set lines [split [read_text $path] \n]
    dict set outcome fresh_tt_125C_1v80 sta fall {arrival 0.5}
    list [lindex $lines 2] [lrange $lines 7 end] \
        [catch {::zd::path::WriteAgeing $path {module one file one.v} [list fresh_tt_125C_1v80 $aged] $pairs $outcome 0.05 0.005 0.001 4} message] $message
} -result {{input slew 0.05 ns, output load 0.005 pF, wire 0.001 pF on each inner net, 4 stages} {{rise      0.40000    0.41200      0.39000      0.40350      +12.00        +13.50       -1.50} {fall   not timed} {}} 1 {the fall input edge is timed at fresh_tt_125C_1v80 only}}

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
