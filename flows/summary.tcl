# Closing line of a check run: tcltest cases plus the other steps.
lassign $argv stepsfile tcltestfile
set passed 0
set failed 0
set steps {}
set handle [open $stepsfile r]
foreach line [split [string trim [read $handle]] \n] {
    lassign $line verdict name
    if {$verdict ni {pass fail} || $name eq ""} {
        error "unreadable step line '$line'"
    }
    dict set steps $name $verdict
}
close $handle

# tcltest cases count one each; the other steps count once
dict for {name verdict} $steps {
    if {$name eq "tests"} {
        continue
    }
    if {$verdict eq "pass"} {
        incr passed
    } else {
        incr failed
        puts "failed step: $name"
    }
}
if {![dict exists $steps tests]} {
    error "the tests step did not run"
}
set testpassed 0
set testfailed 0
if {[file isfile $tcltestfile]} {
    set handle [open $tcltestfile r]
    set text [string trim [read $handle]]
    close $handle
    if {![regexp {^passed (\d+) failed (\d+)$} $text -> testpassed testfailed]} {
        error "unreadable tcltest totals '$text'"
    }
}
incr passed $testpassed
incr failed $testfailed
if {[dict get $steps tests] eq "fail" && $testfailed == 0} {
    incr failed
    puts "failed step: tests (a test file did not run to the end)"
}
set line "$passed passed, $failed failed"
set handle [open [file join [file dirname $stepsfile] summary.txt] w]
puts $handle $line
close $handle
puts $line
exit [expr {$failed > 0}]
