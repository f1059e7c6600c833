set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

use_test_build $root calibration
::zd::fst::require_engine
set committed_path [::zd::calibration::set_path]
set committed_text [read_text $committed_path]
set generator "bin/zulu-drift flows/calibration_set.tcl (::zd::calibration::draw_set in lib/zulu_drift/calibration.tcl)"

# The committed file with the line of case NAME replaced by WORDS, or
# left out where WORDS is empty, written to the build folder.
proc changed {name words} {
    set lines {}
    foreach line [split $::committed_text \n] {
        if {[lindex $line 1] eq $name} {
            if {$words eq ""} {
                continue
            }
            set line $words
        }
        lappend lines $line
    }
    set path [file join $::zd::builddir calibration_changed.txt]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

proc refusal {name words} {
    if {![catch {::zd::calibration::read_set [changed $name $words]} message]} {
        return "read"
    }
    return [regsub {^calibration set \S+ } $message {}]
}

proc accepted {name words} {
    return [dict get [::zd::calibration::read_set [changed $name $words]] $name]
}

# THE SET

test calibration-1.1 {the committed set is what its generator draws and writes from the fixed seed} -body {
    set path [file join $::zd::builddir calibration.txt]
    ::zd::calibration::write_set $path [::zd::calibration::draw_set] $generator
    list [expr {[read_text $path] eq $committed_text}] \
        [expr {[::zd::calibration::read_set $committed_path] eq [::zd::calibration::draw_set]}]
} -result {1 1}

test calibration-1.2 {a written set reads back equal to what was written} -body {
    set cases [::zd::calibration::draw_set]
    dict set cases periodic_01 period 20000
    dict set cases periodic_01 on 19000
    dict set cases markov_01 p1 0.9
    dict set cases markov_01 p10 0.005
    set path [file join $::zd::builddir calibration_written.txt]
    ::zd::calibration::write_set $path $cases $generator
    set read [::zd::calibration::read_set $path]
    list [expr {$read eq $cases}] [dict size $read] [dict get $read periodic_01] [dict get $read markov_01]
} -result {1 32 {kind periodic period 20000 on 19000} {kind markov p1 0.9 p10 0.005 relax 0 seed 25 stream 1}}

test calibration-1.3 {24 periodic cases and 8 chains, each chain on a stream of its own; one case matches a judged scenario and the file says so} -body {
    set cases [::zd::calibration::read_set $committed_path]
    set kinds [lmap {name case} $cases {dict get $case kind}]
    set streams [lsort -unique [lmap {name case} $cases {
        if {[dict get $case kind] ne "markov"} continue
        list [dict get $case seed] [dict get $case stream]
    }]]
    list [llength [lsearch -all $kinds periodic]] [llength [lsearch -all $kinds markov]] [llength $streams] \
        [::zd::calibration::coincidences $cases] \
        [regexp -line {^# periodic_21 has the parameters of the judged scenario freq_100hz_90pct$} $committed_text]
} -result {24 8 8 {periodic_21 freq_100hz_90pct} 1}

test calibration-1.4 {every periodic case steps over one minute pattern, and the full engine takes every case for a minute} -body {
    set mapname [dict get [::zd::fst::current_map] name]
    set patterns {}
    set runs 0
    dict for {name case} [::zd::calibration::read_set $committed_path] {
        set waveform [::zd::calibration::waveform $case]
        if {[dict get $case kind] eq "periodic"} {
            lappend patterns [llength [::zd::waveform::patterns $waveform]]
        }
        if {[dict get [::nbti::run $mapname $waveform 0 60000] transient] > 0} {
            incr runs
        }
    }
    list [lsort -unique $patterns] $runs
} -result {1 32}

test calibration-1.5 {a chain's waveform carries its own seed and stream and the P01 of its P1} -body {
    set waveform [::zd::calibration::waveform {kind markov p1 0.75 p10 0.02 relax 100 seed 25 stream 3}]
    list [dict get $waveform seed] [dict get $waveform stream] [expr {abs([dict get $waveform p01] - 0.06) < 1e-15}] [dict get $waveform relax]
} -result {25 3 1 100}

# REFUSALS

test calibration-2.1 {a missing set fails} -body {
    ::zd::calibration::read_set [file join $::zd::builddir none.txt]
} -returnCodes error -match glob -result {calibration set file '*none.txt' does not exist}

test calibration-2.2 {a set cut short fails} -body {
    set path [file join $::zd::builddir calibration_cut.txt]
    set handle [open $path w]
    puts -nonewline $handle [string range $committed_text 0 [string first "\nmarkov markov_05" $committed_text]]
    close $handle
    ::zd::calibration::read_set $path
} -returnCodes error -match glob -result {calibration set *calibration_cut.txt has no end line, so it is cut short}

test calibration-2.3 {an unknown key and a line that is not a list fail with the line} -body {
    list [refusal periodic_03 {lumped periodic_03 0.5}] [refusal periodic_03 "periodic \{periodic_03 15 11"]
} -result {{line 12: unknown key 'lumped'} {line 12: not a list of words}}

test calibration-2.4 {a wrong count of fields fails} -body {
    list [refusal periodic_01 {periodic periodic_01 8}] [refusal periodic_01 {periodic periodic_01 8 2 6}] \
        [refusal markov_01 {markov markov_01 0.779 0.0495 0 25}]
} -result {{line 10: periodic takes 3 words (name, period, on), not 2} {line 10: periodic takes 3 words (name, period, on), not 4} {line 34: markov takes 6 words (name, p1, p10, relax, seed, stream), not 5}}

test calibration-2.5 {a repeated name fails with both lines} -body {
    refusal periodic_02 {periodic periodic_01 75 33}
} -result {line 11: the case periodic_01 is already on line 10}

test calibration-2.6 {a case left out fails on the count} -body {
    list [refusal periodic_05 {}] [refusal markov_08 {}]
} -result {{holds 23 periodic cases, where the set has 24} {holds 7 markov cases, where the set has 8}}

test calibration-2.7 {words that are not numbers fail} -body {
    list [refusal periodic_01 {periodic periodic_01 eight 2}] [refusal periodic_01 {periodic periodic_01 8 2.0}] \
        [refusal markov_01 {markov markov_01 high 0.0495 0 25 1}] [refusal markov_01 {markov markov_01 0.779 1e400 0 25 1}] \
        [refusal markov_01 {markov markov_01 0.779 0.0495 -100 25 1}]
} -result {{line 10: 'eight' is not a whole period in ms} {line 10: '2.0' is not a whole on-time in ms} {line 34: P1 'high' is not a number} {line 34: P10 '1e400' is not a finite number: it lies past the largest double, 1.797e308} {line 34: '-100' is not a whole added relaxation in ms}}

test calibration-2.8 {a period just below 5 ms or past 20 s, or one that does not divide 60 s, fails; 5 ms and 20 s are read} -body {
    list [refusal periodic_01 {periodic periodic_01 4 2}] [refusal periodic_01 {periodic periodic_01 30000 15000}] \
        [refusal periodic_01 {periodic periodic_01 7 3}] [refusal periodic_01 {periodic periodic_01 19999 9999}] \
        [accepted periodic_01 {periodic periodic_01 5 1}] [accepted periodic_01 {periodic periodic_01 20000 10000}]
} -result {{line 10: a period of 4 ms lies outside 5 ms to 20000 ms} {line 10: a period of 30000 ms lies outside 5 ms to 20000 ms} {line 10: a period of 7 ms does not divide 60000 ms} {line 10: a period of 19999 ms does not divide 60000 ms} {kind periodic period 5 on 1} {kind periodic period 20000 on 10000}}

test calibration-2.9 {an on-time one ms past a duty of 5% or 95% fails, and one at it is read} -body {
    list [refusal periodic_01 {periodic periodic_01 100 4}] [accepted periodic_01 {periodic periodic_01 100 5}] \
        [accepted periodic_01 {periodic periodic_01 100 95}] [refusal periodic_01 {periodic periodic_01 100 96}] \
        [refusal periodic_01 {periodic periodic_01 5 0}] [refusal periodic_01 {periodic periodic_01 20000 19001}]
} -result {{line 10: an on-time of 4 ms in 100 ms is a duty of 4%, outside 5% to 95%} {kind periodic period 100 on 5} {kind periodic period 100 on 95} {line 10: an on-time of 96 ms in 100 ms is a duty of 96%, outside 5% to 95%} {line 10: an on-time of 0 ms in 5 ms is a duty of 0%, outside 5% to 95%} {line 10: an on-time of 19001 ms in 20000 ms is a duty of 95.005%, outside 5% to 95%}}

test calibration-2.10 {P1 just outside 0.1 to 0.9 fails, and its ends are read} -body {
    list [refusal markov_01 {markov markov_01 0.0999 0.0495 0 25 1}] [dict get [accepted markov_01 {markov markov_01 0.1 0.0495 0 25 1}] p1] \
        [dict get [accepted markov_01 {markov markov_01 0.9 0.0495 0 25 1}] p1] [refusal markov_01 {markov markov_01 0.9001 0.0495 0 25 1}]
} -result {{line 34: P1 0.0999 lies outside 0.1 to 0.9} 0.1 0.9 {line 34: P1 0.9001 lies outside 0.1 to 0.9}}

test calibration-2.11 {P10 just outside 0.005 to 0.05 fails, and its ends are read} -body {
    list [refusal markov_01 {markov markov_01 0.5 0.0049 0 25 1}] [dict get [accepted markov_01 {markov markov_01 0.5 0.005 0 25 1}] p10] \
        [dict get [accepted markov_01 {markov markov_01 0.5 0.05 0 25 1}] p10] [refusal markov_01 {markov markov_01 0.5 0.0501 0 25 1}]
} -result {{line 34: P10 0.0049 lies outside 0.005 to 0.05} 0.005 0.05 {line 34: P10 0.0501 lies outside 0.005 to 0.05}}

test calibration-2.12 {an added relaxation other than 0 or 100 ms fails} -body {
    list [refusal markov_01 {markov markov_01 0.5 0.02 99 25 1}] [refusal markov_01 {markov markov_01 0.5 0.02 101 25 1}] \
        [dict get [accepted markov_01 {markov markov_01 0.5 0.02 100 25 1}] relax] [dict get [accepted markov_01 {markov markov_01 0.5 0.02 0 25 1}] relax]
} -result {{line 34: an added relaxation of 99 ms, where 0 or 100 ms is taken} {line 34: an added relaxation of 101 ms, where 0 or 100 ms is taken} 100 0}

test calibration-2.13 {numbers with leading zeros read as decimal, not octal} -body {
    list [accepted periodic_01 {periodic periodic_01 00100 010}] [accepted periodic_01 {periodic periodic_01 0008 06}] \
        [accepted markov_01 {markov markov_01 00.5 0.02 0100 025 010}]
} -result {{kind periodic period 100 on 10} {kind periodic period 8 on 6} {kind markov p1 0.5 p10 0.02 relax 100 seed 25 stream 10}}

test calibration-2.14 {two chains on one seed and stream fail, as does a seed of 2^64} -body {
    list [refusal markov_02 {markov markov_02 0.217 0.0272 0 25 1}] \
        [refusal markov_01 {markov markov_01 0.779 0.0495 0 18446744073709551616 1}] \
        [dict get [accepted markov_01 {markov markov_01 0.779 0.0495 0 18446744073709551615 1}] seed]
} -result {{line 35: seed 25 and stream 1 are those of the chain on line 34 too} {line 34: seed 18446744073709551616 and stream 1, where a seed is below 2^64 and a stream below 2^63} 18446744073709551615}

finish_tests
