set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

use_test_build $root fst
::zd::fst::require_engine
set map [::zd::fst::current_map]
set mapname [dict get $map name]
set bins [dict get $map bins]
set cells [expr {$bins * $bins + $bins}]

foreach cellname {inv_1 nand3_1 ebufn_2} {
    load_cell $cellname
}
foreach missionname {balanced idle_low clock_10hz_25pct balanced_1h} {
    source [file join $root missions $missionname.tcl]
}

# Largest relative difference of two lists of numbers, with FLOOR as the
# least magnitude that a difference is taken relative to.
proc worst_relative {expected actual {floor 1e-300}} {
    if {[llength $expected] != [llength $actual]} {
        error "[llength $expected] values against [llength $actual]"
    }
    set worst 0.0
    foreach want $expected got $actual {
        set difference [expr {abs($want - $got) / max(abs($want), $floor)}]
        set worst [expr {max($worst, $difference)}]
    }
    return $worst
}

proc fresh {} {
    return [lrepeat $::cells 0.0]
}

proc waveform_of {cellname missionname devicename} {
    set discovery [dict get $::zd::discovered $cellname]
    set applied [::zd::mission::apply [dict get $::zd::missions $missionname] $cellname \
                     [dict get $discovery inputs] [dict keys [dict get $discovery three_states]]]
    return [::zd::waveform::build [dict get $discovery stress $devicename] $applied]
}

# One-bin map: capture 10 s, emission 100 s, 2 mV transient, 1 mV permanent.
::nbti::map create onebin {10.0} {100.0} {2.0} {1.0}

# MAP GENERATION

test fst-1.1 {the map seeded twice is the same, and another seed differs} -body {
    set first [::zd::fst::generate project 1]
    set again [::zd::fst::generate project 1]
    set other [::zd::fst::generate project 2]
    list [expr {[dict get $first transient] eq [dict get $again transient]}] \
        [expr {[dict get $first permanent] eq [dict get $again permanent]}] \
        [expr {[dict get $first transient] eq [dict get $other transient]}] \
        [expr {[dict get $first permanent] eq [dict get $other permanent]}]
} -result {1 1 0 0}

test fst-1.2 {the committed seed gives the map that is loaded, the project's map} -body {
    set generated [::zd::fst::generate project]
    list [dict get $generated seed] [dict get $map map] [dict get $map use] \
        [expr {[worst_relative [dict get $generated transient] [dict get $map transient]] < 1e-15}]
} -result {1 project ageing 1}

test fst-1.3 {range ends and bin edges land in their stated bins} -body {
    set third [expr {1.0 / 3}]
    list [::nbti::bin -6 -6 12 3] [::nbti::bin 12 -6 12 3] \
        [::nbti::bin [expr {-6 + $third}] -6 12 3] [::nbti::bin [expr {-6 + $third - 1e-12}] -6 12 3] \
        [::nbti::bin [expr {-6 + 53 / 3.0}] -6 12 3] [::nbti::bin [expr {-6 + 53 / 3.0 - 1e-12}] -6 12 3] \
        [::nbti::bin 0 -6 12 3] [::nbti::bin [expr {-1e-12}] -6 12 3]
} -result {0 53 1 0 53 52 18 17}

test fst-1.4 {a time outside the range is refused} -body {
    ::nbti::bin 12.000001 -6 12 3
} -returnCodes error -result {log10 time 12.000001 is outside -6 to 12}

test fst-1.5 {ten-year total, permanent share, exponent and description of the map} -body {
    set tauc [dict get $map tauc]
    lassign [::zd::fst::continuous_shift $tauc [dict get $map transient] [dict get $map permanent] 315360000.0] perm tran
    set exponent [::zd::fst::fit_exponent $tauc [dict get $map transient] [dict get $map permanent]]
    set description [dict get $map description]
    list [format %.9f [expr {$perm + $tran}]] [format %.9f [expr {$perm / ($perm + $tran)}]] \
        [expr {$exponent >= 0.15 && $exponent <= 0.25}] \
        [expr {[dict get $description correlation] >= 0.3 && [dict get $description correlation] <= 0.7}] \
        [expr {[dict get $description partial_share] <= 0.1}]
} -result {45.000000000 0.300000000 1 1 1}

test fst-1.6 {an exponent just past either end of the accepted range is refused} -body {
    set exponent [dict get [::zd::fst::generate project] exponent]
    set saved $::zd::fst::exponent_range
    set results {}
    foreach range [list [list [expr {$exponent + 1e-6}] 0.25] [list 0.15 [expr {$exponent - 1e-6}]] \
                       [list [expr {$exponent - 1e-6}] [expr {$exponent + 1e-6}]]] {
        set ::zd::fst::exponent_range $range
        lappend results [catch {::zd::fst::generate project} message]
    }
    set ::zd::fst::exponent_range $saved
    set results
} -result {1 1 0}

test fst-1.7 {the slope fit on a known power law} -body {
    format %.12f [::zd::fst::slope {0 1 2 3} {1.0 1.2 1.4 1.6}]
} -result 0.200000000000

test fst-1.8 {a slope of one point is refused} -body {
    ::zd::fst::slope {1} {2}
} -returnCodes error -result {a slope needs at least two points and as many values as times}

# Row and column sums of a map's transient amplitudes.
proc margins {transient count} {
    set rows {}
    set columns [lrepeat $count 0.0]
    for {set row 0} {$row < $count} {incr row} {
        set values [lrange $transient [expr {$row * $count}] [expr {($row + 1) * $count - 1}]]
        lappend rows [tcl::mathop::+ {*}$values]
        foreach value $values column [lsearch -all $values *] {
            lset columns $column [expr {[lindex $columns $column] + $value}]
        }
    }
    return [list $rows $columns]
}

# Amplitude-weighted mean of log taue - log tauc, in decades.
proc mean_offset {transient count per} {
    set weight 0.0
    set sum 0.0
    foreach value $transient index [lsearch -all $transient *] {
        set weight [expr {$weight + $value}]
        set sum [expr {$sum + $value * ($index % $count - $index / $count) / double($per)}]
    }
    return [expr {$sum / $weight}]
}

test fst-1.9 {the three maps share their capture times and permanent traps and differ in their emission times as drawn} -body {
    set count [dict get $map bins]
    set maps {}
    foreach name {project uniform_emission offset} {
        dict set maps $name [::zd::fst::generate $name]
    }
    lassign [margins [dict get $maps project transient] $count] rows
    set same {}
    foreach name {uniform_emission offset} {
        lassign [margins [dict get $maps $name transient] $count] other
        lappend same [expr {[worst_relative $rows $other 1e-12] < 1e-12}] \
            [expr {[dict get $maps $name permanent] eq [dict get $maps project permanent]}]
    }
    # project: emission drawn like capture; uniform: a flat column
    # density; offset: about two decades later, less where clipped at 1e12 s
    lassign [margins [dict get $maps project transient] $count] rows columns
    lassign [margins [dict get $maps uniform_emission transient] $count] - flat
    set lower [tcl::mathop::+ {*}[lrange $flat 0 26]]
    set upper [tcl::mathop::+ {*}[lrange $flat 27 end]]
    set offset [mean_offset [dict get $maps offset transient] $count [dict get $map per_decade]]
    list {*}$same \
        [expr {[tcl::mathop::+ {*}[lrange $columns 27 end]] > 5 * [tcl::mathop::+ {*}[lrange $columns 0 26]]}] \
        [expr {abs($lower / $upper - 1.0) < 0.1}] \
        [expr {abs([mean_offset [dict get $maps project transient] $count [dict get $map per_decade]]) < 0.2}] \
        [expr {$offset > 0.8 && $offset < 2.0}]
} -result {1 1 1 1 1 1 1 1}

test fst-1.10 {a missing or unknown map name is refused, also by run_scenarios before any run} -body {
    list [catch {::zd::fst::generate ""} one] $one \
        [catch {::zd::fst::current_map flat} two] $two \
        [catch {::zd::fst::use_map flat} three] $three \
        [catch {run_scenarios -map flat -scenarios continuous -durations 1h} four] $four \
        [catch {::nbti::generate 1 10 2 0.57 0.2 -6 12 3 {offset 2}} five] $five \
        $::zd::fst::in_use
} -match glob -result {1 {no trap map is named (maps: project, uniform_emission, offset)} 1 {'flat' is not a trap map (maps: project, uniform_emission, offset)} 1 {'flat' is not a trap map *} 1 {run_scenarios: -map: 'flat' is not a trap map*} 1 {emission 'offset 2' is not 'marginal', 'uniform' or 'offset MEAN DEVIATION'*} project}

# DESCRIPTION CHECK
# The limits of the documents' description, each just inside and just
# past, on both sides of the correlation range.

test fst-1.11 {the description check holds each limit and refuses just past it} -body {
    set results {}
    foreach {correlation share} {
        0.3 0.05  0.2999999 0.05  0.7 0.05  0.7000001 0.05  0.5 0.1  0.5 0.1000001  0.29 0.11
    } {
        set code [catch {::zd::fst::check_description project 1 [dict create correlation $correlation partial_share $share]} message]
        lappend results $code
    }
    lappend results $message
} -result {0 1 0 1 0 1 1 {the trap map project of seed 1 misses the documents' description: a weighted correlation of log capture and emission time of 0.2900, outside 0.3 to 0.7, and 11.00% of its 30 s / 30 s transient shift after 1 hour in partly occupied bins, above 10%}}

test fst-1.12 {the project's map is refused just past a limit before anything is written, and a study map is only measured} -body {
    set share [dict get $map description partial_share]
    set saved $::zd::fst::partial_share_limit
    set ::zd::fst::partial_share_limit [expr {$share * (1 - 1e-9)}]
    set dir [file join $::zd::builddir refused]
    set ::zd::builddir $dir
    set codes [list [catch {::zd::fst::current_map project} message] [file exists [file join $dir nbti]]]
    set ::zd::fst::partial_share_limit [expr {$share * (1 + 1e-9)}]
    lappend codes [catch {::zd::fst::generate project}]
    set ::zd::fst::partial_share_limit $saved
    set ::zd::builddir [file dirname $dir]
    list {*}$codes [string match {*misses the documents' description: *% of its 30 s / 30 s transient shift*} $message] \
        [catch {::zd::fst::generate uniform_emission}] \
        [format %.3f [dict get [::zd::fst::current_map uniform_emission] description partial_share]]
} -result {1 0 0 1 0 0.251}

# MAPS IN ONE PROCESS

test fst-1.13 {two maps in one process are loaded under their own files and digests} -body {
    set study [::zd::fst::current_map offset]
    set again [::zd::fst::current_map project]
    list [expr {[dict get $study name] ne [dict get $map name]}] [file tail [dict get $study name]] \
        [expr {[dict get $study digest] ne [dict get $map digest]}] [string length [dict get $map digest]] \
        [expr {[dict get $again digest] eq [dict get $map digest]}] \
        [expr {[dict get $study name] in [::nbti::map names] && $mapname in [::nbti::map names]}] \
        [dict get [::zd::fst::current_map] map]
} -result {1 trap_map_offset.txt 1 32 1 1 project}

test fst-1.14 {a study map never ages a cell, on either engine} -body {
    ::zd::fst::use_map uniform_emission
    set results {}
    foreach engine {fst psb} {
        lappend results [catch {age_cell inv_1 -mission clock_10hz_25pct -engine $engine} message] $message
    }
    ::zd::fst::use_map project
    lappend results [file exists [file join $::zd::builddir ageing inv_1 clock_10hz_25pct.psb.csv]]
} -result {1 {the trap map in use is the study map uniform_emission, which never ages a cell; only the project's map does} 1 {the trap map in use is the study map uniform_emission, which never ages a cell; only the project's map does} 0}

# INTEGRATION

test fst-2.1 {a run of n equal milliseconds against n single steps, stress and relaxation} -body {
    set single [fresh]
    for {set step 0} {$step < 400} {incr step} {
        set single [::nbti::apply $mapname $single 1 1]
    }
    set once [::nbti::apply $mapname [fresh] 1 400]
    set stress [worst_relative $single $once]
    set relaxed $once
    for {set step 0} {$step < 300} {incr step} {
        set relaxed [::nbti::apply $mapname $relaxed 0 1]
    }
    set relax [worst_relative $relaxed [::nbti::apply $mapname $once 0 300]]
    list [expr {$stress < 1e-9}] [expr {$relax < 1e-9}] [expr {[lindex $once 0] > 0}]
} -result {1 1 1}

test fst-2.2 {1e5 single steps at a capture time of 1e12 s equal one update} -body {
    ::nbti::map create slow {1e12} {1e12} {1.0} {1.0}
    set occupancy {0.0 0.0}
    for {set step 0} {$step < 100000} {incr step} {
        set occupancy [::nbti::apply slow $occupancy 1 1]
    }
    set once [::nbti::apply slow {0.0 0.0} 1 100000]
    # 1 - exp(-x) by its series, because the subtraction loses half the digits at x = 1e-10
    set x [expr {100.0 / 1e12}]
    set exact [expr {$x - $x * $x / 2.0}]
    list [expr {[worst_relative $once $occupancy] < 1e-9}] [expr {abs([lindex $once 0] - $exact) / $exact < 1e-9}]
} -result {1 1}

test fst-2.3 {n periods raised against n periods stepped} -body {
    set waveform {class periodic cycle 5 runs {1 3 0 2}}
    set raised [::nbti::run $mapname $waveform 0 [expr {5 * 2000}]]
    set stepped [fresh]
    for {set period 0} {$period < 2000} {incr period} {
        set stepped [::nbti::apply $mapname [::nbti::apply $mapname $stepped 1 3] 0 2]
    }
    list [expr {[worst_relative $stepped [dict get $raised occupancy]] < 1e-9}] \
        [expr {[dict get $raised updates] < 10 * $cells}]
} -result {1 1}

test fst-2.4 {one bin under stress and relaxation against the closed forms} -body {
    set stressed [::nbti::run onebin {class periodic cycle 1 runs {1 1}} 0 30000]
    set relaxed [::nbti::run onebin {class periodic cycle 1 runs {0 1}} 0 50000 -occupancy [dict get $stressed occupancy]]
    set captured [expr {1.0 - exp(-30.0 / 10.0)}]
    list [worst_relative [list $captured $captured] [dict get $stressed occupancy]] < 1e-12 \
        [worst_relative [list [expr {$captured * exp(-50.0 / 100.0)}] $captured] [dict get $relaxed occupancy]] < 1e-12 \
        [format %.12f [dict get $relaxed permanent]] [format %.12f [dict get $relaxed transient]]
} -match glob -result [list * < 1e-12 * < 1e-12 [format %.12f [expr {1.0 - exp(-3.0)}]] [format %.12f [expr {2.0 * (1.0 - exp(-3.0)) * exp(-0.5)}]]]

test fst-2.5 {30 s stress and 30 s relaxation on one bin against its geometric series} -body {
    set a [expr {exp(-30.0 / 10.0) * exp(-30.0 / 100.0)}]
    set b [expr {(1.0 - exp(-30.0 / 10.0)) * exp(-30.0 / 100.0)}]
    set results {}
    foreach periods {1 7 60 1440} {
        set run [::nbti::run onebin {class periodic cycle 60000 runs {1 30000 0 30000}} 0 [expr {$periods * 60000}]]
        set series [expr {$b * (1.0 - $a ** $periods) / (1.0 - $a)}]
        lappend results [expr {abs([lindex [dict get $run occupancy] 0] - $series) / $series < 1e-9}]
    }
    set results
} -result {1 1 1 1}

# On the uniform_emission map, whose two axes are drawn unlike each other,
# so that the traded sum is far off.
test fst-2.6 {the 1 hour continuous-stress shift against a sum of closed forms} -body {
    set study [::zd::fst::current_map uniform_emission]
    set run [::nbti::run [dict get $study name] {class periodic cycle 1 runs {1 1}} 0 3600000]
    set engine [expr {[dict get $run permanent] + [dict get $run transient]}]
    set tauc [dict get $study tauc]
    lassign [::zd::fst::continuous_shift $tauc [dict get $study transient] [dict get $study permanent] 3600.0] perm tran
    set closed [expr {$perm + $tran}]

    # the same sum with the capture and emission axes traded
    set traded {}
    for {set column 0} {$column < $bins} {incr column} {
        for {set row 0} {$row < $bins} {incr row} {
            lappend traded [lindex [dict get $study transient] [expr {$row * $bins + $column}]]
        }
    }
    lassign [::zd::fst::continuous_shift $tauc $traded [dict get $study permanent] 3600.0] perm2 tran2
    list [expr {abs($engine - $closed) / $closed < 1e-9}] [expr {abs($perm2 + $tran2 - $closed) / $closed > 0.1}] \
        [expr {$engine > 1.0 && $engine < 45.0}]
} -result {1 1 1}

test fst-2.7 {the last minute's largest shift of a 30 s / 30 s pattern is at its last stress end} -body {
    set waveform {class periodic cycle 60000 runs {1 30000 0 30000}}
    set tracked [::nbti::run $mapname $waveform 0 120000 -track 60000]
    set atpeak [::nbti::run $mapname $waveform 0 90000]
    set peak [expr {[dict get $atpeak permanent] + [dict get $atpeak transient]}]
    list [expr {abs([dict get $tracked peak] - $peak) / $peak < 1e-12}] \
        [expr {[dict get $tracked peak] > [dict get $tracked permanent] + [dict get $tracked transient]}]
} -result {1 1}

test fst-2.8 {a window that starts inside a relaxation run sees the state at its start} -body {
    set waveform {class periodic cycle 1 runs {0 1}}
    set tracked [::nbti::run onebin $waveform 0 100000 -track 55000 -occupancy {1.0 1.0}]
    set start [::nbti::run onebin $waveform 0 45000 -occupancy {1.0 1.0}]
    set atstart [expr {[dict get $start permanent] + [dict get $start transient]}]
    list [expr {abs([dict get $tracked peak] - $atstart) / $atstart < 1e-9}] \
        [expr {$atstart > [dict get $tracked permanent] + [dict get $tracked transient]}]
} -result {1 1}

test fst-2.9 {a lumped run in one call equals two calls that carry the occupancy} -body {
    set waveform [waveform_of nand3_1 balanced XPC]
    set whole [::nbti::run $mapname $waveform 0 200000]
    set first [::nbti::run $mapname $waveform 0 70001]
    set second [::nbti::run $mapname $waveform 70001 129999 -occupancy [dict get $first occupancy]]
    expr {[worst_relative [dict get $whole occupancy] [dict get $second occupancy] 1e-12] < 1e-9}
} -result 1

test fst-2.10 {a lumped run equals its expanded levels applied run by run} -body {
    set waveform [waveform_of ebufn_2 balanced X4]
    set run [::nbti::run $mapname $waveform 0 3000]
    set occupancy [fresh]
    foreach {level length} [::zd::waveform::runs_of [::zd::waveform::bits $waveform 0 3000]] {
        set occupancy [::nbti::apply $mapname $occupancy $level $length]
    }
    expr {[worst_relative $occupancy [dict get $run occupancy] 1e-12] < 1e-9}
} -result 1

test fst-2.11 {a periodic run started inside its cycle equals the stepped runs} -body {
    set waveform {class periodic cycle 7 runs {1 2 0 4 1 1}}
    set run [::nbti::run $mapname $waveform 5 703]
    set occupancy [fresh]
    foreach {level length} [::zd::waveform::expand_periodic $waveform 5 703] {
        set occupancy [::nbti::apply $mapname $occupancy $level $length]
    }
    expr {[worst_relative $occupancy [dict get $run occupancy] 1e-12] < 1e-9}
} -result 1

test fst-2.12 {the last-minute peak of a lumped run against the stepped states} -body {
    set waveform [waveform_of inv_1 balanced XMP]
    set tracked [::nbti::run $mapname $waveform 0 5000 -track 2000]
    set occupancy [fresh]
    set time 0
    set peak {}
    foreach {level length} [::zd::waveform::runs_of [::zd::waveform::bits $waveform 0 5000]] {
        # the window starts at 3000 ms, inside a run or on its edge
        if {$time < 3000 && $time + $length > 3000} {
            set occupancy [::nbti::apply $mapname $occupancy $level [expr {3000 - $time}]]
            set length [expr {$length - (3000 - $time)}]
            set time 3000
            set peak [tcl::mathop::+ {*}[::nbti::shift $mapname $occupancy]]
        }
        set occupancy [::nbti::apply $mapname $occupancy $level $length]
        incr time $length
        if {$time >= 3000} {
            set total [tcl::mathop::+ {*}[::nbti::shift $mapname $occupancy]]
            set peak [expr {$peak eq "" ? $total : max($peak, $total)}]
        }
    }
    list [expr {abs([dict get $tracked peak] - $peak) / $peak < 1e-9}] \
        [expr {[dict get $tracked peak] >= [dict get $tracked permanent] + [dict get $tracked transient]}]
} -result {1 1}

test fst-2.13 {shifts at every boundary of one run equal the runs of one minute each, periodic and Markov} -body {
    set results {}
    foreach waveform [list {class periodic cycle 70 runs {1 30 0 40}} [dict get [::zd::scenario::markov {2 3} 100] waveform]] {
        set every [::nbti::run $mapname $waveform 0 300000 -every 60000]
        set stepped {}
        set options {}
        for {set minute 0} {$minute < 5} {incr minute} {
            set step [::nbti::run $mapname $waveform [expr {$minute * 60000}] 60000 {*}$options]
            set options [list -occupancy [dict get $step occupancy]]
            if {[dict exists $step chain]} {
                lappend options -chain [dict get $step chain]
            }
            lappend stepped [dict get $step permanent] [dict get $step transient]
        }
        lappend results [llength [dict get $every boundaries]] \
            [expr {[worst_relative $stepped [concat {*}[dict get $every boundaries]]] < 1e-12}] \
            [expr {[lindex [dict get $every boundaries] end] eq [list [dict get $every permanent] [dict get $every transient]]}]
    }
    set results
} -result {5 1 1 5 1 1}

test fst-2.14 {-every must divide the run and is not taken with -track} -body {
    list [catch {::nbti::run $mapname {class periodic cycle 1 runs {1 1}} 0 120001 -every 60000} one] $one \
        [catch {::nbti::run $mapname {class periodic cycle 1 runs {1 1}} 0 120000 -every 60000 -track 1000} two] $two \
        [catch {::nbti::run $mapname {class periodic cycle 1 runs {1 1}} 0 120000 -every 0} three] $three
} -result {1 {duration 120001 ms is not a whole number of -every 60000 ms} 1 {-every and -track are not taken together} 1 {-every '0' ms is not a positive whole number}}

# PROGRESS
# The extension writes its day lines to the process's standard output,
# which tcltest does not see, so they are read from another tclsh.

proc progress_run {body {environment {}}} {
    set script [file join $::zd::builddir progress.tcl]
    set handle [open $script w]
    puts $handle [list lappend auto_path [file join $::root lib]]
    puts $handle {package require zulu_drift}
    puts $handle [list load [::zd::fst::library_path] Nbti]
    puts $handle {::nbti::map create onebin {10.0} {100.0} {2.0} {1.0}}
    puts $handle {set lumped {class lumped seed 1 cycle 1 variables A truth {0 1} sources {A {kind lumped probability 0.5 stream 0}}}}
    puts $handle $body
    close $handle
    return [exec {*}$environment [info nameofexecutable] $script]
}

test fst-2.15 {a lumped run of a day and a minute prints one line a simulated day, with the shifts of a one-day run at day 1} -body {
    set lines [split [progress_run {
        set whole [::nbti::run onebin $lumped 0 86460000 -progress "fst test"]
        set plain [::nbti::run onebin $lumped 0 86460000]
        set day [::nbti::run onebin $lumped 0 86400000]
        set rest [::nbti::run onebin $lumped 86400000 60000 -occupancy [dict get $day occupancy]]
        puts [format "day %#.4g %#.4g" [dict get $day permanent] [dict get $day transient]]
        puts [list [expr {[dict get $whole transient] == [dict get $plain transient]}] \
                  [expr {[dict get $whole transient] == [dict get $rest transient]}]]
    }] \n]
    lassign [regexp -inline {ΔVth_perm (\S+) mV, ΔVth_tran (\S+) mV} [lindex $lines 0]] - perm tran
    list [llength $lines] [regsub {, Δ.*} [lindex $lines 0] {}] [regsub {, Δ.*} [lindex $lines 1] {}] \
        [expr {[lindex $lines 2] eq "day $perm $tran"}] [lindex $lines 3]
} -result {4 {fst test: day 1/2 simulated} {fst test: day 2/2 simulated} 1 {1 1}}

test fst-2.16 {a drawn run of one day, and a periodic run of two days, print no day line} -body {
    progress_run {
        ::nbti::run onebin $lumped 0 86400000 -progress "one day"
        ::nbti::run onebin {class periodic cycle 70 runs {1 30 0 40}} 0 172800000 -progress "periodic"
        puts done
    }
} -result {done}

test fst-2.17 {with -every the day lines carry the shifts of the boundaries at each day's end} -body {
    set lines [split [progress_run {
        set every [::nbti::run onebin $lumped 0 86460000 -every 60000 -progress "every"]
        foreach index {1439 1440} {
            puts [format "%#.4g %#.4g" {*}[lindex [dict get $every boundaries] $index]]
        }
    }] \n]
    lmap line [lrange $lines 0 1] expected [lrange $lines 2 3] {
        expr {[regexp {ΔVth_perm (\S+) mV, ΔVth_tran (\S+) mV} $line - perm tran] && "$perm $tran" eq $expected}
    }
} -result {1 1}

test fst-2.19 {a day line printed with no locale is UTF-8 on the console} -body {
    progress_run {} 
    set script [file join $::zd::builddir progress.tcl]
    set handle [open $script a]
    puts $handle {::nbti::run onebin $lumped 0 86460000 -progress "no locale"}
    close $handle
    set pipe [open [list | env -i PATH=$::env(PATH) [info nameofexecutable] $script] r]
    fconfigure $pipe -translation binary
    set bytes [read $pipe]
    close $pipe
    regexp {^no locale: day 1/2 simulated, \xce\x94Vth_perm \S+ mV, \xce\x94Vth_tran \S+ mV} $bytes
} -result 1

test fst-2.18 {an empty progress label is refused} -body {
    ::nbti::run $mapname {class periodic cycle 1 runs {1 1}} 0 60000 -progress {}
} -returnCodes error -result {-progress takes a label of 1 to 256 bytes}

# EXPANSION

test fst-3.1 {C and Tcl expansions of lumped descriptions give the same bits over 100,000 ms} -body {
    set results {}
    foreach {cellname missionname devicename} {
        ebufn_2 balanced X4
        ebufn_2 clock_10hz_25pct X4
        nand3_1 idle_low XPC
        inv_1 balanced XMP
    } {
        set waveform [waveform_of $cellname $missionname $devicename]
        set tcl [::zd::waveform::bits $waveform 0 60000][::zd::waveform::bits $waveform 60000 40000]
        set c [::nbti::expand $waveform 0 100000]
        lappend results [dict get $waveform class] [expr {$tcl eq $c}] [string length $c]
    }
    ::zd::waveform::forget
    set results
} -result {lumped 1 100000 lumped 1 100000 lumped 1 100000 lumped 1 100000}

test fst-3.2 {C and Tcl expansions agree from a later start} -body {
    set waveform [waveform_of ebufn_2 clock_10hz_25pct X8]
    set start 86399000
    expr {[::zd::waveform::bits $waveform $start 5000] eq [::nbti::expand $waveform $start 5000]}
} -result 1

test fst-3.3 {a periodic waveform expands to its runs} -body {
    set waveform [waveform_of inv_1 clock_10hz_25pct XMP]
    set runs [::zd::waveform::expand $waveform 30 1000]
    set bits ""
    foreach {level length} $runs {
        append bits [string repeat $level $length]
    }
    expr {$bits eq [::nbti::expand $waveform 30 1000]}
} -result 1

# REFUSALS

test fst-4.1 {a waveform level other than 0 or 1 is refused} -body {
    ::nbti::run onebin {class periodic cycle 3 runs {1 1 2 2}} 0 10
} -returnCodes error -result {periodic waveform run 2 has level '2', where a level is 0 or 1}

test fst-4.2 {a zero or negative run length is refused} -body {
    list [catch {::nbti::run onebin {class periodic cycle 1 runs {1 1 0 0}} 0 10} first] $first \
        [catch {::nbti::run onebin {class periodic cycle 1 runs {1 -1 0 2}} 0 10} second] $second \
        [catch {::nbti::apply onebin {0 0} 1 0} third] $third
} -result {1 {periodic waveform run 2 has length '0' ms, which is not a positive whole number within its cycle of 1 ms} 1 {periodic waveform run 1 has length '-1' ms, which is not a positive whole number within its cycle of 1 ms} 1 {run length '0' ms is not a positive whole number}}

test fst-4.3 {runs that do not add up to the cycle are refused} -body {
    ::nbti::run onebin {class periodic cycle 5 runs {1 2 0 2}} 0 10
} -returnCodes error -result {periodic waveform runs add up to 4 ms, not its cycle of 5 ms}

test fst-4.4 {a lumped waveform one millisecond past a week is refused, and one ending on the week runs} -body {
    set waveform [waveform_of inv_1 balanced XMP]
    set week 604800000
    list [catch {::nbti::run onebin $waveform [expr {$week - 1000}] 1001} message] $message \
        [catch {::nbti::run onebin $waveform [expr {$week - 1000}] 1000}]
} -result {1 {a lumped waveform to 604800001 ms is longer than one week (604800000 ms), and the full switching-trap engine draws every millisecond of it; the phase-space engine serves longer missions} 0}

test fst-4.5 {an apply level other than 0 or 1 is refused} -body {
    ::nbti::apply onebin {0 0} 2 5
} -returnCodes error -result {level '2' is neither 0 nor 1}

test fst-4.6 {an occupancy of the wrong length or outside 0 to 1 is refused} -body {
    list [catch {::nbti::apply onebin {0 0 0} 1 5} first] $first [catch {::nbti::apply onebin {0 1.5} 1 5} second] $second
} -result {1 {an occupancy of this map holds 2 values} 1 {occupancy value 2, '1.5', is not a number from 0 to 1}}

test fst-4.7 {an unknown waveform class and a lumped source of unknown kind are refused} -body {
    list [catch {::nbti::run onebin {class random} 0 10} first] $first \
        [catch {::nbti::run onebin {class lumped seed 1 cycle 1 variables A truth {1 0} sources {A {kind noisy}}} 0 10} second] $second
} -result {1 {waveform class 'random' is not periodic, lumped or markov} 1 {source A is of kind 'noisy', not lumped, periodic or constant}}

test fst-4.16 {lengths that wrap past 2^63 and a start or duration near it are refused} -body {
    set big [expr {2**62}]
    list [catch {::nbti::run onebin [list class periodic cycle 4 runs [list 1 $big 0 $big 1 $big 0 $big 1 4]] 0 40} first] $first \
        [catch {::nbti::run onebin [waveform_of inv_1 balanced XMP] 1 9223372036854775807} second] $second
} -result {1 {periodic waveform run 1 has length '4611686018427387904' ms, which is not a positive whole number within its cycle of 4 ms} 1 {start and duration must each be below 2^62 ms}}

test fst-4.17 {a periodic source whose high time wraps, or a cycle past 2^30 ms, is refused} -body {
    set waveform {class lumped seed 1 cycle 8 variables A truth {0 1} sources {A {kind periodic cycle 8 periods 4 high 4611686018427387904}}}
    set long {class lumped seed 1 cycle 1 variables A truth {0 1} sources {A {kind periodic cycle 1073741824 periods 1 high 1}}}
    list [catch {::nbti::expand $waveform 0 16} first] $first [catch {::nbti::expand $long 0 16} second] $second
} -result {1 {source A has 4 periods of 4611686018427387904 ms high in a cycle of 8 ms} 1 {source A has a cycle of 1073741824 ms, where at most 2^30 - 1 is taken}}

test fst-4.18 {a seed with a leading zero and a source that no variable names are refused} -body {
    list [catch {::nbti::expand {class lumped seed 010 cycle 1 variables A truth {0 1} sources {A {kind lumped probability 0.5 stream 0}}} 0 8} first] $first \
        [catch {::nbti::expand {class lumped seed 1 cycle 1 variables A truth {0 1} sources {A {kind lumped probability 0.5 stream 0} Z {kind constant level 1}}} 0 8} second] $second
} -result {1 {seed '010' is not a whole number below 2^64} 1 {lumped waveform has 2 sources for 1 variables}}

test fst-4.19 {the Tcl expansion follows the variables, not the order of the sources} -body {
    set waveform {class lumped seed 1 cycle 1 variables {A B} truth {0 0 1 0} sources {B {kind constant level 0} A {kind constant level 1}}}
    list [::zd::waveform::bits $waveform 0 10] [::nbti::expand $waveform 0 10]
} -result {1111111111 1111111111}

test fst-4.8 {a map that is not loaded is refused} -body {
    ::nbti::run nomap {class periodic cycle 1 runs {1 1}} 0 10
} -returnCodes error -result {no trap map 'nomap' is loaded}

# Map files written from the loaded one with one change.
proc map_variant {name edit} {
    set text [read_text [::zd::fst::map_path]]
    set path [file join [file dirname [::zd::fst::map_path]] $name]
    set handle [open $path w]
    puts -nonewline $handle [apply [list text $edit] $text]
    close $handle
    return $path
}

test fst-4.9 {a missing map file is refused} -body {
    ::zd::fst::read_map [file join $root build tests fst nomap.txt]
} -returnCodes error -match glob -result {trap map '*nomap.txt' does not exist}

test fst-4.10 {a garbled amplitude is refused with its line} -body {
    set path [map_variant garbled.txt {regsub {(\ntransient 3 \S+) \S+} $text {\1 0.0x1}}]
    ::zd::fst::read_map $path
} -returnCodes error -match glob -result {trap map *garbled.txt line 18: '0.0x1' is not a number}

test fst-4.10b {an amplitude past the largest double is refused as not finite with its line} -body {
    set path [map_variant overflow.txt {regsub {(\ntransient 3 \S+) \S+} $text {\1 1e400}}]
    ::zd::fst::read_map $path
} -returnCodes error -match glob -result {trap map *overflow.txt line 18: '1e400' is not a finite number: it lies past the largest double, 1.797e308}

test fst-4.11 {a map cut short is refused} -body {
    set path [map_variant cut.txt {string range $text 0 [expr {[string first "\ntransient 40 " $text] - 1}]}]
    ::zd::fst::read_map $path
} -returnCodes error -match glob -result {trap map *cut.txt has no end line, so it is cut short}

test fst-4.12 {a missing transient row is refused} -body {
    set path [map_variant row.txt {regsub {\ntransient 20 [^\n]*} $text {}}]
    ::zd::fst::read_map $path
} -returnCodes error -match glob -result {trap map *row.txt line 35: transient row '21' where row 20 comes next}

test fst-4.13 {a negative amplitude and a short permanent line are refused} -body {
    set negative [map_variant negative.txt {regsub {(\npermanent \S+) \S+} $text {\1 -0.5}}]
    set short [map_variant short.txt {regsub {(\npermanent \S+) \S+} $text {\1}}]
    list [catch {::zd::fst::read_map $negative} first] [string match {trap map *negative.txt line 14: a negative amplitude, -0.5 mV} $first] \
        [catch {::zd::fst::read_map $short} second] [string match {*has 53 permanent bins, where its range holds 54} $second]
} -result {1 1 1 1}

test fst-4.14 {an unknown key is refused with its line} -body {
    set path [map_variant key.txt {string map {"\nper_decade" "\nbins_per_decade"} $text}]
    ::zd::fst::read_map $path
} -returnCodes error -match glob -result {trap map *key.txt line 12: unknown key 'bins_per_decade'}

test fst-4.20 {uneven transient rows are refused with the line} -body {
    set path [map_variant uneven.txt {regsub {(\ntransient 31 \S+)} [regsub {(\ntransient 30 \S+) \S+} $text {\1}] {\1 0.0}}]
    ::zd::fst::read_map $path
} -returnCodes error -match glob -result {trap map *uneven.txt line 45: transient row 30 holds 53 bins, where row 0 holds 54}

test fst-4.21 {a second line of one key is refused} -body {
    set path [map_variant twice.txt {string map [list "\nend" "\npermanent [lrepeat 54 0.0]\nend"] $text}]
    ::zd::fst::read_map $path
} -returnCodes error -match glob -result {trap map *twice.txt line 69: a second permanent line}

test fst-4.22 {a reversed range, a part bin and another corner are refused} -body {
    set reversed [map_variant reversed.txt {string map {"log10_range -6 12" "log10_range 12 -6" "per_decade 3" "per_decade -3"} $text}]
    set part [map_variant part.txt {string map {"per_decade 3" "per_decade 3.01"} $text}]
    set warm [map_variant warm.txt {string map {"corner 125.0 1.8" "corner 25.0 1.8"} $text}]
    lmap path [list $reversed $part $warm] {
        catch {::zd::fst::read_map $path} message
        regsub {^trap map \S+ } $message {}
    }
} -result {{has the range 12 to -6 at -3 bins a decade, where the range must rise and hold bins} {has 54.18 bins in its range, not a whole number} {is at 25.0 C and 1.8 V, where the engine ages at 125.0 C and 1.8 V}}

test fst-4.23 {a map file of an unknown map, or one whose emission differs from its map, is refused} -body {
    set unknown [map_variant unknown.txt {string map {"\nmap project" "\nmap flat"} $text}]
    set other [map_variant other.txt {string map {"\nemission marginal" "\nemission uniform"} $text}]
    list [catch {::zd::fst::read_map $unknown} one] $one [catch {::zd::fst::read_map $other} two] [regsub {^trap map \S+ } $two {}]
} -match glob -result {1 {trap map *unknown.txt line 3: 'flat' is not a trap map *} 1 {gives emission 'uniform' for the map project, which has emission 'marginal'}}

test fst-4.24 {numbers with leading zeros are read as decimal, and a format of 02 or an end line with words after it is refused} -body {
    set zeros [map_variant zeros.txt {string map {"per_decade 3" "per_decade 03" "corner 125.0 1.8" "corner 0125.0 01.8"} $text}]
    set format [map_variant format.txt {regsub {\nformat (\S+)} $text "\nformat 0\\1"}]
    set ended [map_variant ended.txt {regsub {\nend\s*$} $text "\nend garbage\n"}]
    set digest [dict get [::zd::fst::current_map] digest]
    set map [::zd::fst::read_map $zeros]
    list [dict get $map per_decade] [dict get $map corner] [expr {[dict get $map digest] eq $digest}] \
        [catch {::zd::fst::read_map $format} one] [regsub {^trap map \S+ } $one {}] \
        [catch {::zd::fst::read_map $ended} two] [regsub {^trap map \S+ } $two {}]
} -match glob -result {3 {125.0 1.8} 1 1 {is of format 02, where 2 is read} 1 {line *: the end line has words after it}}

test fst-4.15 {a missing extension is named with the command that builds it} -body {
    set child [interp create]
    $child eval [list lappend auto_path [file join $root lib]]
    $child eval {package require zulu_drift}
    $child eval {proc ::zd::fst::library_path {} {return /nonexistent/libnbti.so}}
    set code [catch {$child eval ::zd::fst::require_engine} message]
    interp delete $child
    list $code $message
} -result {1 {the NBTI extension /nonexistent/libnbti.so is not built (make nbti builds it)}}

# AGE_CELL

test fst-5.1 {age_cell gives each device the engine's run of its own waveform} -body {
    set rows [age_cell inv_1 -mission clock_10hz_25pct -engine fst]
    set row [lindex $rows 0]
    set direct [::nbti::run $mapname [waveform_of inv_1 clock_10hz_25pct XMP] 0 315360000000 -track 60000]
    list [dict get $row device] [dict get $row class] \
        [expr {[dict get $row permanent] == [dict get $direct permanent]}] \
        [expr {[dict get $row transient] == [dict get $direct transient]}] \
        [expr {[dict get $row peak] == [dict get $direct peak]}] \
        [expr {[dict get $row peak] >= [dict get $row total] && [dict get $row total] > 10.0}]
} -result {XMP periodic 1 1 1 1}

test fst-5.2 {a lumped ten-year mission is refused before any run, with its error code} -body {
    set code [catch {age_cell nand3_1 -mission balanced -engine fst} message options]
    list $code [dict get $options -errorcode] $message \
        [file exists [file join $root build tests fst ageing nand3_1 balanced.fst.csv]]
} -result {1 {ZD FST LUMPED_TOO_LONG} {nand3_1 under balanced: XPA, XPB, XPC have a lumped waveform, and the mission's 10y (315360000000 ms) is longer than one week (604800000 ms), as far as the full switching-trap engine draws lumped milliseconds; the phase-space engine serves longer missions} 0}

test fst-5.3 {a mission at another temperature is refused} -body {
    define_mission warm -duration 1h -temperature 25 -default_probability 0.5
    age_cell inv_1 -mission warm -engine fst
} -returnCodes error -result {mission warm is at 25.0 C, and the trap map is defined at 125.0 C only}

test fst-5.5 {a device that is never stressed gets zero} -body {
    set saved [dict get $::zd::discovered inv_1]
    dict set ::zd::discovered inv_1 stress XNEVER [dict create variables A truth {0 0} function 0 states {}]
    set rows [age_cell inv_1 -mission clock_10hz_25pct -engine fst]
    dict set ::zd::discovered inv_1 $saved
    set row [lindex $rows end]
    list [dict get $row device] [dict get $row class] [dict get $row permanent] [dict get $row transient] [dict get $row peak]
} -result {XNEVER never 0.0 0.0 0.0}

test fst-5.6 {age_cell writes one line per device} -body {
    age_cell nand3_1 -mission clock_10hz_25pct -engine fst
    split [string trim [read_text [file join $root build tests fst ageing nand3_1 clock_10hz_25pct.fst.csv]]] \n
} -match glob -result {device,class,permanent_mV,transient_mV,total_mV,last_minute_peak_mV XPA,periodic,* XPB,periodic,* XPC,periodic,*}

test fst-5.8 {a ten-year mission with A held at 0 runs on the full engine and gives the continuous-stress shift} -body {
    define_mission held_low -duration 10y -temperature 125 -probability {A 0} -seed 1
    define_mission held_high -duration 10y -temperature 125 -probability {A 1} -seed 1
    set low [lindex [age_cell inv_1 -mission held_low -engine fst] 0]
    set high [lindex [age_cell inv_1 -mission held_high -engine fst] 0]
    lassign [::zd::fst::continuous_shift [dict get $map tauc] [dict get $map transient] [dict get $map permanent] 315360000.0] perm tran
    list [dict get $low class] [expr {abs([dict get $low permanent] - $perm) <= 1e-9 * $perm}] \
        [expr {abs([dict get $low transient] - $tran) <= 1e-9 * $tran}] \
        [dict get $high class] [dict get $high total]
} -result {constant 1 1 constant 0.0}

test fst-5.7 {an unknown engine is refused} -body {
    age_cell inv_1 -mission clock_10hz_25pct -engine trap
} -returnCodes error -match glob -result {age_cell: -engine: 'trap' is neither psb nor fst*}

# REPORTS

test fst-6.1 {a refused mission is listed for the report with -list_refused} -body {
    set rows [age_cell nand3_1 -mission balanced -engine fst -list_refused]
    set path [write_ageing_report [file join $root build tests fst ageing.md] "tests/fst.test"]
    set text [read_text $path]
    list $rows [regexp {\| nand3_1 \| balanced \| 10y \| XPA, XPB, XPC \|} $text] \
        [regexp {\| nand3_1 \| clock_10hz_25pct \| XPB \| `!B` \| periodic \| [0-9.]+ \|} $text] \
        [regexp {trap map is synthetic, not measured data} $text]
} -result {{} 1 1 1}

test fst-6.2 {-list_refused does not hide another refusal} -body {
    age_cell inv_1 -mission warm -engine fst -list_refused
} -returnCodes error -result {mission warm is at 25.0 C, and the trap map is defined at 125.0 C only}

test fst-6.3 {an ageing report with nothing aged is refused} -body {
    set saved $::zd::aged
    set ::zd::aged {}
    set code [catch {write_ageing_report [file join $root build tests fst empty.md] "tests/fst.test"} message]
    set ::zd::aged $saved
    list $code $message [file exists [file join $root build tests fst empty.md]]
} -result {1 {no cell has been through age_cell} 0}

test fst-6.4 {the trap map report states that the maps are synthetic, gives each map's figures and draws a heat map of each} -body {
    set path [write_trap_map_report [file join $root build tests fst trap_map.md] "tests/fst.test"]
    set text [read_text $path]
    list [regexp {The trap maps are synthetic} $text] [regexp {\| figure \| project \| uniform_emission \| offset \|} $text] \
        [regexp {\| total shift after ten years of continuous stress \(mV\) \| 45.000 \(closed forms\), 45.000 \(engine\) \| 45.000} $text] \
        [regexp {\| permanent share of that shift \| 30.0% \| 30.0% \| 30.0% \|} $text] \
        [regexp {\| documents' description \| meets \| misses: [^|]* \(study map, exempt\) \| misses: } $text] \
        [lmap name {project uniform_emission offset} {expr {[file size [file join $root build tests fst trap_map_$name.png]] > 1000}}]
} -result {1 1 1 1 1 {1 1 1}}

::nbti::map delete onebin
::nbti::map delete slow
finish_tests
