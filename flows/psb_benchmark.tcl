# PHASE-SPACE ENGINE AGAINST THE FULL ENGINE
# Run on one core (taskset -c N). Each scenario is run for one device-day
# on both engines; the phase space of each pattern is built first and
# timed on its own.
set output [expr {[llength $argv] ? [lindex $argv 0] : "build/reports/psb_benchmark.md"}]
set cases {}
foreach name {continuous 30s_30s worst_case} {
    dict set cases $name [dict get [::zd::scenario::get $name] waveform]
}
dict set cases lumped_p0.5 {class lumped seed 1 cycle 1 variables A truth {0 1} sources {A {kind lumped probability 0.5 stream 0}}}
foreach name {markov_p1_2_3_relax quasi_p1_2_3_relax} {
    dict set cases $name [dict get [::zd::scenario::get $name] waveform]
}
set day 86400000
set map [dict get [::zd::fst::current_map] name]
::zd::psb::current_axes
set rows {}
dict for {name waveform} $cases {
    set patterns [::zd::waveform::patterns $waveform]
    set built 0.0
    set fresh 0
    foreach runs $patterns {
        set before [dict size $::zd::psb::built]
        set space [::zd::psb::space $runs]
        if {[dict size $::zd::psb::built] > $before} {
            set built [expr {$built + [dict get $::zd::psb::built $space seconds]}]
            incr fresh
        }
    }
    set started [clock microseconds]
    set walked [::zd::psb::walk $patterns {0 0 0} 1440]
    set psb [expr {([clock microseconds] - $started) / 1e6}]
    set started [clock microseconds]
    ::zd::psb::walk $patterns {0 0 0} [expr {$::zd::fst::ten_years_ms / 60000}]
    set ten_years [expr {([clock microseconds] - $started) / 1e6}]
    set started [clock microseconds]
    set result [::nbti::run $map $waveform 0 $day]
    set fst [expr {([clock microseconds] - $started) / 1e6}]
    lassign [::zd::psb::shifts [dict get $walked state]] permanent transient
    puts [format "benchmark %s: FST %.3f s, PSB walk %.4f s, %d new phase spaces in %.1f s" $name $fst $psb $fresh $built]
    flush stdout
    set each "none built"
    if {$fresh} {
        set each [::zd::report::figure [expr {$built / $fresh}] 2]
    }
    lappend rows [format "| %s | %d, %d new | %s | %s | %s | %s | %s | %s | %s, %s | %s, %s |" $name [llength $patterns] $fresh \
                      [::zd::report::figure $built 1] $each [::zd::report::figure $fst 3] [::zd::report::figure $psb 4] \
                      [::zd::report::figure [expr {$fst / $psb}] 0] [::zd::report::figure $ten_years 2] \
                      {*}[lmap value [list [dict get $result permanent] [dict get $result transient] $permanent $transient] {
                          ::zd::report::figure $value 4
                      }]]
}
set lines [list "| scenario | minute patterns | phase-space construction (s) | per pattern (s) | FST per device-day (s) | PSB per device-day (s) | FST over PSB | PSB ten years (s) | FST ΔVth_perm, ΔVth_tran (mV), one day | PSB ΔVth_perm, ΔVth_tran (mV), one day |" \
               "|---|---|---|---|---|---|---|---|---|---|" {*}$rows]
file mkdir [file dirname $output]
set handle [open $output w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
