set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

set cases [file join $root tests cases]
set corner [::zd::kit::corner fresh_tt_025C_1v80]
set vdd [dict get $corner vdd]
set thresholds [::zd::char::thresholds]
read_netlist [file join $root cells inv_1.sp]
set cell [dict get $::zd::cells inv_1]
set inverting [lindex [::zd::discover::arcs_of A Y {1 0}] 0]
set following [lindex [::zd::discover::arcs_of A Y {0 1}] 0]

# Block set of one point (slew 0.1 ns, load 0.01 pF) whose first output
# edge falls, each edge a transient of its own that stopped 1.0667 ns after
# the edge. Enable arcs run both edges in one transient and read the supply
# current at each window's end. An override with an empty value drops that name.
proc synthetic_blocks {overrides} {
    set values {d1 30e-12 d2 40e-12 s1 20e-12 s2 35e-12 q1 -4e-15 q2 3.8e-15
                e1 -2e-15 e2 -9e-14 o1 -2e-12 o2 -2e-10 w1 1.1167e-9 w2 1.1167e-9
                i1 -2e-10 i2 -2e-12 v1 0.001 v2 1.799}
    dict for {name value} $overrides {
        if {$value eq ""} {
            dict unset values $name
        } else {
            dict set values $name $value
        }
    }
    return [dict create p0 [dict create values $values failed {}]]
}

proc figures {blocks arc {own {}}} {
    lindex [::zd::char::arc_figures $blocks $arc $::corner {{0.1 0.01}} $own] 0
}

proc pick {record keys} {
    lmap key $keys {dict get $record $key}
}

# RAMPS AND WINDOWS

test char-1.1 {0.1 ns slew is a 0.1/0.6 ns ramp} -body {
    list [::zd::char::ramp_ns 0.1 $thresholds rise] [::zd::char::ramp_ns 0.1 $thresholds fall]
} -match near -result [list [expr {0.1 / 0.6}] [expr {0.1 / 0.6}]]

test char-1.2 {windows grow with load} -body {
    set small [::zd::char::point_times 0.1 0.001 $thresholds]
    set large [::zd::char::point_times 0.1 0.1 $thresholds]
    list [expr {[dict get $large t1] - [dict get $large t0] > [dict get $small t1] - [dict get $small t0]}] \
        [expr {[dict get $large t2] - [dict get $large t1] > [dict get $small t2] - [dict get $small t1]}]
} -result {1 1}

test char-1.3 {windows hold the ramp, settling and 60 ns per pF} -body {
    set times [::zd::char::point_times 0.1 0.01 $thresholds]
    pick $times {t0 t1 t2}
} -match near -result {0.05 1.1167 2.1834}

test char-1.4 {the step limit follows the ramp, and the load up to 2 ps} -body {
    concat {*}[lmap point {{0.1 0.01} {0.1 0.18} {0.01 0.02} {0.01 0.05} {0.01 0.0005} {1.5 0.5}} {
        pick [::zd::char::point_times {*}$point $thresholds] {step limit}
    }]
} -match near -result [list [expr {0.1 / 0.6 / 100}] [expr {0.1 / 0.6 / 100}] [expr {0.1 / 0.6 / 100}] 0.002 \
                          0.0002 0.001 0.0002 0.002 0.0002 0.0002 0.002 0.002]

test char-1.5 {a ramp is cut into collinear pieces, each corner a PWL point} -body {
    list [::zd::char::Ramp 0.05 0.1 0 1.8 4] [::zd::char::Ramp 1.1 0.1 1.8 0 1]
} -result {{0.05n 0 0.075n 0.45 0.1n 0.9 0.125n 1.35 0.15n 1.8} {1.1n 1.8 1.2n 0.0}}

# ARC AND LEAKAGE DECKS

test char-2.1 {arc deck: one tran per edge, each from its own starting level over a ramp in 20 pieces} -body {
    set points {{0.01 0.0005} {0.1 0.01} {1.5 0.18}}
    set deck [::zd::char::arc_deck $cell $inverting $corner $points]
    set trans [regexp -all -line {^tran\s} $deck]
    set edges {}
    foreach {- pwl} [regexp -all -inline -line {^alter @vin\[pwl\] = \[(.*)\]$} $deck] {
        set levels {}
        set previous -1
        foreach {time level} $pwl {
            set time [::zd::netlist::number $time]
            if {$time <= $previous} {
                error "PWL times do not increase: $pwl"
            }
            set previous $time
            lappend levels $level
        }
        lappend edges [list [lindex $levels 0] [lindex $levels end] [llength $levels]]
    }
    list $trans $edges
} -result {6 {{0 1.8 22} {1.8 0.0 22} {0 1.8 22} {1.8 0.0 22} {0 1.8 22} {1.8 0.0 22}}}

test char-2.2 {arc deck measures each edge from its own start and stops once the output has settled} -body {
    set deck [::zd::char::arc_deck $cell $inverting $corner {{0.1 0.01}}]
    list [regexp -line {^meas tran d1 trig v\(a\) val=0.9 rise=1 targ v\(y\) val=0.9 fall=1$} $deck] \
        [regexp -line {^meas tran d2 trig v\(a\) val=0.9 fall=1 targ v\(y\) val=0.9 rise=1$} $deck] \
        [regexp -all -line {^stop when time > 0.516667n when time < 1.1157n when v\(y\) < 0.00018$} $deck] \
        [regexp -all -line {^stop when time > 0.516667n when time < 1.1157n when v\(y\) > 1.79982$} $deck] \
        [regexp -all -line {^tran 0.000166667n 1.1167n 0 0.00166667n$} $deck] \
        [regexp -all -line {^delete all$} $deck]
} -result {1 1 1 1 2 2}

test char-2.3 {leakage deck has no resistor and no source on the output} -body {
    set deck [::zd::char::leakage_deck $cell $corner]
    set offending {}
    foreach line [split $deck \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] in {* .}} {
            continue
        }
        set element [string index [lindex $words 0] 0]
        if {$element eq "r" || [string match *pull* $line]} {
            lappend offending $line
        } elseif {$element in {v i c} && "y" in [lrange $words 1 2]} {
            lappend offending $line
        }
    }
    list [regexp -all -line {^op$} $deck] $offending
} -result {2 {}}

test char-2.4 {leakage deck lowers gmin to 1e-15 S} -body {
    regexp -all -line {^\.option gmin=1e-15$} [::zd::char::leakage_deck $cell $corner]
} -result 1

# ARC FIGURES

test char-3.1 {negative_unate: d1 is cell_fall, d2 is cell_rise} -body {
    pick [figures [synthetic_blocks {}] $inverting] {cell_fall cell_rise fall_transition rise_transition}
} -match near -result {0.030 0.040 0.020 0.035}

test char-3.2 {positive_unate: d1 is cell_rise, d2 is cell_fall} -body {
    pick [figures [synthetic_blocks {v1 1.799 v2 0.001}] $following] {cell_rise cell_fall rise_transition fall_transition}
} -match near -result {0.030 0.040 0.020 0.035}

test char-3.3 {energy less static power, load CV2 only on the rising edge} -body {
    # windows 1.0667 ns each, the static current of one edge from the other's operating point
    # fall: 2e-15*1.8 - 2e-10*1.8*1.0667e-9
    # rise: 9e-14*1.8 - 2e-12*1.8*1.0667e-9 - 0.01e-12*1.8*1.8
    pick [figures [synthetic_blocks {}] $inverting] {fall_power rise_power}
} -match near -result {3.599615988e-3 0.12959999615988}

test char-3.4 {input capacitance from the charge of each edge} -body {
    pick [figures [synthetic_blocks {}] $inverting] {rise_capacitance fall_capacitance}
} -match near -result [list [expr {4e-15 / 1.8 * 1e12}] [expr {3.8e-15 / 1.8 * 1e12}]]

test char-3.5 {missing measurement fails} -body {
    list [catch {figures [synthetic_blocks {e2 {}}] $inverting} message] $message \
        [catch {figures [synthetic_blocks {o1 {}}] $inverting} message] $message
} -result {1 {measurement 'e2' missing in block 'p0'} 1 {measurement 'o1' missing in block 'p0'}}

test char-3.5b {a shorter transient gives less static energy to take off} -body {
    set long [dict get [figures [synthetic_blocks {}] $inverting] fall_power]
    set short [dict get [figures [synthetic_blocks {w1 0.5667e-9}] $inverting] fall_power]
    expr {($short - $long) * 1e-12}
} -match near -result [expr {2e-10 * 1.8 * 0.55e-9}]

test char-3.6 {failed measurement fails} -body {
    set blocks [synthetic_blocks {}]
    dict set blocks p0 failed d2
    figures $blocks $inverting
} -returnCodes error -result {measurement 'd2' failed in block 'p0'}

test char-3.7 {output just past 1% of its low rail fails} -body {
    figures [synthetic_blocks {v1 0.0181}] $inverting
} -returnCodes error -match glob -result {output at 0.0181 V, not settled to 0.00 V at the end of window v1*}

test char-3.8 {output just inside 1% of its low rail passes} -body {
    dict get [figures [synthetic_blocks {v1 0.0179}] $inverting] cell_fall
} -match near -result 0.030

test char-3.9 {output just past 1% of its high rail fails} -body {
    figures [synthetic_blocks {v2 1.7819}] $inverting
} -returnCodes error -match glob -result {output at 1.7819 V, not settled to 1.80 V at the end of window v2*}

test char-3.10 {output just inside 1% of its high rail passes} -body {
    dict get [figures [synthetic_blocks {v2 1.7821}] $inverting] cell_rise
} -match near -result 0.040

test char-3.11 {negative capacitance fails} -body {
    figures [synthetic_blocks {q1 4e-15}] $inverting
} -returnCodes error -match glob -result {point 0 gives a rise input capacitance of -0.00222*}

# THREE-STATE ARCS

read_netlist [file join $root cells ebufn_2.sp]
set ebufn [dict get $::zd::cells ebufn_2]
foreach item [::zd::discover::arcs_of {A TE_B} Z {0 z 1 z}] {
    if {[dict get $item timing_type] ne "combinational"} {
        set three([dict get $item timing_type],[dict get $item driven]) $item
    } else {
        set follower $item
    }
}

# driver-off capacitance of Z, rise and fall unequal
set own {rise 0.0028 fall 0.0027}

proc plan_summary {arc} {
    set plan [::zd::char::arc_plan $arc]
    set first [lindex [dict get $plan windows] 0]
    list [dict get $plan inputs] [dict get $plan initial] [dict get $plan pull] \
        [expr {[dict exists $first delay] ? [dict get $first delay] : ""}] \
        [expr {[dict exists $first slew] ? [dict get $first slew] : ""}]
}

test char-6.1 {enable to high: TE_B falls first, Z starts low, cell_rise} -body {
    plan_summary $three(three_state_enable,1)
} -result {{fall rise} 0 {} cell_rise rise_transition}

test char-6.2 {enable to low: Z starts high, cell_fall} -body {
    plan_summary $three(three_state_enable,0)
} -result {{fall rise} 1 {} cell_fall fall_transition}

test char-6.3 {disable from low is 0 to Z: pull to VDD, cell_rise} -body {
    plan_summary $three(three_state_disable,0)
} -result {{rise fall} {} 1 cell_rise rise_transition}

test char-6.4 {disable from high is 1 to Z: pull to ground, cell_fall} -body {
    plan_summary $three(three_state_disable,1)
} -result {{rise fall} {} 0 cell_fall fall_transition}

test char-6.5 {an active-high enable enables on the rising edge and disables on the falling one} -body {
    set result {}
    foreach item [::zd::discover::arcs_of {A EN} Z {z 0 z 1}] {
        if {[dict get $item timing_type] ne "combinational" && [dict get $item driven] == 1} {
            lappend result [dict get $item timing_type] [lindex [plan_summary $item] 0]
        }
    }
    set result
} -result {three_state_enable {rise fall} three_state_disable {fall rise}}

test char-6.6 {tables of each arc type, in writing order} -body {
    list [::zd::char::table_keys $inverting] [::zd::char::table_keys $three(three_state_enable,1)] \
        [::zd::char::table_keys $three(three_state_disable,1)] [::zd::char::power_keys $three(three_state_enable,0)] \
        [::zd::char::power_keys $three(three_state_disable,0)]
} -result {{cell_rise rise_transition cell_fall fall_transition} {cell_rise rise_transition} {cell_fall fall_transition} {rise_power fall_power} {}}

test char-6.7 {enable deck: Z starts at the other rail, TE_B starts high, no pull} -body {
    set deck [::zd::char::arc_deck $ebufn $three(three_state_enable,1) $corner {{0.1 0.01}} $own]
    list [regexp -line {^\.ic v\(z\)=0\.0$} $deck] [regexp -line {^alter @vin\[pwl\] = \[ 0 1.8 0.05n 1.8 } $deck] \
        [regexp -line {^Spull} $deck] \
        [regexp -line {^meas tran d1 trig v\(te_b\) val=0.9 fall=1 targ v\(z\) val=0.9 rise=1$} $deck]
} -result {1 1 0 1}

test char-6.8 {disable deck: switch to ground closes at TE_B's 50% crossing, 10% move from VDD} -body {
    set deck [::zd::char::arc_deck $ebufn $three(three_state_disable,1) $corner {{0.1 0.01}} $own]
    list [regexp -line {^Spull z vgnd te_b 0 zd_pull$} $deck] \
        [regexp -line {^\.model zd_pull sw vt=0\.9 vh=0 ron=10000 roff=1e12$} $deck] \
        [regexp -line {^meas tran d1 trig v\(te_b\) val=0.9 rise=1 targ v\(z\) val=1.62 fall=1$} $deck] \
        [regexp -line {^\.ic} $deck]
} -result {1 1 1 0}

test char-6.9 {a falling disabling edge closes the switch below the threshold} -body {
    set plan [dict create inputs {fall rise} pull 1]
    ::zd::char::pull_lines $plan en z 1.8 $thresholds
} -result {{Spull z vpwr 0 en zd_pull} {.model zd_pull sw vt=-0.9 vh=0 ron=10000 roff=1e12}}

test char-6.10 {enable figures: d1 is cell_rise, the released window is not held to a rail} -body {
    pick [figures [synthetic_blocks {v1 1.799 v2 1.72 q1 3.8e-15 q2 -4e-15}] $three(three_state_enable,1)] {cell_rise rise_transition}
} -match near -result {0.030 0.020}

test char-6.11 {enable figures: Z short of its driven rail at the end of window 1 fails} -body {
    figures [synthetic_blocks {v1 1.75 v2 1.799 q1 3.8e-15 q2 -4e-15}] $three(three_state_enable,1)
} -returnCodes error -match glob -result {output at 1.7500 V, not settled to 1.80 V at the end of window v1*}

test char-6.12 {enable energy: the CV2 of the deck's capacitor, index less Z's rise capacitance, taken from the enabling window only} -body {
    # rise: 2e-15*1.8 - 2e-10*1.8*1.0667e-9 - (0.01 - 0.0028)e-12*1.8*1.8; fall: 9e-14*1.8 - 2e-12*1.8*1.0667e-9
    pick [figures [synthetic_blocks {v1 1.799 v2 1.799 q1 3.8e-15 q2 -4e-15}] $three(three_state_enable,1) $own] {rise_power fall_power}
} -match near -result {-0.019728384012 0.16199999615988}

test char-6.7b {enable deck: both edges in one transient over plain ramps at the ramp's step, each in its whole window} -body {
    set deck [::zd::char::arc_deck $ebufn $three(three_state_enable,1) $corner {{0.01 0.05}} $own]
    regexp -line {^alter @vin\[pwl\] = \[ (.*) \]$} $deck - pwl
    list [regexp -all -line {^tran \S+ 6.6934n 0 0.0002n$} $deck] [llength $pwl] [regexp -all -line {^stop when} $deck]
} -result {1 10 0}

test char-6.8b {disable deck: the release alone, stopped at the pulled rail, a ramp in one piece at the ramp's own step} -body {
    set deck [::zd::char::arc_deck $ebufn $three(three_state_disable,1) $corner {{0.01 0.05}} $own]
    list [regexp -all -line {^tran \S+ \S+ 0 0.0002n$} $deck] \
        [regexp -line {^alter @vin\[pwl\] = \[ 0 0 0.05n 0 0.0666667n 1.8 \]$} $deck] \
        [regexp -all -line {^stop when time > 0.366667n when time < 3.3657n when v\(z\) < 0.00018$} $deck] \
        [regexp -all -line {^meas tran d2 } $deck]
} -result {1 1 1 0}

test char-6.13 {disable figures: Z pulled to the other rail in window 1, no second window} -body {
    list [pick [figures [synthetic_blocks {v1 0.001 v2 1.799}] $three(three_state_disable,1)] {cell_fall fall_transition}] \
        [catch {figures [synthetic_blocks {v1 0.05 v2 1.799}] $three(three_state_disable,1)}] \
        [llength [figures [synthetic_blocks {v2 {} d2 {} s2 {} q2 {} e2 {} w2 {} o2 {}}] $three(three_state_disable,1)]]
} -match glob -result {{0.03* 0.02*} 1 *}

# TOTAL NET CAPACITANCE

# OpenSTA adds Z's own pin capacitance to the net, so a deck places the index
# less the capacitance of the table's edge.
test char-6.14 {the deck's capacitor is the index less the edge's own capacitance, also just above it} -body {
    list [::zd::char::external_load 0.0032537 $own rise] [::zd::char::external_load 0.0032537 $own fall] \
        [::zd::char::external_load 0.0028001 $own rise] [::zd::char::external_load 0.0027999 {} rise]
} -match near -result {0.0004537 0.0005537 1e-07 0.0027999}

test char-6.14b {an index at or just under the own capacitance fails} -body {
    list [catch {::zd::char::external_load 0.0028 $own rise} message] $message \
        [catch {::zd::char::external_load 0.0027999 $own rise}]
} -result {1 {load index 0.0028 pF is not above the output's own rise capacitance 0.0028 pF} 1}

test char-6.15 {A to Z deck: rise edge over the index less the rise capacitance, fall edge less the fall capacitance} -body {
    set deck [::zd::char::arc_deck $ebufn $follower $corner {{0.1 0.01}} $own]
    set lines [lsearch -all -inline -regexp [split $deck \n] {^(alter cload|tran|meas tran (d1|d2) )}]
    lmap line $lines {lrange $line 0 3}
} -result {{alter cload = 7.2e-15} {tran 0.000166667n 1.1167n 0} {meas tran d1 trig} {alter cload = 7.3e-15} {tran 0.000166667n 1.1167n 0} {meas tran d2 trig}}

test char-6.16 {enable and disable decks place the index less the capacitance of their own table's edge} -body {
    set enable [::zd::char::arc_deck $ebufn $three(three_state_enable,0) $corner {{0.1 0.01}} $own]
    set disable [::zd::char::arc_deck $ebufn $three(three_state_disable,0) $corner {{0.1 0.01}} $own]
    list [lsearch -all -inline -regexp [split $enable \n] {^alter cload}] [lsearch -all -inline -regexp [split $disable \n] {^alter cload}]
} -result {{{alter cload = 7.3e-15}} {{alter cload = 7.2e-15}}}

test char-6.17 {a three-state output without its driver-off capacitance fails, and so does a garbled one} -setup {
    set saved $::zd::discovered
    dict set ::zd::discovered ebufn_2 three_states Z TE_B
} -body {
    list [catch {::zd::char::arc_deck $ebufn $follower $corner {{0.1 0.01}}} message] $message \
        [catch {::zd::char::arc_deck $ebufn $follower $corner {{0.1 0.01}} {rise 0.0028}} message] $message \
        [catch {::zd::char::arc_deck $ebufn $follower $corner {{0.1 0.01}} {rise 0.0028 fall -1}}] \
        [catch {::zd::char::arc_deck $ebufn $follower $corner {{0.1 0.01}} {rise 0.0028 fall x}}]
} -cleanup {
    set ::zd::discovered $saved
} -result {1 {ebufn_2 arc A-Z_TE_B0: three-state output Z has no driver-off capacitance, which its tables are indexed by} 1 {ebufn_2 arc A-Z_TE_B0: driver-off capacitance 'rise 0.0028' of Z has no positive fall value} 1 1}

test char-6.18 {an index at or under the own capacitance fails before any run} -body {
    ::zd::char::arc_deck $ebufn $follower $corner {{0.1 0.0027}} $own
} -returnCodes error -result {load index 0.0027 pF is not above the output's own rise capacitance 0.0028 pF}

# Second simulation: ebufn_2's A to Z rise entry of the committed 25 C
# sample at 1.075 ns and an index of 5.907 fF, against a deck of this
# test's own with the index less Z's rise capacitance on Z, and with the
# whole index on Z as sign-off's arcs check places it.
proc own_buffer_rise {slew load} {
    set corner [::zd::kit::corner fresh_tt_025C_1v80]
    set vdd [dict get $corner vdd]
    set deck [::zd::spice::fill_file [file join $::root tests cases ebufn_2_total_load.sp] [dict create \
        MODELS [::zd::kit::models] PROCESS [dict get $corner process] NETLIST [file join $::root cells ebufn_2.sp] \
        TEMP [dict get $corner temp] VDD $vdd END [format %.6gn [expr {0.5 + [::zd::char::ramp_ns $slew $::thresholds rise]}]] \
        LOAD [format %.9gp $load] HALF [expr {$vdd / 2}]] "own deck"]
    set tag "own buffer [format %.6g $load]"
    set results [::zd::spice::run_jobs [list [dict create tag $tag dir [file join $::zd::builddir runs [string map {" " _} $tag]] \
        deck $deck transients 1]] test]
    return [expr {[::zd::spice::value [::zd::spice::blocks [::zd::spice::output_of $results $tag]] delay rise] * 1e12}]
}

test char-6.19 {the A to Z rise entry of the sample is the delay at the index less Z's rise capacitance, not at the whole index} -body {
    set sample [file join $root reports liberty zulu_drift__fresh_tt_025C_1v80.lib]
    set group [lindex [::zd::kit::read_liberty $sample] 1]
    set zrise [dict get [::zd::kit::three_state_capacitances $sample $group] sky130_fd_sc_hd__ebufn_2 Z rise]
    set cellgroup [lindex [::zd::kit::find_groups [lindex $group 3] cell sky130_fd_sc_hd__ebufn_2] 0]
    set pingroup [lindex [::zd::kit::find_groups [lindex $cellgroup 3] pin Z] 0]
    set timing [lindex [::zd::kit::find_groups [lindex $pingroup 3] timing] 0]
    lassign [::zd::kit::table_data [lindex [::zd::kit::find_groups [lindex $timing 3] cell_rise] 0]] slews loads values
    set entryslew [lindex $slews 14]
    set entryload [lindex $loads 5]
    set entry [expr {[lindex $values 14 5] * 1000.0}]
    set total [own_buffer_rise $entryslew [expr {$entryload - $zrise}]]
    set whole [own_buffer_rise $entryslew $entryload]
    puts [format "char-6.19: table %.2f ps at %g ns and %g pF; own deck %.2f ps less Z's %.4g pF, %.2f ps at the whole index" \
        $entry $entryslew $entryload $total $zrise $whole]
    list [::zd::kit::attribute [lindex $timing 3] related_pin] [expr {abs($total - $entry) <= 2.0}] [expr {$whole - $entry > 10.0}]
} -result {A 1 1}

# GRIDS

test char-4.1 {grid file reads} -body {
    ::zd::char::read_grid [file join $cases good.grid]
} -result {slews {0.01 0.0531329 0.282311 1.5} loads {0.0005 0.00356533 0.0254232}}

test char-4.1b {grid values with leading zeros are read as decimal} -body {
    ::zd::char::read_grid [file join $cases leading_zeros.grid]
} -result {slews {0.01 0.0531329 0.282311 1.5} loads {0.0005 0.00356533 0.0254232 10}}

test char-4.2 {unknown line fails} -body {
    ::zd::char::read_grid [file join $cases unknown_line.grid]
} -returnCodes error -match glob -result {*unknown_line.grid line 3: unknown line 'points 12'}

test char-4.3 {non-increasing axis fails} -body {
    ::zd::char::read_grid [file join $cases non_increasing.grid]
} -returnCodes error -match glob -result {*non_increasing.grid line 1: slews axis is not strictly increasing at 0.0531329}

test char-4.4 {missing grid file fails} -body {
    ::zd::char::read_grid [file join $cases no_such.grid]
} -returnCodes error -match glob -result {grid file '*no_such.grid' does not exist}

test char-4.10 {a negative load fails with its line} -body {
    ::zd::char::read_grid [file join $cases negative_load.grid]
} -returnCodes error -match glob -result {*negative_load.grid line 3: loads value '-0.0005' is not a positive number}

test char-4.11 {a zero slew fails with its line} -body {
    ::zd::char::read_grid [file join $cases zero_slew.grid]
} -returnCodes error -match glob -result {*zero_slew.grid line 2: slews value '0' is not a positive number}

test char-4.12 {a second slews line fails instead of replacing the first} -body {
    ::zd::char::read_grid [file join $cases duplicate_slews.grid]
} -returnCodes error -match glob -result {*duplicate_slews.grid line 4: second slews line (the first is line 2)}

test char-4.13 {an unbalanced brace fails with the file, line and value} -body {
    ::zd::char::read_grid [file join $cases unbalanced_brace.grid]
} -returnCodes error -match glob -result {*unbalanced_brace.grid line 2: slews value '\{0.0531329' is not a positive number}

test char-4.14 {a grid file with no loads line fails} -body {
    ::zd::char::read_grid [file join $cases no_loads.grid]
} -returnCodes error -match glob -result {*no_loads.grid: no loads line}

test char-4.15 {a written grid reads back, and no partial file stays} -setup {
    set dir [use_test_build $root grids]
} -body {
    set path [file join $dir inv_1.grid]
    ::zd::char::write_grid $path inv_1 {slews {0.01 0.1} loads {0.001 0.01}} test
    list [::zd::char::read_grid $path] [glob -nocomplain -directory $dir *.partial]
} -result {{slews {0.01 0.1} loads {0.001 0.01}} {}}

# Cells of the CI flow, read from the flow itself.
set ci_flow [read_text [file join $root flows ci.tcl]]
regexp -line {^set cells \{(.*)\}$} $ci_flow -> ci_cells

test char-4.5 {every CI cell has a committed grid of at most 20 points an axis} -body {
    set result {}
    foreach cellname $ci_cells {
        set grid [::zd::char::read_grid [::zd::char::grid_file $cellname]]
        lappend result [expr {[llength [dict get $grid slews]] <= 20 && [llength [dict get $grid loads]] <= 20}]
    }
    list [llength $ci_cells] [lsort -unique $result]
} -result {3 1}

# Axis limits that the library flow gives by cell, 13 where it names none.
set library_flow [read_text [file join $root flows library.tcl]]
set point_limits {}
foreach {- cellname limit} [regexp -all -inline -line {refine_grid (\w+) -corner \$corners -points (\d+)} $library_flow] {
    dict set point_limits $cellname $limit
}

test char-4.6 {every committed grid holds at most its flow's points an axis} -body {
    set files [glob -nocomplain -directory [file join $root grids] *.grid]
    set large {}
    foreach path $files {
        set grid [::zd::char::read_grid $path]
        set cellname [file rootname [file tail $path]]
        set limit [expr {[dict exists $point_limits $cellname] ? [dict get $point_limits $cellname] : 13}]
        foreach key {slews loads} {
            if {[llength [dict get $grid $key]] > $limit} {
                lappend large "[file tail $path] $key"
            }
        }
    }
    list [expr {[llength $files] >= [llength $ci_cells]}] $large
} -result {1 {}}

test char-4.8 {the limit of -points is checked before any run} -body {
    refine_grid inv_1 -corner fresh_tt_025C_1v80 -points 1
} -returnCodes error -result {refine_grid: -points: '1' is not an integer of at least 2
usage: refine_grid CELLS -corner CORNERS ?-points N?}

test char-4.9 {refine_grid without -corner fails before any run} -body {
    refine_grid inv_1
} -returnCodes error -result {refine_grid: option '-corner' is required
usage: refine_grid CELLS -corner CORNERS ?-points N?}

test char-4.7 {CI characterises on committed grids and does not refine} -body {
    list [regexp -line {^\s*char_cell\s.*-grid\s+committed\M} $ci_flow] [regexp {refine_grid} $ci_flow]
} -result {1 0}

# SECOND SIMULATION OF A MIDPOINT

use_test_build $root char
set_workers 2
set grid {slews {0.0531329 0.282311} loads {0.00356533 0.0254232}}
set centre_slew [expr {(0.0531329 + 0.282311) / 2.0}]
set centre_load [expr {(0.00356533 + 0.0254232) / 2.0}]

# Own deck at the centre point: two inverters, one per input edge, each with
# one straight ramp. Thresholds come from the kit header, not from arc_deck.
proc centre_deck {} {
    set header [::zd::kit::header_values]
    foreach edge {rise fall} {
        set span [expr {([dict get $header slew_upper_threshold_pct_$edge] - [dict get $header slew_lower_threshold_pct_$edge]) / 100.0}]
        set stop($edge) [format %.6g [expr {0.1 + $::centre_slew / [dict get $header slew_derate_from_library] / $span}]]
        set input($edge) [expr {[dict get $header input_threshold_pct_$edge] / 100.0 * $::vdd}]
        set output($edge) [expr {[dict get $header output_threshold_pct_$edge] / 100.0 * $::vdd}]
    }
    set load [format %.6g [expr {$::centre_load * 1e-12}]]
    return [join [list \
        "* inv_1 centre point" \
        ".lib [::zd::kit::models] [dict get $::corner process]" \
        ".include [file join $::root cells inv_1.sp]" \
        ".temp [dict get $::corner temp]" \
        ".option method=gear reltol=1e-4" \
        "Vvpwr vpwr 0 $::vdd" \
        "Vvgnd vgnd 0 0" \
        "Vup in_up 0 pwl(0 0 0.1n 0 $stop(rise)n $::vdd)" \
        "Vdown in_down 0 pwl(0 $::vdd 0.1n $::vdd $stop(fall)n 0)" \
        "Xup in_up vgnd vgnd vpwr vpwr out_fall sky130_fd_sc_hd__inv_1" \
        "Xdown in_down vgnd vgnd vpwr vpwr out_rise sky130_fd_sc_hd__inv_1" \
        "Cup out_fall 0 $load" \
        "Cdown out_rise 0 $load" \
        ".tran 0.05p 2n 0 0.5p" \
        ".meas tran own_fall trig v(in_up) val=$input(rise) rise=1 targ v(out_fall) val=$output(fall) fall=1" \
        ".meas tran own_rise trig v(in_down) val=$input(fall) fall=1 targ v(out_rise) val=$output(rise) rise=1" \
        ".control" "set num_threads=1" ".endc" \
        ".end"] \n]
}

test char-5.1 {inv_1 characterised with midpoints, own deck alongside} -body {
    dict set ::zd::discovered inv_1 [dict create inputs A outputs Y functions {Y !A} three_states {} \
        arcs [::zd::discover::arcs_of A Y {1 0}]]
    set owndir [file join $::zd::builddir own]
    file mkdir $owndir
    set handle [open [file join $owndir deck.sp] w]
    puts $handle [centre_deck]
    close $handle

    # the own session runs while the pool works
    set pipe [open [list | env OMP_NUM_THREADS=1 sh -c "cd '$owndir' && exec ngspice -b deck.sp 2>&1"] r]
    set collected [::zd::char::run inv_1 fresh_tt_025C_1v80 [dict create inv_1 $grid] 1]
    set own_log [read $pipe]
    close $pipe

    set figures {}
    foreach item [dict get $collected "fresh_tt_025C_1v80 inv_1"] {
        if {[lindex $item 0] eq "arc"} {
            set figures [lindex $item 2]
        }
    }
    set own {}
    foreach name {own_rise own_fall} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $own_log -> value]} {
            error "own deck gives no $name, see [file join $owndir deck.sp]"
        }
        dict set own $name [expr {$value * 1e9}]
    }
    llength $figures
} -result 9

foreach key {cell_rise cell_fall} name {own_rise own_fall} {
    test char-5.2.$key "reported $key error at the centre is at least 1 ps" -body {
        foreach item [::zd::char::midpoint_errors $figures $grid {cell_rise cell_fall rise_transition fall_transition}] {
            lassign $item slew load table simulated interpolated
            if {$slew == $centre_slew && $load == $centre_load && $table eq $key} {
                set reported($key) [expr {$simulated - $interpolated}]
            }
        }
        expr {abs($reported($key)) >= 0.001}
    } -result 1

    test char-5.3.$key "$key error agrees with the own deck within 0.3 ps" -body {
        set corners [lmap point [::zd::char::grid_points $grid] {
            dict get [::zd::char::figure_at $figures {*}$point] $key
        }]
        set interpolated [expr {([lindex $corners 0] + [lindex $corners 1] + [lindex $corners 2] + [lindex $corners 3]) / 4.0}]
        set own_error [expr {[dict get $own $name] - $interpolated}]
        set difference [expr {abs($own_error - $reported($key))}]
        expr {$difference <= 0.0003 ? "within 0.3 ps" :
              [format "own deck %.3f ps, reported %.3f ps" [expr {$own_error * 1000}] [expr {$reported($key) * 1000}]]}
    } -result {within 0.3 ps}
}

# RELEASE CRITERION

# The disable measurement on a drawn waveform: Z leaves its driven rail at
# 1.2 ns and settles at LEVEL (a fraction of VDD) by 1.3 ns.
proc release_run {driven level} {
    set start [expr {$driven ? $::vdd : 0.0}]
    set final [expr {$level * $::vdd}]
    set measure [::zd::char::release_measure d1 in out rise $driven $::vdd $::thresholds 0]
    set deck [join [list "* release criterion" \
        "Vin in 0 pwl(0 0 1n 0 1.1n $::vdd)" \
        "Vout out 0 pwl(0 $start 1.2n $start 1.3n $final 5n $final)" \
        ".control" "set num_threads=1" "tran 1p 2n" "echo ZD-MARK release" $measure "echo ZD-END" ".endc" ".end"] \n]
    set tag "release $driven $level"
    set results [::zd::spice::run_jobs [list [dict create tag $tag deck $deck \
        dir [file join $::zd::builddir runs release [string map {" " _} $tag]]]]]
    set blocks [::zd::spice::blocks [::zd::spice::output_of $results $tag]]
    return [format %.4f [expr {[::zd::spice::value $blocks release d1] * 1e9}]]
}

test char-7.1 {released from high: a move of 10.1% of VDD is a crossing} -body {
    # 1.2 ns plus 0.1 ns times 10/10.1, less the input's 1.05 ns crossing
    release_run 1 0.899
} -result [format %.4f [expr {1.2 + 0.1 * 10.0 / 10.1 - 1.05}]]

test char-7.2 {released from high: a move of 9.9% of VDD is none} -body {
    release_run 1 0.901
} -returnCodes error -result {measurement 'd1' failed in block 'release'}

test char-7.3 {released from low: a move of 10.1% of VDD is a crossing} -body {
    release_run 0 0.101
} -result [format %.4f [expr {1.2 + 0.1 * 10.0 / 10.1 - 1.05}]]

test char-7.4 {released from low: a move of 9.9% of VDD is none} -body {
    release_run 0 0.099
} -returnCodes error -result {measurement 'd1' failed in block 'release'}

# THREE-STATE OUTPUT CAPACITANCE

::zd::char::write_netlist $ebufn $corner

# Charge of the first ramp of Z, in pF of charge over swing, per input state.
proc ramp_charge {vectors} {
    set tag "tristate [join $vectors _]"
    set results [::zd::spice::run_jobs [list [dict create tag $tag \
        dir [file join $::zd::builddir runs [string map {" " _} $tag]] \
        deck [::zd::char::tristate_deck $::ebufn $::corner Z $vectors 0.1224740]]]]
    set blocks [::zd::spice::blocks [::zd::spice::output_of $results $tag]]
    return [lmap vector $vectors {expr {-[::zd::spice::value $blocks $vector q1] / $::vdd * 1e12}}]
}

# Second simulation: Z charged from ground by a 10 uA source with the driver
# off; capacitance is current times the time to reach VDD, over VDD.
proc current_charge {vector} {
    lassign [split $vector ""] a teb
    set deck [join [list "* ebufn_2 Z charged by a current source" \
        ".lib [::zd::kit::models] tt" \
        ".include [::zd::char::netlist_path $::ebufn $::corner]" \
        ".temp 25" ".option method=gear reltol=1e-4" \
        "Vvpwr vpwr 0 $::vdd" "Va a 0 [expr {$a * $::vdd}]" "Vteb te_b 0 [expr {$teb * $::vdd}]" \
        "Xdut a te_b 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_2" \
        "Icharge 0 z 10u" ".ic v(z)=0" \
        ".control" "set num_threads=1" "tran 0.1p 2n 0 1p" "echo ZD-MARK charge" \
        "meas tran full when v(z)=$::vdd rise=1" "echo ZD-END" ".endc" ".end"] \n]
    set tag "current $vector"
    set results [::zd::spice::run_jobs [list [dict create tag $tag deck $deck \
        dir [file join $::zd::builddir runs current_$vector]]]]
    set blocks [::zd::spice::blocks [::zd::spice::output_of $results $tag]]
    return [expr {10e-6 * [::zd::spice::value $blocks charge full] / $::vdd * 1e12}]
}

test char-8.1 {driver-off capacitance of Z within 5% of a current-source charge} -body {
    set ramp [ramp_charge {01 11}]
    set current [lmap vector {01 11} {current_charge $vector}]
    set result {}
    foreach value $ramp other $current vector {01 11} {
        set error [expr {abs($value - $other) / $other}]
        lappend result [expr {$error <= 0.05 ? "within" : [format "%s: ramp %.5f pF, current %.5f pF" $vector $value $other]}]
    }
    set result
} -result {within within}

test char-8.2 {Z taken with TE_B low, driver on, is far from the driver-off value} -body {
    # the driver fights the ramp, so the charge is larger or of the other sign
    lassign [ramp_charge {01 11}] off_low off_high
    lassign [ramp_charge {00 10}] on_low on_high
    lmap on [list $on_low $on_high] off [list $off_low $off_high] {
        set ratio [expr {$on / $off}]
        expr {$ratio < 0.5 || $ratio > 2.0}
    }
} -result {1 1}

test char-8.3 {an input state of the wrong width fails before any run} -body {
    ::zd::char::tristate_deck $ebufn $corner Z {011} 0.1224740
} -returnCodes error -result {ebufn_2: input state '011' does not give a level to each of A, TE_B}

test char-8.4 {floating states of ebufn_2 from its truth table} -body {
    ::zd::char::floating_vectors [dict create inputs {A TE_B} truth {Z {0 z 1 z}}] Z
} -result {01 11}

# ABORTED TRANSIENTS

# A session whose output says that ngspice aborted the transient of a
# point has that point run once more, alone, with windows 0.3 ps longer.
# The aborted output stands in for one of ngspice's rare "timestep too
# small" aborts at a PWL corner, which no grid point of the present decks
# is known to give.
test char-9.1 {an aborted transient is run again once with longer windows} -body {
    ::zd::char::write_netlist $cell $corner
    set points {{0.1 0.01} {0.2 0.02}}
    set tag "fresh_tt_025C_1v80 inv_1 A-Y"
    set output "ZD-MARK p0\nd1 = 3e-11\nZD-MARK p1\ndoAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 2.5e-24\nZD-END\n"
    set results [dict create $tag [dict create status 1 output $output log none]]
    set plan [list [list arc $tag fresh_tt_025C_1v80 inv_1 $inverting $points]]
    set before [dict get [::zd::spice::counts] retried]
    set retried [::zd::char::retry_aborted $plan $results test]
    lassign [dict get $retried $tag] indices again blocks
    list $indices $again [expr {[dict get [::zd::spice::counts] retried] - $before}] \
        [expr {[::zd::spice::value $blocks p0 d1] > 0}]
} -result {1 {{0.2 0.02 0.0003}} 1 1}

# ebufn_2's disable delay is not converged at the ramp's own step. The case
# holds the miss as measured and fails once it is mended, and the pending
# row char:disable_step goes with it.
test char-9.2 {listed miss: the disable delay at 125 C, 1.288 ns and 3.25 fF moves by more than 1 ps from a 2 ps to a 0.25 ps step} -body {
    set arc $three(three_state_disable,0)
    set hot [::zd::kit::corner fresh_tt_125C_1v80]
    ::zd::char::write_netlist $ebufn $hot
    set sample [file join $root reports liberty zulu_drift__fresh_tt_125C_1v80.lib]
    set owncaps [::zd::kit::three_state_capacitances $sample [lindex [::zd::kit::read_liberty $sample] 1]]
    set deck [::zd::char::arc_deck $ebufn $arc $hot {{1.287686 0.0032537}} [dict get $owncaps sky130_fd_sc_hd__ebufn_2 Z]]
    set fine [regsub -line {^(tran \S+ \S+ 0) 0.002n$} $deck {\1 0.00025n}]
    set delays {}
    foreach {tag text} [list coarse $deck fine $fine] {
        set results [::zd::spice::run_jobs [list [dict create tag $tag dir [file join $::zd::builddir runs disable_step $tag] \
                                                      deck $text transients 1]] test]
        lappend delays [expr {[::zd::spice::value [::zd::spice::blocks [::zd::spice::output_of $results $tag]] p0 d1] * 1e12}]
    }
    lassign $delays coarse fine
    list [expr {$fine ne $coarse}] [expr {$coarse - $fine > 1.0}] [format %.2f $coarse] [format %.2f $fine]
} -result {1 1 4.39 3.06}

# nand3_1's stack node goes on drawing from VPWR for tens of ns after C
# falls. Internal energy takes its static current from the operating point,
# so running the transient on to 20 ns adds only that slow tail.
test char-9.3 {nand3_1's C to Y rise energy agrees within 3% with a transient run on to 20 ns} -body {
    load_cell nand3_1
    set nand [dict get $::zd::cells nand3_1]
    set arc [lindex [lmap item [dict get $::zd::discovered nand3_1 arcs] {
        expr {[dict get $item related_pin] eq "C" ? $item : [continue]}
    }] 0]
    ::zd::char::write_netlist $nand $corner
    set point {{0.8630572 0.0005}}
    set deck [::zd::char::arc_deck $nand $arc $corner $point]
    set long [regsub -all -line {^stop when time > \S+ when} $deck {stop when time > 20.05n when}]
    set long [regsub -all -line {^(tran \S+) \S+ 0} $long {\1 20.1n 0}]
    set energies {}
    foreach {tag text} [list short $deck long $long] {
        set results [::zd::spice::run_jobs [list [dict create tag $tag dir [file join $::zd::builddir runs tail $tag] \
                                                      deck $text transients 2]] test]
        set blocks [::zd::spice::blocks [::zd::spice::output_of $results $tag]]
        lappend energies [dict get [lindex [::zd::char::arc_figures $blocks $arc $corner $point] 0] rise_power]
    }
    lassign $energies short long
    list [expr {$long > $short}] [expr {($long - $short) / $long < 0.03}] [format %.5f $short] [format %.5f $long]
} -result {1 1 0.01449 0.01479}

# At 25 C and total loads near 3.6 fF, 0 to Z of ebufn_2 first rises to the
# level where the 10 kOhm pull meets the still-driving pull-down, about
# 0.18 V, which is the 10% release level; the release delay therefore
# drops by about 3 ps between TE_B slews of 10 and 11.5 ps, which is why
# ebufn_2's slew axis holds 13.26 ps.
# The case plays back the committed 25 C table inside that bend against the
# characterisation's own deck at a 0.05 ps step, against 5% or 2 ps.
test char-9.4 {ebufn_2's 25 C disable table (0 to Z, cell_rise) is within 5% or 2 ps inside the bend of its first slew interval} -body {
    set bendarc $three(three_state_disable,0)
    ::zd::char::write_netlist $ebufn $corner
    set bendsample [file join $root reports liberty zulu_drift__fresh_tt_025C_1v80.lib]
    set bendtable {}
    foreach item [lindex [::zd::disable::liberty_arcs $bendsample] 1] {
        if {[dict get $item cell] eq "sky130_fd_sc_hd__ebufn_2" && [dict get $item when] eq "!A"} {
            set bendtable $item
        }
    }
    set bendpoints {{0.01125 0.0036315} {0.0115 0.0036315} {0.012 0.0036315}}
    set bendowns [::zd::kit::three_state_capacitances $bendsample [lindex [::zd::kit::read_liberty $bendsample] 1]]
    set benddeck [::zd::char::arc_deck $ebufn $bendarc $corner $bendpoints [dict get $bendowns sky130_fd_sc_hd__ebufn_2 Z]]
    set bendfine [regsub -all -line {^(tran \S+ \S+ 0) \S+$} $benddeck {\1 0.00005n}]
    set bendresults [::zd::spice::run_jobs [list [dict create tag bend dir [file join $::zd::builddir runs disable_bend] \
                                                    deck $bendfine transients 3]] test]
    set bendblocks [::zd::spice::blocks [::zd::spice::output_of $bendresults bend]]
    set bendverdicts {}
    foreach point $bendpoints index {0 1 2} {
        lassign $point slew load
        set simulated [::zd::spice::value $bendblocks p$index d1]
        set interpolated [::zd::table::bilinear [dict get $bendtable slews] [dict get $bendtable loads] \
                              [dict get $bendtable delays] $slew $load]
        lassign [::zd::disable::compare $interpolated [expr {$simulated * 1e9}]] - within
        lappend bendverdicts [expr {$within ? "ok" : [format "%+.2f ps at %g ns" [expr {($interpolated - $simulated * 1e9) * 1000}] $slew]}]
    }
    list [dict get $bendtable table] [llength [regexp -all -inline -line {^tran .* 0.00005n$} $bendfine]] $bendverdicts
} -result {cell_rise 3 {ok ok ok}}

cleanupTests
