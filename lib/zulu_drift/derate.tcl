namespace eval ::zd::derate {
    variable ratio_floor_ps 10.0    ;# ratio only from this fresh value up
    variable bound 0.05             ;# relative, or the floor below
    variable floor 0.002            ;# ns
    variable points_per_arc 3
    variable seed 18
    variable margin 0.1             ;# share of an interval kept clear of its grid points
    variable fresh_tolerance_ps 0.001
    variable header cell,related_pin,pin,timing_type,when,table,slew_ns,load_pf,fresh_ps,ageing_ps,ratio
    variable tables {cell_rise rise_transition cell_fall fall_transition}
}

proc ::zd::derate::path_of {liberty} {
    return "[file rootname $liberty].derate.csv"
}

# Fresh corner of an aged one: the same process, voltage and temperature.
proc ::zd::derate::fresh_corner {corner} {
    set fresh [::zd::kit::corner_label [dict replace $corner mission ""]]
    ::zd::kit::corner $fresh
    return $fresh
}

proc ::zd::derate::arc_key {libcell arc} {
    return [list $libcell [dict get $arc related_pin] [dict get $arc pin] [dict get $arc timing_type] [dict get $arc when]]
}

# ROWS

# Ratio of an entry as written: only where the fresh value, rounded as the
# file gives it, is at least ratio_floor_ps.
proc ::zd::derate::ratio {fresh_ps ageing_ps} {
    variable ratio_floor_ps
    foreach value [list $fresh_ps $ageing_ps] {
        if {![string is double -strict $value]} {
            error "derate value '$value' is not a number"
        }
    }
    if {$fresh_ps < $ratio_floor_ps} {
        return ""
    }
    return [format %.6f [expr {($fresh_ps + $ageing_ps) / $fresh_ps}]]
}

# Rows of one cell, from its fresh and aged results on the same grid. Both
# values are taken as the Liberty files print them, so the fresh table plus
# the ageing gives the aged table.
proc ::zd::derate::rows {fresh aged} {
    variable tables
    set cellname [dict get $aged cell]
    set libcell [dict get $::zd::cells $cellname libcell]
    if {[dict get $fresh grid] ne [dict get $aged grid]} {
        error "$cellname is characterised on different grids at [dict get $fresh corner] and [dict get $aged corner]"
    }
    set freshtables {}
    foreach arc [dict get $fresh arcs] {
        dict set freshtables [arc_key $libcell $arc] [dict get $arc tables]
    }
    set grid [dict get $aged grid]
    set rows {}
    foreach arc [dict get $aged arcs] {
        set key [arc_key $libcell $arc]
        if {![dict exists $freshtables $key]} {
            error "$cellname arc [::zd::char::arc_name $arc] is characterised at [dict get $aged corner] but not at [dict get $fresh corner]"
        }
        foreach table [::zd::char::table_keys $arc] {
            if {$table ni $tables} {
                continue
            }
            set agedrows [dict get $arc tables $table]
            set freshrows [dict get $freshtables $key $table]
            foreach slew [dict get $grid slews] agedrow $agedrows freshrow $freshrows {
                foreach load [dict get $grid loads] agedvalue $agedrow freshvalue $freshrow {
                    set freshps [format %.4f [expr {[::zd::liberty::number $freshvalue] * 1000.0}]]
                    set ageingps [format %.4f [expr {([::zd::liberty::number $agedvalue] - [::zd::liberty::number $freshvalue]) * 1000.0}]]
                    lappend rows [join [list {*}$key $table [::zd::liberty::number $slew] [::zd::liberty::number $load] \
                                            $freshps $ageingps [ratio $freshps $ageingps]] ,]
                }
            }
        }
    }
    return $rows
}

# Text of the table beside an aged Liberty file.
proc ::zd::derate::text {liberty cornername results fresh command} {
    variable header
    set corner [::zd::kit::corner $cornername]
    set engines {}
    set rows {}
    foreach result $results {
        set cellname [dict get $result cell]
        dict lappend engines [dict get $result ageing engine] $cellname
        if {![dict exists $fresh $cellname]} {
            error "$cellname has no characterisation at [fresh_corner $corner], which its ageing table is taken against"
        }
        lappend rows {*}[rows [dict get $fresh $cellname] $result]
    }
    set names {psb "phase-space engine" fst "full switching-trap engine"}
    set parts [lmap {engine cells} $engines {format "%s (%s) for %s" $engine [dict get $names $engine] [join $cells {, }]}]
    set lines [list "# per-arc ageing table of [file tail $liberty], written beside it by write_liberty" \
        "# mission: [dict get $corner mission]" \
        "# engine: [join $parts {; }]" \
        "# run: [::zd::report::run_label $command]" \
        "# fresh: [fresh_corner $corner], both corners simulated by ngspice at [::zd::liberty::number [dict get $corner temp]] C" \
        "# The trap map is synthetic, not measured data." \
        "# ageing_ps is the aged minus the fresh table value. ratio is aged over fresh, given only where fresh_ps is at least 10 ps." \
        $header {*}$rows "# end, [llength $rows] entries"]
    return "[join $lines \n]\n"
}

# The ageing table beside an aged Liberty file, or an error before either is
# written.
proc ::zd::derate::text_for {liberty cornername results command} {
    set fresh [fresh_results $cornername [lmap result $results {dict get $result cell}]]
    return [text $liberty $cornername $results $fresh $command]
}

proc ::zd::derate::write {liberty cornername text} {
    return [::zd::output::write [path_of $liberty] $text $cornername]
}

# Fresh results of the cells of an aged corner, from this run or from disk.
proc ::zd::derate::fresh_results {cornername cellnames} {
    set freshname [fresh_corner [::zd::kit::corner $cornername]]
    set result {}
    foreach cellname $cellnames {
        if {[dict exists $::zd::characterised $freshname $cellname]} {
            dict set result $cellname [dict get $::zd::characterised $freshname $cellname]
        } elseif {[file isfile [::zd::char::result_path $freshname $cellname]]} {
            dict set result $cellname [::zd::char::load $freshname $cellname]
        }
    }
    return $result
}

# READING

# Entries of a table file: dict arc key -> table -> {slews loads fresh ageing
# ratio}, with fresh and ageing in ps and an empty ratio where none is given.
# Any line that does not parse, a header other than the file's, a missing end
# line or a table with a hole fails, naming the file and line.
proc ::zd::derate::read {path} {
    variable header
    variable tables
    set lines [split [::zd::read_text $path "ageing table"] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set meta {}
    set number 0
    set seenheader 0
    set ended 0
    set count 0
    set entries {}
    foreach line $lines {
        incr number
        set where "ageing table $path line $number"
        if {$ended} {
            error "$where: text after the end line"
        }
        if {[string match "#*" $line]} {
            if {[regexp {^# end, ([0-9]+) entries$} $line -> total]} {
                if {$total != $count} {
                    error "$where: the end line counts $total entries, the file holds $count"
                }
                set ended 1
            } elseif {[regexp {^# (mission|engine|run|fresh): (.+)$} $line -> key value]} {
                dict set meta $key $value
            }
            continue
        }
        if {!$seenheader} {
            if {$line ne $header} {
                error "$where: '$line' is not the header '$header'"
            }
            set seenheader 1
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 11} {
            error "$where: [llength $fields] fields, not 11"
        }
        lassign $fields libcell related pin type when table slew load fresh ageing ratio
        if {$table ni $tables} {
            error "$where: '$table' is not a delay or transition table"
        }
        foreach name {slew load fresh ageing} {
            if {![string is double -strict [set $name]]} {
                error "$where: $name '[set $name]' is not a number"
            }
        }
        if {$ratio ne "" && ![string is double -strict $ratio]} {
            error "$where: ratio '$ratio' is not a number"
        }
        set expected [ratio $fresh $ageing]
        if {($expected eq "") != ($ratio eq "")} {
            error "$where: fresh $fresh ps [expr {$ratio eq "" ? "needs a ratio" : "must have no ratio"}]"
        }
        if {$ratio ne "" && abs($ratio - $expected) > 2e-6} {
            error "$where: ratio $ratio is not (fresh + ageing) / fresh = $expected"
        }
        set key [list $libcell $related $pin $type $when]
        dict set entries $key $table [list $slew $load] [list $fresh $ageing $ratio $number]
        incr count
    }
    if {!$seenheader} {
        error "ageing table $path has no header line"
    }
    if {!$ended} {
        error "ageing table $path has no end line after line $number, so it is cut short"
    }
    foreach key {mission engine run fresh} {
        if {![dict exists $meta $key]} {
            error "ageing table $path does not name its $key"
        }
    }
    return [dict create meta $meta arcs [Tables $path $entries]]
}

# Full tables from the entries of each arc and table.
proc ::zd::derate::Tables {path entries} {
    set result {}
    dict for {key arctables} $entries {
        dict for {table points} $arctables {
            set slews [lsort -real -unique [lmap point [dict keys $points] {lindex $point 0}]]
            set loads [lsort -real -unique [lmap point [dict keys $points] {lindex $point 1}]]
            if {[llength $slews] < 2 || [llength $loads] < 2} {
                error "ageing table $path: [join $key { }] $table has [llength $slews] slews and [llength $loads] loads, not a two-axis table"
            }
            set columns {fresh {} ageing {} ratio {}}
            foreach slew $slews {
                set rows {fresh {} ageing {} ratio {}}
                foreach load $loads {
                    if {![dict exists $points [list $slew $load]]} {
                        error "ageing table $path: [join $key { }] $table has no entry at slew $slew ns, load $load pF"
                    }
                    foreach name {fresh ageing ratio} value [lrange [dict get $points [list $slew $load]] 0 2] {
                        dict lappend rows $name $value
                    }
                }
                dict for {name row} $rows {
                    dict lappend columns $name $row
                }
            }
            dict set result $key $table [dict merge [dict create slews $slews loads $loads] $columns]
        }
    }
    return $result
}

proc ::zd::derate::SameAxis {one other} {
    if {[llength $one] != [llength $other]} {
        return 0
    }
    foreach a $one b $other {
        if {abs($a - $b) > 1e-9 * max(abs($a), abs($b))} {
            return 0
        }
    }
    return 1
}

# Delay and transition tables of every timing group of the library group read from PATH: dict
# arc key -> table -> {slews loads values}, values in ns.
proc ::zd::derate::liberty_tables {path group} {
    variable tables
    set library [lindex $group 3]
    set result {}
    foreach cell [::zd::kit::find_groups $library cell] {
        set cellname [lindex $cell 2 0]
        foreach pin [::zd::kit::find_groups [lindex $cell 3] pin] {
            foreach timing [::zd::kit::find_groups [lindex $pin 3] timing] {
                set statements [lindex $timing 3]
                set when ""
                catch {set when [::zd::kit::attribute $statements when]}
                set key [list $cellname [::zd::kit::attribute $statements related_pin] [lindex $pin 2 0] \
                             [::zd::kit::attribute $statements timing_type] $when]
                if {[dict exists $result $key]} {
                    error "$path: cell $cellname has two timing groups [join $key { }]"
                }
                foreach table $tables {
                    set found [::zd::kit::find_groups $statements $table]
                    if {![llength $found]} {
                        continue
                    }
                    lassign [::zd::kit::table_data [lindex $found 0]] slews loads values
                    dict set result $key $table [dict create slews $slews loads $loads values $values]
                }
            }
        }
    }
    return $result
}

# PLAYBACK

# Fresh table value plus the interpolated ageing (ns) at one point.
proc ::zd::derate::predicted {fresh ageing slew load} {
    set base [::zd::table::bilinear [dict get $fresh slews] [dict get $fresh loads] [dict get $fresh values] $slew $load]
    set change [::zd::table::bilinear [dict get $ageing slews] [dict get $ageing loads] [dict get $ageing ageing] $slew $load]
    return [expr {$base + $change / 1000.0}]
}

# Relative error against the simulation and whether it lies within 5% or
# 2 ps. The floor serves delays near zero, which slow inputs into light
# loads give.
proc ::zd::derate::compare {predicted simulated} {
    variable bound
    variable floor
    foreach value [list $predicted $simulated] {
        if {![Finite $value]} {
            error "derate playback value '$value' is not a number"
        }
    }
    set difference [expr {$predicted - $simulated}]
    set relative [expr {$simulated == 0 ? Inf : $difference / abs($simulated)}]
    return [list $difference $relative [expr {abs($difference) <= max($bound * abs($simulated), $floor)}]]
}

proc ::zd::derate::Finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite] && $finite}]
}

# Entry whose error lies furthest beyond its allowance.
proc ::zd::derate::worst {entries} {
    variable bound
    variable floor
    return [::zd::table::furthest $entries $bound $floor derate]
}

# Points off the grid, COUNT per arc, clear of the grid by a tenth of an
# interval.
proc ::zd::derate::draw_points {slews loads count key start} {
    variable margin
    return [::zd::table::draw_points $slews $loads $count $key $start $margin]
}

# CHECK

proc ::zd::derate::check {cornernames count seed} {
    if {![llength $cornernames]} {
        error "check_derate needs at least one corner"
    }

    # inputs, all read before any run
    set inputs {}
    foreach cornername $cornernames {
        set corner [::zd::kit::corner $cornername]
        if {[dict get $corner state] ne "aged"} {
            error "check_derate: $cornername is a fresh corner, which has no ageing table"
        }
        set freshname [fresh_corner $corner]
        set liberty [::zd::output::liberty_path $cornername]
        set freshliberty [::zd::output::liberty_path $freshname]
        set table [path_of $liberty]
        foreach path [list $liberty $freshliberty $table] {
            if {![file isfile $path]} {
                error "check_derate: $path does not exist"
            }
        }
        set read [read $table]
        if {[dict get $read meta mission] ne [dict get $corner mission]} {
            error "ageing table $table names the mission [dict get $read meta mission], not [dict get $corner mission]"
        }
        set agedgroup [lindex [::zd::kit::read_liberty $liberty] 1]
        set aged [liberty_tables $liberty $agedgroup]
        set fresh [liberty_tables $freshliberty [lindex [::zd::kit::read_liberty $freshliberty] 1]]
        set arcs [Arcs $table $corner [dict get $read arcs] $aged $fresh]
        set owncaps [::zd::kit::three_state_capacitances $liberty $agedgroup]
        dict set inputs $cornername [list $corner $liberty $freshliberty $table $arcs $owncaps]
    }

    # decks
    set jobs {}
    set plans {}
    dict for {cornername input} $inputs {
        lassign $input corner liberty freshliberty table arcs owncaps
        set key [::zd::waveform::stream_key $seed 0]
        set index 0
        foreach item $arcs {
            lassign $item arckey cell arc targets tablesof
            set ageing [lindex [dict values $tablesof] 0 1]
            lassign [draw_points [dict get $ageing slews] [dict get $ageing loads] $count $key $index] points index
            set own {}
            if {[dict exists $owncaps [dict get $cell libcell] [dict get $arc pin]]} {
                set own [dict get $owncaps [dict get $cell libcell] [dict get $arc pin]]
            }
            set tag "derate $cornername [dict get $cell name] [::zd::char::arc_name $arc]"
            set dir [file join $::zd::builddir runs derate $cornername [dict get $cell name] [::zd::char::arc_name $arc]]
            lappend jobs [dict create tag $tag dir $dir transients [llength $points] \
                deck [::zd::char::arc_deck $cell $arc $corner $points $own]]
            lappend plans [list $cornername $tag $item $points $own]
        }
    }
    set results [::zd::spice::run_jobs $jobs check_derate]

    # comparison
    set entries {}
    set failures {}
    foreach plan $plans {
        lassign $plan cornername tag item points own
        lassign $item arckey cell arc targets tablesof
        set corner [::zd::kit::corner $cornername]
        if {[catch {
            set blocks [::zd::aged::session_blocks $results $tag $targets]
            set figures [::zd::char::arc_figures $blocks $arc $corner $points $own]
        } message]} {
            lappend failures "$tag: $message"
            continue
        }
        foreach record $figures {
            set slew [dict get $record slew]
            set load [dict get $record load]
            dict for {tablename pair} $tablesof {
                lassign $pair freshtable ageingtable
                set value [predicted $freshtable $ageingtable $slew $load]
                set simulated [dict get $record $tablename]
                lassign [compare $value $simulated] difference relative pass
                set ageing [::zd::table::bilinear [dict get $ageingtable slews] [dict get $ageingtable loads] \
                                [dict get $ageingtable ageing] $slew $load]
                dict lappend entries $cornername [dict create arc [join $arckey { }] table $tablename \
                    slew $slew load $load ageing $ageing predicted $value simulated $simulated \
                    difference $difference relative $relative pass $pass]
            }
        }
    }
    if {[llength $failures]} {
        error "derate playback could not run:\n[join $failures \n]"
    }

    # reports
    set outcome {}
    dict for {cornername input} $inputs {
        lassign $input corner liberty freshliberty table arcs
        set cornerentries [dict get $entries $cornername]
        set worstentry [worst $cornerentries]
        set lines [list "ageing table playback at $cornername" \
            "run: [::zd::report::run_label "check_derate -corner $cornername -points $count -seed $seed"]" \
            "Liberty: [::zd::report::relative $liberty]" \
            "ageing table: [::zd::report::relative $table]" \
            "fresh Liberty: [::zd::report::relative $freshliberty]" \
            "Each entry is the fresh table value plus the ageing, both read by bilinear interpolation, against a direct ngspice run of the aged netlist at the same point (the characterisation's own deck, with the delvto of every aged PMOS read back)." \
            "Points: $count per arc off both grid axes, drawn from seed $seed. Bound: 5% or 2 ps, whichever is larger." \
            "" [format "%-58s %-16s %-9s %-9s %10s %11s %11s %10s %8s" arc table slew_ns load_pf ageing_ps predicted_ns simulated_ns error_ps error_%]]
        set failed 0
        foreach entry $cornerentries {
            dict with entry {}
            lappend lines [format "%-58s %-16s %-9s %-9s %10s %11s %11s %10s %8s %s" $arc $table $slew $load \
                [::zd::report::figure $ageing 3 +] [::zd::report::figure $predicted 5] [::zd::report::figure $simulated 5] \
                [::zd::report::figure [expr {$difference * 1000}] 3 +] \
                [expr {$relative == Inf ? "-" : [::zd::report::figure [expr {100 * $relative}] 2 +]}] [expr {$pass ? "" : "FAIL"}]]
            if {!$pass} {
                incr failed
                lappend failures "$cornername $arc $table at slew $slew ns, load $load pF: predicted [::zd::report::figure $predicted 5] ns, simulated [::zd::report::figure $simulated 5] ns"
            }
        }
        set verdict [format "%s: %s, %d entries at %d points, worst %s ps (%s of its allowance) on %s %s at slew %s ns, load %s pF" \
            $cornername [expr {$failed ? "FAIL ($failed entries)" : "pass"}] [llength $cornerentries] \
            [expr {[llength $arcs] * $count}] [::zd::report::figure [expr {1000 * [dict get $worstentry difference]}] 3 +] \
            [::zd::report::figure [dict get $worstentry share] 2] [dict get $worstentry arc] [dict get $worstentry table] \
            [dict get $worstentry slew] [dict get $worstentry load]]
        lappend lines "" $verdict
        ::zd::report::WriteLines [file join $::zd::builddir reports derate_$cornername.txt] $lines
        puts $verdict
        dict set outcome $cornername [dict create entries $cornerentries worst $worstentry]
    }
    if {[llength $failures]} {
        error "derate playback failed:\n[join $failures \n]"
    }
    return $outcome
}

# Arcs of an ageing table matched to the aged and fresh Liberty files and to
# the characterised arcs: {key cell arc targets {table {fresh ageing} ...}}.
proc ::zd::derate::Arcs {path corner entries aged fresh} {
    variable fresh_tolerance_ps
    foreach key [dict keys $aged] {
        if {![dict exists $entries $key]} {
            error "ageing table $path has no entry of the aged Liberty's arc [join $key { }]"
        }
    }
    set result {}
    dict for {key arctables} $entries {
        lassign $key libcell related pin type when
        if {![dict exists $aged $key]} {
            error "ageing table $path holds [join $key { }], which the aged Liberty does not"
        }
        if {![dict exists $fresh $key]} {
            error "ageing table $path holds [join $key { }], which the fresh Liberty does not"
        }
        set cellname ""
        dict for {name cell} $::zd::cells {
            if {[dict get $cell libcell] eq $libcell} {
                set cellname $name
            }
        }
        if {$cellname eq ""} {
            error "ageing table $path holds $libcell, which is not read (read_netlist reads it first)"
        }
        set cell [dict get $::zd::cells $cellname]
        set arc [CharacterisedArc $cellname [dict get $corner name] $key]
        set tablesof {}
        dict for {table ageing} $arctables {
            if {![dict exists $fresh $key $table] || ![dict exists $aged $key $table]} {
                error "ageing table $path holds [join $key { }] $table, which the Liberty files do not both hold"
            }
            set freshtable [dict get $fresh $key $table]
            foreach source [list $freshtable [dict get $aged $key $table]] {
                if {![SameAxis [dict get $source slews] [dict get $ageing slews]] || ![SameAxis [dict get $source loads] [dict get $ageing loads]]} {
                    error "ageing table $path: [join $key { }] $table is not on the grid of the Liberty files"
                }
            }
            foreach libertyrow [dict get $freshtable values] tablerow [dict get $ageing fresh] slew [dict get $ageing slews] {
                foreach libertyvalue $libertyrow tablevalue $tablerow load [dict get $ageing loads] {
                    if {abs($libertyvalue * 1000.0 - $tablevalue) > $fresh_tolerance_ps} {
                        error "ageing table $path: [join $key { }] $table at slew $slew ns, load $load pF gives the fresh value $tablevalue ps, the fresh Liberty [expr {$libertyvalue * 1000.0}] ps"
                    }
                }
            }
            dict set tablesof $table [list $freshtable $ageing]
        }
        foreach table [dict keys [dict get $aged $key]] {
            if {![dict exists $tablesof $table]} {
                error "ageing table $path has no $table of [join $key { }]"
            }
        }
        lappend result [list $key $cell $arc [::zd::aged::targets $cell $corner] $tablesof]
    }
    return $result
}

# The arc of a cell's aged characterisation, from this run or from disk,
# that a table's key names.
proc ::zd::derate::CharacterisedArc {cellname cornername key} {
    set result [::zd::report::Characterised $cornername $cellname]
    if {$result eq ""} {
        error "$cellname has no characterisation at $cornername ([::zd::char::result_path $cornername $cellname])"
    }
    foreach arc [dict get $result arcs] {
        if {[arc_key [lindex $key 0] $arc] eq $key} {
            return [dict remove $arc tables midpoint_errors]
        }
    }
    error "the characterisation of $cellname at $cornername has no arc [join $key { }]"
}
