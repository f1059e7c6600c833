set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set summary [file join $root build check tcltest.txt]
set usage "usage: tclsh tests/all.tcl ?-file PATTERNS? ?-notfile PATTERNS? ?-match PATTERNS? ?-skip PATTERNS? ?-verbose LEVEL? ?-constraints LIST?"

# Totals of an earlier run go first, so that a run cut short leaves none
file delete $summary

# OPTIONS

# -file and -notfile pick the test files as in tcltest. The other options go
# to every file.
set patterns *.test
set excluded {}
set passed_on {}
if {[llength $argv] % 2} {
    puts stderr "tests/all.tcl: option '[lindex $argv end]' has no value\n$usage"
    exit 1
}
foreach {option value} $argv {
    switch -- $option {
        -file {set patterns $value}
        -notfile {set excluded $value}
        -match - -skip - -verbose - -constraints - -limitconstraints - -tmpdir {
            lappend passed_on $option $value
        }
        default {
            puts stderr "tests/all.tcl: unknown option '$option'\n$usage"
            exit 1
        }
    }
}

if {[info exists env(ZD_JOBS)] && $env(ZD_JOBS) ne ""} {
    set limit $env(ZD_JOBS)
} elseif {[catch {exec nproc} limit]} {
    set limit 1
}
if {![string is integer -strict $limit] || $limit < 1} {
    puts stderr "tests/all.tcl: ZD_JOBS must be a positive integer, not '$limit'"
    exit 1
}

# TEST FILES

# A pattern that matches no file counts as a failed file, so a mistyped or
# deleted file is never a silent pass.
set files {}
set unmatched {}
foreach pattern $patterns {
    set found [glob -nocomplain -types f -directory $tests $pattern]
    if {![llength $found]} {
        lappend unmatched $pattern
    }
    foreach path $found {
        set skip 0
        foreach other $excluded {
            if {[string match $other [file tail $path]]} {
                set skip 1
            }
        }
        if {!$skip && $path ni $files} {
            lappend files $path
        }
    }
}
set files [lsort $files]

# RUN

# Every file runs in a process of its own, at most LIMIT at once. Its output
# is kept and printed whole when it ends, so the logs of files run side by
# side are not interleaved. Each file is read as UTF-8, because the tests
# hold UTF-8 literals and tclsh would read them in the system encoding
# (iso8859-1 under an empty locale).
set env(ZD_TEST_SUITE) 1
set queue $files
set running 0
set results {}

proc start {path} {
    global passed_on running
    close [file tempfile errors]
    set command [list [info nameofexecutable] -encoding utf-8 $path {*}$passed_on 2> $errors]
    set job [dict create path $path errors $errors started [clock milliseconds]]
    if {[catch {open |$command r} pipe]} {
        finish $job "" "could not start: $pipe"
        return
    }
    chan configure $pipe -blocking 0 -translation binary
    incr running
    chan event $pipe readable [list collect $pipe $job ""]
}

proc collect {pipe job sofar} {
    global running
    append sofar [read $pipe]
    if {![eof $pipe]} {
        chan event $pipe readable [list collect $pipe $job $sofar]
        return
    }
    chan configure $pipe -blocking 1
    set reason ""
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set reason "exit status [lindex $code 2]"}
            CHILDKILLED {set reason "killed by [lindex $code 2]"}
            default {set reason $message}
        }
    }
    finish $job $sofar $reason
    incr running -1
}

# Print one file's output and counts, and keep its counts. A file that
# crashed, ended with a non-zero status, wrote to stderr, printed a test
# file error or no single count line is counted as a file with errors.
proc finish {job output reason} {
    global results tests
    set name [string range [dict get $job path] [string length $tests/] end]
    set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    set stderr ""
    if {[file exists [dict get $job errors]]} {
        set handle [open [dict get $job errors] rb]
        set stderr [read $handle]
        close $handle
        file delete [dict get $job errors]
    }

    set reasons {}
    if {$reason ne ""} {
        lappend reasons $reason
    }
    lassign {0 0 0 0} total passed skipped failed
    set counts [regexp -all -inline -line \
        {^[^:\n]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)\r?$} $output]
    switch -- [llength $counts] {
        0 {lappend reasons "no count line"}
        5 {lassign $counts - total passed skipped failed}
        default {lappend reasons "[expr {[llength $counts] / 5}] count lines"}
    }
    if {[string trim $stderr] ne ""} {
        lappend reasons "output on stderr"
    }
    if {[regexp -line {^Test file error} $output]} {
        lappend reasons "a test file error"
    }

    puts "=== $name"
    raw $output
    if {$stderr ne ""} {
        puts "=== $name stderr"
        raw $stderr
    }
    if {[llength $reasons]} {
        puts "Test file error: $name: [join $reasons {, }]"
    }
    puts [format "%s: %d passed, %d skipped, %d failed, %.0f s" $name $passed $skipped $failed $seconds]
    flush stdout
    dict set results $name [dict create total $total passed $passed skipped $skipped failed $failed \
        error [expr {[llength $reasons] > 0}]]
}

# Bytes of a child's output unchanged, whatever encoding it wrote them in.
proc raw {bytes} {
    set saved [chan configure stdout]
    chan configure stdout -translation binary
    puts -nonewline stdout $bytes
    if {$bytes ne "" && [string index $bytes end] ne "\n"} {
        puts -nonewline stdout \n
    }
    flush stdout
    chan configure stdout -encoding [dict get $saved -encoding] -translation [dict get $saved -translation]
}

set started [clock milliseconds]
puts "[llength $files] test files, $limit at once"
flush stdout
while {[llength $queue] || $running} {
    while {$running < $limit && [llength $queue]} {
        set queue [lassign $queue path]
        start $path
    }
    if {$running} {
        vwait running
    }
}
foreach pattern $unmatched {
    puts "Test file error: no test file matches '$pattern'"
    dict set results $pattern {total 0 passed 0 skipped 0 failed 0 error 1}
}

# TOTALS

set totals {total 0 passed 0 skipped 0 failed 0 error 0}
set failing {}
set errored {}
dict for {name result} $results {
    foreach key [dict keys $totals] {
        dict incr totals $key [dict get $result $key]
    }
    if {[dict get $result failed]} {
        lappend failing $name
    }
    if {[dict get $result error]} {
        lappend errored $name
    }
}
set passed [dict get $totals passed]
set failed [expr {[dict get $totals failed] + [dict get $totals error]}]

puts ""
puts [format "all.tcl:\tTotal\t%d\tPassed\t%d\tSkipped\t%d\tFailed\t%d" \
    [dict get $totals total] $passed [dict get $totals skipped] [dict get $totals failed]]
if {[llength $failing]} {
    puts "Files with failing tests: [join $failing]"
}
puts [format "test files with errors: %d%s, run time %.0f s" [dict get $totals error] \
    [expr {[llength $errored] ? " ([join $errored {, }])" : ""}] [expr {([clock milliseconds] - $started) / 1000.0}]]

# SUMMARY

file mkdir [file dirname $summary]
set handle [open $summary w]
puts $handle "passed $passed failed $failed"
close $handle
puts "passed $passed failed $failed"

if {$failed || $passed == 0} {
    exit 1
}
exit 0
