set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

set build [use_test_build $root mis]
foreach cellname {nand3_1 aoi22_1 mux2_1 ebufn_2} {
    load_cell $cellname
}
set nand [dict get $::zd::cells nand3_1]

proc sessions {} {
    return [dict get [::zd::spice::counts] sessions]
}

# A curve of SKEWS (ns) and DELAYS (ns), as ::zd::mis::curve gives it.
proc curve {skews delays} {
    return [lmap skew $skews delay $delays {list $skew $delay A}]
}

set five {-0.3 -0.1 0 0.1 0.3}

# SKEWS AND PAIRS

test mis-1.1 {skews run from -300 ps to +300 ps every 20 ps and every 5 ps within 50 ps of zero} -body {
    set skews [::zd::mis::skews]
    list [llength $skews] [lindex $skews 0] [lindex $skews end] [lrange $skews 12 16] [expr {0.0 in $skews}] \
        [expr {[lsort -real -unique $skews] eq $skews}]
} -result {47 -0.3 0.3 {-0.06 -0.05 -0.045 -0.04 -0.035} 1 1}

test mis-1.2 {nand3_1 A with C holds B high, falls on the series edge and rises on the parallel one} -body {
    set plan [::zd::mis::plan nand3_1 A C]
    list [dict get $plan side] [dict get $plan holding] [dict get $plan edges]
} -result {{B 1} 1 {fall {input rise kind series window 1} rise {input fall kind parallel window 2}}}

test mis-1.3 {aoi22_1 A1 with B1 holds A2 and B2 high and rises on the series edge} -body {
    set plan [::zd::mis::plan aoi22_1 A1 B1]
    list [dict get $plan side] [dict get $plan holding] [dict get $plan edges rise kind] [dict get $plan edges rise input]
} -result {{A2 1 B2 1} 0 series fall}

test mis-1.4 {a pin that the cell lacks fails} -body {
    ::zd::mis::plan nand3_1 A D
} -returnCodes error -result {nand3_1 has no input D (inputs: A, B, C)}

test mis-1.5 {a pair of one pin twice fails} -body {
    ::zd::mis::plan nand3_1 C C
} -returnCodes error -result {the pair of nand3_1 names C twice}

test mis-1.6 {side inputs that cannot be held non-controlling fail} -body {
    ::zd::mis::plan mux2_1 A0 A1
} -returnCodes error -result {no level of the side inputs of mux2_1 (S) lets both A0 and A1 switch X, so the side inputs cannot be held non-controlling}

test mis-1.7 {a three-state output fails} -body {
    ::zd::mis::plan ebufn_2 A TE_B
} -returnCodes error -result {ebufn_2 drives Z three-state, and a pair is swept on a driven output only}

test mis-1.8 {sweep_skew refuses a pair of one pin before any run} -body {
    set before [sessions]
    list [catch {sweep_skew nand3_1 -pair {A} -corner fresh_tt_125C_1v80} message] [lindex [split $message \n] 0] \
        [expr {[sessions] - $before}]
} -result {1 {sweep_skew: -pair: 'A' is not a pair of input pins} 0}

# LATER AND EARLIER INPUT

set plan [::zd::mis::plan nand3_1 A C]

test mis-2.1 {the series edge takes the later input on either side of zero} -body {
    list [::zd::mis::measured $plan fall 0.04] [::zd::mis::measured $plan fall -0.04] [::zd::mis::measured $plan fall 0]
} -result {C A A}

test mis-2.2 {the parallel edge takes the earlier input on either side of zero} -body {
    list [::zd::mis::measured $plan rise 0.04] [::zd::mis::measured $plan rise -0.04]
} -result {A C}

test mis-2.3 {the delay from the partner is the crossing after the reference less the skew} -body {
    list [::zd::mis::delay_from $plan A 0.09 0.04] [::zd::mis::delay_from $plan C 0.09 0.04] \
        [::zd::mis::delay_from $plan C 0.09 -0.04]
} -match near -result {0.09 0.05 0.13}

test mis-2.4 {a pin outside the pair fails} -body {
    ::zd::mis::delay_from $plan B 0.09 0.04
} -returnCodes error -result {B is neither input of the pair A and C}

# WINDOWS

test mis-3.1 {the window edges lie where the difference from each end delay crosses 5%} -body {
    # left end 100 ps, right end 80 ps; -0.1 ns differs by 10%, +0.1 ns by 20%
    set skews {-0.3 -0.2 -0.1 0 0.1 0.2 0.3}
    set window [::zd::mis::window [curve $skews {0.100 0.100 0.110 0.130 0.096 0.080 0.080}]]
    list [dict get $window left] [dict get $window right] [dict get $window open_left] [dict get $window open_right]
} -match near -result {-0.15 0.175 0 0}

test mis-3.2 {a point just past 5% opens the window and one just inside does not} -body {
    set past [::zd::mis::window [curve $five {0.100 0.100 0.10501 0.100 0.100}]]
    set inside [::zd::mis::window [curve $five {0.100 0.100 0.10499 0.100 0.100}]]
    list [expr {[dict get $past left] ne ""}] [dict get $inside left] [dict get $inside right]
} -result {1 {} {}}

test mis-3.3 {a window that reaches the point next to an end is open at that end, on either side} -body {
    set skews {-0.3 -0.2 -0.1 0 0.1 0.2 0.3}
    set left [::zd::mis::window [curve $skews {0.100 0.120 0.120 0.120 0.100 0.100 0.100}]]
    set right [::zd::mis::window [curve $skews {0.100 0.100 0.100 0.120 0.120 0.120 0.100}]]
    list [dict get $left open_left] [dict get $left open_right] [dict get $right open_left] [dict get $right open_right]
} -result {1 0 0 1}

test mis-3.4 {the window is judged against the sweep's own end delay, not the table delay} -body {
    # nand3_1's series edge at 125 C and 0.5 fF: C's delay at +300 ps is
    # 50.64 ps, 7.5% under its table delay of 54.72 ps, against which the
    # right side would never close
    set skews {-0.3 -0.1 -0.06 -0.05 0 0.1 0.12 0.14 0.2 0.3}
    set delays {0.04879 0.04934 0.05215 0.05339 0.06439 0.04586 0.04728 0.04833 0.04977 0.05064}
    set window [::zd::mis::window [curve $skews $delays]]
    list [format %.4f [dict get $window left]] [format %.4f [dict get $window right]] [dict get $window open_right]
} -result {-0.0731 0.1358 0}

test mis-3.5 {a curve of two points, a garbled delay or an end delay that is not positive fails} -body {
    list [catch {::zd::mis::window [curve {-0.3 0.3} {0.1 0.1}]} one] $one \
        [catch {::zd::mis::window [curve $five {0.1 0.1 x 0.1 0.1}]} two] $two \
        [catch {::zd::mis::window [curve $five {-0.01 0.1 0.1 0.1 0.1}]} three] $three
} -result {1 {a skew curve needs three points, has 2} 1 {skew curve value 'x' is not a number} 1 {the delay at an end of the sweep is -0.01 ns, not positive}}

# SWEEP RESULTS

proc result_file {name text} {
    set path [file join $::build $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set good [dict create cell nand3_1 corner fresh_tt_125C_1v80 reference A partner C output Y side {B 1} holding 1 \
    slew 0.122474 loads {0.0005 0.1} skews {-0.3 0 0.3} single {A {fall {0.05 0.5} rise {0.03 0.4}} C {fall {0.055 0.5} rise {0.05 0.4}}} \
    edges {fall {input rise kind series window 1 after {{0.05 0.5} {0.06 0.52} {0.35 0.8}}}
           rise {input fall kind parallel window 2 after {{0.35 0.7} {0.012 0.4} {0.028 0.4}}}}]

test mis-4.1 {a whole result reads back, and its curve takes the later input} -body {
    set result [::zd::mis::load [result_file good.dict $good]]
    lmap point [::zd::mis::curve $result fall 0] {list [lindex $point 0] [format %.3f [lindex $point 1]] [lindex $point 2]}
} -result {{-0.3 0.050 A} {0 0.060 A} {0.3 0.050 C}}

test mis-4.2 {a missing result fails with its path} -body {
    ::zd::mis::load [file join $build none.dict]
} -returnCodes error -match glob -result {skew sweep result '*none.dict' does not exist}

test mis-4.3 {a result without its skews fails} -body {
    ::zd::mis::load [result_file noskews.dict [dict remove $good skews]]
} -returnCodes error -match glob -result {skew sweep result '*noskews.dict' is garbled: it has no skews}

test mis-4.4 {a row short of a load fails} -body {
    set cut $good
    dict set cut edges fall after {{0.05 0.5} {0.06} {0.35 0.8}}
    ::zd::mis::load [result_file short.dict $cut]
} -returnCodes error -match glob -result {skew sweep result '*short.dict': a fall row holds 1 values for 2 loads}

test mis-4.5 {a garbled value fails} -body {
    set garbled $good
    dict set garbled edges rise after {{0.35 0.7} {0.012 O.4} {0.028 0.4}}
    ::zd::mis::load [result_file garbled.dict $garbled]
} -returnCodes error -match glob -result {skew sweep result '*garbled.dict': rise value 'O.4' is not a number}

test mis-4.6a {single-input delays short of a load fail} -body {
    set cut $good
    dict set cut single C rise {0.05}
    ::zd::mis::load [result_file single.dict $cut]
} -returnCodes error -match glob -result {skew sweep result '*single.dict': the single-input rise delays of C do not cover its 2 loads}

test mis-4.6 {text that is not a dict fails} -body {
    ::zd::mis::load [result_file text.dict "cell nand3_1 corner"]
} -returnCodes error -match glob -result {skew sweep result '*text.dict' is garbled}

test mis-4.7 {a sweep without a characterisation at its corner fails before any run} -body {
    set before [sessions]
    list [catch {sweep_skew nand3_1 -pair {A C} -corner fresh_tt_125C_1v80} message] $message [expr {[sessions] - $before}]
} -result {1 {nand3_1 has no characterisation at fresh_tt_125C_1v80, whose single-input delays the sweep is taken against (char_cell nand3_1 -corner fresh_tt_125C_1v80 first)} 0}

# ONE POINT AGAINST A SECOND SIMULATION
# nand3_1 at 125 C, the namesake's middle slew and 8.6 fF, C crossing 40 ps
# after A: the sweep deck's delays against a deck of this test's own whose
# two sources are written out. The series delay is taken from C and the
# parallel one from A; at -40 ps the series delay is 7 ps longer, so a flipped
# sign shows.

proc own_delays {skew load} {
    set corner [::zd::kit::corner fresh_tt_125C_1v80]
    set ramp [expr {0.122474 / 0.6}]
    set a0 0.5
    set c0 [expr {$a0 + $skew}]
    set mapping [dict create MODELS [::zd::kit::models] PROCESS [dict get $corner process] \
        NETLIST [file join $::root cells nand3_1.sp] TEMP [dict get $corner temp] SKEW $skew LOAD [format %.6gp $load] \
        STOP 6n]
    foreach pin {A C} start [list $a0 $c0] {
        dict set mapping ${pin}_RISE [format %.6gn $start]
        dict set mapping ${pin}_HIGH [format %.6gn [expr {$start + $ramp}]]
        dict set mapping ${pin}_FALL [format %.6gn [expr {$start + 3.0}]]
        dict set mapping ${pin}_LOW [format %.6gn [expr {$start + 3.0 + $ramp}]]
    }
    set deck [::zd::spice::fill_file [file join $::root tests cases mis_nand3_1.sp] $mapping "own deck"]
    set tag "own skew $skew"
    set results [::zd::spice::run_jobs [list [dict create tag $tag dir [file join $::zd::builddir runs own[expr {$skew > 0}]] \
        deck $deck transients 1]] test]
    set blocks [::zd::spice::blocks [::zd::spice::output_of $results $tag]]
    set acrossing [expr {$a0 + $ramp / 2}]
    set ccrossing [expr {$c0 + $ramp / 2}]
    set fall [expr {[::zd::spice::value $blocks own yfall] * 1e9 - max($acrossing, $ccrossing)}]
    set rise [expr {[::zd::spice::value $blocks own yrise] * 1e9 - 3.0 - min($acrossing, $ccrossing)}]
    return [list $fall $rise]
}

proc sweep_delays {skew load} {
    set corner [::zd::kit::corner fresh_tt_125C_1v80]
    file mkdir [file join $::zd::builddir netlist fresh_tt_125C_1v80]
    file copy -force [file join $::root cells nand3_1.sp] [::zd::char::netlist_path $::nand $corner]
    set points [list [list $skew $load]]
    set tag "sweep skew $skew"
    set results [::zd::spice::run_jobs [list [dict create tag $tag dir [file join $::zd::builddir runs sweep[expr {$skew > 0}]] \
        transients 1 deck [::zd::mis::deck $::nand $corner $::plan 0.122474 $points]]] test]
    set record [lindex [::zd::mis::figures [::zd::spice::blocks [::zd::spice::output_of $results $tag]] $::plan $corner 0.122474 $points] 0]
    set fall [::zd::mis::delay_from $::plan [::zd::mis::measured $::plan fall $skew] [dict get $record fall] $skew]
    set rise [::zd::mis::delay_from $::plan [::zd::mis::measured $::plan rise $skew] [dict get $record rise] $skew]
    return [list $fall $rise]
}

test mis-5.1 {the sweep deck at +40 ps agrees with a deck of the test's own within 0.5 ps, and -40 ps differs} -body {
    lassign [sweep_delays 0.04 0.00855846] fall rise
    lassign [own_delays 0.04 0.00855846] ownfall ownrise
    lassign [sweep_delays -0.04 0.00855846] otherfall
    puts [format "mis-5.1: +40 ps fall %.3f ps (own %.3f), rise %.3f ps (own %.3f); -40 ps fall %.3f ps" \
        [expr {$fall * 1000}] [expr {$ownfall * 1000}] [expr {$rise * 1000}] [expr {$ownrise * 1000}] [expr {$otherfall * 1000}]]
    list [expr {abs($fall - $ownfall) <= 0.0005}] [expr {abs($rise - $ownrise) <= 0.0005}] [expr {abs($otherfall - $fall) > 0.003}]
} -result {1 1 1}

finish_tests
