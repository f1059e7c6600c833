set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

use_test_build $root psb
::zd::fst::require_engine
set map [::zd::fst::current_map]
set mapname [dict get $map name]
set bins [dict get $map bins]
set bin [expr {1.0 / [dict get $map per_decade]}]

proc fresh {} {
    global bins
    return [lrepeat [expr {$bins * $bins + $bins}] 0.0]
}

proc measured {occupancy} {
    return [::nbti::psb measure $::mapname $occupancy]
}

proc fst_after {runs ms} {
    set cycle [tcl::mathop::+ {*}[lmap {level length} $runs {set length}]]
    return [dict get [::nbti::run $::mapname [list class periodic cycle $cycle runs $runs] 0 $ms] occupancy]
}

# Every transient bin of emission column COLUMN to COLUMN+COUNT-1 scaled.
proc scale_columns {occupancy column count factor} {
    global bins
    for {set row 0} {$row < $bins} {incr row} {
        for {set offset 0} {$offset < $count} {incr offset} {
            set index [expr {$row * $bins + $column + $offset}]
            lset occupancy $index [expr {[lindex $occupancy $index] * $factor}]
        }
    }
    return $occupancy
}

set continuous_hour [fst_after {1 60000} 3600000]

# HEALABILITY

test psb-1.1 {a fresh device has no shift and H = 0} -body {
    set figures [measured [fresh]]
    list [dict get $figures permanent] [dict get $figures transient] [dict get $figures healability]
} -result {0.0 0.0 0.0}

test psb-1.2 {continuous stress leaves no band: H = 0 and the transient shift at the top of its axis} -body {
    set figures [measured $continuous_hour]
    list [dict get $figures band] [dict get $figures healability] [expr {abs([dict get $figures scaled] - 1.0) < 1e-12}]
} -result {0.0 0.0 1}

test psb-1.3 {periodic stress leaves a band of several bins} -body {
    set figures [measured [fst_after {1 30000 0 30000} 3600000]]
    set h [dict get $figures healability]
    list [expr {$h > 3 * $::bin}] [expr {$h < 6.0}] [expr {[dict get $figures band] > 1.0}]
} -result {1 1 1}

test psb-1.4 {columns just above 95% of their capture profile are full, just below it a band} -body {
    set at [measured [scale_columns $continuous_hour 20 6 0.9501]]
    set below [measured [scale_columns $continuous_hour 20 6 0.9499]]
    list [dict get $at band] [expr {[dict get $below band] > 5 * $::bin}] [expr {[dict get $below healability] > 0}]
} -result {0.0 1 1}

test psb-1.5 {columns just below 5% of their capture profile are empty, just above it a band} -body {
    set at [measured [scale_columns $continuous_hour 20 6 0.0499]]
    set above [measured [scale_columns $continuous_hour 20 6 0.0501]]
    list [dict get $at band] [expr {[dict get $above band] > 5 * $::bin}]
} -result {0.0 1}

test psb-1.6 {a single partial bin gives H = 0} -body {
    set figures [measured [scale_columns $continuous_hour 25 1 0.5]]
    list [expr {[dict get $figures band] > 0}] [dict get $figures healability]
} -result {1 0.0}

test psb-1.7 {the band-width table rises with H and starts above one bin} -body {
    set table [::nbti::psb band $mapname]
    set falls 0
    foreach {h width} $table {
        if {[info exists last] && $width < $last} {
            incr falls
        }
        set last $width
    }
    list $falls [expr {[lindex $table 1] > $::bin}] [expr {[lindex $table end] > 10}]
} -result {0 1 1}

test psb-1.8 {an occupancy of the wrong size or out of range is refused} -body {
    list [catch {measured [lrange [fresh] 1 end]} one] $one \
        [catch {measured [lreplace [fresh] 5 5 1.5]} two] $two
} -result {1 {an occupancy of this map holds 2970 values} 1 {occupancy value 6, '1.5', is not a number from 0 to 1}}

# ROUND TRIP
# Where a reconstructed occupancy's band lies: the emission profile over
# the capture profile in the first and last emission columns. A first
# column above 0.05 puts the relaxation edge at the map's lower end, and a
# last column below 0.95 puts the band's upper edge past the upper end.
proc band_ends {name permanent transient h} {
    set study [dict get $::zd::fst::loaded $name]
    set count [dict get $study bins]
    set occupancy [::nbti::psb occupancy $name $permanent $transient $h]
    set stress [lindex [::nbti::psb state $name $permanent $transient $h] 0]
    set ends {}
    foreach column [list 0 [expr {$count - 1}]] {
        set held 0.0
        set charged 0.0
        foreach tau [dict get $study tauc] row [lsearch -all [dict get $study tauc] *] {
            set amplitude [lindex [dict get $study transient] [expr {$row * $count + $column}]]
            set held [expr {$held + $amplitude * [lindex $occupancy [expr {$row * $count + $column}]]}]
            set charged [expr {$charged + $amplitude * [::zd::fst::charged [expr {$stress / $tau}]]}]
        }
        lappend ends [expr {$charged > 0 ? $held / $charged : 0.0}]
    }
    return $ends
}

# Round trips of STATES on the map loaded as NAME: the misses.
proc round_trips {name states} {
    set misses {}
    foreach {permanent transient h} $states {
        set back [::nbti::psb measure $name [::nbti::psb occupancy $name $permanent $transient $h]]
        if {abs([dict get $back permanent] - $permanent) > 1e-3 || abs([dict get $back transient] - $transient) > 1e-3} {
            lappend misses "shifts of $permanent $transient $h: [dict get $back permanent] [dict get $back transient]"
        }
        if {$h > $::bin && abs([dict get $back healability] - $h) > $::bin} {
            lappend misses "H of $permanent $transient $h: [dict get $back healability]"
        }
    }
    return $misses
}

set uniform_map [dict get [::zd::fst::current_map uniform_emission] name]

test psb-2.1 {parameters to occupancy and back on the project's map: both shifts within 1e-3 mV, H within one bin above one bin} -body {
    round_trips $mapname {
        2.0 1.0 0.0   2.0 1.0 0.333333   2.0 1.0 1.0   2.0 0.5 3.0   4.0 1.0 2.0   6.0 4.0 1.5   2.0 3.5 5.0
    }
} -result {}

test psb-2.1b {the same on the uniform_emission map, whose fast emission puts the bands of other states inside it} -body {
    round_trips $uniform_map {
        2.0 1.0 0.0   2.0 1.0 0.333333   2.0 1.0 1.0   2.0 0.5 3.0   4.0 1.0 2.0   1.0 0.3 5.0   6.0 4.0 1.5   3.0 0.2 8.0
    }
} -result {}

# Listed misses (signoff/pending, psb:h_at_map_end): a band cut by an end
# of the map is carried on by one bin at most, so H reads low where it is
# cut by more. On the uniform_emission map the relaxation edge sits at the
# lower end. On the project's map, whose transient shift is held at long
# emission times, a small scaled shift or a wide H puts the band's upper
# edge past the upper end (2.0 0.5 3.0 of psb-2.1 is cut too, by less,
# and meets). Each case holds the miss as measured; it fails once the miss
# is mended, and the pending row goes with it.
test psb-2.3 {listed miss: a band cut by the uniform_emission map's lower end reads H more than one bin low} -body {
    set back [::nbti::psb measure $uniform_map [::nbti::psb occupancy $uniform_map 2.0 3.5 5.0]]
    set h [dict get $back healability]
    list [expr {abs([dict get $back transient] - 3.5) < 1e-3}] [expr {5.0 - $h > $::bin}] [format %.2f $h] \
        [expr {[lindex [band_ends $uniform_map 2.0 3.5 5.0] 0] > 0.05}]
} -result {1 1 2.76 1}

test psb-2.4 {listed miss: bands cut by the project's map's upper end read H more than one bin low} -body {
    set result {}
    foreach {permanent transient h} {1.0 0.3 5.0   3.0 0.2 8.0   5.0 4.0 6.0} {
        set back [::nbti::psb measure $mapname [::nbti::psb occupancy $mapname $permanent $transient $h]]
        lappend result [expr {abs([dict get $back transient] - $transient) < 1e-3}] \
            [format %.2f [dict get $back healability]] [expr {[lindex [band_ends $mapname $permanent $transient $h] 1] < 0.95}]
    }
    set result
} -result {1 3.61 1 1 1.21 1 1 5.56 1}

test psb-2.2 {a shift beyond what the map holds is refused} -body {
    list [catch {::nbti::psb occupancy $mapname 1000.0 0 0} one] $one \
        [catch {::nbti::psb occupancy $mapname 2.0 100.0 0} two] $two
} -match glob -result {1 {a permanent shift of 1000 mV is beyond the * mV the map holds} 1 {a transient shift of 100 mV is above the * mV the map holds at a permanent shift of 2 mV}}

# STEP PATTERNS

test psb-3.1 {a step pattern must last 60 s at levels from 0 to 1} -body {
    list [catch {::nbti::pattern create bad $mapname {1 30000}} one] $one \
        [catch {::nbti::pattern create bad $mapname {1.5 60000}} two] $two \
        [catch {::nbti::pattern create bad $mapname {1 59999 0 1 1}} three] $three
} -result {1 {a step pattern lasts 60000 ms, not 30000 ms} 1 {step pattern level '1.5' is not a probability from 0 to 1} 1 {a step pattern is a list of level and ms pairs}}

test psb-3.2 {a fixed pattern moves an occupancy as the full engine does} -body {
    ::nbti::pattern create thirty $mapname {1 30000 0 30000}
    set start [fst_after {1 60000} 600000]
    set stepped [::nbti::pattern apply thirty $mapname $start]
    set engine [dict get [::nbti::run $mapname {class periodic cycle 60000 runs {1 30000 0 30000}} 0 60000 -occupancy $start] occupancy]
    set worst 0.0
    foreach a $stepped b $engine {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    expr {$worst < 1e-12}
} -result 1

# The expected minute of a lumped input against the mean of seeded
# minutes from the same occupancy, within four standard errors of that
# mean. The permanent shift follows the count of stressed milliseconds, so
# a probability 0.05 off falls far outside its bound.
proc mean_and_error {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set spread 0.0
    foreach value $values {
        set spread [expr {$spread + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($spread / ($count - 1.0) / $count)}]]
}

test psb-3.3 {the expected minute agrees with the mean of 60 seeded minutes} -body {
    set start [fst_after {1 30000 0 30000} 3600000]
    set permanents {}
    set transients {}
    for {set minute 0} {$minute < 60} {incr minute} {
        set waveform {class lumped seed 7 cycle 1 variables A truth {1 0} sources {A {kind lumped probability 0.5 stream 0}}}
        set result [::nbti::run $mapname $waveform [expr {$minute * 60000}] 60000 -occupancy $start]
        lappend permanents [dict get $result permanent]
        lappend transients [dict get $result transient]
    }
    lassign [mean_and_error $permanents] permanent_mean permanent_error
    lassign [mean_and_error $transients] transient_mean transient_error
    set verdicts {}
    foreach probability {0.5 0.55} {
        ::nbti::pattern create expected $mapname [list $probability 60000]
        lassign [::nbti::shift $mapname [::nbti::pattern apply expected $mapname $start]] permanent transient
        lappend verdicts [expr {abs($permanent - $permanent_mean) < 4 * $permanent_error}] \
            [expr {abs($transient - $transient_mean) < 4 * $transient_error}]
    }
    set verdicts
} -result {1 1 0 0}

test psb-3.4 {a lumped waveform's minute patterns are its expected minutes} -body {
    set two {class lumped seed 1 cycle 1 variables {A B} truth {1 1 1 0}
        sources {A {kind lumped probability 0.3 stream 0} B {kind lumped probability 0.6 stream 1}}}
    ::zd::waveform::expected $two 0 60000
} -match near -result {0.82 60000}

# PHASE-SPACE WALK
# A 3 x 3 x 3 space whose next states all differ, so each corner's weight
# shows.

set small_axes {{0 10 30} {0 0.5 1} {0 1 3}}
set small_values {}
for {set t 0} {$t < 3} {incr t} {
    for {set x 0} {$x < 3} {incr x} {
        for {set h 0} {$h < 3} {incr h} {
            set index [expr {9 * $t + 3 * $x + $h}]
            lappend small_values [expr {1.0 + 0.9 * (($index * 7) % 27)}] \
                [expr {0.03 * (($index * 5) % 27) + 0.01}] [expr {0.1 * (($index * 11) % 27) + 0.05}]
        }
    }
}
::nbti::space load small {*}$small_axes $small_values

proc trilinear {axes values state} {
    set cells {}
    foreach axis $axes value $state {
        for {set low 0} {$low < [llength $axis] - 2 && [lindex $axis [expr {$low + 1}]] < $value} {incr low} {}
        set high [lindex $axis [expr {$low + 1}]]
        lappend cells [list $low [expr {($value - [lindex $axis $low]) / double($high - [lindex $axis $low])}]]
    }
    set result {0.0 0.0 0.0}
    foreach dt {0 1} {
        foreach dx {0 1} {
            foreach dh {0 1} {
                lassign [lindex $cells 0] t ft
                lassign [lindex $cells 1] x fx
                lassign [lindex $cells 2] h fh
                set weight [expr {($dt ? $ft : 1 - $ft) * ($dx ? $fx : 1 - $fx) * ($dh ? $fh : 1 - $fh)}]
                set index [expr {9 * ($t + $dt) + 3 * ($x + $dx) + $h + $dh}]
                for {set v 0} {$v < 3} {incr v} {
                    lset result $v [expr {[lindex $result $v] + $weight * [lindex $values [expr {3 * $index + $v}]]}]
                }
            }
        }
    }
    return $result
}

test psb-4.1 {trilinear interpolation off the grid in all three axes, first interval} -body {
    set state {4.0 0.2 0.4}
    dict get [::nbti::walk small $state 1] state
} -match near -result [trilinear $small_axes $small_values {4.0 0.2 0.4}]

test psb-4.2 {trilinear interpolation off the grid in the last interval of every axis} -body {
    set state {22.0 0.8 2.2}
    dict get [::nbti::walk small $state 1] state
} -match near -result [trilinear $small_axes $small_values {22.0 0.8 2.2}]

test psb-4.3 {a state at the top of each axis takes the top corner exactly} -body {
    dict get [::nbti::walk small {30 1 3} 1] state
} -match near -result [lrange $small_values end-2 end]

test psb-4.4 {a trajectory one step past the stress-time axis stops with an error} -body {
    ::nbti::space load push {*}$small_axes [concat {*}[lmap {t x h} $small_values {list 30.5 $x $h}]]
    list [catch {::nbti::walk push {29 0.5 1} 1} message options] $message [dict get $options -errorcode]
} -match glob -result {1 {the trajectory leaves the permanent-shift axis at step 1 *} {ZD PSB OFF_GRID}}

test psb-4.5 {a trajectory one step past the H axis stops with an error} -body {
    ::nbti::space load lift {*}$small_axes [concat {*}[lmap {t x h} $small_values {list $t $x 3.01}]]
    list [catch {::nbti::walk lift {5 0.5 1} 1} message] $message
} -match glob -result {1 {the trajectory leaves the H axis at step 1 *}}

test psb-4.6 {a scaled transient shift above 1 is clamped within the tolerance and refused just past it} -body {
    ::nbti::space load high {*}$small_axes [concat {*}[lmap {t x h} $small_values {list $t 1.02 $h}]]
    set clamped [::nbti::walk high {5 0.5 1} 2 -tolerance 0.02]
    list [dict get $clamped clamps] [lindex [dict get $clamped state] 1] \
        [catch {::nbti::walk high {5 0.5 1} 1 -tolerance 0.0199} message] $message
} -result {2 1.0 1 {the trajectory's transient shift is 1.02 of what the map holds at step 1, above the clamp tolerance of 0.0199}}

test psb-4.8 {a state with a scaled transient shift above 1 or a negative value is refused} -body {
    list [catch {::nbti::walk small {5 1.0000001 1} 1} one] $one [catch {::nbti::walk small {5 0.5 -1} 1} two] $two
} -result {1 {a scaled transient shift of 1.0000001000000001 is above what the map holds} 1 {phase-space state value '-1' is not a non-negative number}}

test psb-4.7 {spaces are taken in turn from the first one named} -body {
    ::nbti::space load stay {*}$small_axes [concat {*}[lmap {t x h} $small_values {list 3.0 0.25 0.5}]]
    ::nbti::space load grow {*}$small_axes [concat {*}[lmap {t x h} $small_values {list 20.0 0.25 0.5}]]
    set walked [::nbti::walk {grow stay} {1 0.5 1} 3 -first 1 -states]
    lmap state [dict get $walked states] {lindex $state 0}
} -match near -result {3.0 20.0 3.0}

# PHASE-SPACE FILES

set axes_text [read_text [::zd::psb::axes_path]]
set continuous_space [::zd::psb::space {1 60000}]
set space_file [::zd::psb::space_path [::zd::psb::space_key {1 60000}]]
set space_text [read_text $space_file]

proc broken_space {from to} {
    set path [file join $::zd::builddir broken_space.txt]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $::space_text]
    close $handle
    return $path
}

test psb-5.1 {a phase space is read back with the key of its pattern and axes} -body {
    ::zd::psb::load_space again $space_file [::zd::psb::space_key {1 60000}]
} -result again

test psb-5.1b {a phase space read back from its file steps every tried grid point exactly as the space built} -body {
    set axes [::zd::psb::current_axes]
    set name [::zd::psb::space {1 60000}]
    ::nbti::pattern create rebuilt $mapname {1 60000}
    set values [::nbti::space build rebuilt $mapname rebuilt [dict get $axes stress_time] [dict get $axes scaled] [dict get $axes healability]]
    set nx [llength [dict get $axes scaled]]
    set nh [llength [dict get $axes healability]]
    set differ 0
    foreach {t x h} {0 0 0 10 5 3 40 63 15 50 20 7 33 1 1} {
        set state [list [lindex [dict get $axes stress_time] $t] [lindex [dict get $axes scaled] $x] [lindex [dict get $axes healability] $h]]
        set index [expr {3 * (($t * $nx + $x) * $nh + $h)}]
        set read [dict get [::nbti::walk [list $name] $state 1 -tolerance 1.0] state]
        # a next scaled shift above 1 is clamped to the top of its axis
        set built [lrange $values $index [expr {$index + 2}]]
        lset built 1 [expr {min(1.0, [lindex $built 1])}]
        if {$read ne $built} {
            incr differ
        }
    }
    set differ
} -result 0

test psb-5.2 {a missing phase-space file fails} -body {
    ::zd::psb::load_space bad [file join $::zd::builddir nosuch.txt] [::zd::psb::space_key {1 60000}]
} -returnCodes error -match glob -result {phase-space file '*nosuch.txt' does not exist}

test psb-5.3 {a garbled value fails with its file and line} -body {
    set lines [split $space_text \n]
    set line [lindex $lines 10]
    lset line 5 1.2.3
    set path [broken_space [lindex $lines 10] $line]
    ::zd::psb::load_space bad $path [::zd::psb::space_key {1 60000}]
} -returnCodes error -match glob -result {phase space *broken_space.txt line 11: '1.2.3' is not a non-negative number}

test psb-5.3b {a value past the largest double fails as not finite with its file and line} -body {
    set lines [split $space_text \n]
    set line [lindex $lines 10]
    lset line 5 1e400
    set path [broken_space [lindex $lines 10] $line]
    ::zd::psb::load_space bad $path [::zd::psb::space_key {1 60000}]
} -returnCodes error -match glob -result {phase space *broken_space.txt line 11: '1e400' is not a finite non-negative number: it lies past the largest double, 1.797e308}

test psb-5.4 {a phase space cut short fails} -body {
    ::zd::psb::load_space bad [broken_space "\nend" ""] [::zd::psb::space_key {1 60000}]
} -returnCodes error -match glob -result {phase space *broken_space.txt has no end line, so it is cut short}

test psb-5.5 {a phase space of another pattern fails} -body {
    ::zd::psb::load_space bad $space_file [::zd::psb::space_key {0 60000}]
} -returnCodes error -match glob -result {phase space * has the key *, where the pattern and axes in use give *}

test psb-5.6 {a phase space missing a row fails} -body {
    set lines [split $space_text \n]
    set cut [lsearch -all -inline -not -glob $lines {row 7 *}]
    set path [broken_space $space_text [join $cut \n]]
    ::zd::psb::load_space bad $path [::zd::psb::space_key {1 60000}]
} -returnCodes error -match glob -result {phase space *broken_space.txt line *: row '8' where row 7 comes next}

test psb-5.7 {garbled or missing axes fail with the file and line} -body {
    set path [file join $::zd::builddir axes.txt]
    set handle [open $path w]
    puts -nonewline $handle [string map {"permanent_top " "permanent_top one"} $axes_text]
    close $handle
    list [catch {::zd::psb::read_axes $path} one] $one [catch {::zd::psb::read_axes $path.none} two] $two
} -match glob -result {1 {phase-space axes *axes.txt line 5: 'one*' is not a non-negative number} 1 {phase-space axes file '*axes.txt.none' does not exist}}

# The axes file with the values of line KEY passed through TRANSFORM (a
# lambda on the list of values), written to the build folder.
proc changed_axes {key transform} {
    set lines {}
    foreach line [split $::axes_text \n] {
        if {[lindex $line 0] eq $key} {
            set line [concat $key [apply $transform [lrange $line 1 end]]]
        }
        lappend lines $line
    }
    set path [file join $::zd::builddir axes_$key.txt]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

proc axes_error {key transform} {
    catch {::zd::psb::read_axes [changed_axes $key $transform]} message
    return [regsub {^phase-space axes \S+ } $message {}]
}

test psb-5.12 {a stress-time axis one point short fails with the file and line} -body {
    axes_error stress_time {values {lreplace $values 5 5}}
} -result {line 8: the stress_time axis holds 63 points, where the axes are made with 64}

test psb-5.13 {a stress-time axis thinned to every other point, its end kept, fails} -body {
    axes_error stress_time {values {
        set kept {}
        foreach {even odd} $values {lappend kept $even}
        lset kept end [lindex $values end]
    }}
} -result {line 8: the stress_time axis holds 32 points, where the axes are made with 64}

test psb-5.14 {a stress-time value out of order fails with the point} -body {
    axes_error stress_time {values {
        set swapped [lindex $values 10]
        lset values 10 [lindex $values 11]
        lset values 11 $swapped
    }}
} -match glob -result {line 8: the stress_time axis does not rise at point 12, * after *}

test psb-5.15 {an axis that starts above 0 fails} -body {
    axes_error scaled {values {lset values 0 0.0005}}
} -result {line 9: the scaled axis starts at 0.0005, not at 0}

test psb-5.16 {an H line cut short names the axes file, not the walk} -body {
    axes_error healability {values {lrange $values 0 end-3}}
} -result {line 10: the healability axis holds 13 points, where the axes are made with 16}

test psb-5.17 {an H axis that ends just below the widest H of the measure fails, and one at it is read} -body {
    set widest [::zd::psb::widest_h]
    set low [axes_error healability [list values [format {lset values end %.17g} [expr {$widest * (1 - 1e-12)}]]]]
    set at [::zd::psb::read_axes [changed_axes healability [list values [format {lset values end %.17g} $widest]]]]
    list [regsub {ends at \S+ decades} $low {ends at X decades}] [expr {[lindex [dict get $at healability] end] == $widest}]
} -match glob -result {{line 10: the healability axis ends at X decades, below the widest H that the measure returns on this map, *} 1}

test psb-5.18 {a stress-time axis that ends short of the permanent top fails} -body {
    axes_error stress_time {values {lset values end [expr {[lindex $values end] * 0.999}]}}
} -match glob -result {line 8: the stress_time axis ends at * s, where the permanent top 14.85* mV on this map needs * s}

test psb-5.19 {a value past the largest double fails as not finite, and 1e308 is read as a number and then found past the map} -body {
    list [axes_error permanent_top {values {list 1e400}}] \
        [axes_error permanent_top {values {list 1e308}}]
} -result {{line 5: '1e400' is not a finite non-negative number: it lies past the largest double, 1.797e308} {line 5: a permanent shift of 1e+308 mV is beyond the 53.348 mV the map holds}}

test psb-5.20 {axes values with leading zeros are read as decimal, and a format of 02 or an end line with words after it fails} -body {
    set zeros [::zd::psb::read_axes [changed_axes largest_h {values {list 0[lindex $values 0]}}]]
    list [expr {[dict get $zeros largest_h] == [dict get [::zd::psb::current_axes] largest_h]}] \
        [string index [dict get $zeros largest_h] 0] \
        [axes_error format {values {list 0$values}}] \
        [axes_error end {values {list garbage}}]
} -result {1 1 {line 2: format 02, where 2 is read} {line 11: the end line has words after it}}

test psb-5.21 {part files of a killed run are removed when a process first writes into their folder, and a live writer's stays} -setup {
    set folder [file join $::zd::builddir leftovers]
    file delete -force $folder
    file mkdir $folder
    foreach name [list old.partial dead.999999999.partial live.[pid].partial kept.txt] {
        close [open [file join $folder $name] w]
    }
} -body {
    set first [lsort [lmap path [::zd::psb::clear_leftovers $folder] {file tail $path}]]
    close [open [file join $folder later.partial] w]
    list $first [::zd::psb::clear_leftovers $folder] [lsort [glob -directory $folder -tails *]]
} -result [list {dead.999999999.partial old.partial} {} [lsort [list kept.txt later.partial live.[pid].partial]]]

test psb-5.8 {the committed axes of each map are what their generator gives from the committed calibration} -body {
    set misses {}
    foreach name {project uniform_emission offset} {
        ::zd::fst::use_map $name
        set committed [::zd::psb::current_axes]
        set made [::zd::psb::make_axes [dict get $committed largest_h]]
        foreach key {map map_digest} {
            if {[dict get $committed $key] ne [dict get $made $key]} {
                lappend misses "$name $key"
            }
        }
        foreach key {permanent_top ten_year_permanent stress_time scaled healability} {
            foreach want [dict get $committed $key] got [dict get $made $key] {
                if {abs($want - $got) > 1e-9 * abs($want)} {
                    lappend misses "$name $key $want $got"
                }
            }
        }
    }
    ::zd::fst::use_map project
    set misses
} -result {}

# MAPS
# The three maps share seed, counts and scale, so only the map's name and
# the digest of its amplitudes tell their axes and spaces apart.

test psb-5.9 {axes and a phase space of another map are refused with the file named} -body {
    set other [file join $::zd::builddir axes_other.txt]
    file copy -force [file join $root psb axes_uniform_emission.txt] $other
    set results [list [catch {::zd::psb::read_axes $other} message] $message]
    set digest [file join $::zd::builddir axes_digest.txt]
    set handle [open $digest w]
    puts -nonewline $handle [regsub {map_digest [0-9a-f]+} $axes_text {map_digest 0123456789abcdef0123456789abcdef}]
    close $handle
    lappend results [catch {::zd::psb::read_axes $digest} message] [regsub {^phase-space axes \S+ } $message {}]
} -match glob -result {1 {phase-space axes *axes_other.txt line 3: made for the trap map uniform_emission of digest *, and the map in use is project of digest *} 1 {line 3: made for the trap map project of digest 0123456789abcdef0123456789abcdef, and the map in use is project of digest *}}

test psb-5.10 {one pattern on two maps in one process gives two spaces, each refused under the other map} -body {
    set project_space [::zd::psb::space {1 30000 0 30000}]
    set project_key [::zd::psb::space_key {1 30000 0 30000}]
    set project_file [::zd::psb::space_path $project_key]
    ::zd::fst::use_map uniform_emission
    set study_space [::zd::psb::space {1 30000 0 30000}]
    set study_key [::zd::psb::space_key {1 30000 0 30000}]
    set state {1000.0 0.5 2.0}
    set next [list [dict get [::nbti::walk [list $project_space] $state 1] state] [dict get [::nbti::walk [list $study_space] $state 1] state]]
    set refused [catch {::zd::psb::load_space cached $project_file $study_key} message]
    ::zd::fst::use_map project
    list [expr {$project_space ne $study_space}] [expr {$project_key ne $study_key}] \
        [file tail [file dirname $project_file]] [expr {[lindex $next 0 1] != [lindex $next 1 1]}] \
        $refused [regsub {^phase space \S+ } $message {}] [expr {[::zd::psb::space {1 30000 0 30000}] eq $project_space}]
} -match glob -result {1 1 project 1 1 {was built on the trap map project of digest *, and the map in use is uniform_emission of digest *} 1}

test psb-5.11 {one progress line a phase space built, counted against those the walk plans} -setup {
    set ::zd::psb::progress {done 0 planned 0}
} -body {
    ::zd::psb::walk {{1 60000} {1 20000 0 40000} {1 20000 0 40000} {1 25000 0 35000}} {0 0 0} 4
    return $::zd::psb::progress
} -match regexp -output {^psb phase space 1/2 [0-9a-f]{8}: 65536 points in [0-9.]+ s
psb phase space 2/2 [0-9a-f]{8}: 65536 points in [0-9.]+ s
$} -result {^done 2 planned 2$}

# ENGINE AGAINST ENGINE

test psb-6.1 {after 1 hour of continuous stress PSB is within 0.5% of FST on both shifts} -body {
    set walked [::zd::psb::walk {{1 60000}} {0 0 0} 60]
    lassign [::zd::psb::shifts [dict get $walked state]] permanent transient
    set engine [measured $continuous_hour]
    list [expr {abs($permanent / [dict get $engine permanent] - 1) < 0.005}] \
        [expr {abs($transient / [dict get $engine transient] - 1) < 0.005}]
} -result {1 1}

test psb-6.2 {the 1 hour worst case runs through without leaving the grid} -body {
    set worst [dict get [::zd::scenario::get worst_case] waveform]
    set walked [::zd::psb::walk [::zd::waveform::patterns $worst] {0 0 0} 60]
    expr {[lindex [dict get $walked state] 0] > 0}
} -result 1

test psb-6.3 {ten years of continuous stress run through without leaving the grid, and end on FST's closed form} -body {
    set minutes [expr {$::zd::fst::ten_years_ms / 60000}]
    set walked [::zd::psb::walk {{1 60000}} {0 0 0} $minutes]
    lassign [::zd::psb::shifts [dict get $walked state]] permanent transient
    lassign [::zd::fst::continuous_shift [dict get $map tauc] [dict get $map transient] [dict get $map permanent] \
                 [expr {$::zd::fst::ten_years_ms / 1000.0}]] closed_permanent closed_transient
    list [expr {abs($permanent / $closed_permanent - 1) < 0.005}] [expr {abs($transient / $closed_transient - 1) < 0.005}]
} -result {1 1}

# The reported figure of the 30 s / 30 s scenario against FST at the same
# time: a factor of 2, or the stress and relaxation halves swapped, moves
# it past the target.
test psb-6.4 {PSB's ΔVth_tran after 1 hour of 30 s / 30 s lies within the 5% target of FST's, and the swapped halves do not} -body {
    set fst [dict get [measured [fst_after {1 30000 0 30000} 3600000]] transient]
    set verdicts {}
    foreach runs {{1 30000 0 30000} {0 30000 1 30000}} {
        lassign [::zd::psb::shifts [dict get [::zd::psb::walk [list $runs] {0 0 0} 60] state]] permanent transient
        lappend verdicts [expr {abs($transient / $fst - 1) < $::zd::psb::transient_target / 100.0}]
    }
    set verdicts
} -result {1 0}

# ERROR MEASURE

test psb-7.1 {the worst transient error is the largest in magnitude, in either order} -body {
    set fst {{1 1.0} {1 2.0} {1 4.0}}
    concat [dict get [::zd::psb::errors $fst {{1 1.1} {1 1.7} {1 4.0}}] transient_error] \
        [dict get [::zd::psb::errors $fst {{1 1.0} {1 2.2} {1 3.4}}] transient_error]
} -match near -result {-15.0 2 -15.0 3}

test psb-7.2 {the worst permanent error is the largest in magnitude, in either order} -body {
    set fst {{1.0 1} {2.0 1} {3.0 1}}
    concat [dict get [::zd::psb::errors $fst {{1.2 1} {1.9 1} {3.0 1}}] permanent_error] \
        [dict get [::zd::psb::errors $fst {{1.0 1} {2.1 1} {2.7 1}}] permanent_error]
} -match near -result {0.2 1 -0.3 3}

test psb-7.3 {boundaries that do not pair up, or a zero FST transient shift, fail} -body {
    list [catch {::zd::psb::errors {{1 1}} {}} one] $one [catch {::zd::psb::errors {{1 0.0}} {{1 1}}} two] $two
} -result {1 {the engines give 1 and 0 boundaries, where both need the same count above 0} 1 {the full engine's transient shift is 0.0 mV at minute 1, so no relative error can be taken}}

test psb-7.4 {the targets hold at their limits and are missed just past them} -body {
    lmap {transient permanent} {5.0 0.1  5.001 0.0  -5.001 0.0  0.0 0.1001  0.0 -0.1001} {
        ::zd::psb::meets [dict create transient_error [list $transient 1] permanent_error [list $permanent 1]]
    }
} -result {1 0 0 0 0}

# AGEING COMMAND

load_cell inv_1
source [file join $root missions period_80s.tcl]

test psb-8.1 {age_cell -engine psb gives the columns of -engine fst and lies near it under the 80 s mission} -body {
    set psb [lindex [age_cell inv_1 -mission period_80s -engine psb] 0]
    set fst [lindex [age_cell inv_1 -mission period_80s -engine fst] 0]
    list [lsort [dict keys $fst]] [expr {abs([dict get $psb total] / [dict get $fst total] - 1) < 0.05}] \
        [file exists [file join $::zd::builddir ageing inv_1 period_80s.psb.csv]]
} -match glob -result {{class device function healability peak permanent seconds total transient updates} 1 1}

test psb-8.5 {the phase-space engine is the default} -body {
    dict exists [lindex [age_cell inv_1 -mission period_80s] 0] clamps
} -result 1

test psb-8.2 {a mission that is not a whole number of minutes is refused when defined, and by the engine} -body {
    set defined [catch {define_mission odd -duration 90s -temperature 125 -default_probability 0.5} message]
    define_mission odd -duration 2min -temperature 125 -default_probability 0.5
    dict set ::zd::missions odd duration 90000
    list $defined [lindex [split $message \n] 0] [catch {age_cell inv_1 -mission odd -engine psb} message] $message
} -cleanup {
    dict unset ::zd::missions odd
} -result {1 {define_mission: -duration: duration '90s' is not a whole number of minutes, and the phase-space engine ends a mission only on a minute boundary (nearest: 1min or 2min)} 1 {mission odd lasts 90000 ms, and the phase-space engine steps whole minutes of 60000 ms}}

test psb-8.3 {the scenario report needs a scenario run first} -setup {
    set saved $::zd::psb::results
    set ::zd::psb::results {}
} -body {
    write_scenario_report [file join $::zd::builddir scenarios.md] test
} -cleanup {
    set ::zd::psb::results $saved
} -returnCodes error -result {no scenario has been run (run_scenarios first)}

test psb-8.4 {run_scenarios refuses an unknown scenario before any run} -body {
    run_scenarios -scenarios {continuous nosuch}
} -returnCodes error -match glob -result {run_scenarios: -scenarios: 'nosuch' is not a scenario (scenarios: continuous, 30s_30s, worst_case, freq_1hz_10pct, *}

finish_tests
