set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

set cases [file join $root tests cases]
set tclsh [info nameofexecutable]

# Run bin/zulu-drift on a flow script from the repository root: exit status
# and standard error.
proc run_flow {environment script args} {
    global root tclsh
    set here [pwd]
    cd $root
    set failed [catch {exec env {*}$environment $tclsh [file join $root bin zulu-drift] $script {*}$args} output options]
    cd $here
    set code 0
    if {$failed} {
        set errorcode [dict get $options -errorcode]
        set code [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}]
    }
    return [list $code $output]
}

# HELP AND USAGE

test commands-1.1 {help lists every user command with its usage} -body {
    set text [::zd::commands::help]
    lmap name {read_netlist discover_arcs char_cell refine_grid write_liberty check_path check_disable check_mapping} {
        regexp -line "^$name\\M" $text
    }
} -result {1 1 1 1 1 1 1 1}

test commands-1.2 {usage of one command from the table} -body {
    ::zd::commands::usage write_liberty
} -result {write_liberty FILE -corner CORNER ?-cells CELLS?}

test commands-1.3 {help of an unknown command lists the known ones} -body {
    help nosuch_command
} -returnCodes error -match glob -result {unknown command 'nosuch_command' (commands: age_cell, char_cell, check_derate, check_disable, *)}

test commands-1.4 {every table command is defined} -body {
    lmap name [dict keys $::zd::commands::table] {
        expr {[llength [info commands ::$name]] ? [continue] : $name}
    }
} -result {}

# OPTION CHECKS

test commands-2.1 {an unknown option fails with the usage} -body {
    check_disable -corners fresh_tt_025C_1v80
} -returnCodes error -result {check_disable: unknown option '-corners'
usage: check_disable -corner CORNERS}

test commands-2.2 {an option without its value fails} -body {
    check_disable -corner
} -returnCodes error -result {check_disable: option '-corner' needs a value
usage: check_disable -corner CORNERS}

test commands-2.3 {a mistyped corner is refused and the declared corners listed} -body {
    check_disable -corner fresh_tt_027C_1v80
} -returnCodes error -result {check_disable: -corner: corner 'fresh_tt_027C_1v80' is not declared (declared: fresh_tt_025C_1v80, fresh_tt_125C_1v80, aged_balanced_tt_125C_1v80, aged_idle_low_tt_125C_1v80, aged_clock_10hz_25pct_tt_125C_1v80)
usage: check_disable -corner CORNERS}

test commands-2.4 {-points 1 is one short of the least} -body {
    ::zd::commands::check_value points 1
} -returnCodes error -result {'1' is not an integer of at least 2}

test commands-2.5 {-points 2 is taken} -body {
    ::zd::commands::check_value points 2
} -result {}

test commands-2.6 {a zero or negative slew is refused} -body {
    lmap value {0 -0.1 abc} {catch {::zd::commands::check_value positive $value} message; set message}
} -result {{'0' is not a positive number} {'-0.1' is not a positive number} {'abc' is not a positive number}}

test commands-2.7 {an argument too many fails} -body {
    write_counts a.txt label extra
} -returnCodes error -result {write_counts: unexpected argument 'extra'
usage: write_counts FILE LABEL}

test commands-2.8 {a cell that was never read is refused with the ones that were} -body {
    discover_arcs inv_9
} -returnCodes error -match glob -result {discover_arcs: CELL: cell 'inv_9' is not read (read_netlist reads it first; read: *)
usage: discover_arcs CELL}

test commands-2.9 {a variable default is read when the command runs} -body {
    ::zd::commands::parse refine_grid {}
} -returnCodes error -result {refine_grid: option '-corner' is required
usage: refine_grid CELLS -corner CORNERS ?-points N?}

test commands-2.10 {a missing grid file is refused before any run} -body {
    ::zd::commands::check_value grid [file join $cases no_such.grid]
} -returnCodes error -match glob -result {'*no_such.grid' is neither committed, namesake nor a grid file}

test commands-2.11 {char_cell of a cell not yet discovered fails before any run} -setup {
    set dir [use_test_build $root commands_undiscovered]
} -body {
    read_netlist [file join $root cells nand3_1.sp]
    list [catch {char_cell nand3_1 -corner fresh_tt_025C_1v80 -grid namesake} message] $message \
        [file exists [file join $dir runs]]
} -result {1 {discover_arcs nand3_1 must run before its characterisation} 0}

test commands-2.12 {an option given twice is refused with both values, before either is checked} -body {
    lmap words {
        {age_cell inv_1 -mission one -mission two}
        {age_cell inv_1 -mission one -list_refused -list_refused}
        {check_disable -corner fresh_tt_025C_1v80 -corner fresh_tt_125C_1v80}
    } {
        catch {{*}$words} message
        lindex [split $message \n] 0
    }
} -result {{age_cell: option '-mission' is given twice, as '-mission one' and '-mission two'} {age_cell: option '-list_refused' is given twice, as '-list_refused' and '-list_refused'} {check_disable: option '-corner' is given twice, as '-corner fresh_tt_025C_1v80' and '-corner fresh_tt_125C_1v80'}}

test commands-2.13 {each option once is taken, in any order} -body {
    dict get [::zd::commands::parse check_path [list -load 0.01 [file join $root designs path_ci.v] -slew 0.1 -corner fresh_tt_025C_1v80]] slew
} -result {0.1}

test commands-2.14 {a number of 1e308 is taken and one of 1e400 is refused as not finite} -body {
    list [::zd::commands::check_value positive 1e308] \
        [catch {::zd::commands::check_value positive 1e400} message] $message \
        [catch {::zd::commands::check_value number -1e400} message] $message \
        [catch {::zd::commands::check_value positive -1e308} message] $message
} -result {{} 1 {'1e400' is not a finite positive number: it lies past the largest double, 1.797e308} 1 {'-1e400' is not a finite number: it lies past the largest double, 1.797e308} 1 {'-1e308' is not a positive number}}

test commands-2.15 {leading zeros reach the command as decimal values, and a hex or octal count is refused} -body {
    list [dict get [::zd::commands::parse set_workers 010] count] \
        [dict filter [::zd::commands::parse check_path [list [file join $root designs path_ci.v] -corner fresh_tt_025C_1v80 -slew 0010 -load 08]] key slew load] \
        [catch {::zd::commands::check_value count 0x10} message] $message \
        [apply {{} {
            set saved $::zd::spice::workers
            ::zd::spice::set_workers 010
            set count $::zd::spice::workers
            set ::zd::spice::workers $saved
            return $count
        }}]
} -result {10 {slew 10 load 8} 1 {'0x10' is not an integer of at least 1} 10}

# COMMITTED GRIDS

test commands-3.1 {refine_grid without -corner fails and leaves the committed grid as it is} -body {
    set before [read_text [file join $root grids inv_1.grid]]
    read_netlist [file join $root cells inv_1.sp]
    set failed [catch {refine_grid inv_1} message]
    list $failed [expr {[read_text [file join $root grids inv_1.grid]] eq $before}]
} -result {1 1}

test commands-3.2 {refine_grid from a run that simulated no midpoint writes no grid} -setup {
    set dir [use_test_build $root commands_refine]
    file mkdir [file join $dir grids]
    file copy [file join $root grids inv_1.grid] [file join $dir grids inv_1.grid]
    set savedhome $::zd::home
    set ::zd::home $dir
    set saveddiscovered $::zd::discovered
    read_netlist [file join $root cells inv_1.sp]
    dict set ::zd::discovered inv_1 [dict create inputs A outputs Y functions {Y !A} three_states {} arcs {}]
} -body {
    set failed [catch {refine_grid inv_1 -corner fresh_tt_025C_1v80} message]
    list $failed $message [expr {[read_text [file join $dir grids inv_1.grid]] eq [read_text [file join $root grids inv_1.grid]]}]
} -cleanup {
    set ::zd::home $savedhome
    set ::zd::discovered $saveddiscovered
} -match glob -result {1 {refine_grid: no midpoint of inv_1 was simulated, so * is left as it is} 1}

# A characterisation of inv_1 at CORNERS on GRID with one arc whose
# midpoint errors are ERRORS, as char_cell -midpoints leaves it.
proc characterised_inv_1 {corners grid errors} {
    set ::zd::characterised {}
    foreach corner $corners {
        dict set ::zd::characterised $corner inv_1 [dict create cell inv_1 corner $corner grid $grid \
            arcs [list [dict create related_pin A pin Y midpoint_errors $errors]]]
    }
}

proc refine_setup {dir grid_file} {
    file mkdir [file join $dir grids]
    if {$grid_file ne ""} {
        file copy [file join $::root grids $grid_file] [file join $dir grids inv_1.grid]
    }
    set ::saved [list $::zd::home $::zd::characterised $::zd::table::refine_passes]
    set ::zd::home $dir
    read_netlist [file join $::root cells inv_1.sp]
}

proc refine_cleanup {} {
    lassign $::saved ::zd::home ::zd::characterised ::zd::table::refine_passes
}

test commands-3.3 {a committed grid that meets the bound costs the characterisation's midpoints alone, and its file is left byte for byte} -setup {
    set dir [use_test_build $root commands_refine_met]
    refine_setup $dir inv_1.grid
    set grid [::zd::char::read_grid [file join $dir grids inv_1.grid]]
    characterised_inv_1 {fresh_tt_025C_1v80 fresh_tt_125C_1v80} $grid \
        {{0.0165253 0.0007 cell_rise 0.02 0.0201 -0.0005} {0.0165253 0.0007 cell_fall 0.02 0.0199 -0.0009}}
    set before [::zd::spice::counts]
} -body {
    set history [refine_grid inv_1 -corner {fresh_tt_025C_1v80 fresh_tt_125C_1v80}]
    list [llength $history] [lrange [lindex $history 0] 0 3] [expr {[::zd::spice::counts] eq $before}] \
        [expr {[read_text [file join $dir grids inv_1.grid]] eq [read_text [file join $root grids inv_1.grid]]}]
} -cleanup {
    refine_cleanup
} -result {1 {1 inv_1 13 13} 1 1}

test commands-3.4 {a cell without a committed grid starts from the namesake's, and a midpoint just past the bound is added} -setup {
    set dir [use_test_build $root commands_refine_namesake]
    refine_setup $dir {}
    set namesake [::zd::char::namesake_grid [dict get $::zd::cells inv_1]]
    set slews [dict get $namesake slews]
    set loads [dict get $namesake loads]
    set midslew [expr {([lindex $slews 0] + [lindex $slews 1]) / 2.0}]
    set midload [expr {([lindex $loads 2] + [lindex $loads 3]) / 2.0}]
    characterised_inv_1 fresh_tt_025C_1v80 $namesake [list [list $midslew $midload cell_rise 0.1 0.1 1e-9] \
        [list $midslew $midload cell_fall 0.1 0.1 -1e-9]]
    set ::zd::table::refine_passes 1
} -body {
    refine_grid inv_1 -corner fresh_tt_025C_1v80
    set written [::zd::char::read_grid [file join $dir grids inv_1.grid]]
    list [llength $slews] [llength [dict get $written slews]] [llength [dict get $written loads]] \
        [expr {abs([lindex [dict get $written slews] 1] - $midslew) < 1e-9}]
} -cleanup {
    refine_cleanup
} -result {7 8 8 1}

test commands-3.5 {a characterisation on another grid, at fewer corners or without midpoints is not taken for a pass} -body {
    set grid {slews {0.01 0.1} loads {0.001 0.01}}
    set errors {{0.055 0.0055 cell_rise 0.02 0.02 -0.001}}
    set saved $::zd::characterised
    characterised_inv_1 {fresh_tt_025C_1v80 fresh_tt_125C_1v80} $grid $errors
    set same [::zd::char::characterised_errors inv_1 {fresh_tt_025C_1v80 fresh_tt_125C_1v80} $grid]
    set other [::zd::char::characterised_errors inv_1 fresh_tt_025C_1v80 {slews {0.01 0.2} loads {0.001 0.01}}]
    characterised_inv_1 fresh_tt_025C_1v80 $grid $errors
    set fewer [::zd::char::characterised_errors inv_1 {fresh_tt_025C_1v80 fresh_tt_125C_1v80} $grid]
    dict set ::zd::characterised fresh_tt_025C_1v80 inv_1 arcs [list [dict create related_pin A pin Y]]
    set plain [::zd::char::characterised_errors inv_1 fresh_tt_025C_1v80 $grid]
    set ::zd::characterised $saved
    list [llength $same] $other $fewer $plain
} -result {2 {} {} {}}

# FLOW SCRIPTS

test commands-4.1 {an error names the flow script and the line of the failing command} -setup {
    set dir [use_test_build $root commands_corner]
} -body {
    run_flow {} [file join $cases bad_corner_flow.tcl] $dir
} -match glob -result {1 {Error: *bad_corner_flow.tcl line 4, char_cell: -corner: corner 'fresh_tt_027C_1v80' is not declared*}}

test commands-4.2 {a flow stops before any run when ngspice is not on PATH} -setup {
    set dir [use_test_build $root commands_path]
    set empty [file join $dir empty]
    file mkdir $empty
} -body {
    lassign [run_flow [list PATH=$empty] [file join $cases cut_leakage_flow.tcl] $dir] code output
    list $code $output [file exists [file join $dir runs]]
} -match glob -result {1 {Error: ngspice is not on PATH, and discover_arcs, char_cell in *cut_leakage_flow.tcl needs it} 0}

# The fake ngspice exits 0 with the leakage output cut inside its last number
# (-2.80238e-1 A for -2.80238e-10 A), which once gave a Liberty leakage 1e9
# times too large. The build folder already holds what earlier runs wrote:
# a Liberty file of this corner from another flow, a report of this flow,
# and a report of another flow, which must stay.
test commands-4.3 {cut ngspice output fails the flow and leaves no Liberty file, netlist or report of an earlier run} -setup {
    set dir [use_test_build $root commands_cut]
    set fake [file join $dir bin]
    file mkdir $fake
    file copy [file join $cases ngspice_cut_leakage.sh] [file join $fake ngspice]
    file attributes [file join $fake ngspice] -permissions 0755
    set saved [list $::zd::output::run $::zd::output::flow]
    set ::zd::output::run earlier
    set ::zd::output::flow flows/other.tcl
    ::zd::output::write [file join $dir lib cut.lib] "library (zulu_drift__fresh_tt_025C_1v80) \{\n\}\n" fresh_tt_025C_1v80
    ::zd::output::write [file join $dir netlist fresh_tt_025C_1v80 sky130_fd_sc_hd__inv_1.sp] "* earlier\n" fresh_tt_025C_1v80
    ::zd::output::write [file join $dir reports other.md] "# another flow's report\n"
    set ::zd::output::flow tests/cases/cut_leakage_flow.tcl
    ::zd::output::write [file join $dir reports counts.txt] "sessions 3\n"
    lassign $saved ::zd::output::run ::zd::output::flow
} -body {
    lassign [run_flow [list PATH=$fake:$::env(PATH) ZD_REAL_NGSPICE=[auto_execok ngspice]] \
                 [file join $cases cut_leakage_flow.tcl] $dir] code output
    list $code [regexp {line 4, characterisation failed:\nfresh_tt_025C_1v80 inv_1 leakage: ngspice output for 'fresh_tt_025C_1v80 inv_1 leakage' has no end marker ZD-END, so it is cut or empty} $output] \
        [glob -nocomplain -directory $dir -type f */*.lib *.lib netlist/*/* char/*/* reports/*]
} -match glob -result {1 1 */reports/other.md}

cleanupTests
