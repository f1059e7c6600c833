set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

set build [use_test_build $root report_mis]

# HAND-MADE SWEEPS

set skews {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3}
set loads {0.001 0.01}

# A sweep result of nand2_1, A with B, from delays (ns) given per edge as
# one list by skew a load. The output crossing after A's is the delay,
# plus the skew where the delay is taken from B: the later input on the
# series edge (positive skew), the earlier on the parallel edge (negative).
# The single-input delays are those of 125 C times SCALE.
proc sweep_result {cornername fall rise {scale 1.0}} {
    set edges {}
    foreach edge {fall rise} input {rise fall} kind {series parallel} window {1 2} {
        set rows {}
        foreach skew $::skews index {0 1 2 3 4 5 6} {
            set fromb [expr {$kind eq "series" ? $skew > 0 : $skew < 0}]
            lappend rows [lmap curve [set $edge] {
                expr {[lindex $curve $index] + ($fromb ? $skew : 0.0)}
            }]
        }
        dict set edges $edge [dict create input $input kind $kind window $window after $rows]
    }
    return [dict create cell nand2_1 corner $cornername reference A partner B output Y side {} holding 1 \
                slew 0.1 loads $::loads skews $::skews edges $edges \
                single [dict map {pin edges} {A {fall {0.098 0.200} rise {0.050 0.400}} B {fall {0.098 0.210} rise {0.050 0.400}}} {
                    dict map {edge delays} $edges {lmap delay $delays {expr {$delay * $scale}}}
                }]]
}

# Windows the curves give, as hand calculations (ps):
#   fresh fall, 1 fF: -150 (half way to the 10% point at -100) to +152.5
#   fresh fall, 10 fF: -250, open, since -200 already differs, to +180
#   fresh rise, 1 fF: none, 4% at most
#   fresh rise, 10 fF: -170 to +170
#   aged fall, 1 fF: -160 (0.05 / 0.125 of the way from -200) to +152.5
#   aged fall, 10 fF: -180 to +180, closed
#   aged rise, 1 fF: -150 to +150
set fresh [sweep_result fresh_tt_125C_1v80 \
    {{0.100 0.100 0.110 0.120 0.105 0.095 0.095} {0.200 0.220 0.230 0.240 0.230 0.205 0.200}} \
    {{0.050 0.050 0.051 0.052 0.051 0.050 0.050} {0.300 0.300 0.250 0.200 0.250 0.300 0.300}}]
set aged [sweep_result aged_clock_10hz_25pct_tt_125C_1v80 \
    {{0.100 0.100 0.1125 0.125 0.105 0.095 0.095} {0.200 0.205 0.230 0.240 0.230 0.205 0.200}} \
    {{0.050 0.050 0.045 0.040 0.045 0.050 0.050} {0.300 0.300 0.250 0.200 0.250 0.300 0.300}}]
set cold [sweep_result fresh_tt_025C_1v80 \
    {{0.090 0.090 0.099 0.108 0.0945 0.0855 0.0855} {0.180 0.198 0.207 0.216 0.207 0.1845 0.180}} \
    {{0.045 0.045 0.0459 0.0468 0.0459 0.045 0.045} {0.270 0.270 0.225 0.180 0.225 0.270 0.270}} 0.9]

proc write_result {result} {
    set path [::zd::mis::result_path [dict get $result corner] [dict get $result cell]]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $result
    close $handle
    return $path
}

# The 125 C sweeps as if run in this process, the 25 C one from disk.
proc hand_sweeps {} {
    file delete -force [file join $::zd::builddir mis]
    set ::zd::mis::results [dict create fresh_tt_125C_1v80 [dict create nand2_1 $::fresh] \
        aged_clock_10hz_25pct_tt_125C_1v80 [dict create nand2_1 $::aged]]
    write_result $::cold
}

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

# Table cells of the row of SECTION whose first cells are FIRST.
proc row {text heading args} {
    foreach line [section $text $heading] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lrange $cells 0 [llength $args]-1] eq $args} {
            return [lrange $cells [llength $args] end]
        }
    }
    error "no row [join $args { | }] under '$heading'"
}

hand_sweeps
set report [::zd::report::mis [file join $build mis.md] "report_mis.test"]
set text [read_text $report]

# WINDOWS

test report-mis-1.1 {a closed window, its end delays against the tables and the delay at zero skew} {
    row $text "### Y fall, series edge" 1 fresh_tt_125C_1v80
} {-150.0 +152.5 302.5 100.0 +2.04 95.0 -3.06 120.0}
test report-mis-1.2 {a window reaching the end of the sweep is marked open there, and so is its width} {
    row $text "### Y fall, series edge" 10 fresh_tt_125C_1v80
} {{-250.0 (open)} +180.0 {430.0 (open)} 200.0 0.00 200.0 -4.76 240.0}
test report-mis-1.3 {a window where no point differs by 5% is none} {
    lrange [row $text "### Y rise, parallel edge" 1 fresh_tt_125C_1v80] 0 2
} {none none none}
test report-mis-1.4 {the parallel edge is measured from the earlier input, B at the negative end} {
    list [lsearch -inline [section $text "### Y rise, parallel edge"] "| load*"] \
         [row $text "### Y rise, parallel edge" 10 fresh_tt_125C_1v80]
} {{| load (fF) | corner | left edge (ps) | right edge (ps) | width (ps) | delay at -300 ps from B (ps) | against B's table (%) | delay at +300 ps from A (ps) | against A's table (%) | delay at 0 ps from A (ps) |} {-170.0 +170.0 340.0 300.0 -25.00 300.0 -25.00 200.0}}
test report-mis-1.5 {every corner swept is listed in declared order, the one on disk among them} {
    lmap line [section $text "### Y fall, series edge"] {
        if {![regexp {^\| 1 \| (\S+) \|} $line -> corner]} continue
        set corner
    }
} {fresh_tt_025C_1v80 fresh_tt_125C_1v80 aged_clock_10hz_25pct_tt_125C_1v80}
test report-mis-1.6 {the opening names the run, the pair, the sweep points and the synthetic map} -body {
    list [string match "*from `report_mis.test` on *" $text] \
         [row $text "# Skew windows of multiple-input switching" nand2_1] \
         [lsearch -inline [split $text \n] "nand2_1 is swept*"] \
         [string match "*Aged corners are simulated at 125 C*synthetic, not measured*" $text]
} -result {1 {A B none Y 100 2 {1, 10} {fresh_tt_025C_1v80, fresh_tt_125C_1v80, aged_clock_10hz_25pct_tt_125C_1v80}} {nand2_1 is swept at 7 skews from -300 to +300 ps, every 100 ps.} 1}

# AGEING

test report-mis-2.1 {an aged left edge 10 ps further out moves by -10 ps and widens the window by 10 ps} {
    row $text "### Ageing" "fall series" 1 aged_clock_10hz_25pct_tt_125C_1v80
} {fresh_tt_125C_1v80 {-150.0 to +152.5} {-160.0 to +152.5} -10.0 0.0 +10.0}
test report-mis-2.2 {an edge open at the fresh corner gives no move, the closed edge does} {
    lrange [row $text "### Ageing" "fall series" 10 aged_clock_10hz_25pct_tt_125C_1v80] 1 end
} {{-250.0 (open) to +180.0} {-180.0 to +180.0} {open when fresh} 0.0 {open when fresh}}
test report-mis-2.3 {a window only the aged corner has gives no move} {
    lrange [row $text "### Ageing" "rise parallel" 1 aged_clock_10hz_25pct_tt_125C_1v80] 1 end
} {none {-150.0 to +150.0} {no fresh window} {no fresh window} {no fresh window}}
test report-mis-2.4 {only closed pairs of windows enter the range of width changes, and 25 C is never compared} -body {
    list [lsearch -inline [section $text "### Ageing"] "Both windows*"] \
         [llength [lsearch -all [section $text "### Ageing"] "*fresh_tt_025C_1v80*"]]
} -result {{Both windows exist and are closed in 2 of 4 comparisons, and there ageing changes the width by 0.0 to +10.0 ps.} 0}

test report-mis-2.5 {an aged corner without its fresh twin is listed but not compared, and the missing corner is left out} -setup {
    dict unset ::zd::mis::results fresh_tt_125C_1v80
} -body {
    set alone [read_text [::zd::report::mis [file join $build alone.md] test]]
    list [section $alone "### Ageing"] [llength [lsearch -all [split $alone \n] "*| fresh_tt_125C_1v80 |*"]]
} -cleanup hand_sweeps -result {{{} {nand2_1 was not swept at fresh_tt_125C_1v80, so aged_clock_10hz_25pct_tt_125C_1v80 is not compared with it.} {}} 0}
test report-mis-2.6 {with fresh corners only, the report says that no aged corner was swept} -setup {
    dict unset ::zd::mis::results aged_clock_10hz_25pct_tt_125C_1v80
} -body {
    set fresh_only [read_text [::zd::report::mis [file join $build fresh_only.md] test]]
    list [lsearch -inline [split $fresh_only \n] "No aged*"] [string match "*synthetic*" $fresh_only] [section $fresh_only "### Ageing"]
} -cleanup hand_sweeps -result {{No aged corner was swept.} 0 {{} {nand2_1 was swept at no aged corner.} {}}}

# END DELAYS

test report-mis-3.1 {end delays over 5% from their tables are listed with the parallel edge's cause} -body {
    set lines [section $text "## End delays against the tables"]
    list [lsearch -all -inline $lines "| nand2_1 *"] [llength [lsearch -all $lines "- On the parallel edge at the largest load*"]] \
         [llength [lsearch -all $lines "*series edge*"]]
} -result {{{| nand2_1 | rise parallel | 10 | fresh_tt_025C_1v80 | -300 ps from B | 270.0 | 360.0 | -25.00 |} {| nand2_1 | rise parallel | 10 | fresh_tt_025C_1v80 | +300 ps from A | 270.0 | 360.0 | -25.00 |} {| nand2_1 | rise parallel | 10 | fresh_tt_125C_1v80 | -300 ps from B | 300.0 | 400.0 | -25.00 |} {| nand2_1 | rise parallel | 10 | fresh_tt_125C_1v80 | +300 ps from A | 300.0 | 400.0 | -25.00 |} {| nand2_1 | rise parallel | 10 | aged_clock_10hz_25pct_tt_125C_1v80 | -300 ps from B | 300.0 | 400.0 | -25.00 |} {| nand2_1 | rise parallel | 10 | aged_clock_10hz_25pct_tt_125C_1v80 | +300 ps from A | 300.0 | 400.0 | -25.00 |}} 1 0}

# PLOT

test report-mis-4.1 {the picture is a PNG beside the report, linked, drawn from data in the build folder} -setup {
    set text [read_text [::zd::report::mis [file join $build mis.md] "report_mis.test"]]
} -body {
    set picture [file join $build mis_nand2_1.png]
    set handle [open $picture rb]
    set magic [read $handle 8]
    close $handle
    set data [split [string trim [read_text [file join $build reports mis_nand2_1_fall.dat]]] \n]
    list [expr {$magic eq "\x89PNG\r\n\x1a\n"}] [string match "*(mis_nand2_1.png)*" $text] [llength $data] [lindex $data 0]
} -result {1 1 7 {-300 180.0000 200.0000 200.0000}}

# REFUSALS

test report-mis-5.1 {no sweep at all fails} -setup {
    set ::zd::mis::results {}
    file delete -force [file join $build mis]
} -body {
    ::zd::report::mis [file join $build none.md] test
} -cleanup hand_sweeps -returnCodes error -result "no skew sweep to report: none in this run and none under [file join $build mis] (sweep_skew first)"
test report-mis-5.2 {a sweep of this run without single-input delays fails, naming it} -setup {
    dict unset ::zd::mis::results aged_clock_10hz_25pct_tt_125C_1v80 nand2_1 single
} -body {
    ::zd::report::mis [file join $build garbled.md] test
} -cleanup hand_sweeps -returnCodes error -result {skew sweep result of nand2_1 at aged_clock_10hz_25pct_tt_125C_1v80 in this run has no single}
test report-mis-5.3 {a file without the holding level fails, naming the file} -setup {
    write_result [dict remove $cold holding]
} -body {
    ::zd::report::mis [file join $build garbled.md] test
} -cleanup hand_sweeps -returnCodes error -result "skew sweep result '[file join $build mis fresh_tt_025C_1v80 nand2_1.dict]' is garbled: it has no holding"
test report-mis-5.4 {an edge without its kind fails} -setup {
    dict unset ::zd::mis::results fresh_tt_125C_1v80 nand2_1 edges rise kind
} -body {
    ::zd::report::mis [file join $build garbled.md] test
} -cleanup hand_sweeps -returnCodes error -result {skew sweep result of nand2_1 at fresh_tt_125C_1v80 in this run: the rise edge has no kind}
test report-mis-5.5 {a single-input delay short of a load fails} -setup {
    dict set ::zd::mis::results fresh_tt_125C_1v80 nand2_1 single B rise {0.05}
} -body {
    ::zd::report::mis [file join $build garbled.md] test
} -cleanup hand_sweeps -returnCodes error -result {skew sweep result of nand2_1 at fresh_tt_125C_1v80 in this run: the single-input rise delays of B hold 1 values for 2 loads}
test report-mis-5.6 {corners swept at other loads are not compared} -setup {
    dict set ::zd::mis::results aged_clock_10hz_25pct_tt_125C_1v80 nand2_1 loads {0.001 0.02}
} -body {
    ::zd::report::mis [file join $build garbled.md] test
} -cleanup hand_sweeps -returnCodes error -result {nand2_1 is swept at loads {0.001 0.01} at fresh_tt_025C_1v80 and {0.001 0.02} at aged_clock_10hz_25pct_tt_125C_1v80, so its sweeps cannot be compared}
test report-mis-5.7 {a delay that is not a number fails, naming the row} -setup {
    set rows [dict get $fresh edges fall after]
    lset rows 2 {0.1 nan}
    dict set ::zd::mis::results fresh_tt_125C_1v80 nand2_1 edges fall after $rows
} -body {
    ::zd::report::mis [file join $build garbled.md] test
} -cleanup hand_sweeps -returnCodes error -result {skew sweep result of nand2_1 at fresh_tt_125C_1v80 in this run: fall row at skew -0.1 value 'nan' is not a finite number}
test report-mis-5.8 {an end delay that is not positive fails, naming the cell, corner, edge and load} -setup {
    set rows [dict get $fresh edges rise after]
    lset rows 0 0 -0.3
    dict set ::zd::mis::results fresh_tt_125C_1v80 nand2_1 edges rise after $rows
} -body {
    ::zd::report::mis [file join $build garbled.md] test
} -cleanup hand_sweeps -returnCodes error -result {nand2_1 at fresh_tt_125C_1v80, rise edge at 1 fF: the delay at an end of the sweep is 0.0 ns, not positive}

# REAL SWEEPS

test report-mis-6.1 {the sweeps of the build give the report and its picture, with nand3_1's known gaps} -setup {
    set ::zd::mis::results {}
    file delete -force [file join $build mis]
    set sweeps [file join $root build mis]
    if {![file isdirectory $sweeps]} {
        error "no sweeps under $sweeps to report on"
    }
    file copy $sweeps [file join $build mis]
} -body {
    set real [read_text [::zd::report::mis [file join $build real.md] "report_mis.test"]]
    set series [row $real "### Y fall, series edge" 0.5 fresh_tt_125C_1v80]
    set parallel [row $real "### Y rise, parallel edge" 146 fresh_tt_125C_1v80]
    list [expr {[file size [file join $build real_nand3_1.png]] > 1000}] \
         [expr {[lindex $series 6] < -7.0 && [lindex $series 6] > -8.0}] \
         [expr {max([lindex $parallel 4], [lindex $parallel 6]) < -20.0}] \
         [string match "*node sa charges through XNA*" $real] \
         [expr {[llength [lsearch -all [section $real "### Ageing"] "| fall series *"]] >= 3}]
} -cleanup hand_sweeps -result {1 1 1 1 1}

finish_tests
