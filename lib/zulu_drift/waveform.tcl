namespace eval ::zd::waveform {
    variable gamma 0x9e3779b97f4a7c15
    variable expand_most 60000      ;# ms that Tcl expands at once
    variable count_minutes 10       ;# seeded minutes a lumped waveform is counted over
    variable cache                  ;# lumped draws by key, probability, start and count
    variable cache_most 256         ;# entries, about 15 MB of minutes
    array set cache {}
}

# SEEDED GENERATOR
# SplitMix64. Stream S of a mission with seed N has the key
# mix(N + (S + 1) gamma), and its millisecond T is high when the top 53 bits
# of mix(key + (T + 1) gamma), over 2^53, are below the probability. All
# sums and products are modulo 2^64.

proc ::zd::waveform::mix {z} {
    set z [expr {(($z ^ ($z >> 30)) * 0xbf58476d1ce4e5b9) & 0xFFFFFFFFFFFFFFFF}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94d049bb133111eb) & 0xFFFFFFFFFFFFFFFF}]
    return [expr {$z ^ ($z >> 31)}]
}

proc ::zd::waveform::stream_key {seed stream} {
    variable gamma
    return [mix [expr {($seed + ($stream + 1) * $gamma) & 0xFFFFFFFFFFFFFFFF}]]
}

# Draw INDEX of the stream of KEY, as a number from 0 to 1.
proc ::zd::waveform::uniform {key index} {
    variable gamma
    set z [expr {($key + ($index + 1) * $gamma) & 0xFFFFFFFFFFFFFFFF}]
    return [expr {([mix $z] >> 11) * 1.1102230246251565e-16}]
}

# Levels of milliseconds START to START+COUNT-1 of one stream, as a string
# of 0 and 1.
proc ::zd::waveform::draws {key probability start count} {
    variable gamma
    variable cache
    variable cache_most
    set id "$key $probability $start $count"
    if {[info exists cache($id)]} {
        return $cache($id)
    }
    if {[array size cache] >= $cache_most} {
        array unset cache
    }
    set bits ""
    set z [expr {($key + ($start + 1) * $gamma) & 0xFFFFFFFFFFFFFFFF}]
    for {set t 0} {$t < $count} {incr t} {
        append bits [expr {([mix $z] >> 11) * 1.1102230246251565e-16 < $probability}]
        set z [expr {($z + $gamma) & 0xFFFFFFFFFFFFFFFF}]
    }
    set cache($id) $bits
    return $bits
}

proc ::zd::waveform::forget {} {
    variable cache
    array unset cache
}

# DEVICE WAVEFORMS
# A waveform is a description that is expanded a minute at a time:
#   periodic {class periodic cycle C runs {LEVEL MS ...}}, one cycle from t = 0
#   lumped   {class lumped seed N cycle C variables V truth T sources {VAR SOURCE ...}}
# Only the variables that the stress function depends on are kept. The
# cycle of a lumped waveform is that of its periodic sources, 1 without any.

proc ::zd::waveform::support {variables truth} {
    set count [llength $variables]
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        set weight [expr {1 << ($count - 1 - $bit)}]
        for {set index 0} {$index < (1 << $count)} {incr index} {
            if {!($index & $weight) && [lindex $truth $index] != [lindex $truth [expr {$index | $weight}]]} {
                lappend result [lindex $variables $bit]
                break
            }
        }
    }
    return $result
}

# Truth table over KEPT, a subset of VARIABLES that the function depends on.
proc ::zd::waveform::project {variables truth kept} {
    set count [llength $variables]
    set result {}
    for {set index 0} {$index < (1 << [llength $kept])} {incr index} {
        set full 0
        foreach variable $kept position [lsearch -all $kept *] {
            if {($index >> ([llength $kept] - 1 - $position)) & 1} {
                set full [expr {$full | (1 << ($count - 1 - [lsearch -exact $variables $variable]))}]
            }
        }
        lappend result [lindex $truth $full]
    }
    return $result
}

proc ::zd::waveform::build {entry applied} {
    set variables [dict get $entry variables]
    set truth [dict get $entry truth]
    set kept [support $variables $truth]
    set table [project $variables $truth $kept]
    set sources {}
    set lumped 0
    foreach variable $kept {
        set source [dict get $applied sources $variable]
        if {[dict get $source kind] eq "lumped"} {
            set lumped 1
        }
        dict set sources $variable $source
    }
    if {$lumped} {
        return [dict create class lumped seed [dict get $applied seed] cycle [cycle $sources] \
                    variables $kept truth $table sources $sources]
    }
    return [periodic $kept $table $sources]
}

proc ::zd::waveform::cycle {sources} {
    set cycle 1
    dict for {variable source} $sources {
        if {[dict get $source kind] eq "periodic"} {
            set cycle [::zd::mission::lcm $cycle [dict get $source cycle]]
        }
    }
    return $cycle
}

# One cycle of a waveform whose sources are periodic or constant, as runs.
proc ::zd::waveform::periodic {variables truth sources} {
    set cycle [cycle $sources]
    set edges [list 0]
    dict for {variable source} $sources {
        if {[dict get $source kind] ne "periodic"} {
            continue
        }
        for {set base 0} {$base < $cycle} {incr base [dict get $source cycle]} {
            for {set index 0} {$index < [dict get $source periods]} {incr index} {
                set start [expr {$base + [::zd::mission::period_start $source $index]}]
                lappend edges $start [expr {$start + [dict get $source high]}]
            }
        }
    }
    set edges [lsort -integer -unique $edges]
    lappend edges $cycle
    set runs {}
    foreach from [lrange $edges 0 end-1] to [lrange $edges 1 end] {
        set level [level_at $variables $truth $sources $from]
        if {[llength $runs] && [lindex $runs end-1] == $level} {
            lset runs end [expr {[lindex $runs end] + $to - $from}]
        } else {
            lappend runs $level [expr {$to - $from}]
        }
    }
    return [dict create class periodic cycle $cycle runs $runs]
}

proc ::zd::waveform::level_at {variables truth sources time} {
    set index 0
    foreach variable $variables {
        set source [dict get $sources $variable]
        switch -- [dict get $source kind] {
            periodic {set bit [lindex [::zd::mission::periodic_level $source $time] 0]}
            constant {set bit [dict get $source level]}
            default {error "a lumped source has no level at a given time"}
        }
        set index [expr {($index << 1) | $bit}]
    }
    return [lindex $truth $index]
}

# EXPANSION

# Milliseconds START to START+COUNT-1 of a waveform as runs {LEVEL MS ...};
# at most a minute at a time.
proc ::zd::waveform::expand {waveform start count} {
    variable expand_most
    if {$count < 1 || $count > $expand_most} {
        error "$count ms asked for at once, where a waveform is expanded 1 to $expand_most ms at a time"
    }
    if {$start < 0} {
        error "a waveform starts at 0 ms, not $start ms"
    }
    switch -- [dict get $waveform class] {
        periodic {return [expand_periodic $waveform $start $count]}
        lumped {return [runs_of [bits $waveform $start $count]]}
        markov {return [runs_of [::zd::scenario::chain_bits $waveform $start $count]]}
    }
    error "unknown waveform class '[dict get $waveform class]'"
}

proc ::zd::waveform::expand_periodic {waveform start count} {
    set cycle [dict get $waveform cycle]
    set position [expr {$start % $cycle}]
    set result {}
    set left $count
    while {$left > 0} {
        foreach {level length} [dict get $waveform runs] {
            if {$position >= $length} {
                incr position -$length
                continue
            }
            set take [expr {min($length - $position, $left)}]
            set position 0
            if {[llength $result] && [lindex $result end-1] == $level} {
                lset result end [expr {[lindex $result end] + $take}]
            } else {
                lappend result $level $take
            }
            incr left -$take
            if {$left == 0} {
                break
            }
        }
    }
    return $result
}

# Levels of a lumped waveform as a string of 0 and 1.
proc ::zd::waveform::bits {waveform start count} {
    set strings {}
    foreach variable [dict get $waveform variables] {
        set source [dict get $waveform sources $variable]
        switch -- [dict get $source kind] {
            lumped {
                set key [stream_key [dict get $waveform seed] [dict get $source stream]]
                lappend strings [draws $key [dict get $source probability] $start $count]
            }
            periodic {
                set text ""
                set time $start
                set end [expr {$start + $count}]
                while {$time < $end} {
                    lassign [::zd::mission::periodic_level $source $time] level next
                    set next [expr {min($end, $next)}]
                    append text [string repeat $level [expr {$next - $time}]]
                    set time $next
                }
                lappend strings $text
            }
            constant {
                lappend strings [string repeat [dict get $source level] $count]
            }
        }
    }
    set truth [dict get $waveform truth]
    if {[llength $strings] == 1} {
        return [string map [list 0 [lindex $truth 0] 1 [lindex $truth 1]] [lindex $strings 0]]
    }
    set result ""
    for {set t 0} {$t < $count} {incr t} {
        set index 0
        foreach text $strings {
            set index [expr {($index << 1) | [string index $text $t]}]
        }
        append result [lindex $truth $index]
    }
    return $result
}

proc ::zd::waveform::runs_of {bits} {
    set runs {}
    foreach run [regexp -all -inline {0+|1+} $bits] {
        lappend runs [string index $run 0] [string length $run]
    }
    return $runs
}

# STRESS FIGURES

# Stress probability and transitions a second, counted from the waveform:
# over one cycle for a periodic waveform, with the wrap into the next cycle,
# and over the first count_minutes seeded minutes for a lumped one, rounded
# up to whole cycles of its periodic sources and 60 s.
proc ::zd::waveform::counts {waveform} {
    variable count_minutes
    variable expand_most
    if {[dict get $waveform class] eq "periodic"} {
        set runs [dict get $waveform runs]
        set span [dict get $waveform cycle]
        set transitions [expr {[llength $runs] / 2 - 1}]
        if {[llength $runs] > 2 && [lindex $runs 0] != [lindex $runs end-1]} {
            incr transitions
        }
        set stressed 0
        foreach {level length} $runs {
            incr stressed [expr {$level * $length}]
        }
        set basis "one period of $span ms"
    } else {
        set stepped [expr {[::zd::mission::lcm [dict get $waveform cycle] $expand_most] / $expand_most}]
        set minutes [expr {(($count_minutes + $stepped - 1) / $stepped) * $stepped}]
        set span [expr {$minutes * $expand_most}]
        set stressed 0
        set transitions 0
        set last {}
        for {set start 0} {$start < $span} {incr start $expand_most} {
            set runs [expand $waveform $start $expand_most]
            incr transitions [expr {[llength $runs] / 2 - 1}]
            if {$last ne "" && $last != [lindex $runs 0]} {
                incr transitions
            }
            set last [lindex $runs end-1]
            foreach {level length} $runs {
                incr stressed [expr {$level * $length}]
            }
        }
        set basis "$minutes seeded minutes"
    }
    return [dict create probability [expr {double($stressed) / $span}] \
                density [expr {$transitions * 1000.0 / $span}] \
                stressed_ms $stressed transitions $transitions span_ms $span basis $basis]
}

# MINUTE PATTERNS

# The 60 s step patterns of the phase-space engine, as runs {LEVEL MS ...}:
# minute by minute over the common period of the waveform's cycle and 60 s,
# which the mission has already held to 60 minutes. A lumped waveform gives
# its expected minutes, in which LEVEL is the probability that a
# millisecond is stressed, because one seeded minute carries a duty error
# of several percent.
#
# A Markov chain's minute is its expected minute from the chain's
# stationary distribution, {markov P10 P01 RELAX}, and a gated chain gives
# the idle minute or that expected minute for each minute of its gate.
proc ::zd::waveform::patterns {waveform} {
    set minute_ms $::zd::mission::pattern_ms
    if {[dict get $waveform class] eq "markov"} {
        set active [list markov [dict get $waveform p10] [dict get $waveform p01] [dict get $waveform relax]]
        if {![dict exists $waveform gate]} {
            return [list $active]
        }
        set result {}
        foreach state [split [dict get $waveform gate] ""] {
            if {$state} {
                lappend result $active
            } else {
                lappend result [list 0 $minute_ms]
            }
        }
        return $result
    }
    set count [expr {[::zd::mission::lcm [dict get $waveform cycle] $minute_ms] / $minute_ms}]
    set lumped [expr {[dict get $waveform class] eq "lumped"}]
    set result {}
    for {set minute 0} {$minute < $count} {incr minute} {
        if {$lumped} {
            lappend result [expected $waveform [expr {$minute * $minute_ms}] $minute_ms]
        } else {
            lappend result [expand $waveform [expr {$minute * $minute_ms}] $minute_ms]
        }
    }
    return $result
}

# Stress probability of each millisecond of a lumped waveform, as runs: its
# lumped inputs are drawn afresh each millisecond, so only its periodic and
# constant inputs fix a millisecond's levels.
proc ::zd::waveform::expected {waveform start count} {
    set variables [dict get $waveform variables]
    set truth [dict get $waveform truth]
    set end [expr {$start + $count}]
    set time $start
    set runs {}
    while {$time < $end} {
        set next $end
        set chances {}
        foreach variable $variables {
            set source [dict get $waveform sources $variable]
            switch -- [dict get $source kind] {
                lumped {lappend chances [dict get $source probability]}
                periodic {
                    lassign [::zd::mission::periodic_level $source $time] level change
                    set next [expr {min($next, $change)}]
                    lappend chances $level
                }
                constant {lappend chances [dict get $source level]}
            }
        }
        set probability 0.0
        set width [llength $variables]
        for {set index 0} {$index < (1 << $width)} {incr index} {
            if {![lindex $truth $index]} {
                continue
            }
            set product 1.0
            foreach chance $chances position [lsearch -all $chances *] {
                if {($index >> ($width - 1 - $position)) & 1} {
                    set product [expr {$product * $chance}]
                } else {
                    set product [expr {$product * (1.0 - $chance)}]
                }
            }
            set probability [expr {$probability + $product}]
        }
        if {[llength $runs] && [lindex $runs end-1] == $probability} {
            lset runs end [expr {[lindex $runs end] + $next - $time}]
        } else {
            lappend runs $probability [expr {$next - $time}]
        }
        set time $next
    }
    return $runs
}

# FIGURES OF A CELL UNDER A MISSION

# Class of a waveform as reports and results give it. A periodic waveform
# of one level, as from inputs held at 0 or 1, is reported as constant.
proc ::zd::waveform::class_label {waveform} {
    if {[dict get $waveform class] eq "periodic" && [llength [dict get $waveform runs]] == 2} {
        return constant
    }
    return [dict get $waveform class]
}

# One row per PMOS: device, function, class, the rounded duty cycles of
# the periodic inputs it depends on, and its counted stress figures.
proc ::zd::waveform::figures {cellname missionname} {
    if {![dict exists $::zd::discovered $cellname stress]} {
        error "$cellname is not discovered (discover_arcs $cellname first)"
    }
    set discovery [dict get $::zd::discovered $cellname]
    set applied [::zd::mission::apply [dict get $::zd::missions $missionname] $cellname \
                     [dict get $discovery inputs] [dict keys [dict get $discovery three_states]]]
    forget
    set rows {}
    dict for {devicename entry} [dict get $discovery stress] {
        set waveform [build $entry $applied]
        set duties {}
        foreach variable [support [dict get $entry variables] [dict get $entry truth]] {
            set source [dict get $applied sources $variable]
            if {[dict get $source kind] eq "periodic"} {
                lappend duties $variable [::zd::mission::rounded_duty $source]
            }
        }
        lappend rows [dict merge [dict create device $devicename function [dict get $entry function] \
                                      class [class_label $waveform] duties $duties] [counts $waveform]]
    }
    forget
    return [dict create applied $applied rows $rows]
}
