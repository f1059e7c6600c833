set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

set cornername fresh_tt_025C_1v80

# WHEN CONDITIONS

test disable-1.1 {a when of two literals gives both side levels} -body {
    ::zd::disable::side_levels {!A&B}
} -result {A 0 B 1}

test disable-1.2 {no when gives no side levels} -body {
    ::zd::disable::side_levels {}
} -result {}

test disable-1.3 {a when with an or fails} -body {
    ::zd::disable::side_levels {A|B}
} -returnCodes error -result {when 'A|B' is not a conjunction of pins}

# POINTS

test disable-2.1 {slowest row and middle column, with their midpoints} -body {
    ::zd::disable::points {0.01 0.1 1.5} {0.001 0.01 0.1}
} -result {{1.5 0.001} {1.5 0.01} {1.5 0.1} {1.5 0.0055} {1.5 0.055} {0.01 0.01} {0.1 0.01} {0.055 0.01} {0.8 0.01}}

# BOUND

test disable-3.1 {5% above the simulation passes} -body {
    lindex [::zd::disable::compare 0.105 0.1] 1
} -result 1

test disable-3.2 {just past 5% above fails} -body {
    lindex [::zd::disable::compare 0.10501 0.1] 1
} -result 0

test disable-3.3 {just past 5% below fails} -body {
    lindex [::zd::disable::compare 0.09499 0.1] 1
} -result 0

test disable-3.4 {1.9 ps on 10 ps passes under the 2 ps floor} -body {
    lindex [::zd::disable::compare 0.0119 0.010] 1
} -result 1

test disable-3.5 {2.1 ps on 10 ps fails} -body {
    lindex [::zd::disable::compare 0.0121 0.010] 1
} -result 0

test disable-3.6 {a garbled table value fails} -body {
    ::zd::disable::compare n/a 0.01
} -returnCodes error -result {disable delay 'n/a' is not a number}

test disable-3.7 {a zero simulated delay fails} -body {
    ::zd::disable::compare 0.01 0.0
} -returnCodes error -result {simulated disable delay 0.0 ns is not positive}

# WORST ENTRY

test disable-3.8 {the larger negative error is the worst, after a smaller positive one} -body {
    dict get [::zd::disable::worst {{figure delay error 0.02} {figure transition error -0.05}}] figure
} -result transition

test disable-3.9 {the larger negative error is the worst, before a smaller positive one} -body {
    dict get [::zd::disable::worst {{figure transition error -0.05} {figure delay error 0.02}}] figure
} -result transition

test disable-3.10 {no entries fail} -body {
    ::zd::disable::worst {}
} -returnCodes error -result {no disable entries to compare}

test disable-3.11 {a garbled error fails} -body {
    ::zd::disable::worst {{figure delay error n/a}}
} -returnCodes error -result {disable entry error 'n/a' is not a number}

# SECOND SIMULATION OF A BUILT LIBERTY

use_test_build $root disable
set_workers 2
set grid {slews {0.0531329 1.5} loads {0.0059071700 0.0527016}}
set liberty [file join $::zd::builddir lib $cornername zulu_drift__$cornername.lib]
read_netlist [file join $root cells ebufn_2.sp]
discover_arcs ebufn_2
set collected [::zd::char::run ebufn_2 $cornername [dict create ebufn_2 $grid] 0]
dict set ::zd::characterised $cornername ebufn_2 \
    [::zd::char::assemble ebufn_2 $cornername $grid [dict get $collected "$cornername ebufn_2"]]
write_liberty $liberty -corner $cornername
set libtext [read_text $liberty]

proc write_variant {name text} {
    set path [file join $::zd::builddir variants $name.lib]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Entries that fail when every disable arc of PATH is simulated on its grid points.
proc grid_failures {path} {
    lassign [::zd::disable::liberty_arcs $path] header arcs
    set pointlists [lmap arc $arcs {::zd::char::grid_points [dict create slews [dict get $arc slews] loads [dict get $arc loads]]}]
    set failed {}
    foreach entry [::zd::disable::compare_arcs $::cornername $header $arcs $pointlists] {
        if {![dict get $entry pass]} {
            lappend failed "[dict get $entry arc] [dict get $entry figure] [dict get $entry slew] [dict get $entry load]"
        }
    }
    list [llength $arcs] [llength $failed]
}

# The data of the two disable tables traded between the arcs: each when now
# carries the other driven level's numbers.
proc swap_disable {text} {
    set start [string first {timing_type : "three_state_disable"} $text]
    set body [string range $text $start end]
    regexp {cell_rise \("[^"]*"\) \{\s*index_1[^;]*;\s*index_2[^;]*;\s*values \(([^;]*)\) ;} $body -> rise
    regexp {cell_fall \("[^"]*"\) \{\s*index_1[^;]*;\s*index_2[^;]*;\s*values \(([^;]*)\) ;} $body -> fall
    set body [string map [list $rise @RISE@ $fall @FALL@] $body]
    set body [string map [list @RISE@ $fall @FALL@ $rise] $body]
    return "[string range $text 0 [expr {$start - 1}]]$body"
}

test disable-4.1 {two disable arcs read, one 0-to-Z and one 1-to-Z} -body {
    lassign [::zd::disable::liberty_arcs $liberty] header arcs
    lmap arc $arcs {list [dict get $arc when] [dict get $arc table] [llength [dict get $arc delays]]}
} -result {{!A cell_rise 2} {A cell_fall 2}}

test disable-4.2 {every grid entry agrees with the second simulation} -body {
    grid_failures $liberty
} -result {2 0}

test disable-4.3 {the 0-to-Z and 1-to-Z tables traded between the arcs fail} -body {
    lindex [grid_failures [write_variant swapped [swap_disable $libtext]]] 1
} -match glob -result {[1-9]*}

test disable-4.4 {disable delays doubled fail} -body {
    set start [string first {timing_type : "three_state_disable"} $libtext]
    set body [string range $libtext $start end]
    regexp {cell_fall \("[^"]*"\) \{\s*index_1[^;]*;\s*index_2[^;]*;\s*values \(([^;]*)\) ;} $body -> fall
    set doubled [string map {"\\\n" ""} $fall]
    set doubled [join [lmap row [regexp -all -inline {"[^"]*"} $doubled] {
        format {"%s"} [join [lmap value [split [string trim $row \"] ,] {expr {2 * $value}}] ", "]
    }] ", "]
    set path [write_variant doubled "[string range $libtext 0 [expr {$start - 1}]][string map [list $fall $doubled] $body]"]
    lindex [grid_failures $path] 1
} -result 4

test disable-4.5 {a disable table without its transition fails} -body {
    set path [write_variant notransition [regsub {(three_state_disable.*?)rise_transition} $libtext {\1rise_transition_gone}]]
    ::zd::disable::liberty_arcs $path
} -returnCodes error -match glob -result {*has a disable cell_rise without rise_transition}

test disable-4.6 {a Liberty with no disable arc fails the check} -setup {
    set saved $::zd::builddir
    set other [file join $::zd::builddir other]
    file mkdir [file join $other lib $cornername]
    set handle [open [file join $other lib $cornername zulu_drift__$cornername.lib] w]
    puts $handle [regsub -all {three_state_disable} $libtext {three_state_enable}]
    close $handle
    set_build_dir $other
} -body {
    check_disable -corner $cornername
} -cleanup {
    set_build_dir $saved
} -returnCodes error -match glob -result {*holds no three_state_disable arc to check}

test disable-4.7 {a missing Liberty fails} -body {
    ::zd::disable::liberty_arcs [file join $::zd::builddir nothing.lib]
} -returnCodes error -match glob -result {Liberty '*nothing.lib' does not exist}

cleanupTests
