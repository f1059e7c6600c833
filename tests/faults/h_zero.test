# The test of the planted fault h_zero (signoff/zulu-drift.toml): on the
# 1 hour binary Markov case at P1 = 2/3 with 0.1 s added relaxation, at
# every 60 s boundary, PSB within 5% of FST on ΔVth_tran and PSB's H
# within 2 decades of the H read from FST's band width. It is not in the
# suite that tests/all.tcl runs: the unfaulted PSB misses both bounds
# (tests/scenario.test scenario-6.1, a listed miss), so it stands on the
# pending list with the measured errors.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

use_test_build $root h_zero
set healability_band 2.0    ;# decades

test h_zero-1.1 {PSB within 5% of FST on ΔVth_tran and within 2 decades of FST's H at every boundary of the 1 hour Markov case at P1 = 2/3 with 0.1 s added relaxation} -body {
    set outcome [dict get [run_scenarios -durations 1h -scenarios markov_p1_2_3_relax] markov_p1_2_3_relax 1h]
    lassign [dict get $outcome transient_error] transient minute
    lassign [dict get $outcome healability_error] healability h_minute
    puts [format "worst ΔVth_tran error %+.2f%% at minute %d, worst H error %+.2f decades at minute %d" \
              $transient $minute $healability $h_minute]
    list [expr {abs($transient) <= $::zd::psb::transient_target}] [expr {abs($healability) <= $healability_band}]
} -result {1 1}

finish_tests
