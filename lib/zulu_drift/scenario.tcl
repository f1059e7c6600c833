namespace eval ::zd::scenario {
    # The scenarios of the phase-space paper, "Evaluation", on the 1 ms
    # base. The chains draw from their own streams of the project's
    # generator: one for the millisecond chain, one for the minute states.
    variable seed 1
    variable chain_stream 0
    variable gate_stream 1
    variable p10 0.02               ;# per ms: a mean on-time of 50 ms
    variable added_relaxation 100   ;# ms added to every off run
    variable frequencies {1 10 100} ;# Hz
    variable duties {0.1 0.5 0.9}
    variable stress_chances {{1 6} {1 3} {1 2} {2 3} {5 6}}   ;# P1 as a fraction
    variable switch_chances {0.1 0.3 0.5}   ;# power-gating switch per minute
    variable active_chance {1 2}    ;# P1 of an active minute
    variable catalogue {}           ;# name -> scenario
}

# BUILDERS
# Each returns a scenario: group, title, kind and its parameters. Continuous
# stress and the idle minute are their own classes and never pass through
# the frequency and duty or Markov builders.

# A periodic waveform of HZ at DUTY, in whole milliseconds.
proc ::zd::scenario::frequency_duty {hz duty} {
    if {![string is double -strict $hz] || $hz <= 0} {
        error "frequency '$hz' Hz is not a positive number"
    }
    if {![string is double -strict $duty] || $duty <= 0 || $duty >= 1} {
        error "duty '$duty' is not strictly between 0 and 1 (continuous stress and relaxation are their own scenarios)"
    }
    set period [expr {1000.0 / $hz}]
    set high [expr {$duty * $period}]
    if {abs($period - round($period)) > 1e-9 || abs($high - round($high)) > 1e-9} {
        error "$hz Hz at duty $duty is not whole milliseconds (a period of $period ms, $high ms stressed)"
    }
    set period [expr {int(round($period))}]
    set high [expr {int(round($high))}]
    return [dict create group frequency_duty kind periodic \
                title [format "%g Hz at %g%% duty" $hz [expr {100.0 * $duty}]] \
                waveform [dict create class periodic cycle $period runs [list 1 $high 0 [expr {$period - $high}]]]]
}

# P1 given as a fraction {NUMERATOR DENOMINATOR} or a number.
proc ::zd::scenario::chance {p1} {
    if {[llength $p1] == 2} {
        lassign $p1 top bottom
        if {![string is entier -strict $top] || ![string is entier -strict $bottom] || $bottom <= 0} {
            error "P1 '$p1' is not a fraction of two whole numbers"
        }
        return [expr {double($top) / $bottom}]
    }
    if {![string is double -strict $p1]} {
        error "P1 '$p1' is not a number"
    }
    return [expr {double($p1)}]
}

proc ::zd::scenario::chance_text {p1} {
    return [expr {[llength $p1] == 2 ? [join $p1 /] : $p1}]
}

# The binary Markov chain of stress probability P1 with the chain's P10,
# and RELAX ms added to every off run.
proc ::zd::scenario::markov {p1 relax} {
    variable p10
    variable seed
    variable chain_stream
    set chance [chance $p1]
    if {$chance <= 0 || $chance >= 1} {
        error "P1 '[chance_text $p1]' is not strictly between 0 and 1 (continuous stress and the idle minute are their own classes)"
    }
    if {![string is entier -strict $relax] || $relax < 0} {
        error "added relaxation '$relax' ms is not a whole number of at least 0"
    }
    set p01 [expr {$p10 * $chance / (1.0 - $chance)}]
    set title "binary Markov, P1 = [chance_text $p1]"
    if {$relax} {
        append title [format ", %g s added relaxation" [expr {$relax / 1000.0}]]
    }
    return [dict create group markov kind markov title $title p1 $p1 \
                waveform [dict create class markov seed $seed stream $chain_stream p10 $p10 p01 $p01 relax $relax]]
}

# The periodic waveform of a Markov scenario's mean on-time and mean
# off-time, which must be whole milliseconds.
proc ::zd::scenario::quasi_reference {p1 relax} {
    set chain [dict get [markov $p1 $relax] waveform]
    lassign [means $chain] on off
    if {abs($on - round($on)) > 1e-9 || abs($off - round($off)) > 1e-9} {
        error "the Markov chain of P1 [chance_text $p1] has mean runs of $on ms on and $off ms off, not whole milliseconds"
    }
    set on [expr {int(round($on))}]
    set off [expr {int(round($off))}]
    return [dict create group quasi_frequency kind periodic p1 $p1 \
                title "quasi-frequency reference: $on ms on, $off ms off" \
                waveform [dict create class periodic cycle [expr {$on + $off}] runs [list 1 $on 0 $off]]]
}

# Power gating: each minute is idle or active, an active minute being the
# Markov chain at the active P1, and the state switches at a minute
# boundary with chance SWITCH. The last minute is set to LAST.
proc ::zd::scenario::tristate {switch last} {
    variable active_chance
    if {![string is double -strict $switch] || $switch <= 0 || $switch >= 1} {
        error "switch chance '$switch' is not strictly between 0 and 1"
    }
    if {$last ni {active idle}} {
        error "last minute '$last' is neither active nor idle"
    }
    set chain [markov $active_chance 0]
    return [dict create group tristate kind tristate switch $switch last $last \
                title [format "tri-state power gating, switch chance %g a minute, ending %s" $switch $last] \
                waveform [dict get $chain waveform]]
}

# CATALOGUE

proc ::zd::scenario::slug {number} {
    return [string map {. _ / _ { } _} $number]
}

proc ::zd::scenario::define_all {} {
    variable catalogue
    variable frequencies
    variable duties
    variable stress_chances
    variable switch_chances
    variable added_relaxation
    set catalogue [dict create \
        continuous [dict create group first kind periodic title {continuous stress} \
                        waveform {class periodic cycle 60000 runs {1 60000}}] \
        30s_30s [dict create group first kind periodic title {30 s stress, 30 s relaxation} \
                     waveform {class periodic cycle 60000 runs {1 30000 0 30000}}] \
        worst_case [dict create group first kind periodic \
                        title {worst case: 4 min stress, 5 min relaxation, 20 s stress, 39.9 s relaxation, 100 ms stress} \
                        waveform {class periodic cycle 600000 runs {1 240000 0 300000 1 20000 0 39900 1 100}}]]
    foreach hz $frequencies {
        foreach duty $duties {
            dict set catalogue [format "freq_%ghz_%gpct" $hz [expr {100 * $duty}]] [frequency_duty $hz $duty]
        }
    }
    foreach group {markov quasi} builder {markov quasi_reference} {
        foreach p1 $stress_chances {
            foreach relax [list 0 $added_relaxation] {
                set name "${group}_p1_[slug $p1]"
                if {$relax} {
                    append name _relax
                }
                dict set catalogue $name [$builder $p1 $relax]
            }
        }
    }
    foreach switch $switch_chances {
        foreach last {active idle} {
            dict set catalogue "tristate_switch_[slug $switch]_$last" [tristate $switch $last]
        }
    }
    return $catalogue
}

proc ::zd::scenario::names {} {
    variable catalogue
    return [dict keys $catalogue]
}

proc ::zd::scenario::get {name} {
    variable catalogue
    if {![dict exists $catalogue $name]} {
        error "'$name' is not a scenario (scenarios: [join [dict keys $catalogue] {, }])"
    }
    return [dict get $catalogue $name]
}

# The waveform that the full engine runs over MINUTES minutes, and the
# minute patterns of the phase-space engine: one per minute of the common
# period for a fixed waveform, the expected minute of the chain, and for
# power gating the idle or expected active minute of each minute in turn.
proc ::zd::scenario::plan {name minutes} {
    variable seed
    variable gate_stream
    set scenario [get $name]
    set waveform [dict get $scenario waveform]
    switch -- [dict get $scenario kind] {
        periodic - markov {
            return [list $waveform [::zd::waveform::patterns $waveform]]
        }
        tristate {
            set gate [gate [::zd::waveform::stream_key $seed $gate_stream] [dict get $scenario switch] \
                          [dict get $scenario last] $minutes]
            dict set waveform gate $gate
            return [list $waveform [::zd::waveform::patterns $waveform]]
        }
    }
    error "scenario $name is of unknown kind '[dict get $scenario kind]'"
}

# The minute states of power gating, 1 active: minute 0 from the chance of
# one half that the symmetric switch leaves, each later minute switching
# when its draw is below SWITCH, and the last minute set to LAST.
proc ::zd::scenario::gate {key switch last minutes} {
    if {![string is entier -strict $minutes] || $minutes < 1} {
        error "a power-gating sequence of '$minutes' minutes is not a positive whole number"
    }
    set state [expr {[::zd::waveform::uniform $key 0] < 0.5}]
    set bits $state
    for {set minute 1} {$minute < $minutes} {incr minute} {
        if {[::zd::waveform::uniform $key $minute] < $switch} {
            set state [expr {!$state}]
        }
        append bits $state
    }
    return [string range $bits 0 end-1][expr {$last eq "active" ? 1 : 0}]
}

# FIGURES OF A CHAIN

# Mean on-time and mean off-time in ms by definition.
proc ::zd::scenario::means {waveform} {
    return [list [expr {1.0 / [dict get $waveform p10]}] \
                [expr {1.0 / [dict get $waveform p01] + [dict get $waveform relax]}]]
}

# P1 and quasi-frequency (Hz) re-derived from the mean on and off times.
proc ::zd::scenario::defined {waveform} {
    lassign [means $waveform] on off
    return [dict create on_ms $on off_ms $off p1 [expr {$on / ($on + $off)}] \
                frequency [expr {1000.0 / ($on + $off)}]]
}

# The same figures counted on COUNT ms of the waveform from ms START, with
# the run counts: a run cut by either end counts as a run.
proc ::zd::scenario::counted {waveform start count} {
    set figures [::nbti::count $waveform $start $count]
    set stressed [dict get $figures stressed]
    set on_runs [expr {[dict get $figures rises] + ([dict get $figures first] == 1)}]
    set off_runs [expr {[dict get $figures falls] + ([dict get $figures first] == 0)}]
    if {$on_runs == 0 || $off_runs == 0} {
        error "the waveform holds no [expr {$on_runs ? {off} : {on}}] run in $count ms, so no mean can be counted"
    }
    set on [expr {double($stressed) / $on_runs}]
    set off [expr {double($count - $stressed) / $off_runs}]
    return [dict create on_ms $on off_ms $off p1 [expr {double($stressed) / $count}] \
                frequency [expr {1000.0 / ($on + $off)}] on_runs $on_runs off_runs $off_runs ms $count]
}

# Counted P1 and mean on-time against their definitions, each within
# LIMIT standard deviations of the counted mean: the duty's deviation
# widened by the chain's correlation time, the on-time's by the count of
# on runs. Gives {passes p1_sigmas on_sigmas}.
proc ::zd::scenario::check_chain {waveform counted {limit 4.0}} {
    set want [defined $waveform]
    set p10 [dict get $waveform p10]
    set p01 [dict get $waveform p01]
    set p1 [dict get $want p1]
    set lag [expr {1.0 - $p10 - $p01}]
    set ms [dict get $counted ms]
    set duty_sigma [expr {sqrt($p1 * (1.0 - $p1) / $ms * (1.0 + $lag) / (1.0 - $lag))}]
    set on_sigma [expr {sqrt((1.0 - $p10) / ($p10 * $p10) / [dict get $counted on_runs])}]
    set p1_sigmas [expr {abs([dict get $counted p1] - $p1) / $duty_sigma}]
    set on_sigmas [expr {abs([dict get $counted on_ms] - [dict get $want on_ms]) / $on_sigma}]
    return [list [expr {$p1_sigmas <= $limit && $on_sigmas <= $limit}] $p1_sigmas $on_sigmas]
}

# TCL EXPANSION OF THE CHAIN
# The same states as the extension (src/nbti/fst.c, "MARKOV CHAIN"): 1
# on, 0 off, R from 2 up in the added relaxation with R - 1 ms left.

proc ::zd::scenario::chain_first {waveform key} {
    set on [expr {1.0 / [dict get $waveform p10]}]
    set off [expr {1.0 / [dict get $waveform p01]}]
    set relax [dict get $waveform relax]
    set x [expr {[::zd::waveform::uniform $key 0] * ($on + double($relax) + $off)}]
    if {$x < $on} {
        return 1
    }
    if {$x < $on + double($relax)} {
        set into [expr {min($relax - 1, wide(floor($x - $on)))}]
        return [expr {1 + $relax - $into}]
    }
    return 0
}

proc ::zd::scenario::chain_next {waveform key state time} {
    if {$state >= 2} {
        return [expr {$state == 2 ? 0 : $state - 1}]
    }
    set u [::zd::waveform::uniform $key $time]
    if {$state == 1} {
        if {$u < [dict get $waveform p10]} {
            set relax [dict get $waveform relax]
            return [expr {$relax ? 1 + $relax : 0}]
        }
        return 1
    }
    return [expr {$u < [dict get $waveform p01] ? 1 : 0}]
}

# States of milliseconds START to START+COUNT-1, replayed from ms 0.
proc ::zd::scenario::chain_states {waveform start count} {
    set key [::zd::waveform::stream_key [dict get $waveform seed] [dict get $waveform stream]]
    set state [chain_first $waveform $key]
    set states {}
    for {set time 0} {$time < $start + $count} {incr time} {
        if {$time} {
            set state [chain_next $waveform $key $state $time]
        }
        if {$time >= $start} {
            lappend states $state
        }
    }
    return $states
}

# Levels as a string of 0 and 1, gated by the minute states where the
# waveform has a gate.
proc ::zd::scenario::chain_bits {waveform start count} {
    set gate ""
    if {[dict exists $waveform gate]} {
        set gate [dict get $waveform gate]
    }
    if {$gate ne "" && $start + $count > 60000 * [string length $gate]} {
        error "the Markov waveform's gate holds [string length $gate] minutes, and ms [expr {$start + $count - 1}] is past them"
    }
    set bits ""
    set time $start
    foreach state [chain_states $waveform $start $count] {
        append bits [expr {$state == 1 && ($gate eq "" || [string index $gate [expr {$time / 60000}]])}]
        incr time
    }
    return $bits
}

::zd::scenario::define_all
