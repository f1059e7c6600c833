set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

# A copy of tests/all.tcl beside made-up test files, so that its counting
# is tried on files that pass, fail, crash and misbehave.
proc runner_case {name files {arguments {}}} {
    set dir [file join $::root build tests runner $name]
    file delete -force $dir
    file mkdir [file join $dir tests]
    file copy [file join $::root tests all.tcl] [file join $dir tests all.tcl]
    dict for {file text} $files {
        set handle [open [file join $dir tests $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    set code [catch {exec env ZD_JOBS=2 [info nameofexecutable] [file join $dir tests all.tcl] {*}$arguments 2>@1} output]
    set summary [file join $dir build check tcltest.txt]
    set counts [expr {[file exists $summary] ? [string trim [read_text $summary]] : "none"}]
    return [list $code $counts [lsort [regexp -all -inline -line {^Test file error: .*$} $output]]]
}

set passing {package require tcltest
namespace import ::tcltest::*
test good-1 {} -body {expr {1 + 1}} -result 2
test good-2 {} -body {string length Δ} -result 1
cleanupTests
}
set failing {package require tcltest
namespace import ::tcltest::*
test bad-1 {} -body {expr {1 + 1}} -result 3
cleanupTests
}

test runner-1.1 {passing files give their count and a zero status} -body {
    runner_case passing [dict create a.test $passing b.test $passing]
} -result {0 {passed 4 failed 0} {}}

test runner-1.2 {a failing test fails the run} -body {
    runner_case failing [dict create a.test $passing b.test $failing]
} -result {1 {passed 2 failed 1} {}}

test runner-1.3 {a crash, an exit after the counts, output on stderr and a file with no count line each count as a failure} -body {
    runner_case broken [dict create a.test $passing \
        crash.test "error {deliberate crash}\n" \
        status.test "$passing\nexit 3\n" \
        noisy.test "puts stderr noise\n$passing" \
        silent.test "puts nothing\n"]
} -result {1 {passed 6 failed 4} {{Test file error: crash.test: exit status 1, no count line, output on stderr} {Test file error: noisy.test: output on stderr} {Test file error: silent.test: no count line} {Test file error: status.test: exit status 3}}}

test runner-1.4 {a -file pattern that matches no file is a failure, and -match reaches every file} -body {
    list [runner_case missing [dict create a.test $passing] {-file nosuch.test}] \
        [runner_case matched [dict create a.test $passing b.test $failing] {-match good-1}]
} -result {{1 {passed 0 failed 1} {{Test file error: no test file matches 'nosuch.test'}}} {0 {passed 1 failed 0} {}}}

finish_tests
