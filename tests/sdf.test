set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]
source [file join $root missions clock_10hz_25pct.tcl]

# SAMPLE LIBERTY

# The committed aged sample stands in for a characterised corner. OpenSTA
# needs no netlists, so nothing else is placed in the build folder.
set build [use_test_build $root sdf]
set corner aged_clock_10hz_25pct_tt_125C_1v80
set liberty [file join $build lib $corner zulu_drift__$corner.lib]
file mkdir [file dirname $liberty]
file copy [file join $root reports liberty [file tail $liberty]] $liberty

set ci [file join $root designs path_ci.v]
set one [file join $root tests cases one_inv.v]
set slew $::zd::path::slew
set load $::zd::path::load

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc traced {verilog} {
    set design [::zd::verilog::read_verilog $verilog]
    return [list $design [::zd::path::trace $design [::zd::path::liberty_cells $::liberty]]]
}

# SDF and library timing of path_ci, written once for the read-back tests.
proc written {} {
    global ci build liberty slew load written
    if {![info exists written]} {
        lassign [traced $ci] design stages
        set sdf [file join $build scratch path_ci.sdf]
        set timed [::zd::sdf::write $design $stages $liberty $slew $load $sdf [file join $build scratch write]]
        set written [list $design $stages $timed $sdf]
    }
    return $written
}

# Read-back of TEXT as an SDF, compared with the library timing of path_ci.
proc read_copy {name text} {
    global build liberty slew load
    lassign [written] design stages timed
    set sdf [write_text [file join $build scratch $name.sdf] $text]
    set readback [::zd::sdf::read_back $design $stages $liberty $slew $load $sdf [file join $build scratch $name]]
    return [::zd::sdf::compare [::zd::sdf::stage_delays $timed] [::zd::sdf::stage_delays [dict get $readback timed]]]
}

# Every number of TEXT with six decimals written again with DECIMALS.
proc rounded {text decimals} {
    set result ""
    set start 0
    foreach match [regexp -all -inline -indices {\d+\.\d{6}} $text] {
        lassign $match first last
        append result [string range $text $start $first-1] [format %.${decimals}f [string range $text $first $last]]
        set start [expr {$last + 1}]
    }
    return [append result [string range $text $start end]]
}

# TEXT without the CELL block of INSTANCE.
proc without_instance {text instance} {
    set at [string first "(INSTANCE $instance)" $text]
    set first [string last "\n (CELL\n" $text $at]
    set last [string first "\n (CELL\n" $text $at]
    if {$at < 0 || $first < 0} {
        error "the SDF has no CELL block of $instance"
    }
    if {$last < 0} {
        set last [string last "\n)" $text]
    }
    return [string replace $text $first $last-1]
}

# WHOLE CHECK

test sdf-check-1.1 {path_ci passes at the aged corner and writes its SDF and report} -body {
    set outcome [check_sdf $ci -corner $corner]
    set sdf [file join $build sdf $corner path_ci.sdf]
    set text [read_text $sdf]
    set lines [split [string trimright [read_text [file join $build reports sdf_$corner.txt]] \n] \n]
    list [dict get $outcome $corner pass] [dict get $outcome $corner sdf] \
         [expr {[regexp -all {\(\d+\.\d{6}::\d+\.\d{6}\)} $text] > 30}] \
         [regexp {\(\d+\.(\d{0,5}|\d{7,})::} $text] \
         [lindex $lines 0] [string match "run: `check_sdf $ci -corner $corner` on *" [lindex $lines 1]] \
         [lindex $lines 3] [lsearch -all -inline -regexp $lines {^(rise|fall) input$|^annotated}] \
         [regexp "^path_ci $corner: pass, worst \\|difference\\| 0\\.00\\d ps at u\\d \\S+ -> \\S+ on the (rise|fall) input edge, bound 0.01 ps\$" [lindex $lines end]]
} -result [list 1 [file join $build sdf $corner path_ci.sdf] 1 0 \
    "SDF check of path_ci ($ci) at $corner" 1 "SDF: [::zd::report::relative [file join $build sdf $corner path_ci.sdf]]" \
    {{rise input} {fall input} {annotated cell arcs: 26 of 26 (0 not annotated), path arcs: 8 of 8}} 1]

test sdf-check-1.2 {a table row holds the library and SDF delays of an arc} -body {
    set text [read_text [file join $build reports sdf_$corner.txt]]
    regexp -line {^u7 +sky130_fd_sc_hd__ebufn_2 +A -> Z +rise +(\S+) +(\S+) +(\S+)$} $text -> library annotated difference
    list [expr {abs($library - $annotated) <= 0.01}] [expr {abs($annotated - $library - $difference) <= 0.0015}] \
         [expr {$library > 10}]
} -result {1 1 1}

test sdf-check-1.3 {a difference over the bound fails the check and leaves a FAIL report} -setup {
    set saved $::zd::sdf::tolerance
    set ::zd::sdf::tolerance 0
} -body {
    # rounding to six decimals leaves differences of 0.001 ps on this path
    list [catch {::zd::sdf::check $ci $corner $slew $load} message] $message \
         [lindex [split [string trimright [read_text [file join $build reports sdf_$corner.txt]] \n] \n] end]
} -cleanup {
    set ::zd::sdf::tolerance $saved
} -match glob -result [list 1 "SDF check failed:\npath_ci $corner: FAIL, worst |difference| 0.00* ps at *, bound 0 ps" \
    "path_ci $corner: FAIL, *"]

# COMPARISON

set library {rise {0.05 0.03} fall {0.04 0.02}}

test sdf-compare-2.1 {a difference just under 0.01 ps passes} -body {
    ::zd::sdf::within [lindex [dict get [::zd::sdf::compare $library {rise {0.0500099 0.03} fall {0.04 0.02}}] worst] 2]
} -result 1

test sdf-compare-2.2 {a difference just past 0.01 ps fails} -body {
    ::zd::sdf::within [lindex [dict get [::zd::sdf::compare $library {rise {0.0500101 0.03} fall {0.04 0.02}}] worst] 2]
} -result 0

test sdf-compare-2.3 {a negative difference just past 0.01 ps fails} -body {
    ::zd::sdf::within [lindex [dict get [::zd::sdf::compare $library {rise {0.05 0.03} fall {0.04 0.0199899}}] worst] 2]
} -result 0

test sdf-compare-2.4 {unequal arc differences give the same worst in either order} -body {
    set first [::zd::sdf::compare $library {rise {0.050002 0.029992} fall {0.04 0.02}}]
    set second [::zd::sdf::compare $library {rise {0.049992 0.030002} fall {0.04 0.02}}]
    concat [lrange [dict get $first worst] 0 1] [lrange [dict get $second worst] 0 1] \
         [format %.1e [lindex [dict get $first worst] 2]] [format %.1e [lindex [dict get $second worst] 2]]
} -result {rise 2 rise 1 -8.0e-06 -8.0e-06}

test sdf-compare-2.5 {a passing edge does not hide a failing one in either order} -body {
    list [::zd::sdf::within [lindex [dict get [::zd::sdf::compare $library {rise {0.050003 0.03} fall {0.04 0.020012}}] worst] 2]] \
         [::zd::sdf::within [lindex [dict get [::zd::sdf::compare $library {rise {0.050012 0.03} fall {0.04 0.020003}}] worst] 2]]
} -result {0 0}

test sdf-compare-2.6 {a garbled delay fails} -body {
    ::zd::sdf::compare $library {rise {0.05 n/a} fall {0.04 0.02}}
} -returnCodes error -result {annotated delay 'n/a' of stage 2 on the rise input edge is not a number}

test sdf-compare-2.7 {a missing stage fails} -body {
    ::zd::sdf::compare $library {rise {0.05 0.03} fall {0.04}}
} -returnCodes error -result {2 library and 1 annotated delays on the fall input edge}

test sdf-compare-2.8 {stage delays are the steps between output arrivals} -body {
    set delays [::zd::sdf::stage_delays {rise {arrival 0.3 stages {0.1 0.25 0.3}} fall {arrival 0.2 stages {0.2}}}]
    concat [dict get $delays rise] [dict get $delays fall]
} -match near -result {0.1 0.15 0.05 0.2}

test sdf-compare-2.9 {a garbled arrival fails} -body {
    ::zd::sdf::stage_delays {rise {arrival 0.3 stages {0.1 -}} fall {arrival 0.2 stages {0.2}}}
} -returnCodes error -result {arrival '-' at stage 2 on the rise input edge is not a number}

# ANNOTATION REPORT

# The annotation report of a clean read-back of path_ci, from its log.
proc annotation_text {} {
    global build
    read_copy clean [read_text [lindex [written] 3]]
    return [lindex [::zd::sdf::split_annotation [read_text [file join $build scratch clean sta.log]]] 0]
}

test sdf-annotation-3.1 {a clean read-back annotates every cell arc} -body {
    set annotation [::zd::sdf::annotation [annotation_text]]
    list [dict get $annotation total] [dict get $annotation annotated] [dict get $annotation unannotated] \
         [lrange [dict get $annotation annotated_arcs] 0 1]
} -result {26 26 0 {{l1/A l1/Y} {l2/A l2/Y}}}

test sdf-annotation-3.2 {an unknown line fails} -body {
    ::zd::sdf::annotation "[annotation_text]\nsome other line"
} -returnCodes error -match glob -result {annotation report line * is not understood: 'some other line'}

test sdf-annotation-3.3 {a list cut short of its count fails} -body {
    regsub -line {^ delay +u8/A -> u8/Y *$} [annotation_text] "" cut
    ::zd::sdf::annotation $cut
} -returnCodes error -result {annotation report lists 25 annotated arcs, its count is 26}

test sdf-annotation-3.4 {a report with no unannotated list fails} -body {
    regsub -line {^Unannotated Arcs$} [annotation_text] "" cut
    ::zd::sdf::annotation $cut
} -returnCodes error -result {annotation report holds the lists 'annotated', not the annotated and unannotated arcs}

test sdf-annotation-3.5 {output without the annotation report fails} -body {
    ::zd::sdf::split_annotation "ZD-PATH rise checks\n{}\n"
} -returnCodes error -result {OpenSTA output has no annotation report, so it is truncated or garbled}

# READ-BACK

test sdf-read-4.1 {the written SDF reads back with the library delays} -body {
    set comparison [read_copy same [read_text [lindex [written] 3]]]
    ::zd::sdf::within [lindex [dict get $comparison worst] 2]
} -result 1

test sdf-read-4.2 {an SDF rounded to three decimals fails the comparison} -body {
    set text [read_text [lindex [written] 3]]
    set comparison [read_copy rounded [rounded $text 3]]
    set worst [lindex [dict get $comparison worst] 2]
    list [::zd::sdf::within $worst] [expr {abs($worst) > 1e-4}]
} -result {0 1}

test sdf-read-4.3 {an SDF with a wrong instance name fails the annotation proof} -body {
    set text [read_text [lindex [written] 3]]
    read_copy renamed [string map {{(INSTANCE u3)} {(INSTANCE u3x)}} $text]
} -returnCodes error -match glob -result {u3/A -> u3/Y of the path is not annotated from *renamed.sdf (OpenSTA: 'Warning*instance u3x not found.'), see *sta.log}

test sdf-read-4.4 {an SDF that leaves out path instances fails without an OpenSTA warning} -body {
    set text [read_text [lindex [written] 3]]
    foreach instance {u2 u5} {
        set text [without_instance $text $instance]
    }
    list [catch {read_copy missing $text} message] $message \
         [regexp -nocase {warning|error} [read_text [file join $build scratch missing sta.log]]]
} -match glob -result {1 {u2/A -> u2/Y, u5/C -> u5/Y of the path are not annotated from *missing.sdf, see *sta.log} 0}

test sdf-read-4.5 {a missing SDF fails with its path} -body {
    lassign [written] design stages
    ::zd::sdf::read_back $design $stages $liberty $slew $load [file join $build scratch none.sdf] [file join $build scratch none]
} -returnCodes error -result "SDF [file join $build scratch none.sdf] does not exist"

test sdf-read-4.6 {a cut SDF fails} -body {
    set text [read_text [lindex [written] 3]]
    read_copy cut [string range $text 0 [expr {[string length $text] / 2}]]
} -returnCodes error -match glob -result {OpenSTA exited with status 1: Error*cut.sdf line *, see *sta.log}

# HAND CALCULATION

# Bilinear lookup of the cell_rise and cell_fall tables of inv_1 from A,
# against the IOPATH of the one inverter in its SDF.
test sdf-hand-5.1 {a one-stage SDF holds the table lookups of the right edges} -body {
    lassign [traced $one] design stages
    set sdf [file join $build scratch one_inv.sdf]
    ::zd::sdf::write $design $stages $liberty $slew $load $sdf [file join $build scratch one]
    regexp {\(INSTANCE u1\)\s*\(DELAY\s*\(ABSOLUTE\s*\(IOPATH A Y \(([\d.]+)::([\d.]+)\) \(([\d.]+)::([\d.]+)\)\)} \
        [read_text $sdf] -> risemin risemax fallmin fallmax

    set library [lindex [::zd::kit::read_liberty $liberty] 1]
    set cell [lindex [::zd::kit::find_groups [lindex $library 3] cell sky130_fd_sc_hd__inv_1] 0]
    set pin [lindex [::zd::kit::find_groups [lindex $cell 3] pin Y] 0]
    foreach timing [::zd::kit::find_groups [lindex $pin 3] timing] {
        if {[::zd::kit::attribute [lindex $timing 3] related_pin] eq "A"} {
            foreach key {cell_rise cell_fall} {
                lassign [::zd::kit::table_data [lindex [::zd::kit::find_groups [lindex $timing 3] $key] 0]] slews loads rows
                set lookup($key) [::zd::table::bilinear $slews $loads $rows $slew $load]
            }
        }
    }
    list [expr {$risemin == $risemax && $fallmin == $fallmax}] \
         [expr {abs($risemin - $lookup(cell_rise)) <= 1e-6}] [expr {abs($fallmin - $lookup(cell_fall)) <= 1e-6}] \
         [expr {abs($risemin - $lookup(cell_fall)) <= 1e-6}] [expr {abs($fallmin - $lookup(cell_rise)) <= 1e-6}]
} -result {1 1 1 0 0}

# MISSING INPUTS

test sdf-missing-6.1 {a missing OpenSTA fails before any run} -setup {
    set saved $::zd::sta::program
    set ::zd::sta::program zd-no-such-sta
} -body {
    check_sdf $ci -corner $corner
} -cleanup {
    set ::zd::sta::program $saved
} -returnCodes error -result {OpenSTA ('zd-no-such-sta') is not on PATH}

test sdf-missing-6.2 {a missing Liberty fails with its path} -setup {
    set_build_dir [file join $build empty]
} -body {
    check_sdf $ci -corner $corner
} -cleanup {
    set_build_dir $build
} -returnCodes error -result "no Liberty for $corner: [file join $build empty lib $corner zulu_drift__$corner.lib] does not exist"

test sdf-missing-6.3 {a design that does not trace fails before any run} -setup {
    set path [write_text [file join $build scratch open.v] {// Open side input.
module open (in, out);
  input in;
  output out;
  sky130_fd_sc_hd__nand3_1 u1 (.A(in), .B(1'b1), .Y(out));
endmodule
}]
} -body {
    list [catch {check_sdf $path -corner $corner} message] $message \
         [file exists [file join $build runs sdf open]] [file exists [file join $build sdf $corner open.sdf]]
} -match glob -result {1 {*input C of instance 'u1' is not connected} 0 0}

finish_tests
