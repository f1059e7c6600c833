source [file join [file dirname [file normalize [info script]]] support.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
set cases [file join $root tests cases]

# MEDIAN

test report-1.1 {median of an odd count, given unsorted} {
    ::zd::report::median {7 1 3}
} 3
test report-1.2 {median of an even count, in both orders} {
    list [::zd::report::median {1 2 10 4}] [::zd::report::median {10 4 2 1}]
} {3.0 3.0}
test report-1.3 {median of no values fails} -body {
    ::zd::report::median {}
} -returnCodes error -match glob -result {median of no values}
test report-1.4 {median of a garbled value fails} -body {
    ::zd::report::median {1 x 3}
} -returnCodes error -match glob -result {'x' is not a number}

# HISTOGRAM

test report-2.1 {a value on a bin edge goes to the upper bin, one just below stays} {
    ::zd::report::histogram {4.999 5.0 0.0 0.5 12} {0.5 1 2 3 4 5}
} {1 1 0 0 0 1 2}
test report-2.2 {a garbled value fails} -body {
    ::zd::report::histogram {1 nan?} {1 2}
} -returnCodes error -match glob -result {*not a number}

# SIGN-OFF REPORT READING

# Arc classes of one Liberty at corner k.
proc arc_errors_of {items arcs} {
    ::zd::report::arc_errors [dict create checks [dict create arcs [dict create items $items]]] \
        [dict create k [dict create liberty k.lib arcs $arcs]]
}

proc write_case {name text} {
    set path [file join [::tcltest::temporaryDirectory] $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test report-3.1 {arc errors against the slowest ngspice value, sign kept} {
    set classes {fresh_tt_025C_1v80 {liberty x.lib arcs {cellx/A-Y combinational}}}
    set errors [dict get [::zd::report::arc_errors [::zd::report::read_json [file join $cases report_small.json]] $classes] \
                    combinational fresh_tt_025C_1v80]
    lmap item $errors {format %.3f [lindex $item 1]}
} {3.000 -4.000}
test report-3.19 {a negative enable delay is taken against the slowest run, relative to its magnitude, in either order} -body {
    lmap runs {{-93.77 -93.07} {-93.07 -93.77}} {
        set items [list [list name c/k/delay/TE_B-Z@A/rise table_ps -199.44 ngspice_ps $runs]]
        format %.2f [lindex [dict get [arc_errors_of $items {c/TE_B-Z@A {three_state_enable three_state_disable}}] three_state_enable k] 0 1]
    }
} -result {-114.29 -114.29}
test report-3.20 {a table above a negative run gives a positive error} -body {
    set items {{name c/k/delay/TE_B-Z@A/rise table_ps -90 ngspice_ps {-100}}}
    format %.1f [lindex [dict get [arc_errors_of $items {c/TE_B-Z@A {three_state_enable}}] three_state_enable k] 0 1]
} -result 10.0
test report-3.21 {an ngspice value of zero fails} -body {
    arc_errors_of {{name c/k/delay/A-Y/rise table_ps 1 ngspice_ps {0}}} {c/A-Y combinational}
} -returnCodes error -result {arcs item 'c/k/delay/A-Y/rise' has an ngspice value of zero}
test report-3.2 {a report without an arcs check fails} -body {
    ::zd::report::arc_errors {verdict PASS checks {} figures {}} {}
} -returnCodes error -match glob -result {*no arcs items}
test report-3.3 {a delay item without figures fails} -body {
    arc_errors_of {{name c/k/delay/A-Y/rise status pass}} {c/A-Y combinational}
} -returnCodes error -match glob -result {*no table_ps or ngspice_ps}
test report-3.6 {items go to the class of their arc, when included} -body {
    set items {
        {name c/k/delay/A-Z/rise table_ps 103 ngspice_ps {100}}
        {name c/k/slew/TE_B-Z@!A/fall/bend2 table_ps 48 ngspice_ps {50}}
    }
    set errors [arc_errors_of $items {c/A-Z combinational c/TE_B-Z@!A {three_state_enable three_state_disable}}]
    lmap {class bycorner} $errors {list $class [format %.1f [lindex [dict get $bycorner k] 0 1]]}
} -result {{combinational 3.0} {three_state_enable -4.0}}
test report-3.11 {an enable arc is found whichever order its disable twin was read in} -body {
    set items {{name c/k/delay/TE_B-Z@A/rise table_ps 103 ngspice_ps {100}}}
    list [dict keys [arc_errors_of $items {c/TE_B-Z@A {three_state_disable three_state_enable}}]] \
         [dict keys [arc_errors_of $items {c/TE_B-Z@A {three_state_enable three_state_disable}}]]
} -result {three_state_enable three_state_enable}
test report-3.12 {an item whose key holds only a disable arc fails} -body {
    arc_errors_of {{name c/k/delay/TE_B-Z@A/rise table_ps 1 ngspice_ps {1}}} {c/TE_B-Z@A three_state_disable}
} -returnCodes error -result {arcs item 'c/k/delay/TE_B-Z@A/rise' names 0 simulated arc types ()}
test report-3.13 {arc classes of a written Liberty keep both types of a shared key, under its corner} -body {
    set path [write_case classes.lib {library ("zulu_drift__fresh_tt_125C_1v80") {
    cell ("c") {
        pin ("Z") {
            direction : "output" ;
            timing () {
                related_pin : "TE_B" ;
                timing_type : "three_state_enable" ;
                when : "A" ;
            }
            timing () {
                related_pin : "TE_B" ;
                timing_type : "three_state_disable" ;
                when : "A" ;
            }
            timing () {
                related_pin : "A" ;
            }
        }
    }
}}]
    set classes [::zd::report::arc_classes [list $path]]
    list [dict keys $classes] [dict get $classes fresh_tt_125C_1v80 arcs] \
        [::zd::report::corner_types $classes fresh_tt_125C_1v80]
} -cleanup {
    file delete $path
} -result {fresh_tt_125C_1v80 {c/TE_B-Z@A {three_state_enable three_state_disable} c/A-Z combinational} {combinational three_state_disable three_state_enable}}
test report-3.18 {arc classes mark a Liberty whose timing groups hold skew tables} -body {
    set with [write_case skewed.lib {library ("zulu_drift__fresh_tt_125C_1v80") {
    define ("zd_mis_partner", "timing", "string") ;
    cell ("c") {
        pin ("Y") {
            direction : "output" ;
            timing () {
                related_pin : "A" ;
                zd_mis_partner : "B" ;
            }
        }
    }
}}]
    set without [write_case plain.lib {library ("zulu_drift__fresh_tt_025C_1v80") {
    cell ("c") {
        pin ("Y") {
            direction : "output" ;
            timing () { related_pin : "A" ; }
        }
    }
}}]
    set classes [::zd::report::arc_classes [list $with $without]]
    list [dict get $classes fresh_tt_125C_1v80 mis] [dict get $classes fresh_tt_025C_1v80 mis] \
        [dict get $classes fresh_tt_125C_1v80 arcs]
} -cleanup {
    file delete $with $without
} -result {1 0 {c/A-Y combinational}}
test report-3.14 {a Liberty whose library names no declared corner fails} -body {
    set path [write_case unknown.lib {library ("zulu_drift__fresh_tt_099C_1v80") {
}}]
    ::zd::report::arc_classes [list $path]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {Liberty '*unknown.lib' is library 'zulu_drift__fresh_tt_099C_1v80', which names no declared corner}
test report-3.7 {an item of an arc that its corner's Liberty does not hold fails} -body {
    arc_errors_of {{name c/k/delay/B-Z/rise table_ps 1 ngspice_ps {1}}} {c/A-Z combinational}
} -returnCodes error -result {arcs item 'c/k/delay/B-Z/rise' names an arc that the Liberty of k does not hold}
test report-3.15 {an item of a corner whose Liberty is not given fails} -body {
    arc_errors_of {{name c/j/delay/A-Z/rise table_ps 1 ngspice_ps {1}}} {c/A-Z combinational}
} -returnCodes error -result {arcs item 'c/j/delay/A-Z/rise' is of j, whose Liberty is not given}

# DISABLE CHECK TABLES

set disabledir [file join $root build tests report_disable]
file delete -force $disabledir
file mkdir $disabledir
set header arc,figure,slew_ns,load_pf,liberty_ns,simulated_ns,error_pct
set disable_classes {
    fresh_tt_025C_1v80 {liberty a.lib arcs {c/TE_B-Z@A {three_state_enable three_state_disable}}}
    fresh_tt_125C_1v80 {liberty b.lib arcs {c/A-Z combinational}}
}

proc disable_case {name text} {
    set path [file join $::disabledir $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test report-3.8 {disable rows read with their error, under the corner of the file name} -body {
    set path [disable_case disable_fresh_tt_025C_1v80.csv "$header\nebufn when A cell_fall,delay,1.5,0.01,0.0166,0.0165,0.6061"]
    set errors [::zd::report::disable_errors [list $path] $disable_classes]
    list [dict keys $errors] [lmap item [dict get $errors fresh_tt_025C_1v80] {lindex $item 1}]
} -result {fresh_tt_025C_1v80 0.6061}
test report-3.9 {a garbled disable row fails} -body {
    set path [disable_case disable_fresh_tt_025C_1v80.csv "$header\nebufn,delay,1.5,0.01,0.0166,0.0165,n/a"]
    ::zd::report::disable_errors [list $path] $disable_classes
} -returnCodes error -match glob -result {disable check table row does not parse*}
test report-3.10 {a missing disable table fails} -body {
    ::zd::report::disable_errors [list [file join $cases no_such disable_fresh_tt_025C_1v80.csv]] $disable_classes
} -returnCodes error -match glob -result {*no_such/disable_fresh_tt_025C_1v80.csv' does not exist}
test report-3.16 {a disable table whose name gives no declared corner fails} -body {
    set path [disable_case disable_fresh_tt_099C_1v80.csv "$header\nebufn when A cell_fall,delay,1.5,0.01,0.0166,0.0165,0.6061"]
    ::zd::report::disable_errors [list $path] $disable_classes
} -returnCodes error -result "disable check table '[file join $disabledir disable_fresh_tt_099C_1v80.csv]' names no declared corner"
test report-3.17 {a disable table of a corner whose Liberty holds no disable arc fails} -body {
    set path [disable_case disable_fresh_tt_125C_1v80.csv "$header\nebufn when A cell_fall,delay,1.5,0.01,0.0166,0.0165,0.6061"]
    ::zd::report::disable_errors [list $path] $disable_classes
} -returnCodes error -result "disable check table '[file join $disabledir disable_fresh_tt_125C_1v80.csv]' is of fresh_tt_125C_1v80, whose Liberty 'b.lib' holds no three_state_disable arc"
# SKEW TABLE CHECK TABLES

set mis_header arc,figure,skew_ns,load_pf,liberty_ns,simulated_ns,error_pct
set mis_classes {
    fresh_tt_025C_1v80 {liberty a.lib arcs {c/A-Y combinational} mis 1}
    fresh_tt_125C_1v80 {liberty b.lib arcs {c/A-Y combinational} mis 0}
}

test report-3.19 {skew table rows read with their error, under the corner of the file name} -body {
    set path [disable_case mis_check_fresh_tt_025C_1v80.csv "$mis_header\nnand3_1 A to Y with C,cell_rise,0.0123,0.004,0.081,0.08,1.25\nnand3_1 C to Y with A,cell_fall,-0.05,0.02,0.27,0.276,-2.1739"]
    set errors [::zd::report::mis_errors [list $path] $mis_classes]
    list [dict keys $errors] [lmap item [dict get $errors fresh_tt_025C_1v80] {lrange $item 0 1}]
} -result {fresh_tt_025C_1v80 {{{nand3_1 A to Y with C cell_rise 0.0123 0.004} 1.25} {{nand3_1 C to Y with A cell_fall -0.05 0.02} -2.1739}}}
test report-3.20 {a garbled skew table row fails} -body {
    set path [disable_case mis_check_fresh_tt_025C_1v80.csv "$mis_header\nnand3_1 A to Y with C,cell_rise,0.0123,0.004,0.081,0.08,-"]
    ::zd::report::mis_errors [list $path] $mis_classes
} -returnCodes error -result {skew table check table row does not parse: 'nand3_1 A to Y with C,cell_rise,0.0123,0.004,0.081,0.08,-'}
test report-3.21 {a skew table check of a corner whose Liberty holds no skew table fails} -body {
    set path [disable_case mis_check_fresh_tt_125C_1v80.csv "$mis_header\nnand3_1 A to Y with C,cell_rise,0.0123,0.004,0.081,0.08,1.25"]
    ::zd::report::mis_errors [list $path] $mis_classes
} -returnCodes error -result "skew table check table '[file join $disabledir mis_check_fresh_tt_125C_1v80.csv]' is of fresh_tt_125C_1v80, whose Liberty 'b.lib' holds no skew table"
test report-3.22 {a skew table check with a header only fails} -body {
    set path [disable_case mis_check_fresh_tt_025C_1v80.csv $mis_header]
    ::zd::report::mis_errors [list $path] $mis_classes
} -returnCodes error -result "skew table check table '[file join $disabledir mis_check_fresh_tt_025C_1v80.csv]' holds no entry"
test report-3.4 {a missing report fails} -body {
    ::zd::report::read_json [file join $cases no_such_report.json]
} -returnCodes error -match glob -result {*does not exist}
test report-3.5 {a report that is not JSON fails} -body {
    ::zd::report::read_json [file join $cases reference_small.csv]
} -returnCodes error -match glob -result {*not JSON*}

# HISTOGRAM ROWS PER CORNER

set aged aged_clock_10hz_25pct_tt_125C_1v80
set row_classes [dict create $aged {liberty aged.lib arcs {c/A-Y combinational}} \
                     fresh_tt_025C_1v80 {liberty fresh.lib arcs {c/A-Y combinational}}]

# Row of CLASS at CORNER: items, counts, worst item and its magnitude.
proc row_of {rows class corner} {
    foreach row $rows {
        if {[lindex $row 0] eq $class && [lindex $row 1] eq $corner} {
            return [list [lindex $row 2] [lindex $row 3] [lindex $row 4] [format %.2f [lindex $row 5]]]
        }
    }
    error "no row of $class at $corner"
}

test report-8.1 {items of two corners go to their own rows, fresh before aged} -body {
    set items [list \
        [list name c/$aged/delay/A-Y/rise table_ps 110 ngspice_ps {100}] \
        {name c/fresh_tt_025C_1v80/delay/A-Y/rise table_ps 100.2 ngspice_ps {100}} \
        [list name c/$aged/slew/A-Y/fall table_ps 97 ngspice_ps {100}]]
    set errors [::zd::report::arc_errors [dict create checks [dict create arcs [dict create items $items]]] $row_classes]
    set rows [::zd::report::histogram_rows $row_classes $errors {0.5 1 2 3 4 5}]
    list [lmap row $rows {lrange $row 0 2}] [row_of $rows combinational fresh_tt_025C_1v80] [row_of $rows combinational $aged]
} -result [list [list {combinational fresh_tt_025C_1v80 1} [list combinational $aged 2]] \
               {1 {1 0 0 0 0 0 0} c/fresh_tt_025C_1v80/delay/A-Y/rise 0.20} \
               [list 2 {0 0 0 0 1 0 1} c/$aged/delay/A-Y/rise 10.00]]

test report-8.2 {the worst item of each corner is the larger one, in both orders} -body {
    set results {}
    foreach order {0 1} {
        set freshitems [list {f-small 1.5 0 0} {f-large -2.5 0 0}]
        set ageditems [list {a-large 4.0 0 0} {a-small -3.0 0 0}]
        if {$order} {
            set freshitems [lreverse $freshitems]
            set ageditems [lreverse $ageditems]
        }
        set errors [dict create combinational [dict create fresh_tt_025C_1v80 $freshitems $aged $ageditems]]
        set rows [::zd::report::histogram_rows $row_classes $errors {0.5 1 2 3 4 5}]
        lappend results [lrange [row_of $rows combinational fresh_tt_025C_1v80] 2 3] [lrange [row_of $rows combinational $aged] 2 3]
    }
    set results
} -result {{f-large 2.50} {a-large 4.00} {f-large 2.50} {a-large 4.00}}

test report-8.3 {a corner with a Liberty but no entries of a class that its Liberty holds fails} -body {
    set errors [dict create combinational [dict create fresh_tt_025C_1v80 {{f 1.0 0 0}}]]
    ::zd::report::histogram_rows $row_classes $errors {0.5 1 2 3 4 5}
} -returnCodes error -result "Liberty 'aged.lib' holds combinational arcs, but $aged has no checked entry of that class"

test report-8.6 {mis rows come after every other class} -body {
    set classes [dict create fresh_tt_025C_1v80 {liberty fresh.lib arcs {c/A-Y combinational c/TE_B-Z three_state_disable} mis 1}]
    set errors [dict create mis {fresh_tt_025C_1v80 {{m 1.0 0 0}}} three_state_disable {fresh_tt_025C_1v80 {{d 0.2 0 0}}} \
                    combinational {fresh_tt_025C_1v80 {{c 0.1 0 0}}} zeta {fresh_tt_025C_1v80 {{z 0.3 0 0}}}]
    lmap row [::zd::report::histogram_rows $classes $errors {0.5 1 2 3 4 5}] {lindex $row 0}
} -result {combinational three_state_disable zeta mis}
test report-8.7 {a corner whose Liberty holds skew tables but has no mis entries fails} -body {
    set classes [dict create fresh_tt_025C_1v80 {liberty fresh.lib arcs {c/A-Y combinational} mis 1}]
    ::zd::report::histogram_rows $classes {combinational {fresh_tt_025C_1v80 {{c 0.1 0 0}}}} {0.5 1 2 3 4 5}
} -returnCodes error -result {Liberty 'fresh.lib' holds skew tables, but fresh_tt_025C_1v80 has no checked mis entry}
test report-8.4 {corners are ordered fresh first in the kit's order, aged after} -body {
    ::zd::report::corner_order [list $aged fresh_tt_125C_1v80 aged_balanced_tt_125C_1v80 fresh_tt_025C_1v80]
} -result [list fresh_tt_025C_1v80 fresh_tt_125C_1v80 aged_balanced_tt_125C_1v80 $aged]

test report-8.5 {the summary has a row per class and corner, with disable and mis entries from each corner's tables} -body {
    set dir [file join $root build tests report_summary]
    file delete -force $dir
    file mkdir [file join $dir models]
    file copy [file join $cases reference_small.csv] [file join $dir models reference.fresh_tt_025C_1v80.csv]
    set libraries {}
    set disables {}
    set mischecks {}
    foreach corner [list $aged fresh_tt_025C_1v80] {
        set path [file join $dir zulu_drift__$corner.lib]
        set handle [open $path w]
        puts $handle "library (\"zulu_drift__$corner\") {
    cell (\"c\") {
        pin (\"Z\") {
            direction : \"output\" ;
            timing () { related_pin : \"TE_B\" ; timing_type : \"three_state_disable\" ; }
            timing () { related_pin : \"A\" ; [expr {$corner eq $aged ? "" : "zd_mis_partner : \"B\" ;"}] }
        }
    }
}"
        close $handle
        lappend libraries $path
        set path [file join $dir disable_$corner.csv]
        set handle [open $path w]
        puts $handle "$header\nc TE_B to Z cell_fall,delay,1.5,0.01,0.0166,0.0165,[expr {$corner eq $aged ? 0.7 : -0.3}]"
        close $handle
        lappend disables $path
    }
    set path [file join $dir mis_check_fresh_tt_025C_1v80.csv]
    set handle [open $path w]
    puts $handle "$mis_header\nc A to Z with B,cell_rise,0.012,0.004,0.081,0.08,1.25"
    close $handle
    lappend mischecks $path
    set handle [open [file join $dir report.json] w]
    puts $handle [string map [list AGED $aged] {{"verdict": "PASS", "figures": {"kit_median_error_fresh_tt_025C_1v80_plain_pct": 12.0},
 "checks": {"arcs": {"status": "pass", "items": [
  {"name": "c/AGED/delay/A-Z/fall", "status": "pass", "table_ps": 103.0, "ngspice_ps": [100.0]},
  {"name": "c/fresh_tt_025C_1v80/delay/A-Z/fall", "status": "pass", "table_ps": 99.0, "ngspice_ps": [100.0]}
 ]}}}}]
    close $handle
    ::zd::report::signoff_summary [file join $dir report.json] [file join $dir models] $libraries $disables $mischecks \
        [file join $dir signoff.md] test
    set lines [split [read_text [file join $dir signoff.md]] \n]
    lrange $lines [lsearch $lines {| class *}] end-1
} -result [list \
    "| class | corner | items | <0.5 | 0.5-1 | 1-2 | 2-3 | 3-4 | 4-5 | >=5 | worst item | worst (%) |" \
    "|---|---|---|---|---|---|---|---|---|---|---|---|" \
    "| combinational | fresh_tt_025C_1v80 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | c/fresh_tt_025C_1v80/delay/A-Z/fall | 1.00 |" \
    "| combinational | $aged | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | c/$aged/delay/A-Z/fall | 3.00 |" \
    "| three_state_disable | fresh_tt_025C_1v80 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | c TE_B to Z cell_fall delay 1.5 0.01 | 0.30 |" \
    "| three_state_disable | $aged | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | c TE_B to Z cell_fall delay 1.5 0.01 | 0.70 |" \
    "| mis | fresh_tt_025C_1v80 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | c A to Z with B cell_rise 0.012 0.004 | 1.25 |"]

# KIT MEDIAN BREAKDOWN

# Hand calculation: cellx cell_fall errors are 10, 30 and 4 percent, so the
# median is 10; cellx as a whole adds 25 percent (50 against 40), giving 17.5.
test report-4.1 {per-table medians against a hand calculation} {
    set rows [::zd::report::reference_errors [file join $cases reference_small.csv]]
    list [::zd::report::median [dict get $rows "cellx cell_fall"]] \
        [::zd::report::median [concat [dict get $rows "cellx cell_fall"] [dict get $rows "cellx cell_rise"]]] \
        [::zd::report::median [dict get $rows "celly cell_rise"]]
} {10.0 17.5 50.0}
test report-4.2 {a garbled reference row fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] garbled.csv]
    set handle [open $path w]
    puts $handle "cell,arc,timing_type,table,index,own_ps,kit_ps\ncellx,A-Y,combinational,cell_fall,0 0,ninety,100"
    close $handle
} -body {
    ::zd::report::reference_errors $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {reference table row does not parse*}
test report-4.3 {a reference table with another header fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] header.csv]
    set handle [open $path w]
    puts $handle "cell,own_ps,kit_ps\ncellx,1,2"
    close $handle
} -body {
    ::zd::report::reference_errors $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*unexpected header}

# FIGURES

test report-5.1 {a figure under the column's precision is widened to three significant digits} {
    list [::zd::report::figure 0.025 1] [::zd::report::figure 0.0125 1] [::zd::report::figure 0.0999 4]
} {0.025 0.0125 0.0999}
test report-5.2 {an exponent below 1e-3, fixed point from 1e-3 up} {
    list [::zd::report::figure 0.000999 4] [::zd::report::figure 0.00105 4]
} {9.99e-04 0.00105}
test report-5.3 {an exact zero keeps the column's decimals and no sign} {
    list [::zd::report::figure 0 4] [::zd::report::figure -0.0 2 +]
} {0.0000 0.00}
test report-5.4 {signed errors, negative and positive, never -0.00} {
    list [::zd::report::figure -2.1e-10 2 +] [::zd::report::figure -0.00123 2 +] \
        [::zd::report::figure 1.5 2 +] [::zd::report::figure -3.456 2 +]
} {-2.10e-10 -0.00123 +1.50 -3.46}
test report-5.5 {large values keep the column's decimals} {
    list [::zd::report::figure 1234.5 1] [::zd::report::figure 40 1] [::zd::report::figure 123456 0]
} {1234.5 40.0 123456}
test report-5.6 {a value that is not a finite number fails, named} {
    lmap value {abc inf {}} {list [catch {::zd::report::figure $value 1} message] $message}
} {{1 {'abc' is not a finite number}} {1 {'inf' is not a finite number}} {1 {'' is not a finite number}}}

# STRESS LINES

test report-6.1 {report_stress prints 0.025 transitions a second for inv_1 at 0.0125 Hz} -setup {
    load_cell inv_1
    define_mission period_80s -duration 1h -temperature 125 -frequency {A 0.0125} -duty {A 0.5}
} -body {
    set lines [::zd::report::stress_lines inv_1 period_80s [::zd::waveform::figures inv_1 period_80s]]
    lindex $lines end
} -cleanup {
    dict unset ::zd::missions period_80s
    dict unset ::zd::cells inv_1
    dict unset ::zd::discovered inv_1
} -result {  XMP    periodic  A 0.500             0.5000          0.025  one period of 80000 ms   !A}

# CHARACTERISATION AGAINST ANOTHER RUN

proc char_result {dir rise energy} {
    set arc [dict create related_pin A pin Y timing_type combinational side {} \
                 tables [dict create cell_rise $rise rise_power $energy]]
    set path [file join $dir char fresh_tt_025C_1v80 inv_1.dict]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [dict create cell inv_1 grid {slews {0.1 1} loads {0.01 0.1}} arcs [list $arc]]
    close $handle
    return $dir
}

set movesdir [use_test_build $root report_moves]
set first [char_result [file join $movesdir a] {{0.010 0.020} {0.030 0.040}} {{-0.001 0.002} {0.004 0.010}}]
set second [char_result [file join $movesdir b] {{0.010 0.0203} {0.0299 0.040}} {{-0.0011 0.002} {0.004 0.0102}}]

test report-7.1 {the largest move of a delay table in ps, and of an energy table against its largest magnitude} -body {
    lmap row [::zd::report::char_moves $first $second fresh_tt_025C_1v80 inv_1] {
        lassign $row corner cell arc table unit worst at
        list $arc $table $unit [format %.4f $worst] $at
    }
} -result {{A-Y cell_rise ps 0.3000 {0.020 0.0203}} {A-Y rise_power % 2.0000 {0.010 0.0102}}}

test report-7.2 {the same largest moves with the runs swapped} -body {
    lmap row [::zd::report::char_moves $second $first fresh_tt_025C_1v80 inv_1] {
        format %.4f [lindex $row 5]
    }
} -result {0.3000 1.9608}

test report-7.3 {a missing result fails with its path} -body {
    ::zd::report::char_moves $first [file join $movesdir none] fresh_tt_025C_1v80 inv_1
} -returnCodes error -match glob -result {characterisation result '*none/char/fresh_tt_025C_1v80/inv_1.dict' does not exist}

test report-7.4 {a garbled result fails with its path} -body {
    set bad [file join $movesdir bad char fresh_tt_025C_1v80 inv_1.dict]
    file mkdir [file dirname $bad]
    set handle [open $bad w]
    puts $handle "cell inv_1 grid"
    close $handle
    ::zd::report::char_moves $first [file join $movesdir bad] fresh_tt_025C_1v80 inv_1
} -returnCodes error -match glob -result {characterisation result *bad/char/fresh_tt_025C_1v80/inv_1.dict is garbled}

test report-7.5 {a table of another size fails} -body {
    set third [char_result [file join $movesdir c] {{0.010 0.020}} {{-0.001 0.002} {0.004 0.010}}]
    ::zd::report::char_moves $first $third fresh_tt_025C_1v80 inv_1
} -returnCodes error -result "inv_1 at fresh_tt_025C_1v80: A-Y cell_rise has 4 entries in $first and 2 in [file join $movesdir c]"

cleanupTests
