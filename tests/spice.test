set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

set cases [file join $root tests cases]
set discover_text [read_text [file join $cases discover_inv_1.out]]
set arc_text [read_text [file join $cases arc_inv_1.out]]
set failed_text [read_text [file join $cases meas_failed.out]]

# BLOCKS PARSER

test spice-0.1 {a number is decimal and finite: leading zeros read as decimal, 1e308 taken, 1e400 and -1e400 refused} -body {
    list [lmap token {0019 08 1e308 -1.5e-3 .5 5. 1e400 -1e400 1.8e308 inf nan 1e 1.2.3 {}} {::zd::spice::is_number $token}] \
        [::zd::spice::not_number 1e400 number] [::zd::spice::not_number 1e30x number] [::zd::spice::not_number -5 {positive number}]
} -result {{1 1 1 1 1 1 0 0 0 0 0 0 0 0} {'1e400' is not a finite number: it lies past the largest double, 1.797e308} {'1e30x' is not a number} {'-5' is not a positive number}}

test spice-1.1 {operating point blocks of a discovery run} -body {
    set blocks [::zd::spice::blocks $discover_text]
    list [dict keys $blocks] \
        [::zd::spice::value $blocks "0 up" v(y)] \
        [::zd::spice::value $blocks "1 down" V(Y)]
} -result {{{0 up} {0 down} {1 up} {1 down}} 1.8 3.896892e-7}

test spice-1.2 {measurements of an arc run} -body {
    set blocks [::zd::spice::blocks $arc_text]
    lmap name {d1 d2 q1 e2 i1 v2} {::zd::spice::value $blocks p0 $name}
} -match near -result {3.57699e-11 4.785981e-11 -3.85475e-15 -9.23424e-15 -2.820366e-10 1.8}

test spice-1.3 {a failed meas line makes its value fail} -body {
    set blocks [::zd::spice::blocks $failed_text]
    ::zd::spice::value $blocks p0 d2
} -returnCodes error -result {measurement 'd2' failed in block 'p0'}

test spice-1.4 {measurements next to a failed one still read} -body {
    set blocks [::zd::spice::blocks $failed_text]
    list [::zd::spice::value $blocks p0 d1] [::zd::spice::value $blocks p0 v1]
} -match near -result {7.344776e-11 1.799618}

test spice-1.5 {missing block fails} -body {
    ::zd::spice::value [::zd::spice::blocks $arc_text] p1 d1
} -returnCodes error -result {ngspice output has no block 'p1'}

test spice-1.6 {missing name fails} -body {
    ::zd::spice::value [::zd::spice::blocks $arc_text] p0 d3
} -returnCodes error -result {measurement 'd3' missing in block 'p0'}

test spice-1.7 {garbled value fails} -body {
    ::zd::spice::blocks "ZD-MARK p0\nd1 = abc\n"
} -returnCodes error -match glob -result {*block 'p0' does not parse: 'd1 = abc'}

test spice-1.8 {repeated name fails} -body {
    ::zd::spice::blocks "ZD-MARK p0\nd1 = 1e-11\nd1 = 2e-11\n"
} -returnCodes error -result {ngspice block 'p0' gives 'd1' twice}

test spice-1.9 {repeated block fails} -body {
    ::zd::spice::blocks "ZD-MARK p0\nd1 = 1e-11\nZD-MARK p0\nd1 = 2e-11\n"
} -returnCodes error -result {ngspice output repeats the block 'p0'}

test spice-1.10 {values before the first mark are not kept} -body {
    dict keys [::zd::spice::blocks "d1 = 1e-11\nZD-MARK p0\nd2 = 2e-11\n"]
} -result p0

# NGSPICE RESULTS

test spice-2.1 {non-zero exit status fails} -body {
    ::zd::spice::output_of {t {status 1 output {ZD-MARK p0} log run.log}} t
} -returnCodes error -result {ngspice failed for 't' (exit 1), see run.log}

test spice-2.2 {an Error line fails} -body {
    ::zd::spice::output_of [dict create t [dict create status 0 output "ZD-MARK p0\nError: unknown subckt: xdut\n" log run.log]] t
} -returnCodes error -match glob -result {ngspice reported 'Error: unknown subckt: xdut'*}

test spice-2.5 {a failed measurement's Error line is left to its block} -body {
    set output [::zd::spice::output_of [dict create t [dict create status 0 output $failed_text log run.log]] t]
    ::zd::spice::value [::zd::spice::blocks $output] p0 d2
} -returnCodes error -result {measurement 'd2' failed in block 'p0'}

test spice-2.6 {an Error line alone marks its measurement failed} -body {
    ::zd::spice::value [::zd::spice::blocks "ZD-MARK p0\nError: measure  d2  trig(TRIG) : out of interval\nd1 = 1e-11\n"] p0 d2
} -returnCodes error -result {measurement 'd2' failed in block 'p0'}

test spice-2.7 {a transient aborted in its block fails every value of the block} -body {
    set blocks [::zd::spice::blocks "ZD-MARK p0\nd1 = 1e-11\nZD-MARK p1\ndoAnalyses: TRAN:  Timestep too small; time = 2.2065e-08, timestep = 2.5e-24: trouble with node \"vin#branch\"\nd1 = 2e-11\n"]
    list [::zd::spice::aborted $blocks] [::zd::spice::value $blocks p0 d1] [catch {::zd::spice::value $blocks p1 d1} message] $message
} -result {p1 1e-11 1 {ngspice aborted the transient of block 'p1' (timestep too small)}}

test spice-2.8 {exit 1 with an aborted transient is taken only where asked} -body {
    set output "ZD-MARK p0\ndoAnalyses: TRAN:  Timestep too small; time = 7e-09\nZD-END\n"
    set results [dict create t [dict create status 1 output $output log run.log]]
    list [catch {::zd::spice::output_of $results t} message] $message [::zd::spice::output_of $results t 1]
} -result [list 1 {ngspice failed for 't' (exit 1), see run.log} "ZD-MARK p0\ndoAnalyses: TRAN:  Timestep too small; time = 7e-09\nZD-END\n"]

test spice-2.9 {exit 1 without an aborted transient fails even where aborts are taken} -body {
    ::zd::spice::output_of {t {status 1 output {ZD-MARK p0} log run.log}} t 1
} -returnCodes error -result {ngspice failed for 't' (exit 1), see run.log}

test spice-2.10 {another exit status fails even with an aborted transient} -body {
    ::zd::spice::output_of [dict create t [dict create status 139 output "ZD-MARK p0\nTimestep too small\n" log run.log]] t 1
} -returnCodes error -result {ngspice failed for 't' (exit 139), see run.log}

test spice-2.3 {clean output is returned} -body {
    ::zd::spice::output_of [dict create t [dict create status 0 output $discover_text log run.log]] t
} -result $discover_text

test spice-2.4 {missing result fails} -body {
    ::zd::spice::output_of {} t
} -returnCodes error -result {no ngspice result for 't'}

# POOL

# Decks without the PDK models, so each session takes well under a second.
set good_deck {* pool check
V1 in 0 1.8
R1 in out 1k
R2 out 0 2k
.control
set num_threads=1
op
echo ZD-MARK a
print v(out)
echo ZD-END
.endc
.end
}
set broken_deck {* pool check, unknown subcircuit
V1 in 0 1.8
X1 in out nosuchcell
.control
set num_threads=1
op
echo ZD-END
.endc
.end
}

test spice-3.1 {pool runs each deck in its own folder} -setup {
    set dir [use_test_build $root spice]
} -body {
    set results [::zd::spice::run_jobs [list \
        [dict create tag good dir [file join $dir good] deck $good_deck ops 1] \
        [dict create tag broken dir [file join $dir broken] deck $broken_deck ops 1]]]
    set blocks [::zd::spice::blocks [::zd::spice::output_of $results good]]
    list [format %.4f [::zd::spice::value $blocks a v(out)]] \
        [dict get $results broken status] \
        [file isfile [file join $dir good run.log]] [file isfile [file join $dir broken deck.sp]]
} -result {1.2000 1 1 1}

test spice-3.3 {one progress line a session, counted against the pool} -setup {
    set dir [use_test_build $root spice_progress]
} -body {
    ::zd::spice::run_jobs [list \
        [dict create tag "c1 cell1 good" dir [file join $dir good] deck $good_deck ops 1] \
        [dict create tag "c1 cell1 broken" dir [file join $dir broken] deck $broken_deck ops 2]] pool_test
    return
} -match regexp -output {^ngspice pool_test 1/2 c1 cell1 (good: 1 operating point, exit 0|broken: 2 operating points, exit 1), [0-9]+\.[0-9] s
ngspice pool_test 2/2 c1 cell1 (good: 1 operating point, exit 0|broken: 2 operating points, exit 1), [0-9]+\.[0-9] s
$}

test spice-3.4 {a progress line gives transients and operating points, and says when none are counted} -setup {
    set ::zd::spice::progress {stage char_cell done 6 planned 9}
} -body {
    list [::zd::spice::progress_line {tag {fresh_tt_025C_1v80 inv_1 A-Y} transients 64 ops 1} 0 28.94] \
        [::zd::spice::progress_line {tag {fresh_tt_025C_1v80 inv_1 leakage} transients 0} 0 6.0] \
        [::zd::spice::progress_line {tag {x y z}} 1 0.04]
} -result {{ngspice char_cell 7/9 fresh_tt_025C_1v80 inv_1 A-Y: 64 transients, 1 operating point, exit 0, 28.9 s} {ngspice char_cell 8/9 fresh_tt_025C_1v80 inv_1 leakage: no points counted, exit 0, 6.0 s} {ngspice char_cell 9/9 x y z: no points counted, exit 1, 0.0 s}}

test spice-3.5 {a command job runs beside a deck in its own folder with its files, and is counted apart from the sessions} -setup {
    set dir [use_test_build $root spice_command]
    set before [::zd::spice::counts]
    set jobs [::zd::spice::command_counts]
    set before_jobs [expr {[dict exists $jobs fst] ? [dict get $jobs fst jobs] : 0}]
} -body {
    set mixed [::zd::spice::run_jobs [list \
        [dict create tag deck dir [file join $dir deck] deck $good_deck ops 1] \
        [dict create tag "inv_1 XMP" dir [file join $dir command] command [list [info nameofexecutable] where.tcl] \
             files {where.tcl {puts [file tail [pwd]]}} program fst summary "periodic waveform"]]]
    set after [::zd::spice::counts]
    list [dict get $mixed "inv_1 XMP" status] [dict get $mixed "inv_1 XMP" output] \
        [file isfile [file join $dir command run.log]] [file exists [file join $dir command deck.sp]] \
        [expr {[dict get $after sessions] - [dict get $before sessions]}] \
        [expr {[dict get $after operating_points] - [dict get $before operating_points]}] \
        [expr {[dict get [::zd::spice::command_counts] fst jobs] - $before_jobs}]
} -result [list 0 "command\n" 1 0 1 1 1]

test spice-3.6 {a command job's progress line names its program, stage, count, tag and summary} -setup {
    set dir [use_test_build $root spice_command_progress]
} -body {
    ::zd::spice::run_jobs [list [dict create tag "nand3_1 XPA balanced_1h" dir [file join $dir failing] \
        command [list [info nameofexecutable] fails.tcl] files {fails.tcl {exit 4}} program fst summary "lumped waveform"]] age_pool
    return
} -match regexp -output {^fst age_pool 1/1 nand3_1 XPA balanced_1h: lumped waveform, exit 4, [0-9]+\.[0-9] s
$}

test spice-3.7 {a command job without a program is refused before any job starts} -setup {
    set dir [use_test_build $root spice_command_refused]
} -body {
    list [catch {::zd::spice::run_jobs [list \
        [dict create tag deck dir [file join $dir deck] deck $good_deck ops 1] \
        [dict create tag lost dir [file join $dir lost] command {true}]]} message] $message \
        [file exists [file join $dir deck]]
} -result {1 {a command job (true) has no program} 0}

test spice-3.2 {failed deck reports its log} -body {
    ::zd::spice::output_of $results broken
} -returnCodes error -match glob -result {ngspice failed for 'broken' (exit 1), see *broken*run.log}

# DECK TEMPLATES

test spice-4.1 {template key left without a value fails} -body {
    ::zd::spice::fill leakage.sp {CELL inv_1 CORNER c MODELS m PROCESS tt NETLIST n
        TEMP 25 VDD 1.8 SOURCES {} NODES {} LIBCELL x}
} -returnCodes error -result {deck template 'leakage.sp' has no value for @STEPS@}

test spice-4.2 {complete mapping fills every key} -body {
    set text [::zd::spice::fill leakage.sp {CELL inv_1 CORNER c MODELS m PROCESS tt NETLIST n
        TEMP 25 VDD 1.8 SOURCES {} NODES {} LIBCELL x STEPS op}]
    list [regexp {@[A-Z_]+@} $text] [string match "*\nop\n*" $text]
} -result {0 1}

test spice-4.3 {unknown template fails} -body {
    ::zd::spice::fill nosuch.sp {}
} -returnCodes error -match glob -result {deck template 'nosuch.sp' does not exist}

# WORKERS

test spice-5.1 {worker count from ZD_JOBS} -setup {
    set saved [array get ::env ZD_JOBS]
    set ::zd::spice::workers 0
} -body {
    set ::env(ZD_JOBS) 3
    ::zd::spice::worker_count
} -cleanup {
    unset -nocomplain ::env(ZD_JOBS)
    array set ::env $saved
    set ::zd::spice::workers 0
} -result 3

test spice-5.2 {non-numeric ZD_JOBS fails} -setup {
    set saved [array get ::env ZD_JOBS]
    set ::zd::spice::workers 0
} -body {
    set ::env(ZD_JOBS) two
    ::zd::spice::worker_count
} -cleanup {
    unset -nocomplain ::env(ZD_JOBS)
    array set ::env $saved
    set ::zd::spice::workers 0
} -returnCodes error -result {worker count must be a positive integer, not 'two'}

test spice-5.3 {zero workers fail} -body {
    set_workers 0
} -returnCodes error -result {set_workers: COUNT: '0' is not an integer of at least 1
usage: set_workers COUNT}

# CUT AND GARBLED OUTPUT

set leakage_text [read_text [file join $cases leakage_inv_1.out]]

test spice-6.1 {a whole leakage output reads both states} -body {
    set blocks [::zd::spice::blocks [::zd::spice::output_of [dict create t [dict create status 0 output $leakage_text log run.log]] t]]
    list [::zd::spice::value $blocks 0 i(vvpwr)] [::zd::spice::value $blocks 1 i(vvpwr)]
} -result {-1.25011e-13 -2.80238e-10}

# Cut inside the last number, the value reads as -2.80238e-1 A, 1e9 times
# the real one, so only the missing end marker shows the cut.
test spice-6.2 {leakage output cut inside its last number fails with exit 0} -body {
    ::zd::spice::output_of [dict create t [dict create status 0 output [read_text [file join $cases leakage_cut.out]] log run.log]] t
} -returnCodes error -result {ngspice output for 't' has no end marker ZD-END, so it is cut or empty, see run.log}

test spice-6.3 {output cut between two blocks fails} -body {
    ::zd::spice::output_of [dict create t [dict create status 0 output [read_text [file join $cases leakage_between.out]] log run.log]] t
} -returnCodes error -result {ngspice output for 't' has no end marker ZD-END, so it is cut or empty, see run.log}

test spice-6.4 {empty output with exit 0 fails} -body {
    ::zd::spice::output_of {t {status 0 output {} log run.log}} t
} -returnCodes error -result {ngspice output for 't' has no end marker ZD-END, so it is cut or empty, see run.log}

test spice-6.5 {an end marker given twice fails} -body {
    ::zd::spice::output_of [dict create t [dict create status 0 output "ZD-MARK p0\nd1 = 1e-11\nZD-END\nZD-END\n" log run.log]] t
} -returnCodes error -result {ngspice output for 't' repeats its end marker ZD-END, see run.log}

test spice-6.6 {nan, a cut exponent and an empty field do not parse} -body {
    lmap value {nan 5.04e {} inf 1e-11x} {
        catch {::zd::spice::blocks "ZD-MARK p0\nd1 = $value\n"} message
        set message
    }
} -result [list {ngspice line in block 'p0' does not parse: 'd1 = nan'} \
    {ngspice line in block 'p0' does not parse: 'd1 = 5.04e'} \
    {ngspice line in block 'p0' does not parse: 'd1 ='} \
    {ngspice line in block 'p0' does not parse: 'd1 = inf'} \
    {ngspice line in block 'p0' does not parse: 'd1 = 1e-11x'}]

test spice-6.7 {lines after the end marker belong to no block} -body {
    dict get [::zd::spice::blocks "ZD-MARK p0\nd1 = 1e-11\nZD-END\nd2 = 2e-11\n"] p0 values
} -result {d1 1e-11}

test spice-6.8 {every deck template ends its control block with the end marker} -body {
    lmap path [lsort [glob [file join $root decks *.sp]]] {
        set lines [split [read_text $path] \n]
        set close [lsearch -exact $lines .endc]
        list [file tail $path] [lindex $lines [expr {$close - 1}]]
    }
} -result {{arc.sp {echo ZD-END}} {delvto.sp {echo ZD-END}} {disable.sp {echo ZD-END}} {discover.sp {echo ZD-END}} {engines.sp {echo ZD-END}} {leakage.sp {echo ZD-END}} {mis.sp {echo ZD-END}} {path.sp {echo ZD-END}} {tristate.sp {echo ZD-END}}}

cleanupTests
