namespace eval ::zd::mission {
    variable units {ms 1 s 1000 min 60000 h 3600000 d 86400000 w 604800000 y 31536000000}
    variable longest 315360000000   ;# ten years of 365 days, in ms
    variable periodic_least 5       ;# ms, least high and low time of a periodic input
    variable pattern_ms 60000       ;# one phase-space step
    variable patterns_most 60       ;# minute patterns of one common period
}

# DURATIONS

# A time such as 60000ms, 4min, 1h, 1d, 1w or 10y (365 days) in ms. It
# must be whole minutes, because the phase-space engine steps 60 s and has
# a state only at minute boundaries.
proc ::zd::mission::duration {text} {
    variable units
    variable longest
    variable pattern_ms
    if {![regexp {^\s*(\S+?)\s*(ms|s|min|h|d|w|y)\s*$} $text -> number unit]
        || ![::zd::spice::is_number $number]} {
        error "duration '$text' is not a number followed by ms, s, min, h, d, w or y"
    }
    set exact [expr {[::zd::spice::decimal $number] * [dict get $units $unit]}]
    if {$exact == 0} {
        error "duration '$text' is zero"
    }
    if {$exact < 0} {
        error "duration '$text' is not positive"
    }
    if {$exact < $pattern_ms - 1e-3} {
        error "duration '$text' is under one minute, the phase-space engine's step"
    }
    if {$exact > $longest} {
        error "duration '$text' is longer than ten years (3650 days), the reach of the ageing engines"
    }
    set whole [expr {wide(round(double($exact) / $pattern_ms)) * $pattern_ms}]
    if {abs($exact - $whole) > 1e-3} {
        set below [expr {wide(floor(double($exact) / $pattern_ms))}]
        set nearest "${below}min or [expr {$below + 1}]min"
        error "duration '$text' is not a whole number of minutes, and the phase-space engine ends a mission only on a minute boundary (nearest: $nearest)"
    }
    return $whole
}

# DEFINITION

# Pin-value pairs of one option, each value checked by KIND; a dict.
proc ::zd::mission::pairs {option text kind} {
    set result {}
    foreach {pin value} $text {
        if {[dict exists $result $pin]} {
            error "$option names pin $pin twice"
        }
        if {[catch {check $kind $value} message]} {
            error "$option $pin: $message"
        }
        dict set result $pin [expr {double([::zd::spice::decimal $value])}]
    }
    return $result
}

proc ::zd::mission::check {kind value} {
    if {![::zd::spice::is_number $value]} {
        error [::zd::spice::not_number $value number]
    }
    set value [::zd::spice::decimal $value]
    switch -- $kind {
        probability {
            if {$value < 0 || $value > 1} {
                error "probability $value is outside 0 to 1"
            }
        }
        duty {
            if {$value <= 0 || $value >= 1} {
                error "duty cycle $value is outside 0 to 1, exclusive"
            }
        }
        frequency {
            if {$value <= 0} {
                error "frequency $value Hz is not positive"
            }
        }
    }
}

# A mission from define_mission's parsed options. A pin may be given as *
# in -frequency and -duty, standing for every input not named otherwise.
proc ::zd::mission::define {name values} {
    set probabilities [pairs -probability [dict get $values probability] probability]
    set frequencies [pairs -frequency [dict get $values frequency] frequency]
    set duties [pairs -duty [dict get $values duty] duty]
    set default [dict get $values default_probability]
    if {$default ne ""} {
        set default [expr {double($default)}]
    }
    if {[dict exists $probabilities *]} {
        error "-probability names pin *, which -default_probability gives"
    }
    foreach pin [dict keys $probabilities] {
        if {[dict exists $frequencies $pin]} {
            error "pin $pin has both a probability and a frequency"
        }
        if {[dict exists $duties $pin]} {
            error "pin $pin has both a probability and a duty cycle"
        }
    }
    foreach pin [dict keys $duties] {
        if {![dict exists $frequencies $pin] && ![dict exists $frequencies *]} {
            error "pin $pin has a duty cycle but no frequency"
        }
    }
    foreach pin [dict keys $frequencies] {
        if {![dict exists $duties $pin] && ![dict exists $duties *]} {
            error "pin $pin has a frequency but no duty cycle"
        }
    }
    if {$default ne "" && [dict exists $frequencies *]} {
        error "-default_probability and the frequency of pin * both give every input not named"
    }
    if {![dict size $probabilities] && ![dict size $frequencies] && $default eq ""} {
        error "no signal probability or frequency is given"
    }
    if {[dict get $values temperature] < -273.15} {
        error "temperature [dict get $values temperature] C is below absolute zero"
    }
    return [dict create name $name duration [duration [dict get $values duration]] \
                duration_text [dict get $values duration] \
                temperature [expr {double([dict get $values temperature])}] \
                probabilities $probabilities frequencies $frequencies duties $duties \
                default_probability $default float_high [expr {double([dict get $values float_high])}] \
                seed [dict get $values seed]]
}

# Options in which two definitions give a different mission. Pins may come
# in any order, and a duration may be written in any unit.
proc ::zd::mission::differences {first second} {
    set differs {}
    foreach {key option} {duration -duration temperature -temperature probabilities -probability
                          default_probability -default_probability frequencies -frequency
                          duties -duty float_high -float_high seed -seed} {
        set one [dict get $first $key]
        set other [dict get $second $key]
        if {$key in {probabilities frequencies duties}} {
            set one [lsort -stride 2 -index 0 $one]
            set other [lsort -stride 2 -index 0 $other]
        }
        if {$one ne $other} {
            lappend differs $option
        }
    }
    return $differs
}

# APPLICATION TO A CELL

proc ::zd::mission::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc ::zd::mission::lcm {a b} {
    return [expr {$a / [gcd $a $b] * $b}]
}

# A periodic input on the 1 ms base: the least count of periods that spans
# a whole number of milliseconds is its cycle, and period K of a cycle of
# C ms and N periods starts at round(K C / N) ms. Only the high time is
# rounded, so 3 Hz keeps 333, 334 and 333 ms periods and closes on 1 s.
proc ::zd::mission::periodic_source {pin frequency duty} {
    variable pattern_ms
    variable patterns_most
    set longest [expr {$patterns_most * $pattern_ms}]
    set period [expr {1000.0 / $frequency}]
    if {$period > $longest + 1e-6} {
        error [format "input %s at %g Hz has a period of %s, longer than the %d minutes within which a periodic input must repeat" \
                   $pin $frequency [period_text $period] $patterns_most]
    }
    for {set periods 1} {$periods * 1000.0 / $frequency <= $longest + 1e-6} {incr periods} {
        set exact [expr {$periods * 1000.0 / $frequency}]
        if {abs($exact - round($exact)) <= 1e-6} {
            return [dict create kind periodic frequency $frequency duty $duty \
                        cycle [expr {wide(round($exact))}] periods $periods \
                        high [expr {wide(round($duty * 1000.0 / $frequency))}]]
        }
    }
    error [format "input %s at %g Hz does not repeat on a whole millisecond within %d minutes" \
               $pin $frequency $patterns_most]
}

# A period of MS milliseconds to four digits, in the largest unit that
# keeps it at 1 or more.
proc ::zd::mission::period_text {ms} {
    variable units
    set best ms
    foreach unit {s min h d y} {
        if {$ms >= [dict get $units $unit]} {
            set best $unit
        }
    }
    return "[format %.4g [expr {$ms / [dict get $units $best]}]] $best"
}

proc ::zd::mission::period_start {source index} {
    set cycle [dict get $source cycle]
    set periods [dict get $source periods]
    return [expr {(2 * $index * $cycle + $periods) / (2 * $periods)}]
}

proc ::zd::mission::rounded_duty {source} {
    return [expr {double([dict get $source high]) * [dict get $source periods] / [dict get $source cycle]}]
}

# Level of a periodic source at TIME ms, and the time at which it next changes.
proc ::zd::mission::periodic_level {source time} {
    set cycle [dict get $source cycle]
    set periods [dict get $source periods]
    set phase [expr {$time % $cycle}]
    set index [expr {$phase * $periods / $cycle}]
    while {$index + 1 < $periods && [period_start $source [expr {$index + 1}]] <= $phase} {
        incr index
    }
    while {[period_start $source $index] > $phase} {
        incr index -1
    }
    set start [period_start $source $index]
    set base [expr {$time - $phase}]
    if {$phase - $start < [dict get $source high]} {
        return [list 1 [expr {$base + $start + [dict get $source high]}]]
    }
    return [list 0 [expr {$base + [period_start $source [expr {$index + 1}]]}]]
}

# Each input of CELLNAME as a source of the 1 ms base: periodic (see
# periodic_source), lumped {kind lumped probability P stream S}, or
# constant {kind constant level L} where its probability is 0 or 1. The
# three-state output, if any, is a lumped source with the float_high
# probability, or a constant where that is 0 or 1. Streams follow the input
# order and then the output, a constant keeping its stream unused.
proc ::zd::mission::apply {mission cellname inputs floating_outputs} {
    variable periodic_least
    variable pattern_ms
    variable patterns_most
    set name [dict get $mission name]
    set probabilities [dict get $mission probabilities]
    set frequencies [dict get $mission frequencies]
    set duties [dict get $mission duties]
    # a mission that gives every input a default serves cells of other pins
    # too, and leaves out the pins a cell lacks
    set library [expr {[dict exists $frequencies *] || [dict exists $probabilities *]}]
    foreach pin [concat [dict keys $probabilities] [dict keys $frequencies] [dict keys $duties]] {
        if {$pin ne "*" && $pin ni $inputs && !$library} {
            error "mission $name names pin $pin, which is not an input of $cellname (inputs: [join $inputs {, }])"
        }
    }
    set sources {}
    set stream 0
    set common 1
    foreach input $inputs {
        if {[dict exists $probabilities $input]} {
            set source [dict create kind lumped probability [dict get $probabilities $input]]
        } elseif {[dict exists $frequencies $input] || [dict exists $frequencies *]} {
            set frequency [dict get $frequencies [expr {[dict exists $frequencies $input] ? $input : "*"}]]
            set duty [dict get $duties [expr {[dict exists $duties $input] ? $input : "*"}]]
            set high [expr {$duty * 1000.0 / $frequency}]
            set low [expr {(1.0 - $duty) * 1000.0 / $frequency}]
            # a nanosecond of slack keeps a 5 ms time that floating point sets at 4.999...
            if {$high >= $periodic_least - 1e-6 && $low >= $periodic_least - 1e-6} {
                if {[catch {periodic_source $input $frequency $duty} source]} {
                    error "mission $name on $cellname: $source"
                }
                set common [lcm $common [dict get $source cycle]]
            } else {
                set source [dict create kind lumped probability $duty frequency $frequency duty $duty]
            }
        } elseif {[dict get $mission default_probability] ne ""} {
            set source [dict create kind lumped probability [dict get $mission default_probability]]
        } else {
            error "mission $name gives input $input of $cellname neither a probability nor a frequency, and has no default probability"
        }
        # an input held at probability 0 or 1 never changes: a constant
        if {[dict get $source kind] eq "lumped"
            && ([dict get $source probability] == 0.0 || [dict get $source probability] == 1.0)} {
            set source [dict create kind constant level [expr {int([dict get $source probability])}]]
        }
        if {[dict get $source kind] eq "lumped"} {
            dict set source stream $stream
        }
        incr stream
        dict set sources $input $source
    }
    foreach output $floating_outputs {
        set high [dict get $mission float_high]
        if {$high == 0.0 || $high == 1.0} {
            dict set sources $output [dict create kind constant level [expr {int($high)}]]
        } else {
            dict set sources $output [dict create kind lumped probability $high stream $stream]
        }
        incr stream
    }
    set stepped [lcm $common $pattern_ms]
    if {$stepped > $patterns_most * $pattern_ms} {
        set cycles [lmap {pin source} $sources {
            if {[dict get $source kind] ne "periodic"} continue
            format "%s %d ms" $pin [dict get $source cycle]
        }]
        error [format "mission %s on %s: its periodic inputs (%s) and 60 s have a common period of %s min, which does not close within %d minutes" \
                   $name $cellname [join $cycles {, }] [expr {$stepped / $pattern_ms}] $patterns_most]
    }
    return [dict create mission $name seed [dict get $mission seed] duration [dict get $mission duration] \
                sources $sources common $common patterns [expr {$stepped / $pattern_ms}]]
}
