set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

# Outputs written as if by run RUN of flow FLOW.
proc written_by {run flow items} {
    set saved [list $::zd::output::run $::zd::output::flow]
    lassign [list $run $flow] ::zd::output::run ::zd::output::flow
    foreach {path corner} $items {
        ::zd::output::write [file join $::zd::builddir $path] "$run $flow\n" $corner
    }
    lassign $saved ::zd::output::run ::zd::output::flow
}

proc present {paths} {
    lmap path $paths {file exists [file join $::zd::builddir $path]}
}

# LEDGER

test output-1.1 {a write lands whole, with no part file, and is listed once a path} -setup {
    set dir [use_test_build $root output_write]
} -body {
    ::zd::output::write [file join $dir reports a.md] "first\n"
    ::zd::output::write [file join $dir reports a.md] "second\n" fresh_tt_025C_1v80
    list [read_text [file join $dir reports a.md]] [glob -nocomplain -directory [file join $dir reports] *.partial] \
        [lmap entry [::zd::output::entries] {lrange $entry 2 3}]
} -result [list "second\n" {} [list [list fresh_tt_025C_1v80 [file join $root build tests output_write reports a.md]]]]

test output-1.2 {an earlier run's outputs of this flow go when the run first touches the folder, and no others} -setup {
    set dir [use_test_build $root output_begin]
    set ::zd::output::begun {}
    written_by earlier flows/a.tcl {reports/a.md - lib/a.lib fresh_tt_025C_1v80}
    written_by earlier flows/b.tcl {reports/b.md -}
    written_by $::zd::output::run flows/a.tcl {reports/mine.md -}
    set saved $::zd::output::flow
    set ::zd::output::flow flows/a.tcl
} -body {
    set first [llength [::zd::output::begin]]
    written_by earlier flows/a.tcl {reports/later.md -}
    set second [llength [::zd::output::begin]]
    list $first $second [present {reports/a.md lib/a.lib reports/b.md reports/mine.md reports/later.md}]
} -cleanup {
    set ::zd::output::flow $saved
} -result {2 0 {0 0 1 1 1}}

test output-1.3 {a corner's outputs of earlier runs go, with the corner's own Liberty path, and other corners stay} -setup {
    set dir [use_test_build $root output_corner]
    written_by earlier flows/a.tcl {lib/x.lib fresh_tt_025C_1v80 lib/y.lib fresh_tt_125C_1v80 reports/r.md -}
    written_by $::zd::output::run flows/a.tcl {lib/mine.lib fresh_tt_025C_1v80}
    file mkdir [file join $dir lib fresh_tt_025C_1v80]
    close [open [file join $dir lib fresh_tt_025C_1v80 zulu_drift__fresh_tt_025C_1v80.lib] w]
} -body {
    set removed [lmap path [::zd::output::clear_corner fresh_tt_025C_1v80] {file tail $path}]
    list $removed [present {lib/x.lib lib/y.lib reports/r.md lib/mine.lib}] \
        [lmap entry [::zd::output::entries] {file tail [lindex $entry 3]}]
} -result {{x.lib zulu_drift__fresh_tt_025C_1v80.lib} {0 1 1 1} {y.lib r.md mine.lib}}

test output-1.4 {a file of the repository outside the build folder is never listed} -setup {
    set dir [use_test_build $root output_listed]
} -body {
    list [::zd::output::listed [file join $root reports stress.md]] [::zd::output::listed [file join $root grids inv_1.grid]] \
        [::zd::output::listed [file join $dir reports stress.md]] [::zd::output::listed /tmp/elsewhere/x.lib]
} -result {0 0 1 1}

test output-1.5 {a garbled ledger line fails, naming the file and line} -setup {
    set dir [use_test_build $root output_garbled]
    set handle [open [file join $dir outputs.txt] w]
    puts $handle [list earlier flows/a.tcl - [file join $dir a.md]]
    puts $handle "earlier flows/a.tcl \{unbalanced"
    close $handle
} -body {
    ::zd::output::entries
} -returnCodes error -result "output ledger [file join $root build tests output_garbled outputs.txt] line 2: not a run, flow, corner and path"

test output-1.6 {a ledger line with a field missing fails} -setup {
    set dir [use_test_build $root output_short]
    set handle [open [file join $dir outputs.txt] w]
    puts $handle [list earlier flows/a.tcl [file join $dir a.md]]
    close $handle
} -body {
    ::zd::output::clear_corner fresh_tt_025C_1v80
} -returnCodes error -match glob -result {removing the outputs of an earlier run at fresh_tt_025C_1v80 failed: output ledger * line 1: not a run, flow, corner and path}

test output-1.7 {a ledger line that names a folder is refused at removal, naming it, and the folder stays} -setup {
    set dir [use_test_build $root output_folder_line]
    set ::zd::output::begun {}
    file mkdir [file join $dir out]
    close [open [file join $dir out kept.txt] w]
    set handle [open [file join $dir outputs.txt] w]
    puts $handle [list earlier flows/a.tcl - [file join $dir out]]
    close $handle
    set saved $::zd::output::flow
    set ::zd::output::flow flows/a.tcl
} -body {
    list [catch {::zd::output::begin} message] $message [file exists [file join $dir out kept.txt]]
} -cleanup {
    set ::zd::output::flow $saved
} -result [list 1 "removing the outputs of an earlier run of flows/a.tcl failed: [file join $root build tests output_folder_line out], listed in [file join $root build tests output_folder_line outputs.txt], is a directory and not a file that a run wrote, so it is not removed" 1]

test output-1.8 {a file that cannot be removed is named, with the removal that failed} -setup {
    set dir [use_test_build $root output_locked]
    set ::zd::output::begun {}
    set handle [open [file join $dir outputs.txt] w]
    puts $handle [list earlier flows/a.tcl - /proc/version]
    close $handle
    set saved $::zd::output::flow
    set ::zd::output::flow flows/a.tcl
} -body {
    ::zd::output::begin
} -cleanup {
    set ::zd::output::flow $saved
} -returnCodes error -match glob -result {removing the outputs of an earlier run of flows/a.tcl failed: could not remove /proc/version: *}

# COMMANDS

test output-2.1 {check_path removes its old report before any run} -setup {
    set dir [use_test_build $root output_path]
    file mkdir [file join $dir reports]
    set report [file join $dir reports path_path_ci_fresh_tt_025C_1v80.txt]
    close [open $report w]
} -body {
    list [catch {check_path [file join $root designs path_ci.v] -corner fresh_tt_025C_1v80} message] [file exists $report]
} -result {1 0}

test output-2.2 {age_cell removes its old results before the engine runs} -setup {
    set dir [use_test_build $root output_age]
    set results [::zd::fst::results_path nocell balanced psb]
    file mkdir [file dirname $results]
    close [open $results w]
    set ::zd::cells [dict create nocell {}]
    define_mission balanced -duration 10y -temperature 125 -default_probability 0.5 -float_high 0.5 -seed 1
} -body {
    list [catch {age_cell nocell -mission balanced} message] [file exists $results]
} -cleanup {
    set ::zd::cells {}
} -result {1 0}

test output-2.3 {a report onto a folder is refused before it is written, and the folder and its file stay} -setup {
    set dir [use_test_build $root output_onto_folder]
    set target [file join $dir out]
    file mkdir $target
    close [open [file join $target kept.txt] w]
} -body {
    list [catch {write_stress_report $target run1} message] $message [glob -directory $target -tails *] \
        [::zd::output::entries]
} -result [list 1 "write_stress_report: FILE: '[file join $root build tests output_onto_folder out]' is a folder, where a file is written\nusage: write_stress_report FILE LABEL" kept.txt {}]

test output-2.4 {an output whose folder is missing outside the build folder is refused, and one inside it is made} -setup {
    set dir [use_test_build $root output_missing_folder]
    close [file tempfile probe]
    set elsewhere [file join [file dirname $probe] zd-output-test-[pid] none report.md]
    file delete $probe
} -body {
    list [catch {::zd::output::check_path $elsewhere} message] [expr {$message eq "the folder of '$elsewhere' does not exist"}] \
        [file exists [::zd::output::write [file join $dir reports deep report.md] "text\n"]] \
        [file exists [file dirname [file dirname $elsewhere]]]
} -result {1 1 1 0}

test output-2.5 {set_build_dir refuses a path that is a file} -setup {
    set dir [use_test_build $root output_build_file]
    close [open [file join $dir plain] w]
} -body {
    set_build_dir [file join $dir plain]
} -cleanup {
    set_build_dir $dir
} -returnCodes error -result "set_build_dir: DIR: '[file join $root build tests output_build_file plain]' is not a folder\nusage: set_build_dir DIR"

finish_tests
