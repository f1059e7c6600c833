set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

# TWO-STAGE PATH

# OpenSTA output of sta/path.tcl for u1 (inv_1) driving u2 (nand3_1, A) from
# in to out, with the 25C sample Liberty, 0.1 ns slew and 5 fF load.
set stages {
    {instance u1 cell sky130_fd_sc_hd__inv_1 pin A outpin Y net n1 sense negative_unate}
    {instance u2 cell sky130_fd_sc_hd__nand3_1 pin A outpin Y net out sense negative_unate}
}
set report [read_text [file join $root tests cases sta_two.out]]

proc parse_report {text} {
    return [::zd::sta::parse $text in out $::stages]
}

# First occurrence of OLD replaced by NEW.
proc change {text old new} {
    set start [string first $old $text]
    if {$start < 0} {
        error "'$old' is not in the report"
    }
    return [string replace $text $start [expr {$start + [string length $old] - 1}] $new]
}

# GOOD REPORT

# The figures are those the text parser read from report_checks -digits 6 of
# the same design and Liberty.
test sta-1.1 {a complete report gives both arrivals and the stage times} -body {
    set parsed [parse_report $report]
    list [dict get $parsed rise arrival] [dict get $parsed rise stages] \
         [dict get $parsed fall arrival] [dict get $parsed fall stages]
} -result {0.08533 {0.036186 0.085330} 0.117054 {0.051073 0.117054}}

# TRUNCATED OR GARBLED

test sta-2.1 {empty output fails} -body {
    parse_report ""
} -returnCodes error -match glob -result {OpenSTA output holds the sections '', *truncated or garbled}

test sta-2.2 {output cut before the fall path fails} -body {
    parse_report [string range $report 0 [string first "ZD-PATH fall checks" $report]-1]
} -returnCodes error -match glob -result {OpenSTA output holds the sections 'rise checks, rise points', *}

test sta-2.3 {garbled JSON fails} -body {
    parse_report [change $report {"checks": [} {"checks": [[}]
} -returnCodes error -match glob -result {OpenSTA rise checks are not JSON: unexpected token *}

test sta-2.4 {a path search that found nothing fails} -body {
    set first [string first "ZD-PATH fall checks" $report]
    set last [string first "ZD-PATH fall points" $report]
    parse_report [string replace $report $first $last-1 "ZD-PATH fall checks\n{\"checks\": \[\n\]\n}\n"]
} -returnCodes error -result {OpenSTA fall checks hold 0 paths, not one}

test sta-2.5 {text after the JSON fails} -body {
    parse_report [change $report "ZD-PATH rise points" "Path ends here.\nZD-PATH rise points"]
} -returnCodes error -result {OpenSTA rise checks are not one JSON value}

test sta-2.6 {a missing key fails} -body {
    parse_report [change $report {"path_type": "max",} ""]
} -returnCodes error -result {OpenSTA rise checks have no 'path_type'}

test sta-2.7 {an OpenSTA warning fails} -body {
    parse_report "Warning 201: two.v line 5, instance u1 port D not found.\n$report"
} -returnCodes error -result {OpenSTA reported 'Warning 201: two.v line 5, instance u1 port D not found.'}

test sta-2.8 {an OpenSTA error fails} -body {
    parse_report "$report\nError: cannot read file missing.lib."
} -returnCodes error -result {OpenSTA reported 'Error: cannot read file missing.lib.'}

# WRONG PATH

test sta-3.1 {a wrong startpoint fails} -body {
    parse_report [change $report {"startpoint": "in"} {"startpoint": "n1"}]
} -returnCodes error -result {OpenSTA rise checks have the startpoint 'n1', not 'in'}

test sta-3.2 {a wrong endpoint fails} -body {
    parse_report [change $report {"endpoint": "out"} {"endpoint": "n1"}]
} -returnCodes error -result {OpenSTA rise checks have the endpoint 'n1', not 'out'}

test sta-3.3 {a missing stage row fails} -body {
    regsub {\n    \{[^{}]*"pin": "u1/Y",[^{}]*\},} $report "" cut
    parse_report $cut
} -returnCodes error -result {OpenSTA rise checks have 5 path rows, the path has 6}

test sta-3.4 {a swapped edge at a stage fails} -body {
    parse_report [change $report {"pin": "u1/Y", "edge": "v"} {"pin": "u1/Y", "edge": "^"}]
} -returnCodes error -result {OpenSTA rise points have '^ u1/Y' where the path has 'v u1/Y'}

test sta-3.5 {an arrival other than the last row fails} -body {
    parse_report [change $report "\], \"arrival\": 0.085330" "\], \"arrival\": 0.095330"]
} -returnCodes error -result {OpenSTA rise points arrival 0.095330 ns differs from the last row at 0.085330 ns}

test sta-3.6 {JSON times that disagree with the points fail} -body {
    parse_report [change $report {"arrival": 8.533e-11} {"arrival": 8.733e-11}]
} -returnCodes error -result {OpenSTA rise checks have 8.733e-11 s at u2/Y where the points have 0.085330 ns}

# ONE EDGE

# Sections of the report for the edges given, in that order, and the end.
proc sections {edges} {
    set text ""
    foreach edge $edges {
        set first [string first "ZD-PATH $edge checks" $::report]
        set last [string first "ZD-PATH [expr {$edge eq "rise" ? "fall checks" : "end"}]" $::report]
        append text [string range $::report $first $last-1]
    }
    return "${text}ZD-PATH end\n"
}

test sta-4.1 {one edge's sections are taken alone, for either edge} -body {
    set rise [::zd::sta::parse [sections rise] in out $stages rise]
    set fall [::zd::sta::parse [sections fall] in out $stages fall]
    list [dict keys $rise] [dict get $rise rise arrival] [dict keys $fall] [dict get $fall fall arrival]
} -result {rise 0.08533 fall 0.117054}

test sta-4.2 {the other edge's sections are refused} -body {
    ::zd::sta::parse [sections fall] in out $stages rise
} -returnCodes error -result {OpenSTA output holds the sections 'fall checks, fall points, end', not the checks and points of rise and the end, so it is truncated or garbled}

test sta-4.3 {both edges' sections are refused where one is expected, in either order} -body {
    list [catch {::zd::sta::parse [sections {rise fall}] in out $stages fall} one] $one \
         [catch {::zd::sta::parse [sections {fall rise}] in out $stages rise} two] $two
} -result {1 {OpenSTA output holds the sections 'rise checks, rise points, fall checks, fall points, end', not the checks and points of fall and the end, so it is truncated or garbled} 1 {OpenSTA output holds the sections 'fall checks, fall points, rise checks, rise points, end', not the checks and points of rise and the end, so it is truncated or garbled}}

test sta-4.4 {an edge's missing points are refused} -body {
    set text [sections rise]
    ::zd::sta::parse [string range $text 0 [string first "ZD-PATH rise points" $text]-1]ZD-PATH\ end\n in out $stages rise
} -returnCodes error -result {OpenSTA output holds the sections 'rise checks, end', not the checks and points of rise and the end, so it is truncated or garbled}

test sta-4.5 {an edge list other than rise and fall is refused} -body {
    list [catch {::zd::sta::parse [sections rise] in out $stages {}} one] $one \
         [catch {::zd::sta::parse [sections rise] in out $stages {rise rise}} two] $two \
         [catch {::zd::sta::parse [sections rise] in out $stages up} three] $three
} -result {1 {'' is not a list of distinct rise and fall edges} 1 {'rise rise' is not a list of distinct rise and fall edges} 1 {'up' is not a list of distinct rise and fall edges}}

cleanupTests
