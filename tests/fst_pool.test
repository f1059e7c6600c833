set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

use_test_build $root fst_pool
::zd::fst::require_engine
set map [::zd::fst::ageing_map]
set six {inv_1 inv_4 nand3_1 aoi22_1 mux2_1 ebufn_2}
foreach cellname $six {
    load_cell $cellname
}
foreach missionname {balanced balanced_1h balanced_1d clock_mixed} {
    source [file join $root missions $missionname.tcl]
}

# Rows without the seconds, which differ from run to run.
proc timeless {rows} {
    lmap row $rows {dict remove $row seconds}
}

# A results dict of one worker whose output is TEXT.
proc worker_output {text {status 0}} {
    return [dict create t [dict create status $status output $text log run.log]]
}

set good_line "ZD-FST permanent 1.4546723567169164 transient 2.6445539950589585 peak 4.1019429524056248 healability 5.0787164651454475 updates 5294233602 seconds 1.437719"

# POOL AGAINST IN-PROCESS RUNS

test fst_pool-1.1 {the pool's rows equal the in-process rows bit for bit, one worker a distinct waveform} -body {
    set inprocess [dict create inv_1 [::zd::fst::age inv_1 balanced_1h] nand3_1 [::zd::fst::age nand3_1 balanced_1h]]
    set sessions [dict get [::zd::spice::counts] sessions]
    set pool [::zd::fst::age_pool {inv_1 nand3_1} balanced_1h]
    set same {}
    foreach cellname {inv_1 nand3_1} {
        foreach want [dict get $inprocess $cellname] got [dict get $pool $cellname] {
            foreach key {permanent transient peak healability updates total} {
                lappend same [expr {[dict get $want $key] == [dict get $got $key]}]
            }
        }
        lappend same [expr {[timeless [dict get $inprocess $cellname]] eq [timeless [dict get $pool $cellname]]}]
    }
    list [lsort -unique $same] [llength $same] [dict keys $pool] \
        [dict get [::zd::spice::command_counts] fst jobs] [expr {[dict get [::zd::spice::counts] sessions] == $sessions}] \
        [timeless [dict get $::zd::aged nand3_1 balanced_1h fst rows]] eq [timeless [dict get $pool nand3_1]] \
        [split [string trim [read_text [file join $::zd::builddir ageing inv_1 balanced_1h.fst.csv]]] \n]
} -match glob -result {1 26 {inv_1 nand3_1} 3 1 * eq * {device,class,permanent_mV,transient_mV,total_mV,last_minute_peak_mV XMP,lumped,*}}

test fst_pool-1.2 {a worker prints its result line and end marker after the engine's own lines} -body {
    set lines [split [string trim [read_text [file join $::zd::builddir runs fst balanced_1h nand3_1 XPB run.log]]] \n]
    list [llength $lines] [regexp {^ZD-FST permanent \S+ transient \S+ peak \S+ healability \S+ updates \S+ seconds [0-9]+\.[0-9]{6}$} [lindex $lines 0]] \
        [lindex $lines 1]
} -result {2 1 ZD-END}

test fst_pool-1.3 {each job's progress line names fst, the stage, its count, tag and waveform class} -setup {
    set saved $::zd::fst::worker
    set ::zd::fst::worker [file join $root tests cases fst_worker_exit.tcl]
} -body {
    catch {::zd::fst::age_pool {inv_1} balanced_1h pool_test}
    return
} -cleanup {
    set ::zd::fst::worker $saved
} -match regexp -output {^fst pool_test 1/1 inv_1 XMP balanced_1h: lumped waveform, exit 3, [0-9]+\.[0-9] s
$}

# WORKER FAILURES

test fst_pool-2.1 {a worker that exits non-zero fails with its tag and log, and nothing is recorded} -setup {
    set saved $::zd::fst::worker
    set ::zd::fst::worker [file join $root tests cases fst_worker_exit.tcl]
    file delete -force [file join $::zd::builddir ageing nand3_1 balanced_1h.fst.csv]
} -body {
    set code [catch {::zd::fst::age_pool {nand3_1} balanced_1h} message]
    list $code $message [file exists [file join $::zd::builddir ageing nand3_1 balanced_1h.fst.csv]]
} -cleanup {
    set ::zd::fst::worker $saved
} -match glob -result {1 {fst worker failed for 'nand3_1 XPA balanced_1h' (exit 3), see */build/tests/fst_pool/runs/fst/balanced_1h/nand3_1/XPA/run.log} 0}

test fst_pool-2.2 {a worker whose result is cut fails with its tag and log, though it exits 0} -setup {
    set saved $::zd::fst::worker
    set ::zd::fst::worker [file join $root tests cases fst_worker_cut.tcl]
} -body {
    ::zd::fst::age_pool {inv_1} balanced_1h
} -cleanup {
    set ::zd::fst::worker $saved
} -returnCodes error -match glob -result {fst worker output for 'inv_1 XMP balanced_1h' has no end marker ZD-END, so it is cut or empty, see */fst_pool/runs/fst/balanced_1h/inv_1/XMP/run.log}

test fst_pool-2.3 {a whole result reads, and a garbled, misplaced or repeated one fails with the tag and log} -body {
    set cases [list "$good_line\nZD-END\n" \
                   "[string map {2.6445539950589585 2.64455.39} $good_line]\nZD-END\n" \
                   "[string map {" peak " " top "} $good_line]\nZD-END\n" \
                   "[string range $good_line 0 end-17]\nZD-END\n" \
                   "$good_line\n$good_line\nZD-END\n" \
                   "$good_line\nZD-END\nZD-END\n" \
                   "$good_line\nZD-END\nfst: day 1/1\n" \
                   "ZD-END\n" \
                   "$good_line \{\nZD-END\n"]
    lmap text $cases {
        catch {::zd::fst::worker_result [worker_output $text] t} message
        set message
    }
} -result [list {permanent 1.4546723567169164 transient 2.6445539950589585 peak 4.101942952405625 healability 5.0787164651454475 updates 5294233602.0 seconds 1.437719} \
    {fst worker result line for 't' gives transient '2.64455.39', which is not a number, see run.log} \
    {fst worker result line for 't' gives 'top' where 'peak' comes, see run.log} \
    {fst worker result line for 't' does not parse: 'ZD-FST permanent 1.4546723567169164 transient 2.6445539950589585 peak 4.1019429524056248 healability 5.0787164651454475 updates 5294233602', see run.log} \
    {fst worker output for 't' has 2 result lines where one comes just before ZD-END, see run.log} \
    {fst worker output for 't' repeats its end marker ZD-END, see run.log} \
    {fst worker output for 't' goes on past its end marker ZD-END, see run.log} \
    {fst worker output for 't' has 0 result lines where one comes just before ZD-END, see run.log} \
    "fst worker result line for 't' does not parse: '$good_line \{', see run.log"]

test fst_pool-2.4 {a worker whose map digest differs from the parent's stops before its run} -body {
    set dir [file join $::zd::builddir runs digest]
    file mkdir $dir
    set job [dict create builddir $::zd::builddir map project digest 0123 waveform {class periodic cycle 1 runs {1 1}} \
                 duration 60000 label "fst digest"]
    set handle [open [file join $dir job.tcl] w]
    puts $handle $job
    close $handle
    set code [catch {exec [info nameofexecutable] $::zd::fst::worker [file join $dir job.tcl] 2>@1} message options]
    list $code [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] [lindex [split $message \n] 0]
} -result [list 1 CHILDSTATUS 1 "trap map [dict get $map name] has the digest [dict get $map digest], where the parent process ran with 0123"]

# REFUSALS BEFORE ANY RUN

test fst_pool-3.1 {the refusal check names the cell, device and mission, and nothing runs} -setup {
    file delete -force [file join $::zd::builddir runs fst balanced]
} -body {
    set code [catch {::zd::fst::check_accepted {inv_1 nand3_1} balanced} message options]
    list $code [dict get $options -errorcode] $message [::zd::fst::refusals nand3_1 balanced] [::zd::fst::refusals nand3_1 balanced_1d] \
        [catch {::zd::fst::age_pool {inv_1 nand3_1} balanced} pooled] $pooled [file exists [file join $::zd::builddir runs fst balanced]]
} -result {1 {ZD ENGINE REFUSED} {mission balanced is refused before any run. The full switching-trap engine refuses the lumped waveforms of inv_1 XMP, nand3_1 XPA, nand3_1 XPB, nand3_1 XPC, because the mission's 10y is longer than one week (604800000 ms).} {XPA XPB XPC} {} 1 {inv_1 under balanced: XMP has a lumped waveform, and the mission's 10y (315360000000 ms) is longer than one week (604800000 ms), as far as the full switching-trap engine draws lumped milliseconds; the phase-space engine serves longer missions} 0}

test fst_pool-3.2 {a mission that is not whole minutes is refused for the phase-space engine by cell and device} -setup {
    dict set ::zd::missions part_minute [dict merge [dict get $::zd::missions balanced_1h] {name part_minute duration 90000 duration_text 90s}]
} -body {
    ::zd::fst::check_accepted {nand3_1} part_minute
} -cleanup {
    dict unset ::zd::missions part_minute
} -returnCodes error -result {mission part_minute is refused before any run. The phase-space engine refuses nand3_1 XPA, nand3_1 XPB, nand3_1 XPC, because the mission's 90000 ms are not a whole number of 60000 ms minutes.}

test fst_pool-3.3 {both engines accept balanced_1d on the six cells, a day of lumped waveforms} -body {
    ::zd::fst::check_accepted $six balanced_1d
} -result $six

test fst_pool-3.4 {both engines accept clock_mixed on the six cells} -body {
    ::zd::fst::check_accepted $six clock_mixed
} -result $six

# MISSIONS

test fst_pool-4.1 {clock_mixed gives every device of the six cells a periodic waveform} -body {
    set classes {}
    foreach cellname $six {
        lassign [::zd::fst::plan $cellname clock_mixed] mission - plans
        dict for {devicename waveform} $plans {
            lappend classes [::zd::waveform::class_label $waveform]
        }
    }
    list [llength $classes] [lsort -unique $classes]
} -result {24 periodic}

test fst_pool-4.2 {balanced_1d is balanced for one day, with its seed and probabilities} -body {
    set short [dict get $::zd::missions balanced_1d]
    set long [dict get $::zd::missions balanced]
    list [::zd::mission::differences $long $short] [dict get $short duration] \
        [dict get $short seed] [dict get $short default_probability] [dict get $short float_high]
} -result {-duration 86400000 1 0.5 0.5}

finish_tests
