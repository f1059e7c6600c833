namespace eval ::zd::disable {
    variable bound 0.05             ;# relative, or the floor below
    variable floor 0.002            ;# ns
    variable release_fraction 0.1
    variable start_ns 0.1
    variable settle_fraction 0.01
}

# LIBERTY TABLES

# Disable arcs of every cell in a Liberty file: a list of dicts with cell,
# pin, related_pin, sense, when, table (cell_rise or cell_fall), own (the
# pin's capacitance of the table's edge), slews, loads, delays and transitions.
proc ::zd::disable::liberty_arcs {path} {
    set group [lindex [::zd::kit::read_liberty $path] 1]
    set library [lindex $group 3]
    set header {}
    foreach key {input_threshold_pct_rise input_threshold_pct_fall slew_lower_threshold_pct_rise
                 slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
                 slew_derate_from_library} {
        dict set header $key [::zd::kit::attribute $library $key]
    }
    set owncaps [::zd::kit::three_state_capacitances $path $group]
    set arcs {}
    foreach cell [::zd::kit::find_groups $library cell] {
        set cellname [lindex $cell 2 0]
        foreach pin [::zd::kit::find_groups [lindex $cell 3] pin] {
            foreach timing [::zd::kit::find_groups [lindex $pin 3] timing] {
                set statements [lindex $timing 3]
                if {[catch {::zd::kit::attribute $statements timing_type} type] || $type ne "three_state_disable"} {
                    continue
                }
                set when ""
                catch {set when [::zd::kit::attribute $statements when]}
                foreach table {cell_rise cell_fall} edge {rise fall} {
                    set delays [Table $statements $table]
                    if {![llength $delays]} {
                        continue
                    }
                    set transitions [Table $statements ${edge}_transition]
                    if {![llength $transitions]} {
                        error "$path: cell $cellname pin [lindex $pin 2 0] has a disable $table without ${edge}_transition"
                    }
                    if {![dict exists $owncaps $cellname [lindex $pin 2 0]]} {
                        error "$path: cell $cellname pin [lindex $pin 2 0] has a disable arc but is not three-state"
                    }
                    lappend arcs [dict create cell $cellname pin [lindex $pin 2 0] \
                        own [dict get $owncaps $cellname [lindex $pin 2 0] $edge] \
                        related_pin [::zd::kit::attribute $statements related_pin] \
                        sense [::zd::kit::attribute $statements timing_sense] when $when table $table \
                        slews [lindex $delays 0] loads [lindex $delays 1] delays [lindex $delays 2] \
                        transitions [lindex $transitions 2]]
                }
            }
        }
    }
    return [list $header $arcs]
}

# {index_1 index_2 rows} of one table group, or an empty list.
proc ::zd::disable::Table {statements name} {
    set found [::zd::kit::find_groups $statements $name]
    if {![llength $found]} {
        return {}
    }
    lassign [::zd::kit::table_data [lindex $found 0]] slews loads rows
    if {[llength $slews] < 2 || [llength $loads] < 2 || [llength $rows] != [llength $slews]} {
        error "table $name is not a two-axis table"
    }
    return [list $slews $loads $rows]
}

# Side levels of a when made of literals joined by &.
proc ::zd::disable::side_levels {when} {
    set levels {}
    if {$when eq ""} {
        return $levels
    }
    foreach literal [split $when &] {
        set literal [string trim $literal]
        if {[regexp {^!([A-Za-z_][A-Za-z0-9_]*)$} $literal -> name]} {
            dict set levels $name 0
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)$} $literal -> name]} {
            dict set levels $name 1
        } else {
            error "when '$when' is not a conjunction of pins"
        }
    }
    return $levels
}

# POINTS

# Grid points on the row of the largest slew and the column of the middle
# load, and the midpoints between neighbours on each, as {slew load}.
proc ::zd::disable::points {slews loads} {
    set slow [lindex $slews end]
    set middle [lindex $loads [expr {[llength $loads] / 2}]]
    set points {}
    foreach load [concat $loads [::zd::table::midpoints $loads]] {
        lappend points [list $slow $load]
    }
    foreach slew [concat $slews [::zd::table::midpoints $slews]] {
        if {$slew != $slow} {
            lappend points [list $slew $middle]
        }
    }
    return $points
}

# Relative error and whether it lies within 5% or 2 ps.
proc ::zd::disable::compare {table simulated} {
    variable bound
    variable floor
    foreach value [list $table $simulated] {
        if {![string is double -strict $value]} {
            error "disable delay '$value' is not a number"
        }
    }
    if {$simulated <= 0} {
        error "simulated disable delay $simulated ns is not positive"
    }
    set difference [expr {abs($table - $simulated)}]
    return [list [expr {($table - $simulated) / $simulated}] \
                 [expr {$difference <= max($bound * abs($simulated), $floor)}]]
}

# DECK

proc ::zd::disable::deck {arc header corner points} {
    variable release_fraction
    variable start_ns
    set cellname [dict get $arc cell]
    set cornername [dict get $corner name]
    set vdd [dict get $corner vdd]
    set netlist [file join $::zd::builddir netlist $cornername $cellname.sp]
    set ports [::zd::path::subckt_ports $netlist $cellname]
    set input [dict get $arc related_pin]
    set output [dict get $arc pin]
    set sides [side_levels [dict get $arc when]]
    set nodes {}
    set sidelines {}
    foreach port $ports {
        switch -- [::zd::kit::supply_role $port] {
            primary_power - nwell {lappend nodes vpwr}
            primary_ground - pwell {lappend nodes vgnd}
            default {
                set node [string tolower $port]
                lappend nodes $node
                if {$port ne $input && $port ne $output} {
                    if {![dict exists $sides $port]} {
                        error "$cellname: input $port has no level in the when '[dict get $arc when]'"
                    }
                    lappend sidelines "Vside_$node $node 0 [expr {[dict get $sides $port] * $vdd}]"
                }
            }
        }
    }

    # Liberty: cell_rise of a disable arc is 0 to Z, cell_fall is 1 to Z
    set driven [expr {[dict get $arc table] eq "cell_fall"}]
    set rail [expr {$driven ? "vgnd" : "vpwr"}]
    set inedge [expr {[dict get $arc sense] eq "positive_unate" ? "rise" : "fall"}]
    set start [expr {$inedge eq "rise" ? 0.0 : $vdd}]
    set level [expr {$driven ? (1.0 - $release_fraction) * $vdd : $release_fraction * $vdd}]
    set outedge [expr {$driven ? "fall" : "rise"}]
    set span [expr {([dict get $header slew_upper_threshold_pct_$outedge] - [dict get $header slew_lower_threshold_pct_$outedge]) / 100.0}]
    set low [expr {[dict get $header slew_lower_threshold_pct_$outedge] / 100.0 * $vdd}]
    set high [expr {[dict get $header slew_upper_threshold_pct_$outedge] / 100.0 * $vdd}]
    set inspan [expr {([dict get $header slew_upper_threshold_pct_$inedge] - [dict get $header slew_lower_threshold_pct_$inedge]) / 100.0}]
    set threshold [expr {[dict get $header input_threshold_pct_$inedge] / 100.0}]

    set steps {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set external [::zd::char::external_load $load [dict create $outedge [dict get $arc own]] $outedge]
        set ramp [expr {$slew / [dict get $header slew_derate_from_library] / $inspan}]
        set crossing [expr {$start_ns + $threshold * $ramp}]
        set stop [expr {$start_ns + $ramp + 1.0 + 80.0 * $load}]
        set step [expr {min(0.002, max(0.0002, $ramp / 100.0))}]
        lappend steps "alter @vin\[pwl\] = \[ 0 $start ${start_ns}n $start [format %.6g [expr {$start_ns + $ramp}]]n [expr {$vdd - $start}] \]" \
            "alter cload = [format %.9g [expr {$external * 1e-12}]]" \
            "alter vton dc = [format %.9g [expr {$crossing * 1e-9}]]" \
            "echo ZD-MARK p$index" \
            "tran [format %.6g [expr {$step / 10.0}]]n [format %.6g $stop]n 0 [format %.6g $step]n" \
            "meas tran before find v([string tolower $output]) at=${start_ns}n" \
            "meas tran moved when v([string tolower $output])=[format %.6g $level] $outedge=1" \
            "meas tran early when v([string tolower $output])=[format %.6g [expr {$driven ? $high : $low}]] $outedge=1" \
            "meas tran late when v([string tolower $output])=[format %.6g [expr {$driven ? $low : $high}]] $outedge=1"
        incr index
    }
    return [list [::zd::spice::fill disable.sp [dict create \
        CELL $cellname ARC "[dict get $arc related_pin]-$output [dict get $arc when] [dict get $arc table]" \
        CORNER $cornername MODELS [::zd::kit::models] PROCESS [dict get $corner process] \
        NETLIST $netlist TEMP [dict get $corner temp] VDD $vdd \
        INNODE [string tolower $input] START $start SIDES [join $sidelines \n] \
        NODES [join $nodes] LIBCELL $cellname OUTNODE [string tolower $output] RAIL $rail \
        STEPS [join $steps \n]]] $driven]
}

# Delay and transition (ns) of each point from the session's output.
proc ::zd::disable::figures {output arc header corner points driven} {
    variable start_ns
    variable settle_fraction
    set vdd [dict get $corner vdd]
    set blocks [::zd::spice::blocks $output]
    set inedge [expr {[dict get $arc sense] eq "positive_unate" ? "rise" : "fall"}]
    set inspan [expr {([dict get $header slew_upper_threshold_pct_$inedge] - [dict get $header slew_lower_threshold_pct_$inedge]) / 100.0}]
    set threshold [expr {[dict get $header input_threshold_pct_$inedge] / 100.0}]
    set derate [dict get $header slew_derate_from_library]
    set result {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set before [::zd::spice::value $blocks p$index before]
        if {abs($before - $driven * $vdd) > $settle_fraction * $vdd} {
            error [format "%s %s: output at %.4f V before the disabling edge, not at the %s rail that %s implies" \
                [dict get $arc cell] [dict get $arc when] $before [expr {$driven ? "high" : "low"}] [dict get $arc table]]
        }
        set crossing [expr {$start_ns + $threshold * $slew / $derate / $inspan}]
        set delay [expr {[::zd::spice::value $blocks p$index moved] * 1e9 - $crossing}]
        set transition [expr {abs([::zd::spice::value $blocks p$index late] - [::zd::spice::value $blocks p$index early]) * 1e9 * $derate}]
        lappend result [dict create slew $slew load $load delay $delay transition $transition]
        incr index
    }
    return $result
}

# CHECK

# Simulate every arc at its own points and compare: one dict per entry with
# arc, figure, slew, load, liberty, simulated, error, pass and ongrid.
proc ::zd::disable::compare_arcs {cornername header arcs pointlists} {
    set corner [::zd::kit::corner $cornername]
    set jobs {}
    set plans {}
    foreach arc $arcs points $pointlists {
        lassign [deck $arc $header $corner $points] text driven
        set name "[dict get $arc cell] [dict get $arc related_pin] [dict get $arc when] [dict get $arc table]"
        set tag "disable $cornername $name"
        set dir [file join $::zd::builddir runs disable $cornername [dict get $arc cell] \
            [string map {! n & _ " " _} "[dict get $arc when]_[dict get $arc table]"]]
        lappend jobs [dict create tag $tag dir $dir transients [llength $points] deck $text]
        lappend plans [list $tag $arc $points $driven]
    }
    set results [::zd::spice::run_jobs $jobs check_disable]

    set entries {}
    foreach plan $plans {
        lassign $plan tag arc points driven
        set simulated [figures [::zd::spice::output_of $results $tag] $arc $header $corner $points $driven]
        set label "[dict get $arc cell] [dict get $arc related_pin] to [dict get $arc pin] when [dict get $arc when] [dict get $arc table]"
        foreach record $simulated {
            set slew [dict get $record slew]
            set load [dict get $record load]
            foreach figure {delay transition} key {delays transitions} {
                set table [::zd::table::bilinear [dict get $arc slews] [dict get $arc loads] [dict get $arc $key] $slew $load]
                lassign [compare $table [dict get $record $figure]] error pass
                set ongrid [expr {$slew in [dict get $arc slews] && $load in [dict get $arc loads]}]
                lappend entries [dict create arc $label figure $figure slew $slew load $load \
                    liberty $table simulated [dict get $record $figure] error $error pass $pass ongrid $ongrid]
            }
        }
    }
    return $entries
}

# Entry with the largest error magnitude.
proc ::zd::disable::worst {entries} {
    set result {}
    foreach entry $entries {
        set error [dict get $entry error]
        if {![string is double -strict $error]} {
            error "disable entry error '$error' is not a number"
        }
        if {$result eq "" || abs($error) > abs([dict get $result error])} {
            set result $entry
        }
    }
    if {$result eq ""} {
        error "no disable entries to compare"
    }
    return $result
}

proc ::zd::disable::check {cornernames} {
    if {![llength $cornernames]} {
        error "check_disable needs at least one corner"
    }
    set inputs {}
    foreach cornername $cornernames {
        ::zd::kit::corner $cornername
        set liberty [::zd::output::liberty_path $cornername]
        lassign [liberty_arcs $liberty] header arcs
        if {![llength $arcs]} {
            error "$liberty holds no three_state_disable arc to check"
        }
        dict set inputs $cornername [list $liberty $header $arcs]
    }

    set outcome {}
    set failures {}
    dict for {cornername input} $inputs {
        lassign $input liberty header arcs
        set pointlists [lmap arc $arcs {points [dict get $arc slews] [dict get $arc loads]}]
        set entries [compare_arcs $cornername $header $arcs $pointlists]
        dict set outcome $cornername $entries
        set lines {}
        set previous ""
        foreach entry $entries {
            lassign [lmap key {arc figure slew load liberty simulated error pass ongrid} {dict get $entry $key}] \
                label figure slew load table simulated error pass ongrid
            if {$label ne $previous} {
                lappend lines "" $label [format "%-10s %-10s %-11s %10s %10s %10s" slew load figure liberty simulated "error"]
                set previous $label
            }
            lappend lines [format "%-10.5g %-10.5g %-11s %10s %10s %9s%% %s" $slew $load \
                [expr {$ongrid ? $figure : "$figure*"}] [::zd::report::figure $table 5] [::zd::report::figure $simulated 5] \
                [::zd::report::figure [expr {100 * $error}] 2 +] [expr {$pass ? "" : "FAIL"}]]
            if {!$pass} {
                lappend failures "$cornername $label $figure at slew $slew ns, load $load pF: [::zd::report::figure [expr {100 * $error}] 2 +]%"
            }
        }
        set report [list "disable-arc check at $cornername" \
            "run: [::zd::report::run_label "check_disable -corner $cornername"]" \
            "Liberty: [::zd::report::relative $liberty]" \
            "Each entry is simulated again with a deck of its own (decks/disable.sp): the pull is a behavioural source switched in at the computed threshold crossing, and the delay is read from the output's own crossing time." \
            "Bound: 5% or 2 ps, whichever is larger. Entries marked * lie between grid points and are read by bilinear interpolation." \
            {*}$lines "" [format "worst error %s%% over %d entries" \
                              [::zd::report::figure [expr {100 * abs([dict get [worst $entries] error])}] 2] [llength $entries]]]
        ::zd::report::WriteLines [file join $::zd::builddir reports disable_$cornername.txt] $report
        set rows [list "arc,figure,slew_ns,load_pf,liberty_ns,simulated_ns,error_pct"]
        foreach entry $entries {
            lappend rows [join [list [string map {, ;} [dict get $entry arc]] [dict get $entry figure] \
                [dict get $entry slew] [dict get $entry load] [format %.6g [dict get $entry liberty]] \
                [format %.6g [dict get $entry simulated]] [format %.4f [expr {100 * [dict get $entry error]}]]] ,]
        }
        ::zd::report::WriteLines [file join $::zd::builddir reports disable_$cornername.csv] $rows
        puts "$cornername: [lindex $report end]"
    }
    if {[llength $failures]} {
        error "disable check failed:\n[join $failures \n]"
    }
    return $outcome
}
