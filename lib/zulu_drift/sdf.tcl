namespace eval ::zd::sdf {
    variable tolerance 1e-5         ;# ns per arc, 0.01 ps
    variable digits 6               ;# the default of 3 rounds every arc to 1 ps
}

proc ::zd::sdf::sdf_file {designname cornername} {
    return [file join $::zd::builddir sdf $cornername $designname.sdf]
}

# OPENSTA RUNS

# Library timing of the path, with the SDF of the design written at the same
# slew and load: dict rise/fall -> {arrival stages}, as ::zd::sta::parse.
proc ::zd::sdf::write {design stages liberty slew load sdf rundir} {
    variable digits
    file delete -force $sdf
    file mkdir [file dirname $sdf]
    set lines [list "write_sdf -digits $digits -no_timestamp {[file normalize $sdf]}"]
    set output [::zd::sta::run [::zd::sta::script $design $liberty $slew $load [join $lines \n]] $rundir]
    set timed [::zd::sta::parse $output [lindex [dict get $design inputs] 0] \
        [lindex [dict get $design outputs] 0] $stages]
    if {![file isfile $sdf] || [file size $sdf] == 0} {
        error "OpenSTA wrote no SDF at $sdf, see [file join $rundir sta.log]"
    }
    ::zd::output::record $sdf
    return $timed
}

# Timing of the path in a fresh OpenSTA with SDF read back onto the design:
# dict timed (as ::zd::sta::parse) and annotation (as annotation). Every arc
# of the path must be annotated, because OpenSTA quietly takes the delay of
# an arc that the SDF missed from the Liberty.
proc ::zd::sdf::read_back {design stages liberty slew load sdf rundir} {
    if {![file isfile $sdf]} {
        error "SDF $sdf does not exist"
    }
    set lines [list "read_sdf {[file normalize $sdf]}" \
        {puts "ZD-SDF annotation"} \
        "report_annotated_delay -cell -report_annotated -report_unannotated"]
    set output [::zd::sta::run [::zd::sta::script $design $liberty $slew $load [join $lines \n]] $rundir]
    lassign [split_annotation $output] report rest
    set annotation [annotation $report]
    set missing [unannotated $annotation $stages]
    if {[llength $missing]} {
        set verb [expr {[llength $missing] == 1 ? "is" : "are"}]
        set warning [lsearch -inline -regexp [split $output \n] {(?i)^\s*(warning|error)\M}]
        set reported [expr {$warning ne "" ? " (OpenSTA: '[string trim $warning]')" : ""}]
        error "[join $missing {, }] of the path $verb not annotated from $sdf$reported, see [file join $rundir sta.log]"
    }
    set timed [::zd::sta::parse $rest [lindex [dict get $design inputs] 0] \
        [lindex [dict get $design outputs] 0] $stages]
    return [dict create timed $timed annotation $annotation]
}

# ANNOTATION REPORT

# The report_annotated_delay lines of an OpenSTA output, from the ZD-SDF
# marker to the first path section, and the output without them.
proc ::zd::sdf::split_annotation {text} {
    set report {}
    set rest {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[string trimright $line] eq "ZD-SDF annotation"} {
            if {$found} {
                error "OpenSTA output holds two annotation reports"
            }
            set inside 1
            set found 1
            continue
        }
        if {[string match "ZD-PATH *" $line]} {
            set inside 0
        }
        if {$inside} {
            lappend report $line
        } else {
            lappend rest $line
        }
    }
    if {!$found} {
        error "OpenSTA output has no annotation report, so it is truncated or garbled"
    }
    return [list [join $report \n] [join $rest \n]]
}

# Counts and arcs of report_annotated_delay -cell -report_annotated
# -report_unannotated: dict total, annotated, unannotated (counts) and
# annotated_arcs, unannotated_arcs (lists of {from to} pins). Every line
# must be read and the lists must hold as many arcs as the counts say.
proc ::zd::sdf::annotation {text} {
    set counts {}
    set totals {}
    set list ""
    set arcs [dict create annotated {} unannotated {}]
    set headings {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[regexp -nocase {^\s*(warning|error)\M} $line]} {
            error "OpenSTA reported '[string trim $line]'"
        }
        if {$line eq "" || [regexp {^\s+Not$} $line] || [regexp {^-+$} $line]
            || [regexp {^Delay type\s+Total\s+Annotated\s+Annotated$} $line]} {
            continue
        }
        if {[regexp {^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)$} $line -> total annotated unannotated]} {
            if {[llength $counts]} {
                error "annotation report line $number: a second cell arcs row"
            }
            set counts [list $total $annotated $unannotated]
            continue
        }
        if {[regexp {^\s+(\d+)\s+(\d+)\s+(\d+)$} $line -> total annotated unannotated]} {
            if {[llength $totals]} {
                error "annotation report line $number: a second total row"
            }
            set totals [list $total $annotated $unannotated]
            continue
        }
        if {[regexp {^(Annotated|Unannotated) Arcs$} $line -> heading]} {
            set list [string tolower $heading]
            if {$list in $headings} {
                error "annotation report line $number: a second list of $list arcs"
            }
            lappend headings $list
            continue
        }
        if {[regexp {^\s*delay\s+(\S+) -> (\S+)$} $line -> from to]} {
            if {$list eq ""} {
                error "annotation report line $number: arc '$from -> $to' before any list"
            }
            dict lappend arcs $list [list $from $to]
            continue
        }
        error "annotation report line $number is not understood: '[string trim $line]'"
    }

    if {![llength $counts]} {
        error "annotation report has no cell arcs row"
    }
    if {$totals ne $counts} {
        error "annotation report totals '[join $totals]' differ from the cell arcs '[join $counts]'"
    }
    if {$headings ne {annotated unannotated}} {
        error "annotation report holds the lists '[join $headings {, }]', not the annotated and unannotated arcs"
    }
    lassign $counts total annotated unannotated
    if {$annotated + $unannotated != $total} {
        error "annotation report counts $annotated annotated and $unannotated unannotated of $total cell arcs"
    }
    foreach list {annotated unannotated} {
        set listed [llength [dict get $arcs $list]]
        if {$listed != [set $list]} {
            error "annotation report lists $listed $list arcs, its count is [set $list]"
        }
    }
    return [dict create total $total annotated $annotated unannotated $unannotated \
        annotated_arcs [dict get $arcs annotated] unannotated_arcs [dict get $arcs unannotated]]
}

# Path arcs (as "u1/A -> u1/Y") that the annotation report does not list as
# annotated, or lists as unannotated too.
proc ::zd::sdf::unannotated {annotation stages} {
    set missing {}
    foreach stage $stages {
        set instance [dict get $stage instance]
        set arc [list $instance/[dict get $stage pin] $instance/[dict get $stage outpin]]
        if {$arc ni [dict get $annotation annotated_arcs] || $arc in [dict get $annotation unannotated_arcs]} {
            lappend missing [join $arc " -> "]
        }
    }
    return $missing
}

# COMPARISON

# Delay of every stage (ns) for each input edge: its output arrival less the
# arrival at the output before it, or less 0 for the first stage.
proc ::zd::sdf::stage_delays {timed} {
    set result {}
    foreach edge {rise fall} {
        set previous 0.0
        set delays {}
        set index 1
        foreach arrival [dict get $timed $edge stages] {
            if {![string is double -strict $arrival]} {
                error "arrival '$arrival' at stage $index on the $edge input edge is not a number"
            }
            lappend delays [expr {$arrival - $previous}]
            set previous $arrival
            incr index
        }
        dict set result $edge $delays
    }
    return $result
}

# Annotated less library delay (ns) of every stage for each input edge, and
# the largest magnitude as {edge stage difference}, stages counted from 1.
proc ::zd::sdf::compare {library annotated} {
    set differences {}
    set worst {}
    foreach edge {rise fall} {
        foreach what {library annotated} {
            if {![dict exists [set $what] $edge]} {
                error "no $what delays for the $edge input edge"
            }
        }
        set reference [dict get $library $edge]
        set read [dict get $annotated $edge]
        if {[llength $reference] != [llength $read] || ![llength $reference]} {
            error "[llength $reference] library and [llength $read] annotated delays on the $edge input edge"
        }
        set list {}
        set index 1
        foreach want $reference got $read {
            foreach {what value} [list library $want annotated $got] {
                if {![string is double -strict $value]} {
                    error "$what delay '$value' of stage $index on the $edge input edge is not a number"
                }
            }
            set difference [expr {double($got) - double($want)}]
            lappend list $difference
            if {![llength $worst] || abs($difference) > abs([lindex $worst 2])} {
                set worst [list $edge $index $difference]
            }
            incr index
        }
        dict set differences $edge $list
    }
    return [dict create differences $differences worst $worst]
}

proc ::zd::sdf::within {difference} {
    variable tolerance
    return [expr {abs($difference) <= $tolerance}]
}

# CHECK

proc ::zd::sdf::check {verilog cornernames slew load} {
    variable tolerance
    ::zd::path::require_inputs check_sdf $cornernames $slew $load
    foreach cornername $cornernames {
        file delete -force [report_file $cornername]
    }
    set design [::zd::verilog::read_verilog $verilog]
    set designname [dict get $design module]

    # Liberty and path of every corner
    set plans {}
    foreach cornername $cornernames {
        ::zd::kit::corner $cornername
        set liberty [::zd::output::liberty_path $cornername]
        if {![file isfile $liberty]} {
            error "no Liberty for $cornername: $liberty does not exist"
        }
        set stages [::zd::path::trace $design [::zd::path::liberty_cells $liberty]]
        lappend plans [list $cornername $liberty $stages]
    }

    set outcome {}
    set failures {}
    foreach plan $plans {
        lassign $plan cornername liberty stages
        set sdf [sdf_file $designname $cornername]
        set rundir [file join $::zd::builddir runs sdf $designname $cornername]
        set timed [write $design $stages $liberty $slew $load $sdf [file join $rundir write]]
        set readback [read_back $design $stages $liberty $slew $load $sdf [file join $rundir read]]
        set library [stage_delays $timed]
        set annotated [stage_delays [dict get $readback timed]]
        set comparison [compare $library $annotated]
        lassign [dict get $comparison worst] worstedge worstindex worstdifference
        set pass [within $worstdifference]
        set stage [lindex $stages $worstindex-1]
        set verdict [format "%s %s: %s, worst |difference| %.3f ps at %s %s -> %s on the %s input edge, bound %g ps" \
            $designname $cornername [expr {$pass ? "pass" : "FAIL"}] [expr {1e3 * abs($worstdifference)}] \
            [dict get $stage instance] [dict get $stage pin] [dict get $stage outpin] $worstedge [expr {1e3 * $tolerance}]]
        puts $verdict
        WriteReport $cornername $design $stages $liberty $sdf $slew $load $library $annotated \
            $comparison [dict get $readback annotation] $verdict
        if {!$pass} {
            lappend failures $verdict
        }
        dict set outcome $cornername [dict create sdf $sdf library $library annotated $annotated \
            differences [dict get $comparison differences] worst [dict get $comparison worst] \
            annotation [dict remove [dict get $readback annotation] annotated_arcs unannotated_arcs] pass $pass]
    }
    if {[llength $failures]} {
        error "SDF check failed:\n[join $failures \n]"
    }
    return $outcome
}

proc ::zd::sdf::report_file {cornername} {
    return [file join $::zd::builddir reports sdf_$cornername.txt]
}

proc ::zd::sdf::WriteReport {cornername design stages liberty sdf slew load library annotated comparison annotation verdict} {
    set designname [dict get $design module]
    set lines [list "SDF check of $designname ([dict get $design file]) at $cornername" \
        "run: [::zd::report::run_label "check_sdf [dict get $design file] -corner $cornername"]" \
        "Liberty: [::zd::report::relative $liberty]" \
        "SDF: [::zd::report::relative $sdf]" \
        "input slew $slew ns, output load $load pF, [llength $stages] stages"]
    set format "%-10s %-26s %-12s %-6s %12s %12s %12s"
    foreach edge {rise fall} {
        lappend lines "" "${edge} input" \
            [format $format instance cell arc output "library (ps)" "SDF (ps)" "diff (ps)"]
        foreach stage $stages outedge [::zd::path::edges $stages $edge] \
                want [dict get $library $edge] got [dict get $annotated $edge] \
                difference [dict get $comparison differences $edge] {
            lappend lines [format $format [dict get $stage instance] [dict get $stage cell] \
                "[dict get $stage pin] -> [dict get $stage outpin]" $outedge [format %.3f [expr {1e3 * $want}]] \
                [format %.3f [expr {1e3 * $got}]] [format %+.3f [expr {round(1e6 * $difference) / 1e3}]]]
        }
    }
    lappend lines "" [format "annotated cell arcs: %d of %d (%d not annotated), path arcs: %d of %d" \
        [dict get $annotation annotated] [dict get $annotation total] [dict get $annotation unannotated] \
        [llength $stages] [llength $stages]] "" $verdict
    ::zd::report::WriteLines [report_file $cornername] $lines
}
