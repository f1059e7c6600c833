package require tcltest
namespace import ::tcltest::*

set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require zulu_drift

# SCRATCH AREA

close [file tempfile probe]
set scratch [file join [file dirname $probe] zd-mapping-test-[pid]]
file delete $probe
file mkdir $scratch
set corner fresh_tt_025C_1v80
set liberty [file join $scratch build lib $corner zulu_drift__$corner.lib]
set rtl [file join $home designs map_small.v]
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

# The committed sample Liberty of the corner, copied where the flows write
# theirs. Sign-off's rebuilt check holds the sample to the build, so no cell is
# characterised here. A missing sample fails every test that needs it.
proc sample_liberty {} {
    global liberty home
    if {![file isfile $liberty]} {
        file mkdir [file dirname $liberty]
        file copy [file join $home reports liberty [file tail $liberty]] $liberty
    }
    return $liberty
}

set libcells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1}

# CELL COUNTS

test mapping-cells-1.1 {library cells only pass with their total} -body {
    ::zd::mapping::check_cells {sky130_fd_sc_hd__inv_1 16 sky130_fd_sc_hd__nand3_1 19} $libcells
} -result 35

test mapping-cells-1.2 {a generic gate left by the mapping fails} -body {
    ::zd::mapping::check_cells {sky130_fd_sc_hd__inv_1 16 $_AND_ 2} $libcells
} -returnCodes error -result {mapped netlist uses cells that are not in the library: $_AND_ (2)}

test mapping-cells-1.3 {the padding buffer in the netlist fails} -body {
    ::zd::mapping::check_cells {zd_map_buffer 1 sky130_fd_sc_hd__nand3_1 4} $libcells
} -returnCodes error -result {mapped netlist uses cells that are not in the library: zd_map_buffer (1)}

test mapping-cells-1.4 {an empty mapping fails} -body {
    ::zd::mapping::check_cells {} $libcells
} -returnCodes error -result {mapping is empty: no cell was mapped}

test mapping-cells-1.5 {a garbled count fails} -body {
    ::zd::mapping::check_cells {sky130_fd_sc_hd__inv_1 many} $libcells
} -returnCodes error -result {cell count 'many' of sky130_fd_sc_hd__inv_1 is not a count}

# LOG FINDINGS

test mapping-log-2.1 {a Yosys warning is a finding} -body {
    ::zd::mapping::findings "3. Executing ABC pass.\nWarning: Replacing memory \\m with list of registers.\nEnd of script."
} -result {{Warning: Replacing memory \m with list of registers.}}

test mapping-log-2.2 {a Yosys error is a finding} -body {
    ::zd::mapping::findings "ERROR: ABC script did not complete successfully"
} -result {{ERROR: ABC script did not complete successfully}}

test mapping-log-2.3 {an ABC warning is a finding, its combinational-network note is not} -body {
    ::zd::mapping::findings [join {
        {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}
        {ABC: Warning: Detected 9 multi-output cells (for example, "fa_1").}
        {ABC: + read_lib -w errors/warnings.lib}
    } \n]
} -result {{ABC: Warning: Detected 9 multi-output cells (for example, "fa_1").}}

test mapping-log-2.4 {the warning count at the end of a log is a finding} -body {
    ::zd::mapping::findings "Warnings: 1 unique messages, 1 total\nEnd of script."
} -result {{Warnings: 1 unique messages, 1 total}}

# MISSING INPUTS

test mapping-missing-3.1 {a missing Liberty fails with a clear error} -body {
    check_mapping $rtl -liberty [file join $scratch none.lib]
} -returnCodes error -match glob -result {check_mapping: -liberty: no file '*none.lib'
usage: check_mapping DESIGN -liberty FILE}

test mapping-missing-3.2 {a missing Yosys fails with a clear error} -setup {
    set saved $::zd::mapping::yosys
    set ::zd::mapping::yosys zd-no-such-yosys
} -body {
    check_mapping $rtl -liberty [sample_liberty]
} -cleanup {
    set ::zd::mapping::yosys $saved
} -returnCodes error -result {Yosys ('zd-no-such-yosys') is not on PATH}

test mapping-missing-3.3 {a Liberty without the NAND3 fails} -body {
    set text [string map {sky130_fd_sc_hd__nand3_1 other_nand3} [read_text [sample_liberty]]]
    set lib [write_text [file join $scratch other.lib] $text]
    check_mapping $rtl -liberty $lib
} -returnCodes error -match glob -result {*other.lib has no cell sky130_fd_sc_hd__nand3_1 to map with}

test mapping-missing-3.4 {a missing RTL fails} -body {
    check_mapping [file join $scratch none.v] -liberty [sample_liberty]
} -returnCodes error -match glob -result {check_mapping: DESIGN: no file '*none.v'
usage: check_mapping DESIGN -liberty FILE}

# YOSYS RUNS

test mapping-run-4.1 {the comparator maps onto inv_1 and nand3_1 and proves equivalent} -body {
    set result [check_mapping $rtl -liberty [sample_liberty]]
    list [lsort [dict keys [dict get $result counts]]] [expr {[dict get $result total] > 10}]
} -result {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1} 1}

test mapping-run-4.2 {a different RTL fails the equivalence with the mapped netlist} -body {
    set lib [sample_liberty]
    set rundir [file join $scratch runs different]
    set result [::zd::mapping::synthesise $rtl $lib $rundir]
    set different [write_text [file join $scratch different.v] [string map {{a > b} {a >= b}} [read_text $rtl]]]
    ::zd::mapping::prove $different [dict get $result mapped] $lib map_small $rundir
} -returnCodes error -match glob -result {mapped netlist of map_small is not equivalent to different.v, see *}

test mapping-run-4.3 {the same mapped netlist proves equivalent to its own RTL} -body {
    set lib [sample_liberty]
    set rundir [file join $scratch runs same]
    set result [::zd::mapping::synthesise $rtl $lib $rundir]
    ::zd::mapping::prove $rtl [dict get $result mapped] $lib map_small $rundir
} -result 1

test mapping-run-4.4 {a Yosys warning in a real run fails the mapping} -body {
    set lib [sample_liberty]
    set source [write_text [file join $scratch undriven.v] {// Output left undriven.
module undriven (a, b, y, z);
  input a, b;
  output y, z;
  assign y = a & b;
endmodule
}]
    ::zd::mapping::synthesise $source $lib [file join $scratch runs undriven]
} -returnCodes error -match glob -result {Yosys mapping of undriven failed: *Warning*}

file delete -force $scratch
cleanupTests
