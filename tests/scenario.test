set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

use_test_build $root scenario
::zd::fst::require_engine
set map [::zd::fst::current_map]
set mapname [dict get $map name]

proc chain {p1 relax} {
    return [dict get [::zd::scenario::markov $p1 $relax] waveform]
}

# SCENARIO CATALOGUE AND BUILDERS

test scenario-1.1 {the catalogue holds every scenario of the specification} -body {
    set groups {}
    foreach name [::zd::scenario::names] {
        dict incr groups [dict get [::zd::scenario::get $name] group]
    }
    set groups
} -result {first 3 frequency_duty 9 markov 10 quasi_frequency 10 tristate 6}

test scenario-1.2 {a scenario name that is not defined is refused, also by run_scenarios before any run} -body {
    list [catch {::zd::scenario::get nosuch} one] $one [catch {run_scenarios -scenarios {markov_p1_1_2 nosuch}} two] $two
} -match glob -result {1 {'nosuch' is not a scenario (scenarios: continuous, 30s_30s, worst_case, freq_1hz_10pct, *} 1 {run_scenarios: -scenarios: 'nosuch' is not a scenario *}}

test scenario-1.9 {one progress line a scenario run, counted against the runs planned} -setup {
    set saved $::zd::psb::results
} -body {
    run_scenarios -durations {1min 2min} -scenarios {continuous 30s_30s}
    return
} -cleanup {
    set ::zd::psb::results $saved
} -match regexp -output {^(psb phase space [^\n]*\n)*scenario 1/4 project continuous 1min: PSB [^\n]*\n(psb phase space [^\n]*\n)*scenario 2/4 project continuous 2min: PSB [^\n]*\n(psb phase space [^\n]*\n)*scenario 3/4 project 30s_30s 1min: PSB [^\n]*\nscenario 4/4 project 30s_30s 2min: PSB [^\n]*\n$}

test scenario-1.10 {a ten-year mission is refused before any scenario runs} -setup {
    load_cell inv_1
    source [file join $root missions balanced.tcl]
    set saved $::zd::psb::results
} -body {
    list [catch {run_scenarios -missions {inv_1 balanced}} message] $message
} -cleanup {
    set ::zd::psb::results $saved
} -output {} -result {1 {run_scenarios: mission balanced lasts 10y, where the study compares the engines over one day at most}}

test scenario-1.11 {-missions of a cell alone asks for CELL MISSION pairs, and an undefined mission or undiscovered cell is named, all before any run} -setup {
    load_cell inv_1
    source [file join $root missions balanced_1h.tcl]
} -body {
    lmap missions {{inv_1} {inv_1 nomission} {inv_9 balanced_1h}} {
        catch {run_scenarios -missions $missions} message
        lindex [split $message \n] 0
    }
} -output {} -match glob -result {{run_scenarios: -missions: 'inv_1' is not a list of CELL MISSION pairs} {run_scenarios: -missions: mission 'nomission' is not defined (define_mission defines it first; defined: *balanced_1h*)} {run_scenarios: -missions: cell inv_9 is not discovered (discover_arcs inv_9 first)}}

test scenario-1.12 {a repeated duration, in any unit, scenario or pair is refused before any run} -setup {
    load_cell inv_1
    source [file join $root missions balanced_1h.tcl]
} -body {
    lmap arguments {
        {-durations {1min 1min}}
        {-durations {1h 60min}}
        {-scenarios {continuous 30s_30s continuous}}
        {-missions {inv_1 balanced_1h inv_1 balanced_1h}}
    } {
        catch {run_scenarios {*}$arguments} message
        lindex [split $message \n] 0
    }
} -output {} -result {{run_scenarios: -durations: duration '1min' repeats '1min'} {run_scenarios: -durations: duration '60min' repeats '1h'} {run_scenarios: -scenarios: scenario 'continuous' is named twice} {run_scenarios: -missions: the pair inv_1 balanced_1h is named twice}}

test scenario-1.3 {the frequency and duty builder refuses a duty of 0 or 1 and takes one just inside} -body {
    list [catch {::zd::scenario::frequency_duty 1 0} zero] $zero \
        [catch {::zd::scenario::frequency_duty 1 1} one] $one \
        [dict get [::zd::scenario::frequency_duty 1 0.001] waveform runs] \
        [dict get [::zd::scenario::frequency_duty 1 0.999] waveform runs]
} -result {1 {duty '0' is not strictly between 0 and 1 (continuous stress and relaxation are their own scenarios)} 1 {duty '1' is not strictly between 0 and 1 (continuous stress and relaxation are their own scenarios)} {1 1 0 999} {1 999 0 1}}

test scenario-1.4 {the frequency and duty builder refuses what is not whole milliseconds} -body {
    list [catch {::zd::scenario::frequency_duty 300 0.5} one] $one [catch {::zd::scenario::frequency_duty 100 0.15} two] $two
} -result {1 {300 Hz at duty 0.5 is not whole milliseconds (a period of 3.3333333333333335 ms, 1.6666666666666667 ms stressed)} 1 {100 Hz at duty 0.15 is not whole milliseconds (a period of 10.0 ms, 1.5 ms stressed)}}

test scenario-1.5 {the Markov builder refuses a P1 of 0 or 1} -body {
    list [catch {::zd::scenario::markov {0 6} 0} zero] $zero [catch {::zd::scenario::markov {6 6} 100} one] $one \
        [catch {::zd::scenario::markov 1.0 0} two] $two [catch {::zd::scenario::markov {1 2} -5} three] $three
} -result {1 {P1 '0/6' is not strictly between 0 and 1 (continuous stress and the idle minute are their own classes)} 1 {P1 '6/6' is not strictly between 0 and 1 (continuous stress and the idle minute are their own classes)} 1 {P1 '1.0' is not strictly between 0 and 1 (continuous stress and the idle minute are their own classes)} 1 {added relaxation '-5' ms is not a whole number of at least 0}}

test scenario-1.6 {100 Hz at 10% duty holds exactly one stressed millisecond in every ten, in both expansions} -body {
    set waveform [dict get [::zd::scenario::get freq_100hz_10pct] waveform]
    set bits [::nbti::expand $waveform 0 60000]
    set wrong 0
    for {set start 0} {$start < 60000} {incr start 10} {
        if {[string range $bits $start [expr {$start + 9}]] ne "1000000000"} {
            incr wrong
        }
    }
    list $wrong [::zd::waveform::expand $waveform 0 60000] [llength [::zd::waveform::patterns $waveform]]
} -result [list 0 [concat {*}[lrepeat 6000 {1 1 0 9}]] 1]

test scenario-1.7 {the quasi-frequency references are the chains' mean runs; the 175 ms period steps over 7 minute patterns} -body {
    set result {}
    foreach name {quasi_p1_1_6 quasi_p1_2_3 quasi_p1_5_6_relax quasi_p1_2_3_relax} {
        set waveform [dict get [::zd::scenario::get $name] waveform]
        lappend result [dict get $waveform runs] [llength [::zd::waveform::patterns $waveform]]
    }
    set result
} -result {{1 50 0 250} 1 {1 50 0 25} 1 {1 50 0 110} 1 {1 50 0 125} 7}

test scenario-1.8 {the Markov chain's P01 follows from P1 and P10, and P1 and the quasi-frequency are re-derived from the mean runs} -body {
    set figures [::zd::scenario::defined [chain {2 3} 100]]
    list [format %.6g [dict get [chain {2 3} 0] p01]] [format %.6g [dict get $figures p1]] \
        [format %.6g [dict get $figures frequency]] [dict get $figures on_ms] [dict get $figures off_ms]
} -result {0.04 0.285714 5.71429 50.0 125.0}

# THE CHAIN

test scenario-2.1 {the extension and Tcl expand a chain to the same bits, from ms 0 and later, with and without the added relaxation and a gate} -body {
    set plain [chain {1 3} 0]
    set relaxed [chain {2 3} 100]
    set gated [dict merge $plain {gate 0110}]
    list [expr {[::nbti::expand $plain 0 3000] eq [::zd::scenario::chain_bits $plain 0 3000]}] \
        [expr {[::nbti::expand $relaxed 9000 3000] eq [::zd::scenario::chain_bits $relaxed 9000 3000]}] \
        [expr {[::nbti::expand $gated 58500 3000] eq [::zd::scenario::chain_bits $gated 58500 3000]}] \
        [string first 1 [::nbti::expand $gated 0 60000]] [expr {[string first 1 [::nbti::expand $gated 60000 3000]] >= 0}]
} -result {1 1 1 -1 1}

proc counted_check {waveform} {
    return [lindex [::zd::scenario::check_chain $waveform [::zd::scenario::counted $waveform 0 1000000]] 0]
}

test scenario-2.2 {over 1e6 ms the counted P1 and mean on-time lie within four standard deviations of their definitions, at P1 = 1/6 and 5/6} -body {
    list [counted_check [chain {1 6} 0]] [counted_check [chain {5 6} 0]]
} -result {1 1}

test scenario-2.3 {a chain with P01 and P10 swapped fails that check} -body {
    set result {}
    foreach p1 {{1 6} {5 6}} {
        set waveform [chain $p1 0]
        set swapped [dict merge $waveform [list p10 [dict get $waveform p01] p01 [dict get $waveform p10]]]
        lappend result [lindex [::zd::scenario::check_chain $waveform [::zd::scenario::counted $swapped 0 1000000]] 0]
    }
    set result
} -result {0 0}

test scenario-2.4 {the check picks up a deviation just past four standard deviations in either figure} -body {
    set waveform [chain {1 2} 0]
    set sigma [expr {sqrt(0.25 / 1e6 * (1.96 / 0.04))}]
    set on_sigma [expr {sqrt(0.98 / 0.0004 / 10000)}]
    set good [dict create ms 1000000 on_runs 10000 p1 0.5 on_ms 50.0]
    list [lindex [::zd::scenario::check_chain $waveform [dict replace $good p1 [expr {0.5 + 3.99 * $sigma}]]] 0] \
        [lindex [::zd::scenario::check_chain $waveform [dict replace $good p1 [expr {0.5 - 4.01 * $sigma}]]] 0] \
        [lindex [::zd::scenario::check_chain $waveform [dict replace $good on_ms [expr {50 - 3.99 * $on_sigma}]]] 0] \
        [lindex [::zd::scenario::check_chain $waveform [dict replace $good on_ms [expr {50 + 4.01 * $on_sigma}]]] 0]
} -result {1 0 1 0}

test scenario-2.5 {every added relaxation run is exactly 100 ms longer than the chain's own off run} -body {
    set states [::zd::scenario::chain_states [chain {2 3} 100] 0 20000]
    # runs of off: added states (2 and up) then the chain's own (0)
    set runs [regexp -all -inline {[a-z]+} [string map {1 " "} [join [lmap state $states {
        expr {$state == 1 ? 1 : ($state >= 2 ? "a" : "o")}}] ""]]]
    set shapes {}
    foreach run [lrange $runs 1 end-1] {
        dict incr shapes [regexp {^a{100}o+$} $run]
    }
    list [dict keys $shapes] [expr {[dict get $shapes 1] > 50}]
} -result {1 1}

test scenario-2.6 {a chain carried over from one run to the next ages a bin as one run does} -body {
    set waveform [chain {2 3} 100]
    set whole [::nbti::run $mapname $waveform 0 120000]
    set first [::nbti::run $mapname $waveform 0 60000]
    set second [::nbti::run $mapname $waveform 60000 60000 -occupancy [dict get $first occupancy] -chain [dict get $first chain]]
    set replayed [::nbti::run $mapname $waveform 60000 60000 -occupancy [dict get $first occupancy]]
    list [expr {[dict get $second chain] == [dict get $whole chain]}] \
        [expr {abs([dict get $second transient] - [dict get $whole transient]) < 1e-12}] \
        [expr {[dict get $replayed transient] == [dict get $second transient]}]
} -result {1 1 1}

test scenario-2.7 {a Markov waveform with a bad field, a short gate or a stray chain state is refused} -body {
    set good [chain {1 2} 0]
    set result {}
    foreach {key value} {p10 0 p01 1.5 relax -1 gate 01x} {
        catch {::nbti::expand [dict replace $good $key $value] 0 10} message
        lappend result $message
    }
    catch {::nbti::run $mapname [dict replace $good gate 01] 60000 60001} message
    lappend result $message
    catch {::nbti::run $mapname {class periodic cycle 10 runs {1 5 0 5}} 10 10 -chain 1} message
    lappend result $message
    catch {::nbti::run $mapname $good 10 10 -chain 3} message
    lappend result $message
} -result {{Markov waveform has p10 '0', which is not a probability strictly between 0 and 1} {Markov waveform has p01 '1.5', which is not a probability strictly between 0 and 1} {Markov waveform has relax '-1', which is not a whole number of at least 0} {Markov waveform gate is not a string of 0 and 1, one a minute} {the Markov waveform's gate holds 2 minutes, and ms 120000 is past them} {-chain 1 is not a state of this waveform at ms 9} {-chain 3 is not a state of this waveform at ms 9}}

test scenario-2.8 {power gating ends in the minute state that the scenario names, and draws the minutes before it} -body {
    set result {}
    foreach name {tristate_switch_0_1_active tristate_switch_0_1_idle tristate_switch_0_5_active tristate_switch_0_5_idle} {
        set gate [dict get [lindex [::zd::scenario::plan $name 60] 0] gate]
        lappend result [string length $gate] [string index $gate end] [string range $gate 0 end-1]
    }
    lassign $result - - drawn_a - - drawn_b
    list [lmap {length last drawn} $result {list $length $last}] [expr {$drawn_a eq $drawn_b}] \
        [expr {[string first 0 $drawn_a] >= 0 && [string first 1 $drawn_a] >= 0}]
} -result {{{60 1} {60 0} {60 1} {60 0}} 1 1}

test scenario-2.9 {the counted quasi-frequency of a Markov scenario lies near its definition and far from half or twice it} -body {
    set waveform [chain {1 2} 0]
    set counted [::zd::scenario::counted $waveform 0 10000000]
    set ratio [expr {[dict get $counted frequency] / [dict get [::zd::scenario::defined $waveform] frequency]}]
    list [expr {abs($ratio - 1.0) < 0.02}] [dict get [::zd::scenario::defined $waveform] frequency]
} -result {1 10.0}

test scenario-2.10 {counting refuses a waveform with no run of one level} -body {
    ::zd::scenario::counted {class periodic cycle 10 runs {1 10}} 0 100
} -returnCodes error -result {the waveform holds no off run in 100 ms, so no mean can be counted}

# EXPECTED ONE-MINUTE STEP

::nbti::map create onebin {30.0} {300.0} {1.0} {1.0}

# Mean step a P + b of COUNT seeded minutes on the one-bin map, with the
# standard error of each mean.
proc seeded_step {waveform count} {
    set chain {}
    set as {}
    set bs {}
    for {set minute 0} {$minute < $count} {incr minute} {
        set options {}
        if {$chain ne ""} {
            set options [list -chain $chain]
        }
        set low [::nbti::run onebin $waveform [expr {$minute * 60000}] 60000 -occupancy {0 0} {*}$options]
        set high [::nbti::run onebin $waveform [expr {$minute * 60000}] 60000 -occupancy {1 1} {*}$options]
        set chain [dict get $high chain]
        set b [lindex [dict get $low occupancy] 0]
        lappend bs $b
        lappend as [expr {[lindex [dict get $high occupancy] 0] - $b}]
    }
    set result {}
    foreach values [list $as $bs] {
        set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
        set square 0.0
        foreach value $values {
            set square [expr {$square + ($value - $mean) ** 2}]
        }
        lappend result $mean [expr {sqrt($square / ($count - 1) / $count)}]
    }
    return $result
}

proc expected_step {waveform} {
    ::nbti::pattern markov expected onebin [dict get $waveform p10] [dict get $waveform p01] [dict get $waveform relax]
    set b [lindex [::nbti::pattern apply expected onebin {0 0}] 0]
    return [list [expr {[lindex [::nbti::pattern apply expected onebin {1 1}] 0] - $b}] $b]
}

test scenario-3.1 {the expected one-minute step lies within four standard errors of the mean of 1,000 seeded minutes, at P1 = 1/6 with and without the added relaxation} -body {
    set result {}
    foreach relax {0 100} {
        set waveform [chain {1 6} $relax]
        lassign [expected_step $waveform] a b
        lassign [seeded_step $waveform 1000] mean_a error_a mean_b error_b
        lappend result [expr {abs($a - $mean_a) < 4 * $error_a}] [expr {abs($b - $mean_b) < 4 * $error_b}] \
            [expr {$error_b < 0.01 * $b}]
    }
    set result
} -result {1 1 1 1 1 1}

test scenario-3.2 {the expected step tells P1 = 1/6 from 5/6, and the added relaxation from none} -body {
    lassign [expected_step [chain {1 6} 0]] a_low b_low
    lassign [expected_step [chain {5 6} 0]] a_high b_high
    lassign [expected_step [chain {1 6} 100]] a_relax b_relax
    list [expr {$b_high > 3 * $b_low}] [expr {$b_relax < 0.8 * $b_low && $b_relax > 0.6 * $b_low}] [expr {$a_high < $a_low}]
} -result {1 1 1}

test scenario-3.3 {the duty of every expected Markov minute is P1 re-derived from the mean runs, to rounding} -body {
    set worst 0.0
    foreach name [::zd::scenario::names] {
        set scenario [::zd::scenario::get $name]
        if {[dict get $scenario kind] ne "markov"} {
            continue
        }
        set waveform [dict get $scenario waveform]
        set stressed [::nbti::pattern markov duty onebin [dict get $waveform p10] [dict get $waveform p01] [dict get $waveform relax]]
        set worst [expr {max($worst, abs($stressed / 60000.0 - [dict get [::zd::scenario::defined $waveform] p1]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test scenario-3.4 {a Markov minute with bad chances or relaxation is refused} -body {
    list [catch {::nbti::pattern markov bad onebin 0 0.5 0} one] $one [catch {::nbti::pattern markov bad onebin 0.5 0.5 60000} two] $two
} -result {1 {Markov step chances '0' and '0.5' are not both strictly between 0 and 1} 1 {added relaxation '60000' ms is not a whole number from 0 to 59999}}

# SECOND CALCULATION
# FST after 1 hour of a square wave against the closed form of its periods
# of each bin's one-period affine map: ON s of stress, P -> a_s P + (1 - a_s),
# then OFF s of relaxation, P -> a_r P, from P = 0.

proc geometric_transient {study on off periods} {
    set tauc [dict get $study tauc]
    set bins [dict get $study bins]
    set sum 0.0
    foreach capture $tauc row [lsearch -all $tauc *] {
        set stress [expr {exp(-$on / $capture)}]
        foreach emission $tauc column [lsearch -all $tauc *] {
            set relax [expr {exp(-$off / $emission)}]
            set scale [expr {$relax * $stress}]
            set offset [expr {$relax * (1.0 - $stress)}]
            set held [expr {$scale == 1.0 ? $periods * $offset : $offset * (1.0 - $scale ** $periods) / (1.0 - $scale)}]
            set sum [expr {$sum + [lindex [dict get $study transient] [expr {$row * $bins + $column}]] * $held}]
        }
    }
    return $sum
}

test scenario-4.1 {FST's transient shift after 1 hour at 100 Hz and 50% duty equals the geometric series over the map's bins} -body {
    set sum [geometric_transient $map 0.005 0.005 360000]
    set fst [::nbti::run $mapname [dict get [::zd::scenario::get freq_100hz_50pct] waveform] 0 3600000]
    list [expr {abs([dict get $fst transient] - $sum) < 1e-6 * $sum}] [expr {$sum > 0.1}]
} -result {1 1}

# The trap map report's 10 Hz ratio (ΔVth_tran after 1 hour at 10 Hz and
# 50% duty over continuous stress) against the same series over the
# continuous-stress closed form, on the project's map.
test scenario-4.2 {the map report's 10 Hz 50% ratio equals the geometric series over the continuous closed form} -body {
    set series [geometric_transient $map 0.05 0.05 36000]
    lassign [::zd::fst::continuous_shift [dict get $map tauc] [dict get $map transient] [dict get $map permanent] 3600.0] - continuous
    set ratio [dict get $map description clock_10hz_ratio]
    list [expr {abs($ratio - $series / $continuous) < 1e-6 * $ratio}] [expr {$ratio > 0.5 && $ratio < 0.95}]
} -result {1 1}

# H READ A SECOND WAY

test scenario-5.1 {H read from FST's band width agrees with the extension's H} -body {
    set worst 0.0
    foreach name {30s_30s markov_p1_2_3_relax} {
        foreach row [::zd::psb::fst_boundaries [lindex [::zd::scenario::plan $name 20] 0] 20] {
            set worst [expr {max($worst, abs([::zd::psb::healability_of_band [lindex $row 3]] - [lindex $row 2]))}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test scenario-5.2 {no H at a band of one bin or less, H above it, and a garbled band refused} -body {
    set bin [expr {1.0 / [dict get $map per_decade]}]
    list [::zd::psb::healability_of_band $bin] [expr {[::zd::psb::healability_of_band [expr {$bin + 1e-6}]] >= 0}] \
        [expr {[::zd::psb::healability_of_band 5.0] > [::zd::psb::healability_of_band 4.0]}] \
        [catch {::zd::psb::healability_of_band x} message] $message
} -result {0.0 1 1 1 {band width 'x' is not a number of at least 0 decades}}

test scenario-5.3 {the worst H error is the larger in magnitude, in either order, and a boundary without a band is refused} -body {
    set band [::zd::psb::healability_of_band 3.0]
    set fst [list {0 1 0 3.0} {0 1 0 3.0}]
    list [::zd::psb::healability_error $fst [list [list 0 1 [expr {$band + 1}]] [list 0 1 [expr {$band - 2}]]]] \
        [::zd::psb::healability_error $fst [list [list 0 1 [expr {$band - 2}]] [list 0 1 [expr {$band + 1}]]]] \
        [catch {::zd::psb::healability_error {{0 1 0}} {{0 1 0}}} message] $message
} -result {{-2.0 2} {-2.0 1} 1 {boundary 1 holds no band width or H}}

# LAST-HOUR FIGURES

test scenario-5.4 {the last-hour figures are FST's least, mean and largest and PSB's mean over the last boundaries, against a hand calculation} -body {
    set outcome [dict create fst {{0 9.0} {0 2.0} {0 4.0} {0 1.0}} psb {{0 9.0} {0 3.0} {0 3.0} {0 3.0}}]
    set reversed [dict create fst {{0 9.0} {0 1.0} {0 4.0} {0 2.0}} psb {{0 9.0} {0 3.0} {0 3.0} {0 3.0}} \
                      expected {{0 9.0} {0 1.0} {0 2.0} {0 1.0}}]
    set result {}
    foreach case [list $outcome $reversed] {
        set figures [::zd::psb::last_figures $case 3]
        lappend result [dict get $figures fst_least] [dict get $figures fst_mean] [dict get $figures fst_largest] \
            [dict get $figures psb_mean] [format %.4f [dict get $figures error]]
    }
    lappend result [format %.4f [dict get $figures expected_mean]] [format %.4f [dict get $figures expected_error]]
} -result {1.0 2.3333333333333335 4.0 3.0 28.5714 1.0 2.3333333333333335 4.0 3.0 28.5714 1.3333 -42.8571}

test scenario-5.5 {the last-hour figures refuse boundaries of unequal count or a mean of no shift} -body {
    list [catch {::zd::psb::last_figures [dict create fst {{0 1.0}} psb {}]} one] $one \
        [catch {::zd::psb::last_figures [dict create fst {{0 0.0}} psb {{0 1.0}}]} two] $two \
        [catch {::zd::psb::last_figures [dict create fst {{0 1.0}} psb {{0 1.0}} expected {}]} three] $three
} -result {1 {the engines give 1 and 0 boundaries, where both need the same count above 0} 1 {the full engine's mean transient shift is 0.0 mV, so no relative error can be taken} 1 {the expected minutes give 0 boundaries, where the full engine gives 1}}

test scenario-5.6 {the expected minutes applied to the whole occupancy at one boundary equal the extension's own expected step} -body {
    lassign [::zd::scenario::plan markov_p1_2_3_relax 2] waveform patterns
    set rows [::zd::psb::expected_boundaries $patterns 2]
    set pattern [lindex $patterns 0]
    ::nbti::pattern markov again $mapname {*}[lrange $pattern 1 end]
    set bins [dict get $map bins]
    set occupancy [lrepeat [expr {$bins * $bins + $bins}] 0.0]
    set occupancy [::nbti::pattern apply again $mapname [::nbti::pattern apply again $mapname $occupancy]]
    list [llength $rows] [expr {[lindex $rows 1] eq [::nbti::shift $mapname $occupancy]}]
} -result {2 1}

# THE H-ZERO CASE
# Listed miss (signoff/pending, zulu-drift:faults:h_zero): on the 1 hour
# Markov case at P1 = 2/3 with 0.1 s added relaxation the unfaulted PSB is
# already off FST by far more than 5% on ΔVth_tran and off FST's H by more
# than the band of tests/faults/h_zero.test, because FST's seeded chain
# leaves the fast bins full or empty at each boundary and the expected
# minute leaves them part full. The case holds the miss as measured; it
# fails once the miss is mended, and the pending row goes with it.

test scenario-6.1 {listed miss: the unfaulted PSB misses the H bound of the H-zero case} -body {
    set outcome [dict get [run_scenarios -durations 1h -scenarios markov_p1_2_3_relax] markov_p1_2_3_relax 1h]
    lassign [dict get $outcome transient_error] transient minute
    lassign [dict get $outcome healability_error] healability h_minute
    list [format %+.1f $transient] $minute [format %+.1f $healability] $h_minute
} -result {-3.0 43 +4.1 60}

# ENSEMBLES

test scenario-6.2 {the chains of an ensemble differ only in the chain's seed, and every power-gating run keeps the gate of seed 1} -body {
    lassign [::zd::scenario::plan tristate_switch_0_3_active 30] gated
    set members [::zd::psb::ensemble_waveforms $gated]
    set gates [lsort -unique [lmap member $members {dict get $member gate}]]
    set seeds [lmap member $members {dict get $member seed}]
    set rest [lsort -unique [lmap member $members {dict remove $member seed}]]
    set active [expr {[string first 1 [dict get $gated gate]] * 60000}]
    set bits [lsort -unique [lmap member [lrange $members 0 3] {::nbti::expand $member $active 60000}]]
    list [llength $members] [expr {$gates eq [list [dict get $gated gate]]}] [lrange $seeds 0 2] [lindex $seeds end] \
        [llength $rest] [llength $bits] [catch {::zd::psb::ensemble_waveforms {class periodic cycle 2 runs {1 1}}} message] $message
} -result {16 1 {1 2 3} 16 1 4 1 {a periodic waveform draws nothing, so it has no ensemble}}

test scenario-6.3 {the ensemble's seed-1 chain gives the shifts of the run minute by minute} -body {
    lassign [::zd::scenario::plan markov_p1_1_3_relax 5] waveform
    set runs [::zd::psb::ensemble $waveform 5]
    set stepped [lmap row [::zd::psb::fst_boundaries $waveform 5] {lrange $row 0 1}]
    set worst 0.0
    foreach want [concat {*}$stepped] got [concat {*}[lindex $runs 0]] {
        set worst [expr {max($worst, abs($want - $got) / $want)}]
    }
    list [llength $runs] [llength [lindex $runs 0]] [expr {$worst < 1e-12}] [expr {[lindex $runs 0] ne [lindex $runs 1]}]
} -result {16 5 1 1}

test scenario-6.4 {the ensemble's mean and standard deviation against a hand calculation, with a ragged or single run refused} -body {
    lassign [::zd::psb::ensemble_figures {{{1.0 2.0} {1.0 4.0}} {{3.0 4.0} {1.0 8.0}} {{2.0 6.0} {1.0 6.0}}}] mean deviation
    list $mean $deviation \
        [catch {::zd::psb::ensemble_figures {{{1 2} {1 4}} {{1 2}}}} one] $one \
        [catch {::zd::psb::ensemble_figures {{{1 2}}}} two] $two
} -result {{{2.0 4.0} {1.0 6.0}} {2.0 2.0} 1 {the ensemble's runs give 1 and 2 boundaries, where all need the same count above 0} 1 {an ensemble of 1 runs has no spread; two or more are needed}}

# A compared run with its worst errors against seed 1 and, where given,
# against the mean.
proc judged_run {transient permanent {mean {}} {mean_permanent 0.0}} {
    set run [dict create fst {{1.0 1.0 0 0}} transient_error [list $transient 1] permanent_error [list $permanent 1]]
    if {$mean ne ""} {
        dict set run mean_transient_error [list $mean 1]
        dict set run mean_permanent_error [list $mean_permanent 1]
    }
    return $run
}

test scenario-6.5 {a run meets only when both comparisons meet, and a seed-1 miss that the mean meets is chain spread, each just past a limit} -body {
    lmap run [list [judged_run 5.0 0.1] [judged_run -5.0001 0.0] [judged_run 1.0 0.1001] \
                  [judged_run 5.0 0.0 -5.0] [judged_run 5.0001 0.0 5.0] [judged_run -6.0 0.0 1.0 0.1] \
                  [judged_run 1.0 0.0 5.0001] [judged_run 1.0 0.0 1.0 -0.1001] [judged_run 9.0 0.0 9.0]] {
        ::zd::psb::verdict $run
    }
} -result {meets miss miss meets {miss (chain spread)} {miss (chain spread)} miss miss miss}

test scenario-6.6 {the end error is PSB against FST at the last boundary, and a zero FST shift there is refused} -body {
    list [::zd::psb::end_error {{1 2.0} {1 4.0}} {{1 1.0} {1 5.0}}] \
        [::zd::psb::end_error {{1 4.0} {1 2.0}} {{1 5.0} {1 1.0}}] \
        [catch {::zd::psb::end_error {{1 1.0} {1 0.0}} {{1 1.0} {1 1.0}}} one] $one \
        [catch {::zd::psb::end_error {{1 1.0}} {}} two] $two
} -result {25.0 -50.0 1 {the full engine's transient shift is 0.0 mV at the end, so no relative error can be taken} 1 {the engines give 1 and 0 boundaries, where both need the same count above 0}}

test scenario-6.7 {the chains' deviation at the worst mean error and the largest, in % of the mean, in either order} -body {
    set run [dict create ensemble_mean {{1.0 2.0} {1.0 4.0} {1.0 5.0}} ensemble_deviation {0.2 0.2 1.0} mean_transient_error {3.0 2}]
    set first [::zd::report::ensemble_spread $run]
    set run [dict create ensemble_mean {{1.0 5.0} {1.0 4.0} {1.0 2.0}} ensemble_deviation {1.0 0.2 0.2} mean_transient_error {3.0 2}]
    list $first [::zd::report::ensemble_spread $run] \
        [catch {::zd::report::ensemble_spread [dict create ensemble_mean {{1 2}} ensemble_deviation {} mean_transient_error {1 1}]} message] $message
} -result {{at_worst 5.0 largest {20.0 3}} {at_worst 5.0 largest {20.0 1}} 1 {the ensemble gives 1 means and 0 deviations, where both need the same count above 0}}

# THE REPORT

test scenario-7.1 {the scenario report holds every section, pairs a chain with its reference, and plots a mission whose name has spaces} -setup {
    set ::zd::psb::results {}
    load_cell inv_1
    define_mission period_short -duration 2min -temperature 125 -frequency {A 0.0125} -duty {A 0.5} -seed 1
} -body {
    run_scenarios -durations 2min -scenarios {markov_p1_1_2 quasi_p1_1_2} -missions {inv_1 period_short}
    set path [file join $::zd::builddir report scenarios.md]
    write_scenario_report $path test
    set text [read_text $path]
    set data [split [string trim [read_text [file join $::zd::builddir reports scenario_maps.dat]]] \n]
    list [regexp {## The project's map\n\n### Summary by group} $text] [regexp {\| markov_p1_1_2 \| 2min \| 50\.0, 50\.0, 0\.5000, 10\.000 \|[^\n]*\| [+-][0-9.]+% \|\n} $text] \
        [regexp {### Last hour of the random scenarios} $text] [regexp {\| inv_1 XMP period_short \| 2min \|} $text] \
        [regexp {### Ensembles of the random scenarios[^#]*\| markov_p1_1_2 \| 2min \| [+-][0-9.]+% \(\d\) \| [+-][0-9.]+% \(\d\) \|} $text] \
        [regexp {## Every scenario on the three maps} $text] \
        [lmap line $data {llength $line}] [lindex $data end 1] \
        [lsort [glob -tails -directory [file dirname $path] *.png]]
} -cleanup {
    set ::zd::psb::results {}
    dict unset ::zd::missions period_short
} -result {1 1 1 1 1 1 {3 3 3} inv_1_XMP_period_short {scenarios_maps.png scenarios_markov.png scenarios_mission.png scenarios_quasi_frequency.png}}

# A made-up run: FST and PSB end at the given shifts after two minutes,
# with the given worst errors.
proc made_up_run {group fst psb transient permanent} {
    return [dict create group $group title made-up minutes 2 patterns 1 \
                fst [list {1.0 1.0 0 0} [list {*}$fst 0 0]] psb [list {1.0 1.0 0} [list {*}$psb 0]] \
                clamps 0 largest_clamp 0 psb_seconds 0.0 fst_seconds 0.0 \
                transient_error [list $transient 2] permanent_error [list $permanent 2] healability_error {0.0 0} \
                grid_error {0.0 2} step_error {0.0 2} end_error $transient]
}

test scenario-7.2 {the chain against its reference and the summary by group against a hand calculation, with the two runs in either order} -setup {
    set saved $::zd::psb::results
} -body {
    set result {}
    foreach order {{markov_p1_1_2 quasi_p1_1_2} {quasi_p1_1_2 markov_p1_1_2}} {
        set ::zd::psb::results {}
        foreach name $order {
            if {$name eq "markov_p1_1_2"} {
                set run [made_up_run markov {1.0 2.0} {1.0 0.5} 7.0 0.01]
                dict set run defined [::zd::scenario::defined [chain {1 2} 0]]
                dict set run counted [dict create on_ms 50.5 off_ms 49.5 p1 0.505 frequency 10.0]
                dict set run stressed 0.5
                dict set run expected {{1.0 1.0} {1.0 2.5}}
            } else {
                set run [made_up_run quasi_frequency {1.0 1.0} {1.0 1.0} -3.0 0.0]
            }
            dict set ::zd::psb::results project $name 1h $run
        }
        set path [file join $::zd::builddir made_up scenarios.md]
        write_scenario_report $path test
        set text [read_text $path]
        regexp {\| markov_p1_1_2 \| 1h \|[^\n]*\| ([0-9.]+), ([0-9.]+) \| ([^ ]+) \| ([0-9.]+), ([0-9.]+) \| ([^ ]+) \|\n} $text -> fst_chain fst_ref fst_versus psb_chain psb_ref psb_versus
        regexp {\| Binary Markov \| ([^\n]*)\n} $text -> markov_summary
        regexp {\| Quasi-frequency references \| ([^\n]*)\n} $text -> quasi_summary
        regexp {\| markov_p1_1_2 \| 1h \| ([0-9., ]+) \| ([^\n]*)\n} [string range $text [string first "## Last hour" $text] end] -> fst_last last_row
        lappend result [list $fst_chain $fst_ref $fst_versus $psb_chain $psb_ref $psb_versus] $markov_summary $quasi_summary
    }
    lappend result $fst_last $last_row
} -cleanup {
    set ::zd::psb::results $saved
} -result {{3.0000 2.0000 +50.00% 1.5000 2.0000 -25.00%} {1 | 0 | 1 | 7.00% | 0.0100 |} {1 | 1 | 0 | 3.00% | 0.0000 |} {3.0000 2.0000 +50.00% 1.5000 2.0000 -25.00%} {1 | 0 | 1 | 7.00% | 0.0100 |} {1 | 1 | 0 | 3.00% | 0.0000 |} {1.0000, 1.5000, 2.0000} {0.7500 | -50.00% | 1.7500 | +16.67% |}}

# Made-up runs on two maps, in either order of the maps: the comparison
# table takes each scenario's worse run with its sign, and the pending
# rows name every missed scenario by map and group, none that meets.
test scenario-7.4 {the map comparison and the pending rows against a hand calculation, with the maps in either order} -setup {
    set saved $::zd::psb::results
} -body {
    set result {}
    foreach order {{project uniform_emission} {uniform_emission project}} {
        set ::zd::psb::results {}
        foreach study_map $order {
            if {$study_map eq "project"} {
                dict set ::zd::psb::results project 30s_30s 1h [made_up_run first {1.0 1.0} {1.0 1.0} 2.0 0.0]
                dict set ::zd::psb::results project 30s_30s 1d [made_up_run first {1.0 1.0} {1.0 1.0} -4.5 0.0]
                set chained [made_up_run markov {1.0 1.0} {1.0 1.0} -7.0 0.001]
                dict set chained mean_transient_error {3.0 2}
                dict set chained mean_permanent_error {0.0 1}
                dict set chained ensemble_mean {{1.0 1.0} {1.0 1.0}}
                dict set chained ensemble_deviation {0.01 0.02}
                dict set chained expected {{1.0 1.0} {1.0 1.0}}
                dict set ::zd::psb::results project markov_p1_1_2 1h $chained
            } else {
                dict set ::zd::psb::results uniform_emission 30s_30s 1h [made_up_run first {1.0 1.0} {1.0 1.0} 6.0 0.0]
                dict set ::zd::psb::results uniform_emission 30s_30s 1d [made_up_run first {1.0 1.0} {1.0 1.0} -20.0 0.0]
                set chained [made_up_run markov {1.0 1.0} {1.0 1.0} 1.0 0.0]
                dict set chained expected {{1.0 1.0} {1.0 1.0}}
                dict set ::zd::psb::results uniform_emission markov_p1_1_2 1h $chained
            }
        }
        set path [file join $::zd::builddir made_up maps.md]
        write_scenario_report $path test
        set text [read_text $path]
        regexp {\| 30s_30s \| ([^\n]*) \|\n} [string range $text [string first "## Every scenario" $text] end] -> first
        regexp {\| markov_p1_1_2 \| ([^\n]*) \|\n} [string range $text [string first "## Every scenario" $text] end] -> markov
        set rows [split [string trim [read_text [::zd::report::scenario_pending [file join $::zd::builddir made_up pending.txt] "test run"]]] \n]
        lappend result $first $markov [lmap row $rows {lindex $row 0}] \
            [lmap row $rows {regsub {^\S+\s+} $row {}}]
    }
    set result
} -cleanup {
    set ::zd::psb::results $saved
} -result [lrepeat 2 {-4.50%, 0.0000 | -20.00%, 0.0000} {-7.00%, +0.0010 | +1.00%, 0.0000} {spec:scenario:project:markov spec:scenario:uniform_emission:first} {{miss on the project map, PSB ΔVth_tran against FST at the worst 60 s boundary, target 5%: markov_p1_1_2 -7.00% at minute 2 of 1h (end -7.00%), against the 16-chain mean +3.00% at minute 2 (chain spread); ΔVth_perm within 0.0010 mV (test run, reports/scenarios.md)} {miss on the uniform_emission map, PSB ΔVth_tran against FST at the worst 60 s boundary, target 5%: 30s_30s -20.00% at minute 2 of 1d (end -20.00%); ΔVth_perm within 0.0000 mV (test run, reports/scenarios.md)}}]

# SECOND CALCULATION OF POWER GATING
# The gated chain in one run against the same minutes run one at a time:
# an active minute as the ungated chain, an idle minute as relaxation,
# with the chain carried through idle minutes on a one-bin map.

test scenario-7.3 {a gated chain ages the map as its active minutes of the chain and its idle minutes of relaxation do} -body {
    lassign [::zd::scenario::plan tristate_switch_0_3_idle 10] gated
    set gate [dict get $gated gate]
    set chain [dict remove $gated gate]
    set whole [::nbti::run $mapname $gated 0 600000]
    set occupancy {}
    set state {}
    foreach level [split $gate ""] minute [lsearch -all [split $gate ""] *] {
        set options {}
        if {$occupancy ne ""} {
            lappend options -occupancy $occupancy
        }
        set chain_options {}
        if {$state ne ""} {
            set chain_options [list -chain $state]
        }
        if {$level} {
            set step [::nbti::run $mapname $chain [expr {$minute * 60000}] 60000 {*}$options {*}$chain_options]
            set state [dict get $step chain]
        } else {
            set step [::nbti::run $mapname {class periodic cycle 60000 runs {0 60000}} [expr {$minute * 60000}] 60000 {*}$options]
            set state [dict get [::nbti::run onebin $chain [expr {$minute * 60000}] 60000 {*}$chain_options] chain]
        }
        set occupancy [dict get $step occupancy]
    }
    lassign [::nbti::shift $mapname $occupancy] permanent transient
    list $gate [expr {abs($transient - [dict get $whole transient]) < 1e-12 * $transient}] \
        [expr {abs($permanent - [dict get $whole permanent]) < 1e-12 * $permanent}] [expr {$transient > 0}]
} -result {1011111000 1 1 1}

finish_tests
