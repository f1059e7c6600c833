namespace eval ::zd::mischeck {
    variable points_per_table 3
    variable seed 19
    variable bound 0.05             ;# relative, or the floor below
    variable floor 0.002            ;# ns
    variable margin 0.1             ;# share of an interval kept clear of its grid points
    variable single_tolerance 1e-6  ;# ns, sweep against characterisation
    variable header arc,figure,skew_ns,load_pf,liberty_ns,simulated_ns,error_pct
}

# LIBERTY ATTRIBUTES
# The timing group from input P of a swept pair to the output, with the
# partner Q at its holding level, carries the pair's skew tables as strings:
#   zd_mis_partner          Q
#   zd_mis_slew             slew of both inputs (ns)
#   zd_mis_loads            load index of every ratio table (pF)
#   zd_mis_EDGE_kind        series or parallel, for output edge EDGE
#   zd_mis_EDGE_skews       skew index (ns), Q's 50% crossing less P's
#   zd_mis_EDGE_ratios      delay from P over P's own cell_EDGE delay, rows by skew
#   zd_mis_EDGE_scaled_pin  the input whose cell_EDGE delay the ratio scales (P)
# The series table covers skews up to zero, where P is the later input, and
# the parallel table skews from zero up, where P is the earlier one.

proc ::zd::mischeck::names {} {
    set names {zd_mis_partner zd_mis_slew zd_mis_loads}
    foreach edge {rise fall} {
        foreach part {kind skews ratios scaled_pin} {
            lappend names zd_mis_${edge}_$part
        }
    }
    return $names
}

proc ::zd::mischeck::NumberText {values separator} {
    return [join [lmap value $values {::zd::liberty::number $value}] $separator]
}

# A sweep result's pair as ::zd::mis::plan gives it.
proc ::zd::mischeck::sweep_plan {sweep} {
    set plan {}
    foreach key {cell output reference partner side holding edges} {
        dict set plan $key [dict get $sweep $key]
    }
    return $plan
}

# Attribute names and values of the timing group from PIN, one input of the
# swept pair.
proc ::zd::mischeck::group_attributes {sweep pin} {
    set plan [sweep_plan $sweep]
    set reference [dict get $sweep reference]
    set partner [dict get $sweep partner]
    if {$pin ni [list $reference $partner]} {
        error "$pin is neither input of the swept pair $reference and $partner of [dict get $sweep cell]"
    }
    set loads [dict get $sweep loads]
    set pairs [list zd_mis_partner [expr {$pin eq $reference ? $partner : $reference}] \
                   zd_mis_slew [::zd::liberty::number [dict get $sweep slew]] zd_mis_loads [NumberText $loads ", "]]
    foreach edge {rise fall} {
        set kind [dict get $sweep edges $edge kind]
        set single [dict get $sweep single $pin $edge]
        foreach delay $single load $loads {
            if {$delay <= 0} {
                error "[dict get $sweep cell] at [dict get $sweep corner]: the single-input $edge delay of $pin at $load pF is $delay ns, not positive"
            }
        }
        set rows {}
        foreach skew [dict get $sweep skews] row [dict get $sweep edges $edge after] {
            # 0.0 - skew keeps zero skew unsigned
            set own [expr {$pin eq $reference ? $skew : 0.0 - $skew}]
            if {($kind eq "series" && $own > 0) || ($kind eq "parallel" && $own < 0)} {
                continue
            }
            lappend rows [list $own [lmap after $row delay $single {
                expr {[::zd::mis::delay_from $plan $pin $after $skew] / $delay}
            }]]
        }
        set rows [lsort -real -index 0 $rows]
        lappend pairs zd_mis_${edge}_kind $kind \
            zd_mis_${edge}_skews [NumberText [lmap row $rows {lindex $row 0}] ", "] \
            zd_mis_${edge}_ratios [join [lmap row $rows {NumberText [lindex $row 1] " "}] ", "] \
            zd_mis_${edge}_scaled_pin $pin
    }
    return $pairs
}

# Attributes of every cell of RESULTS swept at the corner: cell -> timing
# group key {related_pin pin timing_type when} -> names and values. A sweep
# whose single-input delays are not those of the characterisation is
# refused, because its ratios would scale other tables.
proc ::zd::mischeck::attributes {cornername results} {
    variable single_tolerance
    set attributes {}
    foreach result $results {
        set cellname [dict get $result cell]
        set sweep [::zd::mis::result $cornername $cellname]
        if {$sweep eq ""} {
            continue
        }
        set plan [sweep_plan $sweep]
        set loads [dict get $sweep loads]
        set single [::zd::mis::single_delays $result $plan [dict get $sweep slew] $loads]
        dict for {pin edges} $single {
            dict for {edge delays} $edges {
                foreach now $delays swept [dict get $sweep single $pin $edge] load $loads {
                    if {abs($now - $swept) > $single_tolerance} {
                        error "the skew sweep of $cellname at $cornername took the $edge delay from $pin at $load pF as $swept ns, and the characterisation now gives $now ns (sweep_skew $cellname -pair {[dict get $sweep reference] [dict get $sweep partner]} -corner $cornername again)"
                    }
                }
            }
        }
        foreach pin [list [dict get $sweep reference] [dict get $sweep partner]] {
            set arc [::zd::mis::single_arc $result $plan $pin]
            set key [list [dict get $arc related_pin] [dict get $arc pin] [dict get $arc timing_type] [dict get $arc when]]
            dict set attributes $cellname $key [group_attributes $sweep $pin]
        }
    }
    return $attributes
}

# Library-level define of every attribute name that ATTRIBUTES use.
proc ::zd::mischeck::define_lines {attributes} {
    set used {}
    dict for {cellname groups} $attributes {
        dict for {key pairs} $groups {
            foreach {name value} $pairs {
                if {$name ni $used} {
                    lappend used $name
                }
            }
        }
    }
    return [lmap name $used {format {    define ("%s", "timing", "string") ;} $name}]
}

# Lines of one timing group of a cell, none where it has no skew table.
proc ::zd::mischeck::group_lines {attributes cellname arc} {
    set key [list [dict get $arc related_pin] [dict get $arc pin] [dict get $arc timing_type] [dict get $arc when]]
    if {![dict exists $attributes $cellname $key]} {
        return {}
    }
    return [lmap {name value} [dict get $attributes $cellname $key] {
        format {                %s : "%s" ;} $name $value
    }]
}

# READING

# Skew tables of every timing group of a Liberty file that carries them: a
# list of dicts with cell (the Liberty's cell name), pin, related_pin,
# timing_type, when, partner, slew, loads, edges (edge -> kind, skews,
# ratios) and single (edge -> slews, loads, values of cell_EDGE). Anything
# missing, garbled or of the wrong size fails, naming the file, cell and
# attribute.
proc ::zd::mischeck::read {path} {
    if {[catch {::zd::kit::read_liberty $path} read]} {
        if {![file isfile $path]} {
            error $read
        }
        error "Liberty $path: $read"
    }
    set library [lindex $read 1 3]
    set defined {}
    foreach statement $library {
        lassign $statement kind name arguments
        if {$kind ne "complex" || $name ne "define" || ![string match zd_mis_* [lindex $arguments 0]]} {
            continue
        }
        if {[lrange $arguments 1 end] ne {timing string}} {
            error "Liberty $path: [lindex $arguments 0] is defined as '[join [lrange $arguments 1 end] {, }]', not as a string of the timing group"
        }
        lappend defined [lindex $arguments 0]
    }
    set groups {}
    foreach cell [::zd::kit::find_groups $library cell] {
        set cellname [lindex $cell 2 0]
        set pins [lmap pin [::zd::kit::find_groups [lindex $cell 3] pin] {lindex $pin 2 0}]
        foreach pin [::zd::kit::find_groups [lindex $cell 3] pin] {
            foreach timing [::zd::kit::find_groups [lindex $pin 3] timing] {
                set statements [lindex $timing 3]
                set found {}
                foreach statement $statements {
                    lassign $statement kind name value
                    if {$kind ne "attr" || ![string match zd_mis_* $name]} {
                        continue
                    }
                    if {$name ni [names]} {
                        error "Liberty $path cell $cellname: $name is not a skew table attribute"
                    }
                    if {[dict exists $found $name]} {
                        error "Liberty $path cell $cellname: $name is given twice in one timing group"
                    }
                    dict set found $name $value
                }
                if {[dict size $found]} {
                    lappend groups [Group $path $cellname $pins [lindex $pin 2 0] $statements $found $defined]
                }
            }
        }
    }
    return $groups
}

proc ::zd::mischeck::Group {path cellname pins pinname statements found defined} {
    if {[catch {::zd::kit::attribute $statements related_pin} related]} {
        error "Liberty $path cell $cellname: a timing group of $pinname with skew tables has no related_pin"
    }
    set where "Liberty $path cell $cellname, timing group from $related to $pinname"
    foreach name [names] {
        if {![dict exists $found $name]} {
            error "$where: no $name"
        }
        if {$name ni $defined} {
            error "$where: $name is not defined in the library header"
        }
    }
    set type combinational
    catch {set type [::zd::kit::attribute $statements timing_type]}
    set when ""
    catch {set when [::zd::kit::attribute $statements when]}

    set partner [dict get $found zd_mis_partner]
    if {$partner ni $pins || $partner eq $related || $partner eq $pinname} {
        error "$where: zd_mis_partner '$partner' is not another input of the cell"
    }
    set slew [lindex [Numbers $where zd_mis_slew [dict get $found zd_mis_slew]] 0]
    if {[llength [dict get $found zd_mis_slew]] != 1 || $slew <= 0} {
        error "$where: zd_mis_slew '[dict get $found zd_mis_slew]' is not one positive slew"
    }
    set loads [Numbers $where zd_mis_loads [dict get $found zd_mis_loads]]
    Increasing $where zd_mis_loads $loads
    if {[lindex $loads 0] <= 0} {
        error "$where: zd_mis_loads starts at [lindex $loads 0] pF, not above zero"
    }

    set edges {}
    set single {}
    foreach edge {rise fall} {
        set kind [dict get $found zd_mis_${edge}_kind]
        if {$kind ni {series parallel}} {
            error "$where: zd_mis_${edge}_kind '$kind' is neither series nor parallel"
        }
        set skews [Numbers $where zd_mis_${edge}_skews [dict get $found zd_mis_${edge}_skews]]
        Increasing $where zd_mis_${edge}_skews $skews
        foreach skew $skews {
            if {($kind eq "series" && $skew > 0) || ($kind eq "parallel" && $skew < 0)} {
                error "$where: zd_mis_${edge}_skews holds $skew ns, on the wrong side of zero for a $kind edge"
            }
        }
        set text [dict get $found zd_mis_${edge}_ratios]
        set rows [lmap row [split $text ,] {Numbers $where zd_mis_${edge}_ratios $row " "}]
        if {[llength $rows] != [llength $skews]} {
            error "$where: zd_mis_${edge}_ratios has [llength $rows] rows for [llength $skews] skews"
        }
        foreach row $rows {
            if {[llength $row] != [llength $loads]} {
                error "$where: zd_mis_${edge}_ratios has a row of [llength $row] values for [llength $loads] loads"
            }
            foreach ratio $row {
                if {$ratio <= 0} {
                    error "$where: zd_mis_${edge}_ratios holds $ratio, not a positive ratio"
                }
            }
        }
        if {[dict get $found zd_mis_${edge}_scaled_pin] ne $related} {
            error "$where: zd_mis_${edge}_scaled_pin '[dict get $found zd_mis_${edge}_scaled_pin]' is not the related pin $related"
        }
        dict set edges $edge [dict create kind $kind skews $skews ratios $rows]

        set tables [::zd::kit::find_groups $statements cell_$edge]
        if {![llength $tables]} {
            error "$where: no cell_$edge table for the ratios to scale"
        }
        if {[catch {::zd::kit::table_data [lindex $tables 0]} data]} {
            error "$where: cell_$edge: $data"
        }
        lassign $data slews tableloads values
        if {[catch {::zd::table::bilinear $slews $tableloads $values $slew [lindex $loads 0]} message]
            || [catch {::zd::table::bilinear $slews $tableloads $values $slew [lindex $loads end]} message]} {
            error "$where: cell_$edge cannot be read at the skew tables' slew and loads: $message"
        }
        dict set single $edge [dict create slews $slews loads $tableloads values $values]
    }
    if {[dict get $edges rise kind] eq [dict get $edges fall kind]} {
        error "$where: both output edges are [dict get $edges rise kind], where one must be series and the other parallel"
    }
    return [dict create cell $cellname pin $pinname related_pin $related timing_type $type when $when \
                partner $partner slew $slew loads $loads edges $edges single $single]
}

# Numbers of an attribute value, split at commas or spaces.
proc ::zd::mischeck::Numbers {where name text {separators ", "}} {
    set values {}
    foreach item [split $text $separators] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![string is double -strict $item]} {
            error "$where: $name value '$item' is not a number"
        }
        lappend values [expr {double($item)}]
    }
    if {![llength $values]} {
        error "$where: $name holds no number"
    }
    return $values
}

proc ::zd::mischeck::Increasing {where name values} {
    if {[llength $values] < 2} {
        error "$where: $name holds [llength $values] value, and a table axis needs two"
    }
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {$high <= $low} {
            error "$where: $name is not increasing at $high after $low"
        }
    }
}

# PLAYBACK

# Ratio, single-input table delay (ns) and their product at one point of a
# group's EDGE table.
proc ::zd::mischeck::predicted {group edge skew load} {
    set table [dict get $group edges $edge]
    set ratio [::zd::table::bilinear [dict get $table skews] [dict get $group loads] [dict get $table ratios] $skew $load]
    set single [dict get $group single $edge]
    set delay [::zd::table::bilinear [dict get $single slews] [dict get $single loads] [dict get $single values] \
                   [dict get $group slew] $load]
    return [list $ratio $delay [expr {$ratio * $delay}]]
}

# Difference (ns), relative error and whether it lies within 5% or 2 ps.
proc ::zd::mischeck::compare {predicted simulated} {
    variable bound
    variable floor
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "skew table playback value '$value' is not a number"
        }
    }
    if {$simulated <= 0} {
        error "simulated delay $simulated ns is not positive"
    }
    set difference [expr {$predicted - $simulated}]
    return [list $difference [expr {$difference / $simulated}] \
                 [expr {abs($difference) <= max($bound * $simulated, $floor)}]]
}

# Entry whose error lies furthest beyond its allowance, with that share.
proc ::zd::mischeck::worst {entries} {
    variable bound
    variable floor
    return [::zd::table::furthest $entries $bound $floor "skew table"]
}

# COUNT points {skew load} off both axes of a table, clear of every grid
# point by the margin.
proc ::zd::mischeck::draw_points {skews loads count key start} {
    variable margin
    return [::zd::table::draw_points $skews $loads $count $key $start $margin]
}

# CHECK

# Read cell of a Liberty cell name.
proc ::zd::mischeck::CellName {path libcell} {
    dict for {cellname cell} $::zd::cells {
        if {[dict get $cell libcell] eq $libcell} {
            return $cellname
        }
    }
    error "Liberty $path holds skew tables of $libcell, which is not read (read_netlist and discover_arcs read it first)"
}

# A group's pair checked against the discovery of its cell: the same output,
# series and parallel edges and side levels.
proc ::zd::mischeck::Plan {path cellname group} {
    set related [dict get $group related_pin]
    set where "Liberty $path cell [dict get $group cell], timing group from $related to [dict get $group pin]"
    if {[catch {::zd::mis::plan $cellname $related [dict get $group partner]} plan]} {
        error "$where: $plan"
    }
    if {[dict get $plan output] ne [dict get $group pin]} {
        error "$where: the pair with [dict get $group partner] switches [dict get $plan output], not [dict get $group pin]"
    }
    foreach edge {rise fall} {
        if {[dict get $plan edges $edge kind] ne [dict get $group edges $edge kind]} {
            error "$where: zd_mis_${edge}_kind is [dict get $group edges $edge kind], and the cell's $edge edge is [dict get $plan edges $edge kind]"
        }
    }
    set levels [dict merge [dict get $plan side] [dict create [dict get $group partner] [dict get $plan holding]]]
    dict for {pin level} [::zd::disable::side_levels [dict get $group when]] {
        if {![dict exists $levels $pin] || [dict get $levels $pin] != $level} {
            error "$where: when '[dict get $group when]' is not the side state [::zd::discover::condition $levels] of the skew tables"
        }
    }
    return $plan
}

proc ::zd::mischeck::label {cellname group} {
    return "$cellname [dict get $group related_pin] to [dict get $group pin] with [dict get $group partner]"
}

proc ::zd::mischeck::check {cornernames cellnames count seed} {
    variable header
    if {![llength $cornernames]} {
        error "check_mis needs at least one corner"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "check_mis: '$count' points a table is not a whole number of at least 1"
    }

    # inputs, all read before any run
    set inputs {}
    foreach cornername $cornernames {
        set corner [::zd::kit::corner $cornername]
        set liberty [::zd::output::liberty_path $cornername]
        if {![file isfile $liberty]} {
            error "check_mis: $liberty does not exist"
        }
        set bycell {}
        foreach group [read $liberty] {
            dict lappend bycell [CellName $liberty [dict get $group cell]] $group
        }
        set selected $cellnames
        if {![llength $selected]} {
            set selected [dict keys $bycell]
            if {![llength $selected]} {
                error "check_mis: $liberty holds no skew table"
            }
        }
        set cells {}
        foreach cellname $selected {
            if {![dict exists $::zd::cells $cellname]} {
                error "check_mis: cell $cellname is not read (read_netlist reads it first)"
            }
            if {![dict exists $bycell $cellname]} {
                error "check_mis: $liberty holds no skew table of $cellname"
            }
            set cell [dict get $::zd::cells $cellname]
            set netlist [::zd::char::netlist_path $cell $corner]
            if {![file isfile $netlist]} {
                error "check_mis: no netlist of $cellname at $cornername ($netlist)"
            }
            set targets {}
            if {[dict get $corner state] eq "aged"} {
                set targets [::zd::aged::targets $cell $corner]
            }
            set groups [lmap group [dict get $bycell $cellname] {
                list $group [Plan $liberty $cellname $group]
            }]
            lappend cells [list $cellname $targets $groups]
        }
        dict set inputs $cornername [list $liberty $cells]
    }

    # points and decks, one session a group with the related pin as reference
    set jobs {}
    set sessions {}
    dict for {cornername input} $inputs {
        lassign $input liberty cells
        set corner [::zd::kit::corner $cornername]
        set key [::zd::waveform::stream_key $seed 0]
        set index 0
        foreach item $cells {
            lassign $item cellname targets groups
            set cell [dict get $::zd::cells $cellname]
            foreach pair $groups {
                lassign $pair group plan
                set points {}
                set expected {}
                foreach edge {rise fall} {
                    set table [dict get $group edges $edge]
                    lassign [draw_points [dict get $table skews] [dict get $group loads] $count $key $index] drawn index
                    foreach point $drawn {
                        lassign $point skew load
                        lappend points $point
                        lappend expected [list $edge {*}[predicted $group $edge $skew $load]]
                    }
                }
                set pin [dict get $group related_pin]
                set tag "mis check $cornername $cellname $pin"
                lappend jobs [dict create tag $tag dir [file join $::zd::builddir runs mis_check $cornername $cellname $pin] \
                    transients [llength $points] deck [::zd::mis::deck $cell $corner $plan [dict get $group slew] $points]]
                lappend sessions [list $cornername $tag $cellname $targets $group $plan $points $expected]
            }
        }
    }
    set results [::zd::spice::run_jobs $jobs check_mis]

    # comparison
    set entries {}
    set failures {}
    foreach session $sessions {
        lassign $session cornername tag cellname targets group plan points expected
        set corner [::zd::kit::corner $cornername]
        if {[catch {
            set blocks [::zd::aged::session_blocks $results $tag $targets]
            set records [::zd::mis::figures $blocks $plan $corner [dict get $group slew] $points]
            set compared {}
            foreach record $records item $expected {
                lassign $item edge ratio single value
                set skew [dict get $record skew]
                set simulated [::zd::mis::delay_from $plan [dict get $group related_pin] [dict get $record $edge] $skew]
                lassign [compare $value $simulated] difference relative pass
                lappend compared [dict create arc [label $cellname $group] table cell_$edge \
                    kind [dict get $group edges $edge kind] skew $skew load [dict get $record load] \
                    ratio $ratio single $single predicted $value simulated $simulated \
                    difference $difference relative $relative pass $pass]
            }
        } message]} {
            lappend failures "$tag: $message"
            continue
        }
        dict lappend entries $cornername {*}$compared
    }
    if {[llength $failures]} {
        error "skew table playback could not run:\n[join $failures \n]"
    }

    # reports
    set outcome {}
    dict for {cornername input} $inputs {
        lassign $input liberty cells
        set cornerentries [dict get $entries $cornername]
        set worstentry [worst $cornerentries]
        set command "check_mis -corner $cornername[expr {[llength $cellnames] ? " -cells {$cellnames}" : ""}] -points $count -seed $seed"
        set lines [list "skew table playback at $cornername" \
            "run: [::zd::report::run_label $command]" \
            "Liberty: [::zd::report::relative $liberty]" \
            "Points: $count per table off both axes, drawn from seed $seed. Bound: 5% or 2 ps, whichever is larger." \
            "Each entry is the table's ratio, read by bilinear interpolation in skew and load, times the related pin's own cell_rise or cell_fall at the table's slew. It is compared with a two-input ngspice run of the cell (decks/mis.sp) in which the partner crosses at the entry's skew after the related pin, and the delay is taken from the related pin." \
            "" [format "%-26s %-10s %-9s %-11s %-11s %7s %12s %12s %9s %8s" arc table kind skew_ns load_pf ratio predicted_ns simulated_ns error_ps error_%]]
        set failed 0
        set rows [list $header]
        foreach entry $cornerentries {
            dict with entry {}
            lappend lines [format "%-26s %-10s %-9s %-11s %-11s %7s %12s %12s %9s %8s %s" $arc $table $kind $skew $load \
                [format %.4f $ratio] [::zd::report::figure $predicted 5] [::zd::report::figure $simulated 5] \
                [::zd::report::figure [expr {1000 * $difference}] 3 +] [::zd::report::figure [expr {100 * $relative}] 2 +] \
                [expr {$pass ? "" : "FAIL"}]]
            lappend rows [join [list $arc $table $skew $load [format %.6g $predicted] [format %.6g $simulated] \
                                    [format %.4f [expr {100 * $relative}]]] ,]
            if {!$pass} {
                incr failed
                lappend failures "$cornername $arc $table at skew $skew ns, load $load pF: predicted [::zd::report::figure $predicted 5] ns, simulated [::zd::report::figure $simulated 5] ns ([::zd::report::figure [expr {100 * $relative}] 2 +]%)"
            }
        }
        set verdict [format "%s: %s, %d entries, worst %s ps (%s%%, %s of its allowance) on %s %s at skew %s ns, load %s pF" \
            $cornername [expr {$failed ? "FAIL ($failed entries)" : "pass"}] [llength $cornerentries] \
            [::zd::report::figure [expr {1000 * [dict get $worstentry difference]}] 3 +] \
            [::zd::report::figure [expr {100 * [dict get $worstentry relative]}] 2 +] \
            [::zd::report::figure [dict get $worstentry share] 2] [dict get $worstentry arc] [dict get $worstentry table] \
            [dict get $worstentry skew] [dict get $worstentry load]]
        lappend lines "" $verdict
        ::zd::report::WriteLines [file join $::zd::builddir reports mis_check_$cornername.txt] $lines
        ::zd::report::WriteLines [file join $::zd::builddir reports mis_check_$cornername.csv] $rows
        puts $verdict
        dict set outcome $cornername [dict create entries $cornerentries worst $worstentry]
    }
    if {[llength $failures]} {
        error "skew table playback failed:\n[join $failures \n]"
    }
    return $outcome
}
