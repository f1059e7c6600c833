set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

# A cell as discover_arcs leaves it, from its committed discovery output.

foreach cellname {inv_1 aoi22_1 ebufn_2} {
    load_cell $cellname
}
foreach missionname {balanced idle_low clock_10hz_25pct} {
    source [file join $root missions $missionname.tcl]
}

# Figures of one device, by name; each cell and mission is counted once.
proc figures_of {cellname missionname devicename} {
    global figures_cache
    if {![info exists figures_cache($cellname,$missionname)]} {
        set figures_cache($cellname,$missionname) [::zd::waveform::figures $cellname $missionname]
    }
    foreach row [dict get $figures_cache($cellname,$missionname) rows] {
        if {[dict get $row device] eq $devicename} {
            return $row
        }
    }
    error "no row for $devicename"
}

# A mission applied to a one-input cell A, or to INPUTS.
proc applied {arguments {inputs A} {floating {}}} {
    set mission [::zd::mission::define test [::zd::commands::parse define_mission [concat test $arguments]]]
    return [::zd::mission::apply $mission cellx $inputs $floating]
}

# DURATIONS

test mission-1.1 {every unit, in ms} -body {
    lmap text {60000ms 60s 4min 1h 1d 1w 1y 1.5h} {::zd::mission::duration $text}
} -result {60000 60000 240000 3600000 86400000 604800000 31536000000 5400000}

test mission-1.8 {one minute in ms is accepted and one ms more is refused} -body {
    list [::zd::mission::duration 60000ms] [catch {::zd::mission::duration 60001ms} message] $message
} -result {60000 1 {duration '60001ms' is not a whole number of minutes, and the phase-space engine ends a mission only on a minute boundary (nearest: 1min or 2min)}}

test mission-1.10 {a minute and a half is refused with the whole minutes either side} -body {
    ::zd::mission::duration 90s
} -returnCodes error -result {duration '90s' is not a whole number of minutes, and the phase-space engine ends a mission only on a minute boundary (nearest: 1min or 2min)}

test mission-1.11 {one millisecond under a minute is refused as under a minute} -body {
    ::zd::mission::duration 59999ms
} -returnCodes error -result {duration '59999ms' is under one minute, the phase-space engine's step}

test mission-1.14 {durations that round to no time are refused at define_mission, with the value as given} -body {
    lmap text {0.001ms 1e-9min} {
        catch {define_mission tiny -duration $text -temperature 125 -default_probability 0.5} message
        set message
    }
} -result {{define_mission: -duration: duration '0.001ms' is under one minute, the phase-space engine's step
usage: define_mission NAME -duration TIME -temperature C ?-probability {PIN P ...}? ?-default_probability P? ?-frequency {PIN HZ ...}? ?-duty {PIN D ...}? ?-float_high P? ?-seed N?} {define_mission: -duration: duration '1e-9min' is under one minute, the phase-space engine's step
usage: define_mission NAME -duration TIME -temperature C ?-probability {PIN P ...}? ?-default_probability P? ?-frequency {PIN HZ ...}? ?-duty {PIN D ...}? ?-float_high P? ?-seed N?}}

test mission-1.15 {leading zeros are decimal: 010min is ten minutes and 08min eight} -body {
    lmap text {010min 08min 0060000ms 00.5h} {::zd::mission::duration $text}
} -result {600000 480000 60000 1800000}

test mission-1.2 {exactly ten years is accepted} -body {
    list [::zd::mission::duration 10y] [::zd::mission::duration 3650d] [::zd::mission::duration 315360000000ms]
} -result {315360000000 315360000000 315360000000}

test mission-1.3 {a day or a millisecond past ten years is refused} -body {
    lmap text {3651d 315360000001ms} {catch {::zd::mission::duration $text} message; set message}
} -result {{duration '3651d' is longer than ten years (3650 days), the reach of the ageing engines} {duration '315360000001ms' is longer than ten years (3650 days), the reach of the ageing engines}}

test mission-1.4 {a duration without a unit is refused} -body {
    ::zd::mission::duration 10
} -returnCodes error -result {duration '10' is not a number followed by ms, s, min, h, d, w or y}

test mission-1.5 {a zero duration is refused as zero, in ms too} -body {
    lmap text {0ms 0s 0.0min} {catch {::zd::mission::duration $text} message; set message}
} -result {{duration '0ms' is zero} {duration '0s' is zero} {duration '0.0min' is zero}}

test mission-1.12 {a negative duration is refused} -body {
    ::zd::mission::duration -1min
} -returnCodes error -result {duration '-1min' is not positive}

test mission-1.6 {a minute and part of a millisecond is refused} -body {
    ::zd::mission::duration 60.0005s
} -returnCodes error -result {duration '60.0005s' is not a whole number of minutes, and the phase-space engine ends a mission only on a minute boundary (nearest: 1min or 2min)}

test mission-1.9 {a long duration one millisecond off a minute is refused too} -body {
    ::zd::mission::duration 315273600001ms
} -returnCodes error -result {duration '315273600001ms' is not a whole number of minutes, and the phase-space engine ends a mission only on a minute boundary (nearest: 5254560min or 5254561min)}

test mission-1.13 {define_mission refuses a duration of a minute and a half} -body {
    define_mission ninety -duration 90s -temperature 125 -default_probability 0.5
} -returnCodes error -match glob -result {define_mission: -duration: duration '90s' is not a whole number of minutes*nearest: 1min or 2min)*}

test mission-1.7 {a duration given in years of words is refused} -body {
    ::zd::mission::duration {ten y}
} -returnCodes error -result {duration 'ten y' is not a number followed by ms, s, min, h, d, w or y}

# DEFINITION AND ITS REFUSALS

test mission-2.28 {a mission read with leading zeros holds the decimal values} -body {
    define_mission zeros -duration 010min -temperature 0125 -frequency {A 010} -duty {A 0.25} -float_high 00.5
    set mission [dict get $::zd::missions zeros]
    list [dict get $mission duration] [dict get $mission temperature] [dict get $mission frequencies] \
        [dict get $mission float_high]
} -cleanup {
    dict unset ::zd::missions zeros
} -result {600000 125.0 {A 10.0} 0.5}

test mission-2.29 {a probability with leading zeros is read as its decimal value} -body {
    define_mission zeros_p -duration 1min -temperature 125 -probability {A 00.25} -default_probability 00.5
    set mission [dict get $::zd::missions zeros_p]
    list [dict get $mission probabilities] [dict get $mission default_probability]
} -cleanup {
    dict unset ::zd::missions zeros_p
} -result {{A 0.25} 0.5}

test mission-2.1 {the committed missions} -body {
    lmap name {balanced idle_low clock_10hz_25pct} {
        set mission [dict get $::zd::missions $name]
        list [dict get $mission duration] [dict get $mission temperature] [dict get $mission float_high] \
            [dict get $mission default_probability] [dict get $mission frequencies] [dict get $mission duties]
    }
} -result {{315360000000 125.0 0.5 0.5 {} {}} {315360000000 125.0 0.5 0.1 {} {}} {315360000000 125.0 0.5 {} {* 10.0} {* 0.25}}}

test mission-2.2 {a mission of ten years and a day is refused} -body {
    define_mission long -duration 3651d -temperature 125 -default_probability 0.5
} -returnCodes error -match glob -result {define_mission: -duration: duration '3651d' is longer than ten years*}

test mission-2.3 {a pin with both a probability and a frequency is refused} -body {
    define_mission both -duration 1h -temperature 125 -probability {A 0.5} -frequency {A 10} -duty {A 0.5}
} -returnCodes error -result {define_mission both: pin A has both a probability and a frequency}

test mission-2.4 {a duty cycle without a frequency is refused} -body {
    define_mission duty -duration 1h -temperature 125 -probability {A 0.5} -duty {B 0.5}
} -returnCodes error -result {define_mission duty: pin B has a duty cycle but no frequency}

test mission-2.5 {a frequency without a duty cycle is refused} -body {
    define_mission nofreq -duration 1h -temperature 125 -frequency {A 10}
} -returnCodes error -result {define_mission nofreq: pin A has a frequency but no duty cycle}

test mission-2.6 {probabilities 0 and 1 are accepted} -body {
    dict get [::zd::mission::define test [::zd::commands::parse define_mission \
        {test -duration 1h -temperature 125 -probability {A 0 B 1}}]] probabilities
} -result {A 0.0 B 1.0}

test mission-2.7 {a probability above 1 is refused} -body {
    define_mission high -duration 1h -temperature 125 -probability {A 1.01}
} -returnCodes error -result {define_mission high: -probability A: probability 1.01 is outside 0 to 1}

test mission-2.8 {a probability below 0 is refused} -body {
    define_mission low -duration 1h -temperature 125 -probability {A -0.01}
} -returnCodes error -result {define_mission low: -probability A: probability -0.01 is outside 0 to 1}

test mission-2.9 {a default probability outside 0 to 1 is refused} -body {
    define_mission bad -duration 1h -temperature 125 -default_probability 1.5
} -returnCodes error -match glob -result {define_mission: -default_probability: probability 1.5 is outside 0 to 1*}

test mission-2.10 {duty cycles of 0 and 1 are refused} -body {
    lmap duty {0 1} {
        catch {define_mission d -duration 1h -temperature 125 -frequency {A 10} -duty [list A $duty]} message
        set message
    }
} -result {{define_mission d: -duty A: duty cycle 0 is outside 0 to 1, exclusive} {define_mission d: -duty A: duty cycle 1 is outside 0 to 1, exclusive}}

test mission-2.11 {a frequency of zero or below is refused} -body {
    lmap frequency {0 -10} {
        catch {define_mission f -duration 1h -temperature 125 -frequency [list A $frequency] -duty {A 0.5}} message
        set message
    }
} -result {{define_mission f: -frequency A: frequency 0 Hz is not positive} {define_mission f: -frequency A: frequency -10 Hz is not positive}}

test mission-2.12 {a mission without probability or frequency is refused} -body {
    define_mission none -duration 1h -temperature 125
} -returnCodes error -result {define_mission none: no signal probability or frequency is given}

test mission-2.13 {a garbled pin list is refused} -body {
    define_mission odd -duration 1h -temperature 125 -probability {A 0.5 B}
} -returnCodes error -match glob -result {define_mission: -probability: 'A 0.5 B' is not a list of pin and value pairs*}

test mission-2.14 {a probability that is not a number is refused} -body {
    define_mission nan -duration 1h -temperature 125 -probability {A nan}
} -returnCodes error -result {define_mission nan: -probability A: 'nan' is not a number}

test mission-2.15 {a default probability beside a frequency for every input is refused} -body {
    define_mission twice -duration 1h -temperature 125 -default_probability 0.5 -frequency {* 10} -duty {* 0.5}
} -returnCodes error -result {define_mission twice: -default_probability and the frequency of pin * both give every input not named}

test mission-2.16 {a seed that is not a whole number is refused} -body {
    lmap seed {-1 08 1.5 18446744073709551616} {
        catch {define_mission s -duration 1h -temperature 125 -default_probability 0.5 -seed $seed} message
        lindex [split $message \n] 0
    }
} -result {{define_mission: -seed: '-1' is not a whole number below 2^64} {define_mission: -seed: '08' is not a whole number below 2^64} {define_mission: -seed: '1.5' is not a whole number below 2^64} {define_mission: -seed: '18446744073709551616' is not a whole number below 2^64}}

test mission-2.17 {a pin named twice is refused} -body {
    define_mission twice -duration 1h -temperature 125 -probability {A 0.5 A 0.2}
} -returnCodes error -result {define_mission twice: -probability names pin A twice}

test mission-2.18 {temperature is required} -body {
    define_mission warm -duration 1h -default_probability 0.5
} -returnCodes error -match glob -result {define_mission: option '-temperature' is required*}

test mission-2.20 {a duty cycle for one pin beside a frequency for every input is accepted} -body {
    dict get [applied {-duration 1h -temperature 125 -frequency {* 10} -duty {* 0.25 A 0.5}}] sources A high
} -result 50

test mission-2.21 {a frequency for one pin beside a duty cycle for every input is accepted} -body {
    dict get [applied {-duration 1h -temperature 125 -frequency {* 10 A 20} -duty {* 0.25}}] sources A cycle
} -result 50

test mission-2.22 {a temperature below absolute zero is refused} -body {
    define_mission cold -duration 1h -temperature -300 -default_probability 0.5
} -returnCodes error -result {define_mission cold: temperature -300 C is below absolute zero}

test mission-2.23 {a pin with a probability and a duty cycle under a frequency for every input is refused} -body {
    define_mission mixed -duration 1h -temperature 125 -probability {A 0.5} -frequency {* 10} -duty {* 0.25 A 0.5}
} -returnCodes error -result {define_mission mixed: pin A has both a probability and a duty cycle}

test mission-2.27 {a temperature or frequency of 1e308 is a number, and 1e400 is refused as not finite} -body {
    list [dict get [applied {-duration 1h -temperature 1e308 -default_probability 0.5}] mission] \
        [catch {applied {-duration 1h -temperature 1e400 -default_probability 0.5}} one] $one \
        [catch {applied {-duration 1h -temperature 125 -frequency {A 1e400} -duty {A 0.5}}} two] $two
} -result {test 1 {define_mission: -temperature: '1e400' is not a finite number: it lies past the largest double, 1.797e308
usage: define_mission NAME -duration TIME -temperature C ?-probability {PIN P ...}? ?-default_probability P? ?-frequency {PIN HZ ...}? ?-duty {PIN D ...}? ?-float_high P? ?-seed N?} 1 {-frequency A: '1e400' is not a finite number: it lies past the largest double, 1.797e308}}

test mission-2.19 {pin * in -probability is refused, since -default_probability gives it} -body {
    define_mission star -duration 1h -temperature 125 -probability {* 0.5}
} -returnCodes error -result {define_mission star: -probability names pin *, which -default_probability gives}

# REDEFINITION

test mission-2.24 {the same mission defined twice is accepted and kept} -body {
    define_mission again -duration 1h -temperature 125 -probability {A 0.5 B 0.2} -seed 4
    define_mission again -duration 60min -temperature 125 -probability {B 0.2 A 0.5} -seed 4
    set mission [dict get $::zd::missions again]
    list [dict get $mission duration] [dict get $mission definition]
} -cleanup {
    dict unset ::zd::missions again
} -result {3600000 {define_mission again -duration 1h -temperature 125 -probability {A 0.5 B 0.2} -seed 4}}

test mission-2.25 {a second definition with one option changed is refused, naming both} -body {
    define_mission again -duration 1h -temperature 125 -probability {A 0.5} -seed 4
    list [catch {define_mission again -duration 1h -temperature 125 -probability {A 0.5} -seed 5} message] $message \
        [dict get $::zd::missions again seed]
} -cleanup {
    dict unset ::zd::missions again
} -result {1 {define_mission again: mission again is already defined by 'define_mission again -duration 1h -temperature 125 -probability {A 0.5} -seed 4', and 'define_mission again -duration 1h -temperature 125 -probability {A 0.5} -seed 5' differs from it in -seed} 4}

test mission-2.26 {every option that changes the mission is named} -body {
    define_mission again -duration 1h -temperature 125 -probability {A 0.5} -frequency {B 10} -duty {B 0.5}
    lmap change {
        {-duration 2h -temperature 125 -probability {A 0.5} -frequency {B 10} -duty {B 0.5}}
        {-duration 1h -temperature 124 -probability {A 0.5} -frequency {B 10} -duty {B 0.5}}
        {-duration 1h -temperature 125 -probability {A 0.51} -frequency {B 10} -duty {B 0.5}}
        {-duration 1h -temperature 125 -probability {A 0.5} -frequency {B 11} -duty {B 0.5}}
        {-duration 1h -temperature 125 -probability {A 0.5} -frequency {B 10} -duty {B 0.4}}
        {-duration 1h -temperature 125 -probability {A 0.5} -frequency {B 10} -duty {B 0.5} -float_high 0.4}
        {-duration 1h -temperature 125 -probability {A 0.5} -frequency {B 10} -duty {B 0.5} -default_probability 0.5}
    } {
        catch {define_mission again {*}$change} message
        lindex [split $message] end
    }
} -cleanup {
    dict unset ::zd::missions again
} -result {-duration -temperature -probability -frequency -duty -float_high -default_probability}

# APPLICATION TO A CELL

test mission-3.1 {a pin that the cell lacks is refused when applied} -body {
    applied {-duration 1h -temperature 125 -probability {B 0.5} -default_probability 0.5}
} -returnCodes error -result {mission test names pin B, which is not an input of cellx (inputs: A)}

test mission-3.1b {a mission with a frequency for every input leaves out the pins a cell lacks} -body {
    set applied [applied {-duration 1h -temperature 125 -frequency {* 10 C 1} -duty {* 0.25 C 0.5}}]
    list [dict keys [dict get $applied sources]] [dict get $applied sources A frequency] [dict get $applied sources A duty]
} -result {A 10.0 0.25}

test mission-3.2 {an input with neither probability nor frequency is refused when applied} -body {
    applied {-duration 1h -temperature 125 -probability {A 0.5}} {A B}
} -returnCodes error -result {mission test gives input B of cellx neither a probability nor a frequency, and has no default probability}

test mission-3.3 {high and low times of 5 ms are periodic} -body {
    dict get [applied {-duration 1h -temperature 125 -frequency {A 100} -duty {A 0.5}}] sources A
} -result {kind periodic frequency 100.0 duty 0.5 cycle 10 periods 1 high 5}

test mission-3.4 {a high time of 4 ms is lumped, with the duty cycle as its probability} -body {
    dict get [applied {-duration 1h -temperature 125 -frequency {A 125} -duty {A 0.5}}] sources A
} -result {kind lumped probability 0.5 frequency 125.0 duty 0.5 stream 0}

test mission-3.5 {a high time of 5 ms at 5% duty is periodic, at 4% lumped} -body {
    list [dict get [applied {-duration 1h -temperature 125 -frequency {A 10} -duty {A 0.05}}] sources A kind] \
        [dict get [applied {-duration 1h -temperature 125 -frequency {A 10} -duty {A 0.04}}] sources A kind]
} -result {periodic lumped}

test mission-3.6 {a low time of 5 ms is periodic, of 4 ms lumped} -body {
    list [dict get [applied {-duration 1h -temperature 125 -frequency {A 10} -duty {A 0.95}}] sources A kind] \
        [dict get [applied {-duration 1h -temperature 125 -frequency {A 10} -duty {A 0.96}}] sources A kind]
} -result {periodic lumped}

test mission-3.7 {the high time is rounded to whole milliseconds} -body {
    set source [dict get [applied {-duration 1h -temperature 125 -frequency {A 8} -duty {A 0.33}}] sources A]
    list [dict get $source cycle] [dict get $source high] [::zd::mission::rounded_duty $source]
} -result {125 41 0.328}

test mission-3.14 {3 Hz keeps its period: 333, 334 and 333 ms, closing on 1 s} -body {
    set applied [applied {-duration 1h -temperature 125 -frequency {A 3} -duty {A 0.25}}]
    set source [dict get $applied sources A]
    list [dict get $source cycle] [dict get $source periods] [dict get $source high] \
        [::zd::waveform::expand [::zd::waveform::build {variables A truth {0 1}} $applied] 0 1000] \
        [dict get $applied patterns]
} -result {1000 3 83 {1 83 0 250 1 83 0 251 1 83 0 250} 1}

test mission-3.15 {a frequency that does not repeat on a whole millisecond within 60 minutes is refused} -body {
    applied {-duration 1h -temperature 125 -frequency {A 0.0167} -duty {A 0.5}}
} -returnCodes error -result {mission test on cellx: input A at 0.0167 Hz does not repeat on a whole millisecond within 60 minutes}

test mission-3.16 {a period longer than 60 minutes is refused as such, one just past the limit too} -body {
    lmap hz {1e-9 0.000277} {
        catch {applied [list -duration 1h -temperature 125 -frequency [list A $hz] -duty {A 0.5}]} message
        set message
    }
} -result {{mission test on cellx: input A at 1e-09 Hz has a period of 31.71 y, longer than the 60 minutes within which a periodic input must repeat} {mission test on cellx: input A at 0.000277 Hz has a period of 1.003 h, longer than the 60 minutes within which a periodic input must repeat}}

test mission-3.17 {an input at probability 0 or 1 is a constant, and the other inputs keep their streams} -body {
    set sources [dict get [applied {-duration 1h -temperature 125 -probability {A 0 B 0.5 C 1}} {A B C}] sources]
    set defaulted [dict get [applied {-duration 1h -temperature 125 -default_probability 1} {A B}] sources]
    list [dict get $sources A] [dict get $sources B] [dict get $sources C] $defaulted
} -result {{kind constant level 0} {kind lumped probability 0.5 stream 1} {kind constant level 1} {A {kind constant level 1} B {kind constant level 1}}}

test mission-3.18 {an input held at 0 under a ten-year mission gives a waveform without lumped sources} -body {
    set applied [applied {-duration 10y -temperature 125 -probability {A 0}}]
    dict get [::zd::waveform::build {variables A truth {1 0}} $applied] class
} -result {periodic}

test mission-3.19 {a device whose inputs are held is reported as constant, and a clocked one as periodic} -body {
    define_mission held -duration 1h -temperature 125 -probability {A 0} -seed 1
    set held [lindex [dict get [::zd::waveform::figures inv_1 held] rows] 0]
    set clocked [lindex [dict get [::zd::waveform::figures inv_1 clock_10hz_25pct] rows] 0]
    list [dict get $held class] [dict get $held probability] [dict get $clocked class]
} -cleanup {
    dict unset ::zd::missions held
} -result {constant 1.0 periodic}

# SEEDED GENERATOR

test mission-4.1 {stream key of seed 0, stream 0, as a Python implementation of the same steps gives it} -body {
    format %016x [::zd::waveform::stream_key 0 0]
} -result e220a8397b1dcdaf

test mission-4.2 {the same seed gives the same levels in two runs} -body {
    set key [::zd::waveform::stream_key 7 0]
    ::zd::waveform::forget
    set first [::zd::waveform::draws $key 0.5 0 2000]
    ::zd::waveform::forget
    expr {$first eq [::zd::waveform::draws $key 0.5 0 2000]}
} -result 1

test mission-4.3 {another seed gives other levels} -body {
    ::zd::waveform::forget
    set first [::zd::waveform::draws [::zd::waveform::stream_key 7 0] 0.5 0 2000]
    set other [::zd::waveform::draws [::zd::waveform::stream_key 8 0] 0.5 0 2000]
    expr {$first ne $other}
} -result 1

test mission-4.4 {two streams of one seed differ} -body {
    ::zd::waveform::forget
    expr {[::zd::waveform::draws [::zd::waveform::stream_key 7 0] 0.5 0 2000]
          ne [::zd::waveform::draws [::zd::waveform::stream_key 7 1] 0.5 0 2000]}
} -result 1

test mission-4.5 {any millisecond can be drawn without the ones before it} -body {
    ::zd::waveform::forget
    set key [::zd::waveform::stream_key 7 0]
    set whole [::zd::waveform::draws $key 0.3 0 150]
    expr {[string range $whole 100 end] eq [::zd::waveform::draws $key 0.3 100 50]}
} -result 1

test mission-4.7 {the first 40 ms of seed 1, stream 0 at P = 0.5, as a Python implementation of the same steps gives them} -body {
    ::zd::waveform::forget
    ::zd::waveform::draws [::zd::waveform::stream_key 1 0] 0.5 0 40
} -result 1010100111001001001101001100110100101111

test mission-4.8 {a lumped waveform expands to the same levels in another tclsh} -body {
    set script {
        lappend auto_path [lindex $argv 0]
        package require zulu_drift
        set waveform {class lumped seed 9 cycle 1 variables {A B} truth {1 1 1 0} sources {A {kind lumped probability 0.3 stream 0} B {kind lumped probability 0.6 stream 1}}}
        puts [::zd::waveform::expand $waveform 120000 60000]
    }
    set waveform {class lumped seed 9 cycle 1 variables {A B} truth {1 1 1 0} sources {A {kind lumped probability 0.3 stream 0} B {kind lumped probability 0.6 stream 1}}}
    ::zd::waveform::forget
    set here [::zd::waveform::expand $waveform 120000 60000]
    set path [file join [use_test_build $root mission] expand.tcl]
    set handle [open $path w]
    puts $handle $script
    close $handle
    set there [exec [info nameofexecutable] $path [file join $root lib]]
    list [expr {$here eq $there}] [expr {[llength $here] > 100}]
} -result {1 1}

test mission-4.9 {the store of drawn minutes is emptied at its limit, and draws stay the same} -body {
    ::zd::waveform::forget
    set key [::zd::waveform::stream_key 7 0]
    set first [::zd::waveform::draws $key 0.5 0 100]
    for {set start 100} {[array size ::zd::waveform::cache] < $::zd::waveform::cache_most} {incr start 100} {
        ::zd::waveform::draws $key 0.5 $start 100
    }
    ::zd::waveform::draws $key 0.5 $start 100
    list [array size ::zd::waveform::cache] [expr {[::zd::waveform::draws $key 0.5 0 100] eq $first}]
} -result {1 1}

test mission-4.6 {probabilities 0 and 1 give constant levels} -body {
    ::zd::waveform::forget
    set key [::zd::waveform::stream_key 7 0]
    list [string map {0 {}} [::zd::waveform::draws $key 0.0 0 1000]] [string map {1 {}} [::zd::waveform::draws $key 1.0 0 1000]]
} -result {{} {}}

# WAVEFORMS

set inverter [dict create variables A truth {1 0}]

test mission-5.1 {a periodic waveform is one period of runs from t = 0, starting high} -body {
    set applied [applied {-duration 1h -temperature 125 -frequency {A 10} -duty {A 0.25}}]
    ::zd::waveform::build $inverter $applied
} -result {class periodic cycle 100 runs {0 25 1 75}}

test mission-5.2 {expansion across period ends} -body {
    set waveform [::zd::waveform::build $inverter [applied {-duration 1h -temperature 125 -frequency {A 10} -duty {A 0.25}}]]
    ::zd::waveform::expand $waveform 90 120
} -result {1 10 0 25 1 75 0 10}

test mission-5.3 {a waveform is expanded at most a minute at a time} -body {
    set waveform [::zd::waveform::build $inverter [applied {-duration 1h -temperature 125 -frequency {A 10} -duty {A 0.25}}]]
    ::zd::waveform::expand $waveform 0 60001
} -returnCodes error -result {60001 ms asked for at once, where a waveform is expanded 1 to 60000 ms at a time}

test mission-5.4 {a ten-year lumped waveform is a short description} -body {
    set waveform [::zd::waveform::build $inverter [applied {-duration 10y -temperature 125 -default_probability 0.5 -seed 5}]]
    list [dict get $waveform class] [expr {[string length $waveform] < 200}]
} -result {lumped 1}

test mission-5.5 {a lumped waveform's runs cover the asked span and alternate} -body {
    set waveform [::zd::waveform::build $inverter [applied {-duration 1h -temperature 125 -default_probability 0.5 -seed 5}]]
    set runs [::zd::waveform::expand $waveform 1000 5000]
    set total 0
    set alternate 1
    set last {}
    foreach {level length} $runs {
        incr total $length
        if {$level eq $last} {
            set alternate 0
        }
        set last $level
    }
    list $total $alternate
} -result {5000 1}

test mission-5.6 {a lumped waveform is the stress function of its input draws} -body {
    ::zd::waveform::forget
    set waveform [::zd::waveform::build $inverter [applied {-duration 1h -temperature 125 -default_probability 0.4 -seed 5}]]
    set bits [::zd::waveform::draws [::zd::waveform::stream_key 5 0] 0.4 0 3000]
    set expanded ""
    foreach {level length} [::zd::waveform::expand $waveform 0 3000] {
        append expanded [string repeat $level $length]
    }
    expr {$expanded eq [string map {0 1 1 0} $bits]}
} -result 1

test mission-5.7 {minute patterns of an 80 s period: four, each a minute of the waveform} -body {
    set applied [applied {-duration 1h -temperature 125 -frequency {A 0.0125} -duty {A 0.5}}]
    set waveform [::zd::waveform::build $inverter $applied]
    set patterns [::zd::waveform::patterns $waveform]
    list [llength $patterns] [lindex $patterns 0] [lindex $patterns 1] [lindex $patterns 3]
} -result {4 {0 40000 1 20000} {1 20000 0 40000} {0 20000 1 40000}}

test mission-5.8 {a lumped mission gives its expected minute as its pattern} -body {
    set applied [applied {-duration 1h -temperature 125 -default_probability 0.3 -seed 5}]
    set waveform [::zd::waveform::build $inverter $applied]
    concat {*}[::zd::waveform::patterns $waveform]
} -match near -result {0.7 60000}

test mission-5.8b {a lumped device with a periodic source has the stress probability of each part of its minutes} -body {
    set applied [applied {-duration 1h -temperature 125 -frequency {A 0.0125} -duty {A 0.5} -float_high 0.4} A Z]
    set waveform [::zd::waveform::build [dict create variables {A Z} truth {0 0 0 1}] $applied]
    concat {*}[lrange [::zd::waveform::patterns $waveform] 0 1]
} -match near -result {0.4 40000 0.0 20000 0.0 20000 0.4 40000}

test mission-5.9 {a device that depends on only some inputs keeps only those} -body {
    set entry [dict create variables {A B} truth {1 1 0 0}]
    set waveform [::zd::waveform::build $entry [applied {-duration 1h -temperature 125 -frequency {A 10} -duty {A 0.5} -probability {B 0.5}} {A B}]]
    dict get $waveform class
} -result periodic

test mission-5.11 {a lumped device with periodic sources is stepped over the mission's minute patterns} -body {
    set applied [applied {-duration 1h -temperature 125 -frequency {A 0.0125} -duty {A 0.5} -float_high 0.5} A Z]
    set waveform [::zd::waveform::build [dict create variables {A Z} truth {0 0 0 1}] $applied]
    list [dict get $waveform class] [dict get $waveform cycle] [llength [::zd::waveform::patterns $waveform]]
} -result {lumped 80000 4}

test mission-5.12 {a lumped device with an 80 s periodic source is counted over whole common periods} -body {
    set applied [applied {-duration 1h -temperature 125 -frequency {A 0.0125} -duty {A 0.5} -float_high 0.5 -seed 6} A Z]
    set counted [::zd::waveform::counts [::zd::waveform::build [dict create variables {A Z} truth {0 0 0 1}] $applied]]
    list [dict get $counted basis] [expr {abs([dict get $counted probability] - 0.25) < 0.004}]
} -result {{12 seeded minutes} 1}

test mission-5.10 {an unknown waveform class fails} -body {
    ::zd::waveform::expand {class stepped} 0 10
} -returnCodes error -result {unknown waveform class 'stepped'}

# STRESS FIGURES AGAINST HAND CALCULATION
# Lumped figures are counted over 600,000 ms. For P = 0.5 the standard error
# is 0.00065 in probability and 0.65 transitions a second, so 4 sigma is
# allowed; a factor of 2 is far outside.

test mission-6.1 {inv_1 under balanced: stress probability 0.5 within 4 sigma} -body {
    set row [figures_of inv_1 balanced XMP]
    list [dict get $row class] [expr {abs([dict get $row probability] - 0.5) < 0.0026}] [dict get $row span_ms]
} -result {lumped 1 600000}

test mission-6.2 {inv_1 under balanced: 2P(1 - P) x 1000 = 500 transitions a second within 4 sigma} -body {
    expr {abs([dict get [figures_of inv_1 balanced XMP] density] - 500.0) < 2.6}
} -result 1

test mission-6.3 {inv_1 under clock_10hz_25pct: 0.75 and 20 exactly} -body {
    set row [figures_of inv_1 clock_10hz_25pct XMP]
    list [dict get $row class] [dict get $row probability] [dict get $row density] [dict get $row duties]
} -result {periodic 0.75 20.0 {A 0.25}}

test mission-6.4 {aoi22_1 lower pull-up devices under clock_10hz_25pct: 0.75 and 20, where a formula gives 0.703} -body {
    lmap device {X5 X7} {
        set row [figures_of aoi22_1 clock_10hz_25pct $device]
        list [dict get $row probability] [dict get $row density]
    }
} -result {{0.75 20.0} {0.75 20.0}}

test mission-6.5 {aoi22_1 lower pull-up device under balanced: 0.375 and 468.75 within 4 sigma, where a formula gives 625} -body {
    set row [figures_of aoi22_1 balanced X5]
    list [expr {abs([dict get $row probability] - 0.375) < 0.0025}] [expr {abs([dict get $row density] - 468.75) < 2.6}]
} -result {1 1}

test mission-6.6 {ebufn_2 X4 with the floating output held high or low: 0.5 and 0.25} -body {
    lmap high {1 0} {
        define_mission float$high -duration 1h -temperature 125 -default_probability 0.5 -float_high $high -seed 4
        expr {round([dict get [figures_of ebufn_2 float$high X4] probability] * 100) / 100.0}
    }
} -result {0.5 0.25}

test mission-6.7 {ebufn_2 X4 under balanced, float_high 0.5: 0.375 within 4 sigma} -body {
    expr {abs([dict get [figures_of ebufn_2 balanced X4] probability] - 0.375) < 0.0025}
} -result 1

test mission-6.8 {a periodic waveform's transitions include the wrap into the next period} -body {
    ::zd::waveform::counts {class periodic cycle 100 runs {1 25 0 50 1 25}}
} -result {probability 0.5 density 20.0 stressed_ms 50 transitions 2 span_ms 100 basis {one period of 100 ms}}

test mission-6.9 {a constant waveform has no transitions} -body {
    dict get [::zd::waveform::counts {class periodic cycle 1 runs {1 1}}] density
} -result 0.0

# COMMANDS

test mission-7.1 {report_stress of a mission that is not defined} -body {
    report_stress inv_1 -mission nokit_mission
} -returnCodes error -match glob -result {report_stress: -mission: mission 'nokit_mission' is not defined*}

test mission-7.2 {report_stress of a cell that is not discovered} -setup {
    dict set ::zd::cells nand3_1 [::zd::netlist::read [file join $root cells nand3_1.sp] nand3_1]
} -body {
    report_stress nand3_1 -mission balanced
} -returnCodes error -result {nand3_1 is not discovered (discover_arcs nand3_1 first)} -cleanup {
    dict unset ::zd::cells nand3_1
}

test mission-7.3 {report_stress prints each input's source and each device's class and rounded duty} -body {
    set rows [report_stress inv_1 -mission clock_10hz_25pct]
    llength $rows
} -output {inv_1 under clock_10hz_25pct: 10y at 125 C, seed 3
  A: periodic, 10 Hz at 25%, 25 ms high in each period (rounded duty 0.250)
  device class     rounded duty   stress prob.  transitions/s  counted over             function
  XMP    periodic  A 0.250             0.7500           20.0  one period of 100 ms     !A
} -result 1

test mission-7.4 {a mission naming a pin the cell lacks is refused by report_stress} -body {
    define_mission wrongpin -duration 1h -temperature 125 -probability {B 0.5}
    report_stress inv_1 -mission wrongpin
} -returnCodes error -result {mission wrongpin names pin B, which is not an input of inv_1 (inputs: A)}

finish_tests
