package require tcltest 2.5

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]

# OUTPUT COPY

# runAllTests reports a test file that errors while sourcing only as a
# "Test file error" line and leaves it out of the totals, so its output is
# copied here and those lines are counted as failures.
namespace eval ::copy {
    variable text ""
    proc initialize {channel mode} {
        return {initialize finalize write}
    }
    proc finalize {channel} {}
    proc write {channel data} {
        variable text
        append text $data
        return $data
    }
    namespace export initialize finalize write
    namespace ensemble create
}

# TOTALS

proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

# RUN

set ::env(ZD_TEST_SUITE) 1
::tcltest::configure -testdir $tests -file *.test {*}$argv
set channel [::tcltest::outputChannel]
chan push $channel ::copy
set started [clock milliseconds]
set status [::tcltest::runAllTests]
flush $channel
chan pop $channel

set errored [regexp -all -line {^Test file error:} $::copy::text]
if {![info exists totals]} {
    set totals {Total 0 Passed 0 Skipped 0 Failed 0}
}
set passed [dict get $totals Passed]
set failed [expr {[dict get $totals Failed] + $errored}]
puts $channel [format "test files with errors: %d, run time %.0f s" $errored \
    [expr {([clock milliseconds] - $started) / 1000.0}]]

# SUMMARY

set summary [file join $root build check tcltest.txt]
file mkdir [file dirname $summary]
set handle [open $summary w]
puts $handle "passed $passed failed $failed"
close $handle
puts $channel "passed $passed failed $failed"

if {$status || $failed || $passed == 0} {
    exit 1
}
exit 0
