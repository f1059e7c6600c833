namespace eval ::zd::calibration {
    variable seed 25                ;# of the draw, fixed before any run
    variable draw_stream 0          ;# chains take the streams above it
    variable periodic_count 24
    variable markov_count 8
    variable cycle_ms 60000         ;# every period divides it
    variable period_least 5         ;# ms
    variable period_most 20000      ;# ms
    variable duty_twentieths {1 19} ;# duty from 5% to 95%
    variable p1_range {0.1 0.9}
    variable p10_range {0.005 0.05}
    variable relaxations {0 100}    ;# ms added to every off run
    variable minutes 1440           ;# a day on the full engine
}

# CALIBRATION SET
# Drawn once and committed, and never drawn again to fit. The documents'
# scenarios and the h_zero case are judged on what the set chooses, so the
# draw avoids nothing on purpose and the file names any case that matches.

proc ::zd::calibration::set_path {} {
    return [file join $::zd::home psb calibration.txt]
}

proc ::zd::calibration::periods {} {
    variable cycle_ms
    variable period_least
    variable period_most
    set result {}
    for {set period $period_least} {$period <= $period_most} {incr period} {
        if {$cycle_ms % $period == 0} {
            lappend result $period
        }
    }
    return $result
}

# DRAW
# Stream 0 of the seed is drawn in turn: per periodic case one draw for
# the period and one for the on-time, per chain one each for P1, P10 and
# the added relaxation. Chain k runs on stream k of the same seed.

proc ::zd::calibration::draw_set {} {
    variable seed
    variable draw_stream
    variable periodic_count
    variable markov_count
    variable duty_twentieths
    variable p1_range
    variable p10_range
    variable relaxations
    set key [::zd::waveform::stream_key $seed $draw_stream]
    set index 0
    set periods [periods]
    set cases {}
    lassign $duty_twentieths low_twentieths high_twentieths
    for {set number 1} {$number <= $periodic_count} {incr number} {
        set period [lindex $periods [Pick $key $index [llength $periods]]]
        set least [expr {($low_twentieths * $period + 19) / 20}]
        set most [expr {$high_twentieths * $period / 20}]
        set on [expr {$least + [Pick $key [expr {$index + 1}] [expr {$most - $least + 1}]]}]
        incr index 2
        dict set cases [format periodic_%02d $number] [dict create kind periodic period $period on $on]
    }
    for {set number 1} {$number <= $markov_count} {incr number} {
        set p1 [Between $key $index $p1_range %.3f]
        set p10 [Between $key [expr {$index + 1}] $p10_range %.4f]
        set relax [lindex $relaxations [Pick $key [expr {$index + 2}] [llength $relaxations]]]
        incr index 3
        dict set cases [format markov_%02d $number] [dict create kind markov p1 $p1 p10 $p10 relax $relax \
                                                        seed $seed stream [expr {$draw_stream + $number}]]
    }
    return $cases
}

# Draw INDEX of KEY as a whole number from 0 to COUNT-1.
proc ::zd::calibration::Pick {key index count} {
    return [expr {int(floor([::zd::waveform::uniform $key $index] * $count))}]
}

# Draw INDEX of KEY spread over RANGE and rounded by FORMAT.
proc ::zd::calibration::Between {key index range format} {
    lassign $range low high
    set value [expr {$low + ($high - $low) * [::zd::waveform::uniform $key $index]}]
    return [expr {double([format $format $value])}]
}

# Drawn cases with the same parameters as a judged scenario, as pairs of
# case and scenario: a periodic case on the period and on-time, a chain on
# P10, the added relaxation and P1 to the file's three decimals. A gated
# chain counts by its active minute.
proc ::zd::calibration::coincidences {cases} {
    set result {}
    dict for {name case} $cases {
        foreach scenarioname [::zd::scenario::names] {
            set scenario [::zd::scenario::get $scenarioname]
            set waveform [dict get $scenario waveform]
            if {[dict get $case kind] eq "periodic"} {
                set same [expr {[dict get $waveform class] eq "periodic"
                                && [dict get $waveform cycle] == [dict get $case period]
                                && [dict get $waveform runs] eq [list 1 [dict get $case on] 0 [expr {[dict get $case period] - [dict get $case on]}]]}]
            } else {
                set same [expr {[dict get $waveform class] eq "markov"
                                && [dict get $waveform p10] == [dict get $case p10]
                                && [dict get $waveform relax] == [dict get $case relax]
                                && abs([dict get $waveform p01] / ([dict get $waveform p01] + [dict get $waveform p10]) - [dict get $case p1]) <= 0.0005}]
            }
            if {$same} {
                lappend result $name $scenarioname
            }
        }
    }
    return $result
}

# WAVEFORMS

proc ::zd::calibration::waveform {case} {
    if {[dict get $case kind] eq "periodic"} {
        set period [dict get $case period]
        set on [dict get $case on]
        return [dict create class periodic cycle $period runs [list 1 $on 0 [expr {$period - $on}]]]
    }
    set p1 [dict get $case p1]
    set p10 [dict get $case p10]
    return [dict create class markov seed [dict get $case seed] stream [dict get $case stream] \
                p10 $p10 p01 [expr {$p10 * $p1 / (1.0 - $p1)}] relax [dict get $case relax]]
}

# FILE

proc ::zd::calibration::write_set {path cases generator} {
    variable seed
    variable draw_stream
    set lines [list "# zulu-drift phase-space calibration set, generated by $generator; not to be edited" \
                   "# Drawn once from seed $seed of the project's generator, stream $draw_stream in turn:" \
                   "#   periodic: a period among the whole-ms divisors of 60000 ms from 5 ms to 20 s," \
                   "#     then a whole-ms on-time among those giving a duty from 5% to 95%, each equally likely" \
                   "#   markov: P1 from 0.1 to 0.9 (to 0.001), P10 from 0.005 to 0.05 (to 0.0001)," \
                   "#     added relaxation 0 or 100 ms; P01 = P10 P1 / (1 - P1); chain k on stream k of seed $seed"]
    set same [coincidences $cases]
    if {[llength $same]} {
        foreach {name scenarioname} $same {
            lappend lines "# $name has the parameters of the judged scenario $scenarioname"
        }
    } else {
        lappend lines "# No case has the parameters of a judged scenario or of the h_zero case."
    }
    lappend lines "# periodic NAME PERIOD_MS ON_MS" "# markov NAME P1 P10 RELAX_MS SEED STREAM"
    dict for {name case} $cases {
        if {[dict get $case kind] eq "periodic"} {
            lappend lines [list periodic $name [dict get $case period] [dict get $case on]]
        } else {
            lappend lines [list markov $name [format %.3f [dict get $case p1]] [format %.4f [dict get $case p10]] \
                               [dict get $case relax] [dict get $case seed] [dict get $case stream]]
        }
    }
    lappend lines end
    ::zd::report::WriteLines $path $lines
}

proc ::zd::calibration::read_set {path} {
    variable periodic_count
    variable markov_count
    variable cycle_ms
    variable period_least
    variable period_most
    variable duty_twentieths
    variable p1_range
    variable p10_range
    variable relaxations
    set cases {}
    set lines {}
    set chains {}
    foreach {number line} [::zd::records $path "calibration set file" "calibration set"] {
        set where "calibration set $path line $number"
        set values [lassign $line key name]
        switch -- $key {
            periodic {set fields {period on}}
            markov {set fields {p1 p10 relax seed stream}}
            default {error "$where: unknown key '$key'"}
        }
        if {[llength $values] != [llength $fields]} {
            error "$where: $key takes [expr {[llength $fields] + 1}] words (name, [join $fields {, }]), not [expr {[llength $line] - 1}]"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "$where: '$name' is not a case name of letters, digits and underscores"
        }
        if {[dict exists $lines $name]} {
            error "$where: the case $name is already on line [dict get $lines $name]"
        }
        set case [dict create kind $key]
        if {$key eq "periodic"} {
            lassign $values period on
            set period [Whole $where $period "period in ms"]
            set on [Whole $where $on "on-time in ms"]
            if {$period < $period_least || $period > $period_most} {
                error "$where: a period of $period ms lies outside $period_least ms to $period_most ms"
            }
            if {$cycle_ms % $period} {
                error "$where: a period of $period ms does not divide $cycle_ms ms"
            }
            lassign $duty_twentieths low high
            if {20 * $on < $low * $period || 20 * $on > $high * $period} {
                error [format "%s: an on-time of %d ms in %d ms is a duty of %.6g%%, outside 5%% to 95%%" \
                           $where $on $period [expr {100.0 * $on / $period}]]
            }
            dict set case period $period
            dict set case on $on
        } else {
            lassign $values p1 p10 relax seed stream
            set p1 [Fraction $where $p1 P1 $p1_range]
            set p10 [Fraction $where $p10 P10 $p10_range]
            set relax [Whole $where $relax "added relaxation in ms"]
            if {$relax ni $relaxations} {
                error "$where: an added relaxation of $relax ms, where [join $relaxations { or }] ms is taken"
            }
            set seed [Whole $where $seed seed]
            set stream [Whole $where $stream stream]
            if {$seed >= 2**64 || $stream >= 2**63} {
                error "$where: seed $seed and stream $stream, where a seed is below 2^64 and a stream below 2^63"
            }
            if {[dict exists $chains "$seed $stream"]} {
                error "$where: seed $seed and stream $stream are those of the chain on line [dict get $chains "$seed $stream"] too"
            }
            dict set chains "$seed $stream" $number
            dict set case p1 $p1
            dict set case p10 $p10
            dict set case relax $relax
            dict set case seed $seed
            dict set case stream $stream
        }
        dict set cases $name $case
        dict set lines $name $number
    }
    foreach kind {periodic markov} count [list $periodic_count $markov_count] {
        set held [llength [lsearch -all -exact [lmap {name case} $cases {dict get $case kind}] $kind]]
        if {$held != $count} {
            error "calibration set $path holds $held $kind cases, where the set has $count"
        }
    }
    return $cases
}

# A whole decimal number, leading zeros and all, as expr reads it.
proc ::zd::calibration::Whole {where token noun} {
    if {![regexp {^[0-9]+$} $token]} {
        error "$where: '$token' is not a whole $noun"
    }
    return [expr {[::zd::spice::decimal $token]}]
}

proc ::zd::calibration::Fraction {where token noun range} {
    if {![::zd::spice::is_number $token]} {
        error "$where: $noun [::zd::spice::not_number $token number]"
    }
    set value [expr {double([::zd::spice::decimal $token])}]
    lassign $range low high
    if {$value < $low || $value > $high} {
        error "$where: $noun $token lies outside $low to $high"
    }
    return $value
}
