# The sign-off report's summary of signoff's report, by the helpers of
# report.tcl.

# SIGN-OFF REPORT SUMMARY

proc ::zd::report::median {values} {
    if {![llength $values]} {
        error "median of no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Counts of VALUES (percent) in the bins below each edge, and past the last.
proc ::zd::report::histogram {values edges} {
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        set bin [llength $edges]
        set index 0
        foreach edge $edges {
            if {$value < $edge} {
                set bin $index
                break
            }
            incr index
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

proc ::zd::report::read_json {path} {
    package require json
    set text [::zd::read_text $path "sign-off report"]
    if {[catch {::json::json2dict $text} report]} {
        error "sign-off report '$path' is not JSON: $report"
    }
    foreach key {verdict checks figures} {
        if {![dict exists $report $key]} {
            error "sign-off report '$path' has no '$key'"
        }
    }
    return $report
}

# Timing types of the arcs of each Liberty file, by the corner that its
# library name zulu_drift__CORNER gives: CORNER -> {liberty PATH arcs ARCS
# mis 0|1}. ARCS is keyed as sign-off names an arc, CELL/RELATED-PIN with
# @WHEN where the arc has a when. An enable and a disable arc of the same
# side state share a key. mis is 1 where a timing group holds skew tables.
proc ::zd::report::arc_classes {paths} {
    if {![llength $paths]} {
        error "no Liberty file to take the arc classes from"
    }
    set result {}
    foreach path $paths {
        set library [lindex [::zd::kit::read_liberty $path] 1]
        set name [lindex $library 2 0]
        if {![regexp {^zulu_drift__(.+)$} $name -> corner] || $corner ni [::zd::kit::corner_names]} {
            error "Liberty '$path' is library '$name', which names no declared corner"
        }
        if {[dict exists $result $corner]} {
            error "Liberty files '[dict get $result $corner liberty]' and '$path' are both of $corner"
        }
        set classes {}
        set skewed 0
        foreach cell [::zd::kit::find_groups [lindex $library 3] cell] {
            foreach pin [::zd::kit::find_groups [lindex $cell 3] pin] {
                foreach timing [::zd::kit::find_groups [lindex $pin 3] timing] {
                    set statements [lindex $timing 3]
                    foreach statement $statements {
                        if {[lindex $statement 0] eq "attr" && [string match zd_mis_* [lindex $statement 1]]} {
                            set skewed 1
                        }
                    }
                    set type combinational
                    catch {set type [::zd::kit::attribute $statements timing_type]}
                    set when ""
                    catch {set when [::zd::kit::attribute $statements when]}
                    set key "[lindex $cell 2 0]/[::zd::kit::attribute $statements related_pin]-[lindex $pin 2 0]"
                    if {$when ne ""} {
                        append key @$when
                    }
                    if {![dict exists $classes $key] || $type ni [dict get $classes $key]} {
                        dict lappend classes $key $type
                    }
                }
            }
        }
        dict set result $corner [dict create liberty $path arcs $classes mis $skewed]
    }
    return $result
}

# Arc classes that one corner's Liberty holds.
proc ::zd::report::corner_types {classes corner} {
    return [lsort -unique [concat {*}[dict values [dict get $classes $corner arcs]]]]
}

proc ::zd::report::AddItem {resultvar class corner item} {
    upvar 1 $resultvar result
    set items {}
    if {[dict exists $result $class $corner]} {
        set items [dict get $result $class $corner]
    }
    lappend items $item
    dict set result $class $corner $items
}

# Relative errors (%) of the delay and slew items of the arcs check, by arc
# class and corner, each item checked against its own corner's Liberty. An
# item with several ngspice values is taken against the slowest. An enable
# delay is negative where a slow TE_B ramp lets Z cross 50% before TE_B
# does, so the error is taken relative to the run's magnitude, and its
# sign says whether the table lies above or below the run.
proc ::zd::report::arc_errors {report classes} {
    if {![dict exists $report checks arcs items]} {
        error "sign-off report has no arcs items"
    }
    set result {}
    foreach item [dict get $report checks arcs items] {
        set name [dict get $item name]
        if {![regexp {^([^/]+)/([^/]+)/(delay|slew)/([^/]+)/(rise|fall)(/between|/bend[0-9]+)?$} $name -> cell corner kind arc edge where]} {
            continue
        }
        if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps]} {
            error "arcs item '$name' has no table_ps or ngspice_ps"
        }
        if {![dict exists $classes $corner]} {
            error "arcs item '$name' is of $corner, whose Liberty is not given"
        }
        if {![dict exists $classes $corner arcs $cell/$arc]} {
            error "arcs item '$name' names an arc that the Liberty of $corner does not hold"
        }
        # sign-off does not simulate disable arcs
        set types [lsearch -all -inline -not -exact [dict get $classes $corner arcs $cell/$arc] three_state_disable]
        if {[llength $types] != 1} {
            error "arcs item '$name' names [llength $types] simulated arc types ([join $types {, }])"
        }
        set reference [tcl::mathfunc::max {*}[dict get $item ngspice_ps]]
        if {$reference == 0} {
            error "arcs item '$name' has an ngspice value of zero"
        }
        set error [expr {100.0 * ([dict get $item table_ps] - $reference) / abs($reference)}]
        AddItem result [lindex $types 0] $corner [list $name $error [dict get $item table_ps] $reference]
    }
    if {![llength $result]} {
        error "sign-off report has no delay or slew items"
    }
    return $result
}

# Rows of a CSV file with the expected header, each split into its fields.
proc ::zd::report::ReadTable {path header description} {
    set lines [split [string trim [::zd::read_text $path $description]] \n]
    if {[lindex $lines 0] ne $header} {
        error "$description '$path' has an unexpected header"
    }
    set count [llength [split $header ,]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != $count} {
            error "$description row does not parse: '$line'"
        }
        lappend rows $fields
    }
    return $rows
}

# Relative errors (%) of the disable check's entries by corner, from its
# CSV files disable_CORNER.csv. The corner's Liberty must be given and hold
# disable arcs.
proc ::zd::report::disable_errors {paths classes} {
    set result {}
    set tables {}
    foreach path $paths {
        if {![regexp {^disable_(.+)\.csv$} [file tail $path] -> corner] || $corner ni [::zd::kit::corner_names]} {
            error "disable check table '$path' names no declared corner"
        }
        if {[dict exists $tables $corner]} {
            error "disable check tables '[dict get $tables $corner]' and '$path' are both of $corner"
        }
        dict set tables $corner $path
        if {![dict exists $classes $corner]} {
            error "disable check table '$path' is of $corner, whose Liberty is not given"
        }
        if {"three_state_disable" ni [corner_types $classes $corner]} {
            error "disable check table '$path' is of $corner, whose Liberty '[dict get $classes $corner liberty]' holds no three_state_disable arc"
        }
        set items {}
        foreach fields [ReadTable $path arc,figure,slew_ns,load_pf,liberty_ns,simulated_ns,error_pct "disable check table"] {
            lassign $fields arc figure slew load table simulated error
            if {![string is double -strict $error]} {
                error "disable check table row does not parse: '[join $fields ,]'"
            }
            lappend items [list "$arc $figure $slew $load" $error $table $simulated]
        }
        if {![llength $items]} {
            error "disable check table '$path' holds no entry"
        }
        dict set result $corner $items
    }
    return $result
}

# Relative errors (%) of the skew table check's entries by corner, from its
# CSV files mis_check_CORNER.csv. The corner's Liberty must be given and
# hold skew tables.
proc ::zd::report::mis_errors {paths classes} {
    set result {}
    set tables {}
    foreach path $paths {
        if {![regexp {^mis_check_(.+)\.csv$} [file tail $path] -> corner] || $corner ni [::zd::kit::corner_names]} {
            error "skew table check table '$path' names no declared corner"
        }
        if {[dict exists $tables $corner]} {
            error "skew table check tables '[dict get $tables $corner]' and '$path' are both of $corner"
        }
        dict set tables $corner $path
        if {![dict exists $classes $corner]} {
            error "skew table check table '$path' is of $corner, whose Liberty is not given"
        }
        if {![Skewed $classes $corner]} {
            error "skew table check table '$path' is of $corner, whose Liberty '[dict get $classes $corner liberty]' holds no skew table"
        }
        set items {}
        foreach fields [ReadTable $path arc,figure,skew_ns,load_pf,liberty_ns,simulated_ns,error_pct "skew table check table"] {
            lassign $fields arc figure skew load table simulated error
            if {![string is double -strict $error]} {
                error "skew table check table row does not parse: '[join $fields ,]'"
            }
            lappend items [list "$arc $figure $skew $load" $error $table $simulated]
        }
        if {![llength $items]} {
            error "skew table check table '$path' holds no entry"
        }
        dict set result $corner $items
    }
    return $result
}

proc ::zd::report::Skewed {classes corner} {
    return [expr {[dict exists $classes $corner mis] && [dict get $classes $corner mis]}]
}

# Declared corners of the list, fresh ones first in the kit's order and aged
# ones after.
proc ::zd::report::corner_order {cornernames} {
    set fresh {}
    set aged {}
    foreach cornername [::zd::kit::corner_names] {
        if {$cornername ni $cornernames} {
            continue
        }
        if {[dict get [::zd::kit::corner $cornername] state] eq "fresh"} {
            lappend fresh $cornername
        } else {
            lappend aged $cornername
        }
    }
    return [concat $fresh $aged]
}

# Histogram rows {class corner items counts worst-item worst-magnitude} of
# the errors, one for each class and corner, with the mis class last. Every
# class that a corner's Liberty holds must have entries at that corner, and
# so must skew tables.
proc ::zd::report::histogram_rows {classes errors edges} {
    dict for {corner entry} $classes {
        set types [corner_types $classes $corner]
        if {![llength $types]} {
            error "Liberty '[dict get $entry liberty]' of $corner holds no timing arc"
        }
        foreach class $types {
            if {![dict exists $errors $class $corner]} {
                error "Liberty '[dict get $entry liberty]' holds $class arcs, but $corner has no checked entry of that class"
            }
        }
        if {[Skewed $classes $corner] && ![dict exists $errors mis $corner]} {
            error "Liberty '[dict get $entry liberty]' holds skew tables, but $corner has no checked mis entry"
        }
    }
    set order {}
    foreach class [concat {combinational three_state_enable three_state_disable} [lsort [dict keys [dict remove $errors mis]]] mis] {
        if {[dict exists $errors $class] && $class ni $order} {
            lappend order $class
        }
    }
    set rows {}
    foreach class $order {
        foreach corner [corner_order [dict keys $classes]] {
            if {![dict exists $errors $class $corner]} {
                continue
            }
            set items [dict get $errors $class $corner]
            set magnitudes [lmap item $items {expr {abs([lindex $item 1])}}]
            set worst {}
            foreach item $items magnitude $magnitudes {
                if {![llength $worst] || $magnitude > [lindex $worst 1]} {
                    set worst [list [lindex $item 0] $magnitude]
                }
            }
            lappend rows [list $class $corner [llength $items] [histogram $magnitudes $edges] {*}$worst]
        }
    }
    return $rows
}

# Reference rows of one corner: cell -> list of relative errors (%).
proc ::zd::report::reference_errors {path} {
    set result {}
    foreach fields [ReadTable $path cell,arc,timing_type,table,index,own_ps,kit_ps "reference table"] {
        lassign $fields cell arc type table index own kit
        if {![string is double -strict $own] || ![string is double -strict $kit] || $kit == 0} {
            error "reference table row does not parse: '[join $fields ,]'"
        }
        dict lappend result "$cell $table" [expr {100.0 * abs($own - $kit) / abs($kit)}]
    }
    return $result
}

proc ::zd::report::signoff_summary {jsonpath referencedir libraries disables mischecks path command} {
    set report [read_json $jsonpath]
    set classes [arc_classes $libraries]
    set lines [list "# Sign-off summary" "" \
        "Generated by flows/signoff_report.tcl from [relative $jsonpath] of [run_label $command]." \
        "" "Verdict: [dict get $report verdict]" "" \
        "| check | status | items |" "|---|---|---|"]
    dict for {check body} [dict get $report checks] {
        set items [expr {[dict exists $body items] ? [llength [dict get $body items]] : 0}]
        lappend lines "| $check | [dict get $body status] | $items |"
    }

    lappend lines "" "## Kit median" "" \
        "Median error of delays and slews against the kit's tt_025C_1v80 tables (plain netlists, bound 25%)." "" \
        "| scope | median error (%) | entries |" "|---|---|---|"
    set figure kit_median_error_fresh_tt_025C_1v80_plain_pct
    if {![dict exists $report figures $figure]} {
        error "sign-off report has no $figure"
    }
    set rows [reference_errors [file join $referencedir reference.fresh_tt_025C_1v80.csv]]
    set all {}
    dict for {key values} $rows {
        lappend all {*}$values
    }
    lappend lines [format "| all cells (sign-off figure) | %s | %d |" [figure [dict get $report figures $figure] 2] [llength $all]]
    set percell {}
    dict for {key values} $rows {
        dict lappend percell [lindex $key 0] {*}$values
    }
    foreach cell [lsort [dict keys $percell]] {
        set values [dict get $percell $cell]
        lappend lines [format "| %s | %s | %d |" $cell [figure [median $values] 2] [llength $values]]
    }
    foreach key [lsort [dict keys $rows]] {
        set values [dict get $rows $key]
        lappend lines [format "| %s | %s | %d |" $key [figure [median $values] 2] [llength $values]]
    }

    set edges {0.5 1 2 3 4 5}
    lappend lines "" "## Error histogram per arc class and corner" "" \
        "Combinational and three_state_enable entries are the delay and slew items of sign-off's arcs check, on grid points, between them and at bends, against its own ngspice runs." \
        "Sign-off does not simulate three_state_disable arcs, so their entries come from the project's disable check (reports/disable.txt), on grid points and between them." \
        "The mis entries come from the project's skew table check (reports/mis_check.txt), which compares the interpolated ratio times the single-input table delay with two-input ngspice runs off the grid in skew and load." \
        "Each class has a row for every corner whose Liberty holds it, fresh corners first and aged corners after." \
        "Errors are in percent of the ngspice value." "" \
        "| class | corner | items | <0.5 | 0.5-1 | 1-2 | 2-3 | 3-4 | 4-5 | >=5 | worst item | worst (%) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set errors [arc_errors $report $classes]
    dict for {corner items} [disable_errors $disables $classes] {
        dict set errors three_state_disable $corner $items
    }
    dict for {corner items} [mis_errors $mischecks $classes] {
        dict set errors mis $corner $items
    }
    foreach row [histogram_rows $classes $errors $edges] {
        lassign $row class corner count counts worstitem worst
        lappend lines [format "| %s | %s | %d | %s | %s | %s |" $class $corner $count \
            [join $counts " | "] $worstitem [figure $worst 2]]
    }
    WriteLines $path $lines
}
