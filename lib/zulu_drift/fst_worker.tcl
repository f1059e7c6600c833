set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home lib]
package require zulu_drift

if {[llength $argv] != 1} {
    puts stderr "usage: fst_worker.tcl JOBFILE"
    exit 2
}
set job [::zd::read_text [lindex $argv 0] "fst job file"]
foreach key {builddir map digest waveform duration label} {
    if {![dict exists $job $key]} {
        puts stderr "fst job file [lindex $argv 0] has no $key"
        exit 2
    }
}

# SAME MAP AS THE PARENT
# The map is generated here as in any process, and a digest other than the
# parent's stops the run.
set ::zd::builddir [dict get $job builddir]
::zd::fst::use_map [dict get $job map]
set map [::zd::fst::ageing_map]
if {[dict get $map digest] ne [dict get $job digest]} {
    puts stderr "trap map [dict get $map name] has the digest [dict get $map digest], where the parent process ran with [dict get $job digest]"
    exit 1
}

# RUN
set figures [::zd::fst::run_waveform [dict get $map name] [dict get $job waveform] \
                 [dict get $job duration] [dict get $job label]]
puts [::zd::fst::result_line $figures]
puts $::zd::spice::end_marker
flush stdout
