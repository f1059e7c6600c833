lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require zulu_drift

# One process a run, so each resident-set peak is that run's own.
set cases {
    continuous  {class periodic cycle 1 runs {1 1}}
    30s_30s     {class periodic cycle 60000 runs {1 30000 0 30000}}
    10hz_50pct  {class periodic cycle 100 runs {1 50 0 50}}
    lumped_p0.5 {class lumped seed 1 cycle 1 variables A truth {0 1} sources {A {kind lumped probability 0.5 stream 0}}}
}
set durations {1h 3600000 1d 86400000}
if {[llength $argv] && [lindex $argv 0] eq "week"} {
    set cases [dict filter $cases key lumped*]
    set durations {1w 604800000}
}
set output [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/reports/fst_benchmark.md"}]

set child {
    lappend auto_path [file join [lindex $argv 0] lib]
    package require zulu_drift
    set map [dict get [::zd::fst::current_map] name]
    set started [clock microseconds]
    set result [::nbti::run $map [lindex $argv 1] 0 [lindex $argv 2] -track 60000]
    set seconds [expr {([clock microseconds] - $started) / 1e6}]
    set handle [open /proc/self/status r]
    regexp {VmHWM:\s+(\d+) kB} [read $handle] -> peak
    close $handle
    puts [list $seconds [dict get $result updates] $peak [dict get $result permanent] [dict get $result transient]]
}
set script [file join [pwd] build reports fst_benchmark_child.tcl]
file mkdir [file dirname $script]
set handle [open $script w]
puts $handle $child
close $handle

set lines [list "| waveform | duration | wall time (s) | bin updates | bin updates a second | peak resident set (MB) | ΔVth_perm (mV) | ΔVth_tran (mV) |" \
               "|---|---|---|---|---|---|---|---|"]
foreach {name waveform} $cases {
    foreach {label ms} $durations {
        set line [exec taskset -c 0 tclsh $script [pwd] $waveform $ms]
        lassign $line seconds updates peak permanent transient
        puts "fst benchmark $name $label: $seconds s, $updates updates, $peak kB"
        lappend lines [format "| %s | %s | %.3f | %.4g | %.3g | %s | %s | %s |" $name $label $seconds $updates \
                           [expr {$updates / max($seconds, 1e-6)}] [::zd::report::figure [expr {$peak / 1024.0}] 1] \
                           [::zd::report::figure $permanent 4] [::zd::report::figure $transient 4]]
    }
}
set handle [open $output w]
puts $handle [join $lines \n]
close $handle
