set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]
if {![llength [info commands ::zd::engines::read]]} {
    source -encoding utf-8 [file join $root lib zulu_drift report_engines.tcl]
}

set build [use_test_build $root report_engines]
set cases [file join $root tests cases]
set nandpath [file join $cases engines_clock_mixed_nand3_1.dict]
set ebufnpath [file join $cases engines_balanced_1d_ebufn_2.dict]
set nand [::zd::engines::read $nandpath]
set ebufn [::zd::engines::read $ebufnpath]

# HELPERS

# RECORD with one value of a table replaced, checked again. RUN is a run
# name, or sensitivity and a device.
proc set_value {record arcname table run index value} {
    set arcs [lmap arc [dict get $record arcs] {
        if {[dict get $arc name] eq $arcname} {
            set values [dict get $arc tables $table {*}$run]
            lset values $index $value
            dict set arc tables $table {*}$run $values
        }
        set arc
    }]
    dict set record arcs $arcs
    return [::zd::engines::check $record "test record"]
}

proc entry_of {record arcname table index} {
    foreach entry [::zd::engines::entries $record] {
        if {[dict get $entry arc] eq $arcname && [dict get $entry table] eq $table && [dict get $entry index] == $index} {
            return $entry
        }
    }
    error "no entry $arcname $table $index"
}

proc fields {entry args} {
    return [lmap key $args {dict get $entry $key}]
}

# TEXT written to NAME in the test build folder.
proc write_case {name text} {
    set path [file join $::build $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# VERDICTS

test report-engines-1.1 {pass at |d| + r equal to the target, unresolved just past it} {
    list [::zd::engines::verdict 1.0 0.2 1.2] [::zd::engines::verdict 1.0 0.2 1.199] \
         [::zd::engines::verdict 1.0 0.199 1.2] [::zd::engines::verdict 1.001 0.2 1.2]
} {pass unresolved pass unresolved}
test report-engines-1.2 {miss just past |d| - r equal to the target, unresolved at it and just inside} {
    list [::zd::engines::verdict 1.401 0.2 1.2] [::zd::engines::verdict 1.4 0.2 1.2] \
         [::zd::engines::verdict 1.399 0.2 1.2] [::zd::engines::verdict 1.4 0.199 1.2]
} {miss unresolved unresolved miss}
test report-engines-1.3 {a negative d is judged by its magnitude} {
    list [::zd::engines::verdict -1.0 0.2 1.2] [::zd::engines::verdict -1.401 0.2 1.2] \
         [::zd::engines::verdict -1.3 0.2 1.2]
} {pass miss unresolved}
test report-engines-1.4 {a garbled d or a negative r fails} -body {
    list [catch {::zd::engines::verdict 0.1x 0 1} first] $first [catch {::zd::engines::verdict 0.1 -0.1 1} second] $second
} -result {1 {verdict: d '0.1x' is not a finite number} 1 {verdict: r -0.1 and target 1 must not be negative}}

# JUDGED ENTRIES

test report-engines-2.1 {an FST ageing of 0.49 ps is not judged and one of 0.5 ps is} {
    set below [entry_of [set_value $nand A-Y cell_rise fst 0 0.03049] A-Y cell_rise 0]
    set at [entry_of [set_value $nand A-Y cell_rise fst 0 0.0305] A-Y cell_rise 0]
    list [fields $below judged target verdict] [dict get $at judged] [format %.6f [dict get $at target]]
} {{0 {} {}} 1 0.006250}
test report-engines-2.2 {the committed records hold an unjudged entry at 0.49 ps} {
    fields [entry_of $ebufn TE_B-Z_enable rise_transition 7] judged target
} {0 {}}
test report-engines-2.3 {a negative ageing is judged by its magnitude and keeps the sign of d} -body {
    set entry [entry_of $nand A-Y cell_fall 2]
    list {*}[fields $entry judged verdict] {*}[lmap value [fields $entry fst d target relative] {format %.4f $value}]
} -result {1 pass -0.6000 0.0040 0.0075 0.6667}
test report-engines-2.4 {ageing, d and d_half against the runs} -body {
    fields [entry_of $nand A-Y cell_rise 5] fst psb d d_half r target
} -match near -result {11.0 11.2 0.2 0.23 0.03 0.1375}
test report-engines-2.5 {the entry with d 0.2, r 0.03 and target 0.1375 is a miss} {
    dict get [entry_of $nand A-Y cell_rise 5] verdict
} miss

# TARGET

test report-engines-3.1 {the target uses the smallest transient share, XPB's 1.5 of 6 mV} -body {
    lassign [::zd::engines::share $nand] share device
    list $device [format %.6f $share] [format %.6f [dict get [entry_of $nand A-Y cell_rise 8] target]]
} -result {XPB 0.250000 0.150000}
test report-engines-3.2 {a never-stressed device with zero total is left out of the share} -body {
    set idle $nand
    dict set idle devices XPB fst {permanent 0.0 transient 0.0 total 0.0 healability 0.0}
    set idle [::zd::engines::check $idle "test record"]
    lassign [::zd::engines::share $idle] share device
    list $device [format %.6f $share] [format %.6f [dict get [entry_of $idle A-Y cell_rise 8] target]]
} -result {XPA 0.285714 0.171429}
test report-engines-3.3 {a judged entry of a cell that FST does not age fails, naming the cell and arc} -body {
    set idle $nand
    foreach name {XPA XPB XPC} {
        dict set idle devices $name fst {permanent 0.0 transient 0.0 total 0.0 healability 0.0}
    }
    ::zd::engines::entries $idle
} -returnCodes error -match glob -result {nand3_1 under clock_mixed: FST ages none of its devices, yet arc A-Y cell_rise at 0.01 ns, 0.00855846 pF ages by +0.90 ps on FST*}

# RESOLUTION

test report-engines-4.1 {a periodic mission's r is |d_half - d| alone, though a group spreads by 1.5 mV} -body {
    ::zd::engines::resolution $nand A-Y cell_rise 5
} -match near -result 0.03
test report-engines-4.2 {the same record as lumped adds 1.5 mV times 0.01 + 0.01 ps/mV} -body {
    set lumped $nand
    dict set lumped lumped 1
    ::zd::engines::resolution $lumped A-Y cell_rise 5
} -match near -result 0.06
# 0.03 + 0.3 mV x 3 x 0.01 ps/mV (X2, X6, X10) + 0.5 mV x 2 x 0.5 ps/mV (X4, X8),
# and X3 alone in its group adds nothing
test report-engines-4.3 {a lumped mission's r with the spread of each group of two or more} -body {
    list [::zd::engines::resolution $ebufn A-Z cell_rise 8] [dict get [::zd::engines::spreads $ebufn] 1] \
         [dict get [::zd::engines::spreads $ebufn] 2] [dict exists [::zd::engines::spreads $ebufn] 0]
} -match near -result {0.539 0.3 0.5 0}
test report-engines-4.4 {negative sensitivities enter r by their magnitude} -body {
    ::zd::engines::resolution $ebufn A-Z cell_fall 0
} -match near -result 0.01

# WORST ENTRY

set small {judged 1 d 0.1 target 0.2}
set large {judged 1 d -0.3 target 0.4}
set wide {judged 1 d 0.3 target 1.0}
set unjudged {judged 0 d 5.0 target {}}
test report-engines-5.1 {the larger |d| / target wins in either order} {
    list [::zd::engines::worst [list $small $large]] [::zd::engines::worst [list $large $small]]
} [list $large $large]
test report-engines-5.2 {the ratio decides, not |d|, in either order} {
    list [::zd::engines::worst [list $wide $small]] [::zd::engines::worst [list $small $wide]]
} [list $small $small]
test report-engines-5.3 {unjudged entries are passed over, and none judged gives none} {
    list [::zd::engines::worst [list $unjudged $small]] [::zd::engines::worst [list $unjudged]]
} [list $small {}]
test report-engines-5.4 {the worst entry of nand3_1's A-Y is cell_rise at the slowest slew and largest load} {
    fields [::zd::engines::worst [::zd::engines::entries $nand]] table slew load verdict
} {cell_rise 1.5 0.146494 miss}

# FIRST-ORDER ESTIMATE

# 1.4 x (8.5 - 8.4) + 0.01 x (6.1 - 6.0) + 0.01 x (4.4 - 4.5) ps
test report-engines-6.1 {the estimate sums each sensitivity times PSB's total minus FST's} -body {
    ::zd::engines::estimate $nand A-Y cell_rise 8
} -match near -result 0.14
# -0.01 x (20.4 - 20.0) - 0.01 x (20.4 - 20.5) ps
test report-engines-6.2 {a PSB total above FST's on a negative sensitivity gives a negative estimate} -body {
    ::zd::engines::estimate $ebufn A-Z cell_fall 0
} -match near -result -0.003
test report-engines-6.3 {an estimate of an arc the record does not hold fails} -body {
    ::zd::engines::estimate $nand B-Y cell_rise 0
} -returnCodes error -result {nand3_1 under clock_mixed has no arc B-Y}
test report-engines-6.4 {an estimate of a table the arc does not hold fails} -body {
    ::zd::engines::estimate $ebufn TE_B-Z_disable cell_rise 0
} -returnCodes error -result {ebufn_2 under balanced_1d: arc TE_B-Z_disable has no cell_rise}

# RECORD READING

set text [read_text $nandpath]
test report-engines-7.1 {a missing record fails naming the file} -body {
    ::zd::engines::read [file join $build none.dict]
} -returnCodes error -result "engine comparison record '[file join $build none.dict]' does not exist"
test report-engines-7.2 {a record cut inside a brace fails naming the file} -body {
    ::zd::engines::read [write_case cut.dict [string range $text 0 [expr {[string length $text] / 2}]]]
} -returnCodes error -match glob -result "engine comparison record [file join $build cut.dict] does not parse (*), so it is cut short or garbled"
test report-engines-7.3 {a record cut before its skew windows fails naming the file and the field} -body {
    ::zd::engines::read [write_case cut_mis.dict [string range $text 0 [string first "\nmis " $text]]]
} -returnCodes error -result "engine comparison record [file join $build cut_mis.dict] (nand3_1 under clock_mixed) has no mis, which nand3_1 and aoi22_1 carry under clock_mixed"
test report-engines-7.4 {a record cut inside a field name fails} -body {
    ::zd::engines::read [write_case cut_word.dict [string range $text 0 [expr {[string first "\narcs " $text] + 2}]]]
} -returnCodes error -result "engine comparison record [file join $build cut_word.dict] has an odd number of words, so it is cut short or garbled"
test report-engines-7.5 {a garbled value fails naming the file, arc, table, run and value} -body {
    ::zd::engines::read [write_case garbled.dict [string map {"fst \{0.0304 " "fst \{0.03O4 "} $text]]
} -returnCodes error -result "engine comparison record [file join $build garbled.dict] (nand3_1 under clock_mixed): arc A-Y cell_rise fst: '0.03O4' is not a finite number"
test report-engines-7.6 {a run of the wrong length fails} -body {
    ::zd::engines::read [write_case short.dict [string map {"fst \{0.0304 " "fst \{"} $text]]
} -returnCodes error -result "engine comparison record [file join $build short.dict] (nand3_1 under clock_mixed): arc A-Y cell_rise fst holds 8 values, not 9"
test report-engines-7.7 {a device without its sensitivity fails} -body {
    set lines [split $text \n]
    set index [lsearch -glob $lines "*XPC \{0.00001 *"]
    ::zd::engines::read [write_case nosens.dict [join [lreplace $lines $index $index] \n]]
} -returnCodes error -result "engine comparison record [file join $build nosens.dict] (nand3_1 under clock_mixed): arc A-Y cell_rise sensitivity has no XPC"
test report-engines-7.8 {a lumped flag other than 0 or 1 fails} -body {
    ::zd::engines::read [write_case lumped.dict [string map {"lumped 0" "lumped no"} $text]]
} -returnCodes error -result "engine comparison record [file join $build lumped.dict]: lumped 'no' is not 0 or 1"
test report-engines-7.9 {a device whose group index disagrees with the groups fails} -body {
    ::zd::engines::read [write_case group.dict [string map {"XPC \{group 1 " "XPC \{group 0 "} $text]]
} -returnCodes error -result "engine comparison record [file join $build group.dict] (nand3_1 under clock_mixed): device XPC gives group '0', but group 1 holds it"
test report-engines-7.10 {a disable arc with both delay tables fails} -body {
    set record $ebufn
    set arcs [dict get $record arcs]
    set arc [lindex $arcs 2]
    dict set arc tables cell_rise [dict get $arc tables cell_fall]
    dict set arc tables rise_transition [dict get $arc tables fall_transition]
    dict set record arcs [lreplace $arcs 2 2 $arc]
    ::zd::engines::check $record "test record"
} -returnCodes error -result "test record (ebufn_2 under balanced_1d): arc TE_B-Z_disable is a disable arc with both cell_rise and cell_fall, where it has one of them"
test report-engines-7.11 {a combinational arc without a table fails} -body {
    set record $nand
    set arc [lindex [dict get $record arcs] 0]
    dict unset arc tables fall_transition
    dict set record arcs [list $arc]
    ::zd::engines::check $record "test record"
} -returnCodes error -result "test record (nand3_1 under clock_mixed): arc A-Y: a combinational arc has no fall_transition"
test report-engines-7.12 {a window with one edge fails} -body {
    ::zd::engines::read [write_case window.dict [string map {"{{} {} 0.238}" "{{} 0.18 0.238}"} $text]]
} -returnCodes error -result "engine comparison record [file join $build window.dict] (nand3_1 under clock_mixed): mis fall fst at 0.00855846 pF: window '' to '0.18' has one edge only"
test report-engines-7.13 {points that are not three slews by three loads fail} -body {
    ::zd::engines::read [write_case points.dict [string map {"{1.5 0.146494}" "{1.5 0.0005}"} $text]]
} -returnCodes error -result "engine comparison record [file join $build points.dict] (nand3_1 under clock_mixed): arc A-Y: points are not every pairing of three slews and three loads"

test report-engines-7.14 {an empty mis is taken as none on a cell without skew windows} {
    set record $ebufn
    dict set record mis {}
    list [llength [::zd::engines::entries [::zd::engines::check $record "test record"]]] \
         [::zd::engines::mis_rows [list $record]]
} {72 {}}
test report-engines-7.15 {skew windows on a cell that has none are refused} -body {
    set record $ebufn
    dict set record mis [dict get $nand mis]
    ::zd::engines::check $record "test record"
} -returnCodes error -result "test record (ebufn_2 under balanced_1d) has skew windows (mis), which only nand3_1 and aoi22_1 carry under clock_mixed"
test report-engines-7.16 {an empty mis on nand3_1 under clock_mixed is refused} -body {
    set record $nand
    dict set record mis {}
    ::zd::engines::check $record "test record"
} -returnCodes error -result "test record (nand3_1 under clock_mixed) has no mis, which nand3_1 and aoi22_1 carry under clock_mixed"

# CLASSES

test report-engines-8.1 {verdict counts and median relative errors per arc class} -body {
    set classes [::zd::engines::classes [list $nand $ebufn]]
    lmap type {combinational three_state_enable three_state_disable} {
        set class [dict get $classes $type]
        set median [dict get $class median]
        if {$median ne ""} {
            set median [format %.4f $median]
        }
        list {*}[fields $class judged pass miss unresolved] $median
    }
} -result {{34 16 4 14 1.0000} {12 12 0 0 0.4808} {0 0 0 0 {}}}
test report-engines-8.2 {the worst combinational entry is ebufn_2's A-Z rise_transition at the first point} -body {
    set class [dict get [::zd::engines::classes [list $nand $ebufn]] combinational]
    list [format %.4f [dict get $class worst]] {*}[fields [dict get $class entry] cell arc table index]
} -result {8.3333 ebufn_2 A-Z rise_transition 0}
test report-engines-8.3 {skew rows compare edges only where both engines have a window} -body {
    lmap row [dict get [::zd::engines::classes [list $nand $ebufn]] mis] {
        list [dict get $row edge] [dict get $row load] \
            {*}[lmap key {left right zero} {
                set value [dict get $row $key]
                expr {$value eq "" ? "-" : [format %.1f $value]}
            }]
    }
} -result {{fall 0.0005 -2.0 1.0 1.0} {fall 0.00855846 - - 2.0} {fall 0.146494 0.0 5.0 2.0} {rise 0.0005 - - 0.5} {rise 0.00855846 -2.0 1.0 2.0} {rise 0.146494 - - 3.0}}

# PENDING ROWS

test report-engines-9.1 {one row for each arc with a miss, none for an arc that passes or has no judged entry} {
    ::zd::engines::pending_rows [list $nand $ebufn]
} [list \
    "engines:balanced_1d:ebufn_2:A-Z  miss: 2 of 18 judged entries; worst rise_transition at 0.01 ns, 0.0032537 pF: d +0.05 ps, target 0.0075 ps, r 0.0029 ps (reports/engines.md)" \
    "engines:clock_mixed:nand3_1:A-Y  miss: 2 of 16 judged entries; worst cell_rise at 1.5 ns, 0.146494 pF: d +0.25 ps, target 0.15 ps, r 0.05 ps (reports/engines.md)"]
# d 0.1 against d_half 0.23 at point 5, d 0.14 against d_half 0.3 at point 8
test report-engines-9.2 {an arc without a miss but with unresolved entries gives an unresolved row} {
    set record [set_value [set_value $nand A-Y cell_rise psb 5 1.0611] A-Y cell_rise psb 8 1.21214]
    ::zd::engines::pending_rows [list $record]
} {{engines:clock_mixed:nand3_1:A-Y  unresolved: 3 of 16 judged entries; worst cell_rise at 1.5 ns, 0.146494 pF: d +0.14 ps, target 0.15 ps, r 0.16 ps (reports/engines.md)}}
test report-engines-9.3 {two records of one cell and mission fail} -body {
    ::zd::engines::pending_rows [list $nand $nand]
} -returnCodes error -result {two records hold nand3_1 under clock_mixed}

# REPORT

# Lines under a heading up to the next heading.
proc section {text heading} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $heading]
    if {$start < 0} {
        error "no heading '$heading'"
    }
    set found {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "#*" $line]} {
            break
        }
        lappend found $line
    }
    return $found
}

# Table cells of the row under HEADING whose first cells are ARGS.
proc row {text heading args} {
    foreach line [section $text $heading] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lrange $cells 0 [llength $args]-1] eq $args} {
            return [lrange $cells [llength $args] end]
        }
    }
    error "no row [join $args { | }] under '$heading'"
}

set report [::zd::report::engines [file join $build engines.md] report_engines.test [list $nandpath $ebufnpath]]
set reported [read_text $report]

test report-engines-10.1 {the report has every section, missions in order} {
    lsearch -all -inline [split $reported \n] "#*"
} {{# PSB against FST on aged cells} {## Method} {## Device shifts} {### balanced_1d} {### clock_mixed} {## Arcs} {### balanced_1d} {### clock_mixed} {## Verdicts} {## Arc classes} {## Multiple-input switching}}
test report-engines-10.2 {the opening names the run, the corner, the synthetic map and the refused cell} {
    list [string match "*from `report_engines.test` on *" $reported] \
         [string match "*Every run is at the 125 C corner on the project's synthetic trap map, which is not measured data*" $reported] \
         [string match "*ebufn_2 under clock_10hz_25pct is not compared. Its floating output has a lumped ten-year waveform, so FST still refuses it.*" $reported] \
         [lsearch -all -inline [split $reported \n] "- tests/cases/engines_*"]
} {1 1 1 {{- tests/cases/engines_clock_mixed_nand3_1.dict} {- tests/cases/engines_balanced_1d_ebufn_2.dict}}}
test report-engines-10.3 {device shifts on both engines, and the share and spreads behind the targets} {
    list [row $reported "### balanced_1d" ebufn_2 X6] \
         [lsearch -inline [section $reported "### balanced_1d"] "- ebufn_2*"]
} {{1 21.20 9.20 30.40 2.20 21.00 9.30 30.30 2.10} {- ebufn_2: the targets use the transient share 0.250 of X3. FST's totals spread by 0.30 mV in group 1 (X2, X6, X10) and 0.50 mV in group 2 (X4, X8).}}
test report-engines-10.4 {an arc row gives the ageing range, the worst entry, its verdict and the estimate} {
    set lines [lrange [split $reported \n] [lsearch [split $reported \n] "## Arcs"] end]
    set text [join $lines \n]
    list [row $text "### clock_mixed" nand3_1 A-Y] [row $text "### balanced_1d" ebufn_2 TE_B-Z_disable]
} {{combinational {16 of 36} {-0.60 to +12.00} {cell_rise at 1.5 ns, 0.146494 pF} +0.25 0.15 0.05 miss +0.14} {three_state_disable {0 of 18} {0.00 to +0.10} {none judged} - - - - -}}
test report-engines-10.5 {verdict counts per mission} {
    list [row $reported "## Verdicts" balanced_1d] [row $reported "## Verdicts" clock_mixed]
} {{yes 1 72 30 15 2 13} {no 1 36 16 13 2 1}}
test report-engines-10.6 {median and worst per arc class} {
    list [row $reported "## Arc classes" combinational] [row $reported "## Arc classes" three_state_disable]
} {{34 16 4 14 +1.00 +8.33 {balanced_1d, ebufn_2, A-Z rise_transition at 0.01 ns, 0.0032537 pF}} {0 0 0 0 {none judged} - -}}
test report-engines-10.7 {skew windows on both engines, an empty one stated} {
    list [row $reported "## Multiple-input switching" clock_mixed nand3_1 "fall series" 0.0005] \
         [row $reported "## Multiple-input switching" clock_mixed nand3_1 "fall series" 0.00855846] \
         [row $reported "## Multiple-input switching" clock_mixed nand3_1 "rise parallel" 0.0005]
} {{{-148.0 to +152.0} {-150.0 to +153.0} -2.0 +1.0 109.0 110.0 +1.0} {none {-250.0 to +180.0} {no FST window} {no FST window} 238.0 240.0 +2.0} {none none {no window on either} {no window on either} 50.0 50.5 +0.5}}
test report-engines-10.8 {a report with a missing record fails and names it} -body {
    ::zd::report::engines [file join $build engines_missing.md] report_engines.test [list $nandpath [file join $build none.dict]]
} -returnCodes error -result "engine comparison record '[file join $build none.dict]' does not exist"
test report-engines-10.9 {a report of no records fails} -body {
    ::zd::report::engines [file join $build engines_none.md] report_engines.test {}
} -returnCodes error -result {no engine comparison record to report}
test report-engines-10.10 {sourcing the file again changes no result} {
    set before [::zd::engines::pending_rows [list $nand $ebufn]]
    source -encoding utf-8 [file join $root lib zulu_drift report_engines.tcl]
    expr {[::zd::engines::pending_rows [list $nand $ebufn]] eq $before}
} 1

finish_tests
