set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

# Outputs in the project's build folder are listed under this file, so that
# no other script's first command removes them.
set ::zd::output::flow tests/mis_check.test
set build [use_test_build $root mis_check]
set cases [file join $root tests cases]
load_cell nand3_1
set corner fresh_tt_125C_1v80

proc sessions {} {
    return [dict get [::zd::spice::counts] sessions]
}

# Text of the small case Liberty with each key of MAPPING replaced, written
# into the test's build folder.
proc liberty_case {name {mapping {}}} {
    set text [read_text [file join $::cases mis_check_nand3_1.lib]]
    foreach {from to} $mapping {
        if {[string first $from $text] < 0} {
            error "'$from' is not in the case Liberty"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $::build $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# HAND-MADE SWEEP
# nand3_1 A with C at three skews and two loads. What the rows give:
# the series fall from A takes skews -0.02 and 0, with delays 0.05 and 0.06
# at 1 fF against A's own 0.05; from C it takes skews +0.02 and 0, which
# become -0.02 and 0, and the delay at +0.02 is 0.07 - 0.02 = 0.05. The
# parallel rise from C at skew -0.02 is 0.02 + 0.02 = 0.04 against C's 0.04.

set sweep {
    cell nand3_1 corner fresh_tt_125C_1v80 reference A partner C output Y side {B 1} holding 1
    slew 0.1 loads {0.001 0.01} skews {-0.02 0.0 0.02}
    edges {
        fall {input rise kind series window 1 after {{0.05 0.10} {0.06 0.12} {0.07 0.13}}}
        rise {input fall kind parallel window 2 after {{0.02 0.06} {0.03 0.07} {0.04 0.09}}}
    }
    single {A {fall {0.05 0.1} rise {0.04 0.08}} C {fall {0.05 0.1} rise {0.04 0.1}}}
}

test mis-check-1.1 {the reference's table keeps the sweep's skew, series up to zero and parallel from zero} -body {
    ::zd::mischeck::group_attributes $sweep A
} -result {zd_mis_partner C zd_mis_slew 0.1 zd_mis_loads {0.001, 0.01} zd_mis_rise_kind parallel zd_mis_rise_skews {0, 0.02} zd_mis_rise_ratios {0.75 0.875, 1 1.125} zd_mis_rise_scaled_pin A zd_mis_fall_kind series zd_mis_fall_skews {-0.02, 0} zd_mis_fall_ratios {1 1, 1.2 1.2} zd_mis_fall_scaled_pin A}

test mis-check-1.2 {the partner's table negates the skew, sorts it again and takes the delay from the partner} -body {
    ::zd::mischeck::group_attributes $sweep C
} -result {zd_mis_partner A zd_mis_slew 0.1 zd_mis_loads {0.001, 0.01} zd_mis_rise_kind parallel zd_mis_rise_skews {0, 0.02} zd_mis_rise_ratios {0.75 0.7, 1 0.8} zd_mis_rise_scaled_pin C zd_mis_fall_kind series zd_mis_fall_skews {-0.02, 0} zd_mis_fall_ratios {1 1.1, 1.2 1.2} zd_mis_fall_scaled_pin C}

test mis-check-1.3 {a timing group with tables gets one quoted line each, with the defines in the header} -body {
    set attributes [dict create nand3_1 [dict create {A Y combinational {}} [::zd::mischeck::group_attributes $sweep A]]]
    set arc {related_pin A pin Y timing_type combinational when {}}
    set other {related_pin B pin Y timing_type combinational when {}}
    list [lrange [::zd::mischeck::group_lines $attributes nand3_1 $arc] 3 5] \
        [::zd::mischeck::group_lines $attributes nand3_1 $other] [llength [::zd::mischeck::define_lines $attributes]] \
        [lindex [::zd::mischeck::define_lines $attributes] 0] [::zd::mischeck::define_lines {}]
} -result [list [list \
    {                zd_mis_rise_kind : "parallel" ;} \
    {                zd_mis_rise_skews : "0, 0.02" ;} \
    {                zd_mis_rise_ratios : "0.75 0.875, 1 1.125" ;}] {} 11 \
    {    define ("zd_mis_partner", "timing", "string") ;} {}]

test mis-check-1.4 {a sweep taken against other single-input delays than the characterisation's is refused} -setup {
    set char [dict create cell nand3_1 corner fresh_tt_125C_1v80 grid {slews {0.1 0.2} loads {0.001 0.01}} arcs [list \
        {pin Y related_pin A timing_type combinational when {} side {B 1 C 1} tables {cell_rise {{0.04 0.08} {0.05 0.09}} cell_fall {{0.05 0.1} {0.06 0.2}}}} \
        {pin Y related_pin C timing_type combinational when {} side {A 1 B 1} tables {cell_rise {{0.04 0.1} {0.05 0.2}} cell_fall {{0.05 0.1} {0.06 0.2}}}}]]
    dict set ::zd::mis::results fresh_tt_125C_1v80 nand3_1 $sweep
} -body {
    set written [dict keys [dict get [::zd::mischeck::attributes fresh_tt_125C_1v80 [list $char]] nand3_1]]
    set arcs [dict get $char arcs]
    lset arcs 0 [dict replace [lindex $arcs 0] tables {cell_rise {{0.04 0.08} {0.05 0.09}} cell_fall {{0.05 0.11} {0.06 0.2}}}]
    dict set char arcs $arcs
    list $written [catch {::zd::mischeck::attributes fresh_tt_125C_1v80 [list $char]} message] $message
} -cleanup {
    dict unset ::zd::mis::results fresh_tt_125C_1v80
} -result {{{A Y combinational {}} {C Y combinational {}}} 1 {the skew sweep of nand3_1 at fresh_tt_125C_1v80 took the fall delay from A at 0.01 pF as 0.1 ns, and the characterisation now gives 0.11 ns (sweep_skew nand3_1 -pair {A C} -corner fresh_tt_125C_1v80 again)}}

# READING

test mis-check-2.1 {both groups of the case Liberty are read with their tables} -body {
    set groups [::zd::mischeck::read [liberty_case good.lib]]
    set first [lindex $groups 0]
    list [llength $groups] [lmap group $groups {dict get $group related_pin}] [dict get $first partner] \
        [dict get $first slew] [dict get $first loads] [dict get $first edges fall] [dict get $first single fall slews]
} -result {2 {A C} C 0.1 {0.001 0.01 0.1} {kind series skews {-0.04 -0.02 0.0} ratios {{1.0 1.1 1.3} {1.2 1.4 1.5} {2.0 2.6 3.2}}} {0.1 0.2}}

set where "Liberty [file join $build bad.lib] cell sky130_fd_sc_hd__nand3_1, timing group from A to Y"

test mis-check-2.2 {a garbled ratio fails, naming the file, cell and attribute} -body {
    ::zd::mischeck::read [liberty_case bad.lib {"1 1.1 1.3," "1 x 1.3,"}]
} -returnCodes error -result "$where: zd_mis_fall_ratios value 'x' is not a number"

test mis-check-2.3 {a missing attribute fails} -body {
    ::zd::mischeck::read [liberty_case bad.lib {{zd_mis_rise_skews : "0, 0.02, 0.04" ;} {}}]
} -returnCodes error -result "$where: no zd_mis_rise_skews"

test mis-check-2.4 {a ratio table short of a row or of a value fails} -body {
    set rows [catch {::zd::mischeck::read [liberty_case bad.lib {", 2 2.6 3.2" ""}]} first]
    set values [catch {::zd::mischeck::read [liberty_case bad.lib {"2 2.6 3.2" "2 2.6"}]} second]
    list $rows $first $values $second
} -result [list 1 "$where: zd_mis_fall_ratios has 2 rows for 3 skews" 1 "$where: zd_mis_fall_ratios has a row of 2 values for 3 loads"]

test mis-check-2.5 {a skew index out of order or on the wrong side of zero for its edge fails} -body {
    set order [catch {::zd::mischeck::read [liberty_case bad.lib {{"-0.04, -0.02, 0"} {"-0.02, -0.04, 0"}}]} first]
    set series [catch {::zd::mischeck::read [liberty_case bad.lib {{"-0.04, -0.02, 0"} {"-0.04, -0.02, 0.01"}}]} second]
    set parallel [catch {::zd::mischeck::read [liberty_case bad.lib {{"0, 0.02, 0.04"} {"-0.01, 0.02, 0.04"}}]} third]
    list $order $first $series $second $parallel $third
} -result [list 1 "$where: zd_mis_fall_skews is not increasing at -0.04 after -0.02" \
               1 "$where: zd_mis_fall_skews holds 0.01 ns, on the wrong side of zero for a series edge" \
               1 "$where: zd_mis_rise_skews holds -0.01 ns, on the wrong side of zero for a parallel edge"]

test mis-check-2.6 {an attribute that the header does not define fails} -body {
    ::zd::mischeck::read [liberty_case bad.lib {{define ("zd_mis_loads", "timing", "string") ;} {}}]
} -returnCodes error -result "$where: zd_mis_loads is not defined in the library header"

test mis-check-2.7 {two series edges, a scaled pin other than the related pin or an unknown name fail} -body {
    set kinds [catch {::zd::mischeck::read [liberty_case bad.lib {{zd_mis_rise_kind : "parallel" ;
                zd_mis_rise_skews : "0, 0.02, 0.04"} {zd_mis_rise_kind : "series" ;
                zd_mis_rise_skews : "-0.04, -0.02, 0"}}]} first]
    set scaled [catch {::zd::mischeck::read [liberty_case bad.lib {{zd_mis_fall_scaled_pin : "A"} {zd_mis_fall_scaled_pin : "C"}}]} second]
    set unknown [catch {::zd::mischeck::read [liberty_case bad.lib {{zd_mis_slew : "0.1" ;} {zd_mis_slew : "0.1" ; zd_mis_skew : "0" ;}}]} third]
    list $kinds $first $scaled $second $unknown $third
} -result [list 1 "$where: both output edges are series, where one must be series and the other parallel" \
               1 "$where: zd_mis_fall_scaled_pin 'C' is not the related pin A" \
               1 "Liberty [file join $build bad.lib] cell sky130_fd_sc_hd__nand3_1: zd_mis_skew is not a skew table attribute"]

test mis-check-2.8 {a Liberty that does not parse fails with its path} -body {
    ::zd::mischeck::read [liberty_case bad.lib {{zd_mis_slew : "0.1" ;} {zd_mis_slew : "0.1" ; \}}}]
} -returnCodes error -match glob -result "Liberty [file join $build bad.lib]: *"

# INTERPOLATION
# The case's fall table of A: skews -0.04, -0.02, 0 by loads 1, 10 and 100 fF,
# with ratios 1.0 1.1 1.3 / 1.2 1.4 1.5 / 2.0 2.6 3.2 and cell_fall at the
# 0.1 ns slew of 0.02, 0.04 and 0.2 ns.
#   -0.03 ns, 5.5 fF: mean of 1.0, 1.1, 1.2, 1.4 = 1.175, times 0.03 ns
#   -0.01 ns, 10 fF: mean of 1.4 and 2.6 = 2.0, times 0.04 ns
#   -0.02 ns, 5.5 fF: mean of 1.2 and 1.4 = 1.3, times 0.03 ns
#   -0.005 ns, 55 fF, the last interval of both: 0.125 (1.4 + 1.5)
#       + 0.375 (2.6 + 3.2) = 2.5375, times 0.12 ns = 0.3045 ns

test mis-check-3.1 {a ratio off the grid in skew, in load and in both last intervals, against a hand calculation} -body {
    set group [lindex [::zd::mischeck::read [liberty_case good.lib]] 0]
    concat {*}[lmap point {{-0.03 0.0055} {-0.01 0.01} {-0.02 0.0055} {-0.005 0.055}} {
        ::zd::mischeck::predicted $group fall {*}$point
    }]
} -match near -result {1.175 0.03 0.03525 2.0 0.04 0.08 1.3 0.03 0.039 2.5375 0.12 0.3045}

test mis-check-3.2 {drawn points lie inside the table, clear of every grid point by a tenth of the interval} -body {
    set skews {-0.3 -0.1 -0.05 -0.045 0}
    set loads {0.0005 0.00855846 0.146494}
    lassign [::zd::mischeck::draw_points $skews $loads 40 [::zd::waveform::stream_key 19 0] 0] points next
    set clear 1
    foreach point $points {
        foreach value $point axis [list $skews $loads] {
            foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
                if {$value > $low && $value < $high
                    && ($value - $low < 0.0999 * ($high - $low) || $high - $value < 0.0999 * ($high - $low))} {
                    set clear 0
                }
            }
            if {$value <= [lindex $axis 0] || $value >= [lindex $axis end] || $value in $axis} {
                set clear 0
            }
        }
    }
    lassign [::zd::mischeck::draw_points $skews $loads 40 [::zd::waveform::stream_key 19 0] 0] again
    list [llength $points] $next $clear [expr {$again eq $points}]
} -result {40 160 1 1}

# COMPARISON

test mis-check-4.1 {5% of the simulated delay passes just inside and fails just past, on both sides} -body {
    lmap predicted {0.1049 0.1051 0.0951 0.0949} {lindex [::zd::mischeck::compare $predicted 0.1] 2}
} -result {1 0 1 0}

test mis-check-4.2 {below 40 ps the 2 ps floor decides} -body {
    list {*}[lmap predicted {0.0219 0.0221 0.0181 0.0179} {lindex [::zd::mischeck::compare $predicted 0.02] 2}] \
        [format %.4f [lindex [::zd::mischeck::compare 0.0219 0.02] 1]]
} -result {1 0 1 0 0.0950}

test mis-check-4.3 {a simulated delay that is not positive or not a number fails} -body {
    list [catch {::zd::mischeck::compare 0.05 -0.001} first] $first [catch {::zd::mischeck::compare 0.05 nan} second] $second
} -result {1 {simulated delay -0.001 ns is not positive} 1 {skew table playback value 'nan' is not a number}}

test mis-check-4.4 {the worst entry is the one furthest beyond its allowance, in both orders} -body {
    set large {arc a difference 0.004 simulated 0.1}
    set small {arc b difference -0.0019 simulated 0.02}
    set even {arc c difference 0.001 simulated 0.5}
    list [dict get [::zd::mischeck::worst [list $large $small $even]] arc] \
        [dict get [::zd::mischeck::worst [list $even $small $large]] arc] \
        [format %.2f [dict get [::zd::mischeck::worst [list $small $large]] share]]
} -result {b b 0.95}

# INPUTS BEFORE ANY RUN

test mis-check-5.1 {a missing Liberty fails before any run, also after a corner that reads} -setup {
    set liberty [file join $::zd::builddir lib $corner zulu_drift__$corner.lib]
    file mkdir [file dirname $liberty]
    file copy -force [file join $cases mis_check_nand3_1.lib] $liberty
    set netlist [::zd::char::netlist_path [dict get $::zd::cells nand3_1] [::zd::kit::corner $corner]]
    file mkdir [file dirname $netlist]
    file copy -force [file join $root cells nand3_1.sp] $netlist
} -body {
    set before [sessions]
    set missing [file join $::zd::builddir lib fresh_tt_025C_1v80 zulu_drift__fresh_tt_025C_1v80.lib]
    list [catch {check_mis -corner fresh_tt_025C_1v80} first] [string equal $first "check_mis: $missing does not exist"] \
        [catch {check_mis -corner [list $corner fresh_tt_025C_1v80]} second] [string equal $second "check_mis: $missing does not exist"] \
        [expr {[sessions] - $before}]
} -cleanup {
    file delete $liberty $netlist
} -result {1 1 1 1 0}

test mis-check-5.2 {a named cell without skew tables fails before any run} -setup {
    load_cell inv_1
    set liberty [file join $::zd::builddir lib $corner zulu_drift__$corner.lib]
    file mkdir [file dirname $liberty]
    file copy -force [file join $cases mis_check_nand3_1.lib] $liberty
} -body {
    set before [sessions]
    list [catch {check_mis -corner $corner -cells inv_1} message] $message [expr {[sessions] - $before}]
} -cleanup {
    file delete $liberty
} -result [list 1 "check_mis: [file join $build lib $corner zulu_drift__$corner.lib] holds no skew table of inv_1" 0]

# END TO END ON THE BUILD
# The case Liberty holds nand3_1's skew tables as write_liberty writes them.

test mis-check-6.2 {OpenSTA and Yosys read a Liberty with skew tables without a warning} -body {
    set liberty [file join $cases mis_check_nand3_1.lib]
    set groups [llength [::zd::mischeck::read $liberty]]
    set rundir [file join $build tools case]
    set output [::zd::sta::run "read_liberty $liberty\n" $rundir]
    set stafindings [lsearch -all -inline -regexp [split $output \n] {(?i)^\s*(warning|error)\M}]
    set yosys [::zd::mapping::run_yosys "read_liberty -lib $liberty\n" $rundir read]
    list $groups $stafindings [dict get $yosys failed] [::zd::mapping::findings [dict get $yosys output]]
} -result {2 {} 0 {}}

# PLANTED FAULT
# tests/faults/skew_sign.patch flips the skew of the written tables, and
# this test must fail on a copy of the tree with it applied.

test mis-fault-1.1 {nand3_1 swept, written and played back at 125 C on a small grid passes check_mis} -setup {
    use_test_build $root mis_check_fault
} -body {
    char_cell nand3_1 -corner $corner -grid [file join $cases mis_check_nand3_1.grid]
    sweep_skew nand3_1 -pair {A C} -corner $corner
    write_liberty [file join $::zd::builddir lib $corner zulu_drift__$corner.lib] -corner $corner
    set outcome [check_mis -corner $corner]
    llength [dict get $outcome $corner entries]
} -cleanup {
    set_build_dir $build
} -result 12

finish_tests
