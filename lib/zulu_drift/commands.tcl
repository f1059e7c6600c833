namespace eval ::zd::commands {
    # COMMAND TABLE
    # Each command: a one-line summary, its arguments as DISPLAY kind pairs
    # (?DISPLAY? when optional), its options as -key {DISPLAY kind default},
    # and the programs it runs. A default of "required" makes the option
    # required, and one that starts with :: names the variable that holds it.
    variable table {
        help {
            summary {list the commands, or give one command's usage}
            arguments {?COMMAND? word}
        }
        use_kit {
            summary {select the process kit under PDK_ROOT}
            arguments {KIT word}
        }
        set_workers {
            summary {number of ngspice runs at a time}
            arguments {COUNT count}
        }
        set_build_dir {
            summary {folder for run folders, netlists, Liberty and reports}
            arguments {DIR folder}
        }
        read_netlist {
            summary {read a cell's subcircuit, named after the file}
            arguments {FILE file}
        }
        discover_arcs {
            summary {truth table, function, three-state condition, arcs and bias table of a read cell}
            arguments {CELL cell}
            programs ngspice
        }
        define_mission {
            summary {a mission profile: signal probabilities, or per-input frequency and duty cycle, with duration and temperature}
            arguments {NAME word}
            options {
                -duration {TIME duration required}
                -temperature {C number required}
                -probability {{{PIN P ...}} pairs {}}
                -default_probability {P probability {}}
                -frequency {{{PIN HZ ...}} pairs {}}
                -duty {{{PIN D ...}} pairs {}}
                -float_high {P probability 0.5}
                -seed {N seed 1}
            }
        }
        report_stress {
            summary {stress function, waveform class, stress probability and transition density of every PMOS of a discovered cell under a mission}
            arguments {CELL cell}
            options {
                -mission {NAME mission required}
            }
        }
        age_cell {
            summary {ΔVth_perm, ΔVth_tran, H and the last minute's largest shift of every PMOS of a discovered cell under a mission, and the aged netlist of the mission}
            arguments {CELL cell}
            options {
                -mission {NAME mission required}
                -engine {psb|fst engine psb}
                -list_refused {{} flag 0}
            }
            programs ngspice
        }
        char_cell {
            summary {NLDM tables, pin capacitance, leakage and internal power of read cells}
            arguments {CELLS cells}
            options {
                -corner {CORNERS corners required}
                -grid {committed|namesake|FILE grid committed}
                -midpoints {{} flag 0}
            }
            programs ngspice
        }
        sweep_skew {
            summary {sweep the arrival skew between two inputs of a characterised cell, both edges at the namesake's middle slew and three loads, one session a corner}
            arguments {CELL cell}
            options {
                -pair {{{REF PARTNER}} pinpair required}
                -corner {CORNERS corners required}
            }
            programs ngspice
        }
        refine_grid {
            summary {grow each cell's committed grid where bilinear interpolation misses its midpoints}
            arguments {CELLS cells}
            options {
                -corner {CORNERS corners required}
                -points {N points ::zd::table::axis_limit}
            }
            programs ngspice
        }
        write_liberty {
            summary {one Liberty file of the cells characterised at a corner, and beside an aged corner's file its per-arc ageing table (FILE.derate.csv)}
            arguments {FILE output}
            options {
                -corner {CORNER corner required}
                -cells {CELLS cells {}}
            }
        }
        compare_engines {
            summary {age discovered cells on both engines under a mission, write each engine's study netlist, and characterise nine points of every arc on the fresh and both aged netlists at 125 C, at the step limit and at half of it, with each PMOS's sensitivity; nand3_1 and aoi22_1 under clock_mixed also get their skew windows on both engines}
            arguments {CELLS cells}
            options {
                -mission {NAME mission required}
            }
            programs ngspice
        }
        write_engines_report {
            summary {write the cell-level comparison of the engines from the records of compare_engines, and its misses and unresolved arcs as rows for signoff/pending (build/reports/engines_pending.txt)}
            arguments {FILE output LABEL text}
        }
        check_path {
            summary {time a single-input path in OpenSTA and simulate it in ngspice}
            arguments {DESIGN file}
            options {
                -corner {CORNERS corners required}
                -slew {NS positive ::zd::path::slew}
                -load {PF positive ::zd::path::load}
                -wire {PF number ::zd::path::wire}
            }
            programs {ngspice sta}
        }
        check_disable {
            summary {simulate every disable table of the written Liberty again with a deck of its own}
            options {
                -corner {CORNERS corners required}
            }
            programs ngspice
        }
        check_derate {
            summary {play back each aged corner's per-arc ageing table, the fresh 125 C table plus the interpolated ageing, against the aged netlist in ngspice at points off the grid}
            options {
                -corner {CORNERS corners required}
                -points {N count ::zd::derate::points_per_arc}
                -seed {N seed ::zd::derate::seed}
            }
            programs ngspice
        }
        check_sdf {
            summary {write an SDF of a timed path with OpenSTA, read it back in a second OpenSTA and compare each arc's delay with the library's}
            arguments {DESIGN file}
            options {
                -corner {CORNERS corners required}
                -slew {NS positive ::zd::path::slew}
                -load {PF positive ::zd::path::load}
            }
            programs sta
        }
        check_mis {
            summary {play back the skew tables of the written Liberty, the interpolated ratio times the single-input table delay, against direct two-input ngspice runs between the sweep's skews and loads}
            options {
                -corner {CORNERS corners required}
                -cells {CELLS cells {}}
                -points {N count ::zd::mischeck::points_per_table}
                -seed {N seed ::zd::mischeck::seed}
            }
            programs ngspice
        }
        check_mapping {
            summary {map an RTL design with a written Liberty in Yosys and prove it equivalent}
            arguments {DESIGN file}
            options {
                -liberty {FILE file required}
            }
            programs yosys
        }
        report_counts {
            summary {ngspice sessions, transients, operating points, reruns and seconds so far}
        }
        write_counts {
            summary {write the run counts, labelled with the command that made them}
            arguments {FILE output LABEL text}
        }
        write_refinement_report {
            summary {write the grid refinement report}
            arguments {FILE output LABEL text}
        }
        write_stress_report {
            summary {write every discovered cell's stress functions and its stress figures under every defined mission}
            arguments {FILE output LABEL text}
        }
        write_arc_report {
            summary {write the discovered arcs beside each namesake's Liberty arcs}
            arguments {FILE output LABEL text}
        }
        write_trap_map_report {
            summary {write the synthetic trap map's figures and draw its heat map beside the report}
            arguments {FILE output LABEL text}
            programs gnuplot
        }
        write_ageing_report {
            summary {write every device's shifts from age_cell, with the missions that the engine refused}
            arguments {FILE output LABEL text}
        }
        write_mis_report {
            summary {write the skew windows of every sweep, their ends against the single-input tables and how ageing moves them, with a plot of delay against skew drawn by gnuplot}
            arguments {FILE output LABEL text}
            programs gnuplot
        }
        run_scenarios {
            summary {run the scenario study on one device with a synthetic map (the project's by default), on both engines, and compare them at every 60 s boundary; on the project's map a drawn waveform also runs 16 chains on the full engine}
            options {
                -durations {{{TIME ...}} durations {1h 1d 1w}}
                -scenarios {{{NAME ...}} scenarios all}
                -missions {{{CELL MISSION ...}} missions {}}
                -map {NAME map project}
            }
        }
        write_scenario_report {
            summary {write the scenario study's errors against their targets and draw its trajectories beside the report}
            arguments {FILE output LABEL text}
            programs gnuplot
        }
    }
    variable found_programs {}
}

# COMMAND LAYER

proc ::zd::commands::spec {name} {
    variable table
    if {![dict exists $table $name]} {
        error "unknown command '$name' (commands: [join [lsort [dict keys $table]] {, }])"
    }
    return [dict merge {summary {} arguments {} options {} programs {}} [dict get $table $name]]
}

proc ::zd::commands::usage {name} {
    set spec [spec $name]
    set words [list $name]
    foreach {display kind} [dict get $spec arguments] {
        lappend words $display
    }
    dict for {key option} [dict get $spec options] {
        lassign $option display kind default
        set word [string trim "$key $display"]
        lappend words [expr {$default eq "required" ? $word : "?$word?"}]
    }
    return [join $words]
}

proc ::zd::commands::help {{name {}}} {
    variable table
    if {$name ne ""} {
        return "[usage $name]\n    [dict get [spec $name] summary]"
    }
    return [join [lmap command [dict keys $table] {help $command}] \n]
}

# Programs that NAMES run, each found on PATH once; a missing one is named.
proc ::zd::commands::require_programs {programs users} {
    variable found_programs
    foreach program $programs {
        if {$program in $found_programs} {
            continue
        }
        if {[auto_execok $program] eq ""} {
            error "$program is not on PATH, and [join $users {, }] needs it"
        }
        lappend found_programs $program
    }
}

# Programs of every table command named in a flow script, checked before the
# script runs so that a missing one stops it ahead of any simulation.
proc ::zd::commands::require_script_programs {path} {
    variable table
    set text [::zd::read_text $path "flow script"]
    set needs {}
    foreach name [dict keys $table] {
        if {[regexp "\\m$name\\M" $text]} {
            foreach program [dict get [spec $name] programs] {
                dict lappend needs $program $name
            }
        }
    }
    dict for {program users} $needs {
        require_programs [list $program] [list "[join $users {, }] in $path"]
    }
}

proc ::zd::commands::check_value {kind value} {
    switch -- $kind {
        word - text - folder - output {
            if {[string trim $value] eq ""} {
                error "an empty value"
            }
            if {$kind eq "folder" && [file exists $value] && ![file isdirectory $value]} {
                error "'$value' is not a folder"
            }
            if {$kind eq "output"} {
                ::zd::output::check_path $value
            }
        }
        file {
            if {![file isfile $value]} {
                error "no file '$value'"
            }
        }
        count - points {
            set least [expr {$kind eq "count" ? 1 : 2}]
            if {![regexp {^[0-9]+$} $value] || [::zd::spice::decimal $value] < $least} {
                error "'$value' is not an integer of at least $least"
            }
        }
        positive {
            if {![::zd::spice::is_number $value] || $value <= 0} {
                error [::zd::spice::not_number $value "positive number"]
            }
        }
        cell - cells - corner - corners {
            set noun [string trimright $kind s]
            if {![llength $value]} {
                error "no $noun named"
            }
            if {$kind eq $noun && [llength $value] != 1} {
                error "one $noun, not '$value'"
            }
            foreach name $value {
                if {$noun eq "corner"} {
                    set mission [dict get [::zd::kit::corner $name] mission]
                    if {$mission ne "" && ![dict exists $::zd::missions $mission]} {
                        error "corner $name is aged under mission $mission, which is not defined (define_mission $mission first)"
                    }
                } elseif {![dict exists $::zd::cells $name]} {
                    set read [expr {[dict size $::zd::cells] ? [join [dict keys $::zd::cells] {, }] : "none"}]
                    error "cell '$name' is not read (read_netlist reads it first; read: $read)"
                }
            }
        }
        number {
            if {![::zd::spice::is_number $value]} {
                error [::zd::spice::not_number $value number]
            }
        }
        probability {
            ::zd::mission::check probability $value
        }
        duration {
            ::zd::mission::duration $value
        }
        seed {
            if {![regexp {^(0|[1-9][0-9]*)$} $value] || $value >= 2**64} {
                error "'$value' is not a whole number below 2^64"
            }
        }
        pairs {
            if {[catch {llength $value} count] || $count == 0 || $count % 2} {
                error "'$value' is not a list of pin and value pairs"
            }
        }
        pinpair {
            if {[catch {llength $value} count] || $count != 2} {
                error "'$value' is not a pair of input pins"
            }
        }
        missions {
            if {[catch {llength $value} count] || $count % 2} {
                error "'$value' is not a list of CELL MISSION pairs"
            }
            set seen {}
            foreach {cellname missionname} $value {
                if {[dict exists $seen [list $cellname $missionname]]} {
                    error "the pair $cellname $missionname is named twice"
                }
                dict set seen [list $cellname $missionname] 1
                if {![dict exists $::zd::discovered $cellname stress]} {
                    error "cell $cellname is not discovered (discover_arcs $cellname first)"
                }
                check_value mission $missionname
            }
        }
        durations {
            if {[catch {llength $value} count] || $count == 0} {
                error "'$value' is not a list of durations"
            }
            set seen {}
            foreach item $value {
                set ms [::zd::mission::duration $item]
                if {[dict exists $seen $ms]} {
                    error "duration '$item' repeats '[dict get $seen $ms]'"
                }
                dict set seen $ms $item
            }
        }
        scenarios {
            if {[catch {llength $value} count] || $count == 0} {
                error "'$value' is not a list of scenario names"
            }
            if {$value ne "all"} {
                foreach item $value {
                    ::zd::scenario::get $item
                }
                foreach item [lsort -unique $value] {
                    if {[llength [lsearch -all -exact $value $item]] > 1} {
                        error "scenario '$item' is named twice"
                    }
                }
            }
        }
        map {
            ::zd::fst::kind $value
        }
        engine {
            if {$value ni {psb fst}} {
                error "'$value' is neither psb nor fst"
            }
        }
        mission {
            if {![dict exists $::zd::missions $value]} {
                set defined [expr {[dict size $::zd::missions] ? [join [dict keys $::zd::missions] {, }] : "none"}]
                error "mission '$value' is not defined (define_mission defines it first; defined: $defined)"
            }
        }
        grid {
            if {$value ni {committed namesake} && ![file isfile $value]} {
                error "'$value' is neither committed, namesake nor a grid file"
            }
        }
        default {
            error "unknown argument kind '$kind'"
        }
    }
}

# A checked VALUE of a numeric KIND as the decimal value it was read as.
proc ::zd::commands::Decimal {kind value} {
    if {$kind in {count points positive number probability}} {
        return [::zd::spice::decimal $value]
    }
    return $value
}

# Arguments of command NAME checked against the table before any work:
# a dict of the lower-case argument names and option keys to their values.
proc ::zd::commands::parse {name words} {
    set spec [spec $name]
    if {$name ni {help set_build_dir set_workers use_kit}} {
        ::zd::output::begin
    }
    set fail [list apply {{name message} {
        error "$name: $message\nusage: [::zd::commands::usage $name]"
    }} $name]
    set options [dict get $spec options]
    # the words first, so that an option given twice is named before the
    # value of either is checked
    set given {}
    set positional {}
    while {[llength $words]} {
        set words [lassign $words word]
        if {[string index $word 0] ne "-" || [string is double -strict $word]} {
            lappend positional $word
            continue
        }
        if {![dict exists $options $word]} {
            {*}$fail "unknown option '$word'"
        }
        set kind [lindex [dict get $options $word] 1]
        if {$kind eq "flag"} {
            set value 1
            set shown $word
        } elseif {![llength $words]} {
            {*}$fail "option '$word' needs a value"
        } else {
            set words [lassign $words value]
            set shown [list $word $value]
        }
        if {[dict exists $given $word]} {
            {*}$fail "option '$word' is given twice, as '[lindex [dict get $given $word] 1]' and '$shown'"
        }
        dict set given $word [list $value $shown]
    }
    set values {}
    dict for {word item} $given {
        set kind [lindex [dict get $options $word] 1]
        set value [lindex $item 0]
        if {$kind ne "flag" && [catch {check_value $kind $value} message]} {
            {*}$fail "$word: $message"
        }
        dict set values [string range $word 1 end] [Decimal $kind $value]
    }
    dict for {word option} $options {
        lassign $option display kind default
        set key [string range $word 1 end]
        if {![dict exists $values $key]} {
            if {$default eq "required"} {
                {*}$fail "option '$word' is required"
            }
            if {[string match ::* $default]} {
                set default [set $default]
            }
            dict set values $key $default
        }
    }

    # arguments: a list kind takes every remaining word
    foreach {display kind} [dict get $spec arguments] {
        set optional [string match {\?*\?} $display]
        set key [string tolower [string trim $display ?]]
        if {$kind in {cells corners}} {
            set value [concat {*}$positional]
            set positional {}
        } elseif {[llength $positional]} {
            set positional [lassign $positional value]
        } elseif {$optional} {
            dict set values $key {}
            continue
        } else {
            {*}$fail "$display is missing"
        }
        if {[catch {check_value $kind $value} message]} {
            {*}$fail "$display: $message"
        }
        dict set values $key [Decimal $kind $value]
    }
    if {[llength $positional]} {
        {*}$fail "unexpected argument '[lindex $positional 0]'"
    }
    require_programs [dict get $spec programs] [list $name]
    return $values
}

# USER COMMANDS

proc help {args} {
    set values [::zd::commands::parse help $args]
    set text [::zd::commands::help [dict get $values command]]
    puts $text
    return $text
}

proc use_kit {args} {
    set values [::zd::commands::parse use_kit $args]
    return [::zd::kit::use [dict get $values kit]]
}

proc set_workers {args} {
    set values [::zd::commands::parse set_workers $args]
    ::zd::spice::set_workers [dict get $values count]
}

proc set_build_dir {args} {
    set values [::zd::commands::parse set_build_dir $args]
    set ::zd::builddir [file normalize [dict get $values dir]]
}

proc read_netlist {args} {
    set values [::zd::commands::parse read_netlist $args]
    set path [dict get $values file]
    ::zd::kit::require
    set cellname [file rootname [file tail $path]]
    set cell [::zd::netlist::read $path $cellname]
    dict set ::zd::cells $cellname $cell
    return $cellname
}

proc discover_arcs {args} {
    set values [::zd::commands::parse discover_arcs $args]
    set cellname [dict get $values cell]
    set cell [dict get $::zd::cells $cellname]
    set rundir [file join $::zd::builddir runs discover $cellname]
    set bias [file join $::zd::builddir discover $cellname bias.csv]
    set stress [file join $::zd::builddir discover $cellname stress.csv]
    file delete -force $bias $stress
    dict unset ::zd::discovered $cellname
    set discovery [::zd::discover::run $cell $rundir]
    ::zd::discover::write_bias $cell $discovery $bias
    dict set discovery stress [::zd::stress::table $cell $discovery]
    ::zd::stress::write_table [dict get $discovery stress] $stress
    dict set ::zd::discovered $cellname $discovery
    return [llength [dict get $discovery arcs]]
}

proc define_mission {args} {
    set values [::zd::commands::parse define_mission $args]
    set name [dict get $values name]
    if {[catch {::zd::mission::define $name $values} mission]} {
        error "define_mission $name: $mission"
    }
    dict set mission definition [list define_mission {*}$args]
    if {[dict exists $::zd::missions $name]} {
        set earlier [dict get $::zd::missions $name]
        set differs [::zd::mission::differences $earlier $mission]
        if {[llength $differs]} {
            set before [expr {[dict exists $earlier definition] ? "'[dict get $earlier definition]'" : "another mission"}]
            error "define_mission $name: mission $name is already defined by $before, and '[dict get $mission definition]' differs from it in [join $differs {, }]"
        }
        return $name
    }
    dict set ::zd::missions $name $mission
    return $name
}

proc report_stress {args} {
    set values [::zd::commands::parse report_stress $args]
    set cellname [dict get $values cell]
    set figures [::zd::waveform::figures $cellname [dict get $values mission]]
    puts [join [::zd::report::stress_lines $cellname [dict get $values mission] $figures] \n]
    return [dict get $figures rows]
}

proc age_cell {args} {
    set values [::zd::commands::parse age_cell $args]
    set cellname [dict get $values cell]
    set missionname [dict get $values mission]
    set engine [dict get $values engine]
    file delete -force [::zd::fst::results_path $cellname $missionname $engine]
    if {[dict exists $::zd::cells $cellname] && ![catch {::zd::aged::corner_of $missionname} corner]} {
        set cell [dict get $::zd::cells $cellname]
        file delete -force [::zd::char::netlist_path $cell $corner] [::zd::aged::devices_path $cell $corner]
    }
    if {$engine eq "psb"} {
        set rows [::zd::psb::age $cellname $missionname]
    } elseif {[catch {::zd::fst::age $cellname $missionname} rows options]} {
        # a mission that the engine refuses is kept for write_ageing_report
        if {![dict get $values list_refused] || [dict get $options -errorcode] ne {ZD FST LUMPED_TOO_LONG}} {
            return -options $options $rows
        }
        puts "fst $cellname $missionname: refused, $rows"
        return {}
    }
    ::zd::aged::write $cellname $missionname $engine $rows
    return $rows
}

proc char_cell {args} {
    set values [::zd::commands::parse char_cell $args]
    set cellnames [dict get $values cells]
    set cornernames [dict get $values corner]
    set grids {}
    foreach cellname $cellnames {
        switch -- [dict get $values grid] {
            committed {dict set grids $cellname [::zd::char::read_grid [::zd::char::grid_file $cellname]]}
            namesake {dict set grids $cellname [::zd::char::namesake_grid [dict get $::zd::cells $cellname]]}
            default {dict set grids $cellname [::zd::char::read_grid [dict get $values grid]]}
        }
    }

    # an earlier run's Liberty, netlists and tables of these corners go first
    foreach cornername $cornernames {
        ::zd::output::clear_corner $cornername
        foreach cellname $cellnames {
            file delete -force [::zd::char::result_path $cornername $cellname]
            if {[dict exists $::zd::characterised $cornername $cellname]} {
                dict unset ::zd::characterised $cornername $cellname
            }
        }
    }
    set collected [::zd::char::run $cellnames $cornernames $grids [dict get $values midpoints]]
    if {[catch {
        set results {}
        foreach cornername $cornernames {
            foreach cellname $cellnames {
                lappend results [::zd::char::assemble $cellname $cornername [dict get $grids $cellname] \
                                     [dict get $collected "$cornername $cellname"]]
            }
        }
    } message options]} {
        ::zd::char::remove_netlists $cellnames $cornernames
        return -options $options $message
    }
    foreach result $results {
        ::zd::char::save $result
        dict set ::zd::characterised [dict get $result corner] [dict get $result cell] $result
    }
    return [llength $cellnames]
}

# Grid refinement of the main job: midpoints against bilinear
# interpolation, at most two passes and 13 points an axis unless -points
# gives another limit. Refinement starts from the committed grid, or from
# the namesake's for a cell that has none, and a pass takes the midpoints
# of a characterisation that already simulated them on that grid at these
# corners. A cell's grid file is written only from a run that simulated
# its midpoints.
proc refine_grid {args} {
    set values [::zd::commands::parse refine_grid $args]
    set cellnames [dict get $values cells]
    set cornernames [dict get $values corner]
    set limit [dict get $values points]
    set grids {}
    set committed {}
    foreach cellname $cellnames {
        set file [::zd::char::grid_file $cellname]
        if {[file exists $file]} {
            dict set committed $cellname [::zd::char::read_grid $file]
            dict set grids $cellname [dict get $committed $cellname]
        } else {
            dict set grids $cellname [::zd::char::namesake_grid [dict get $::zd::cells $cellname]]
        }
    }
    set history {}
    set checked {}
    for {set pass 1} {$pass <= $::zd::table::refine_passes} {incr pass} {
        set errors {}
        set unsimulated {}
        foreach cellname $cellnames {
            set found [::zd::char::characterised_errors $cellname $cornernames [dict get $grids $cellname]]
            if {[llength $found]} {
                dict set errors $cellname $found
            } else {
                lappend unsimulated $cellname
            }
        }
        if {[llength $unsimulated]} {
            set collected [::zd::char::run $unsimulated $cornernames [dict filter $grids key {*}$unsimulated] 1 "refine_grid pass $pass"]
            foreach cellname $unsimulated {
                set grid [dict get $grids $cellname]
                dict set errors $cellname {}
                foreach cornername $cornernames {
                    foreach item [dict get $collected "$cornername $cellname"] {
                        if {[lindex $item 0] eq "arc"} {
                            lassign $item - arc figures
                            dict lappend errors $cellname {*}[::zd::char::midpoint_errors $figures $grid [::zd::char::table_keys $arc]]
                        }
                    }
                }
            }
        }
        set changed 0
        foreach cellname $cellnames {
            set grid [dict get $grids $cellname]
            set slewcandidates {}
            set loadcandidates {}
            set worst 0.0
            foreach error [dict get $errors $cellname] {
                lassign $error slew load key simulated interpolated excess
                dict incr checked $cellname
                set worst [expr {max($worst, $excess)}]
                set onslew [expr {$slew in [dict get $grid slews]}]
                set onload [expr {$load in [dict get $grid loads]}]
                if {!$onslew && (![dict exists $slewcandidates $slew] || $excess > [dict get $slewcandidates $slew])} {
                    dict set slewcandidates $slew $excess
                }
                if {!$onload && (![dict exists $loadcandidates $load] || $excess > [dict get $loadcandidates $load])} {
                    dict set loadcandidates $load $excess
                }
            }
            set newgrid [dict create \
                slews [::zd::table::refine_axis [dict get $grid slews] $slewcandidates $limit] \
                loads [::zd::table::refine_axis [dict get $grid loads] $loadcandidates $limit]]
            lappend history [list $pass $cellname [llength [dict get $grid slews]] [llength [dict get $grid loads]] $worst]
            if {$newgrid ne $grid} {
                set changed 1
            }
            dict set grids $cellname $newgrid
        }
        if {!$changed} {
            break
        }
    }
    foreach cellname $cellnames {
        if {![dict exists $checked $cellname]} {
            error "refine_grid: no midpoint of $cellname was simulated, so [::zd::char::grid_file $cellname] is left as it is"
        }
    }
    # a grid that needs no point is left as it is, header and all
    foreach cellname $cellnames {
        if {[dict exists $committed $cellname] && [dict get $committed $cellname] eq [dict get $grids $cellname]} {
            continue
        }
        ::zd::char::write_grid [::zd::char::grid_file $cellname] $cellname [dict get $grids $cellname] \
            "refine_grid at [join $cornernames {, }], at most $limit points an axis"
    }
    return $history
}

proc sweep_skew {args} {
    set values [::zd::commands::parse sweep_skew $args]
    lassign [dict get $values pair] reference partner
    return [::zd::mis::sweep [dict get $values cell] $reference $partner [dict get $values corner]]
}

proc write_liberty {args} {
    set values [::zd::commands::parse write_liberty $args]
    set cornername [dict get $values corner]
    if {![dict exists $::zd::characterised $cornername]} {
        error "write_liberty: no cell is characterised at $cornername"
    }
    set characterised [dict get $::zd::characterised $cornername]
    set cellnames [dict get $values cells]
    if {![llength $cellnames]} {
        set cellnames [dict keys $characterised]
    }
    set results {}
    foreach cellname $cellnames {
        if {![dict exists $characterised $cellname]} {
            error "write_liberty: $cellname is not characterised at $cornername"
        }
        lappend results [dict get $characterised $cellname]
    }

    # an aged corner's ageing table is made first, so that a cell without its
    # fresh tables leaves neither file
    set path [dict get $values file]
    if {[dict get [::zd::kit::corner $cornername] state] eq "aged"} {
        set table [::zd::derate::text_for $path $cornername $results "write_liberty $path -corner $cornername"]
        set written [::zd::liberty::write $path $cornername $results]
        ::zd::derate::write $path $cornername $table
        return $written
    }
    return [::zd::liberty::write $path $cornername $results]
}

proc compare_engines {args} {
    set values [::zd::commands::parse compare_engines $args]
    return [::zd::engines::compare [dict get $values cells] [dict get $values mission]]
}

proc write_engines_report {args} {
    set values [::zd::commands::parse write_engines_report $args]
    set paths [lsort [glob -nocomplain [file join $::zd::builddir engines * *.dict]]]
    set written [::zd::report::engines [dict get $values file] [dict get $values label] $paths]
    set rows [::zd::engines::pending_rows [lmap path $paths {::zd::engines::read $path}]]
    ::zd::report::WriteLines [file join $::zd::builddir reports engines_pending.txt] $rows
    return $written
}

# The table has no kind for a number of at least 0, so ::zd::path::check
# refuses a negative -wire before any run.
proc check_path {args} {
    set values [::zd::commands::parse check_path $args]
    set designname [dict get [::zd::verilog::read_verilog [dict get $values design]] module]
    foreach cornername [dict get $values corner] {
        file delete -force [::zd::path::report_file $designname $cornername]
    }
    return [::zd::path::check [dict get $values design] [dict get $values corner] \
                [dict get $values slew] [dict get $values load] [dict get $values wire]]
}

proc check_disable {args} {
    set values [::zd::commands::parse check_disable $args]
    foreach cornername [dict get $values corner] {
        file delete -force {*}[lmap suffix {txt csv} {file join $::zd::builddir reports disable_$cornername.$suffix}]
    }
    return [::zd::disable::check [dict get $values corner]]
}

proc check_derate {args} {
    set values [::zd::commands::parse check_derate $args]
    foreach cornername [dict get $values corner] {
        file delete -force [file join $::zd::builddir reports derate_$cornername.txt]
    }
    return [::zd::derate::check [dict get $values corner] [dict get $values points] [dict get $values seed]]
}

proc check_sdf {args} {
    set values [::zd::commands::parse check_sdf $args]
    return [::zd::sdf::check [dict get $values design] [dict get $values corner] \
                [dict get $values slew] [dict get $values load]]
}

proc check_mis {args} {
    set values [::zd::commands::parse check_mis $args]
    return [::zd::mischeck::check [dict get $values corner] [dict get $values cells] \
                [dict get $values points] [dict get $values seed]]
}

proc check_mapping {args} {
    set values [::zd::commands::parse check_mapping $args]
    return [::zd::mapping::check [dict get $values design] [dict get $values liberty]]
}

proc run_scenarios {args} {
    set values [::zd::commands::parse run_scenarios $args]
    set names [dict get $values scenarios]
    if {$names eq "all"} {
        set names [::zd::scenario::names]
    }
    return [::zd::psb::run_scenarios $names [dict get $values durations] [dict get $values missions] [dict get $values map]]
}

proc report_counts {args} {
    ::zd::commands::parse report_counts $args
    return [::zd::spice::counts]
}

# Report writers: each takes the file and the label of the run that made it.
apply {{} {
    foreach {command writer} {
        write_counts counts
        write_refinement_report refinement
        write_stress_report stress
        write_arc_report arcs
        write_trap_map_report trap_map
        write_ageing_report ageing
        write_scenario_report scenarios
        write_mis_report mis
    } {
        proc ::$command {args} [format {
            set values [::zd::commands::parse %s $args]
            return [::zd::report::%s [dict get $values file] [dict get $values label]]
        } $command $writer]
    }
}}
