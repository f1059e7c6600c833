namespace eval ::zd::engines {
    variable tolerance_mv 0.001     ;# read-back of a study netlist
    variable sensitivity_mv 1.0     ;# extra shift of one device for its sensitivity
    variable segments 1             ;# PWL pieces of each input ramp
    variable retries {{1 0.0003} {5 0} {5 0.0003}} ;# ramp pieces and longer windows for a point that ngspice aborted, tried in turn
    variable corner fresh_tt_125C_1v80
    variable mis_pairs {nand3_1 {A C} aoi22_1 {A1 B1}}
    variable mis_mission clock_mixed
    namespace import ::zd::timing::Ns
}

# STUDY NETLISTS
# Each engine's netlist of a cell, and the FST netlist with one device moved
# by sensitivity_mv, go into one deck as subcircuits of their own, each
# driven by the same input and loaded by its own capacitor.

proc ::zd::engines::study_dir {missionname engine} {
    return [file join $::zd::builddir engines $missionname $engine]
}

# Devices under test of a cell: name -> {subckt text targets}, the fresh
# cell first (the cell's own subcircuit, no targets).
proc ::zd::engines::duts {cell missionname rows} {
    variable sensitivity_mv
    set libcell [dict get $cell libcell]
    set cornername [dict get [::zd::aged::corner_of $missionname] name]
    set duts [dict create fresh [dict create subckt $libcell text "" targets {}]]
    set plain [list psb [dict get $rows psb] fst [dict get $rows fst]]
    dict for {engine enginerows} $plain {
        lassign [::zd::aged::texts $cell $missionname $engine $enginerows $cornername ${libcell}_$engine $engine] text devices
        set path [file join [study_dir $missionname $engine] $libcell]
        ::zd::output::write $path.sp "* $engine study netlist of [dict get $cell name] under $missionname, written by compare_engines\n$text"
        ::zd::output::write $path.devices.csv $devices
        dict set duts $engine [dict create subckt ${libcell}_$engine text $text targets [::zd::aged::read_devices $path.devices.csv]]
    }
    foreach devicename [::zd::aged::pmos_names $cell] {
        set name fst_[string tolower $devicename]
        lassign [::zd::aged::texts $cell $missionname fst [dict get $rows fst] $cornername ${libcell}_$name $name \
                     [dict create $devicename $sensitivity_mv]] text devices
        set path [file join [study_dir $missionname fst] ${libcell}_$devicename]
        ::zd::output::write $path.devices.csv $devices
        dict set duts $name [dict create subckt ${libcell}_$name text $text targets [::zd::aged::read_devices $path.devices.csv]]
    }
    return $duts
}

# DECK

# Nine points of an arc's grid: the smallest, middle and largest slew by the
# same three loads.
proc ::zd::engines::points {grid} {
    set points {}
    foreach slew [Three [dict get $grid slews]] {
        foreach load [Three [dict get $grid loads]] {
            lappend points [list $slew $load]
        }
    }
    return $points
}

proc ::zd::engines::Three {axis} {
    return [list [lindex $axis 0] [lindex $axis [expr {[llength $axis] / 2}]] [lindex $axis end]]
}

# One session for an arc: every point at the characteriser's step limit and
# again at half of it, both input edges in one transient, with every device
# under test in the circuit at once.
proc ::zd::engines::deck {cell arc corner duts points {segments ""}} {
    if {$segments eq ""} {
        set segments $::zd::engines::segments
    }
    set thresholds [::zd::char::thresholds]
    set vdd [dict get $corner vdd]
    set plan [::zd::char::arc_plan $arc]
    set levels [::zd::char::Levels $thresholds $vdd]
    set innode [::zd::discover::top_node [dict get $arc related_pin]]
    set output [dict get $arc pin]
    set lines {}
    dict for {side value} [dict get $arc side] {
        lappend lines "Vside_[string tolower $side] [::zd::discover::top_node $side] 0 [expr {$value * $vdd}]"
    }
    set subckts {}
    set extras {}
    set model ""
    dict for {name dut} $duts {
        lappend subckts [dict get $dut text]
        set outnode out_$name
        set nodes [lmap port [dict get $cell ports] {
            expr {$port eq $output ? $outnode : [::zd::discover::top_node $port]}
        }]
        lappend lines "Xd_$name [join $nodes] [dict get $dut subckt]" "Cload_$name $outnode 0 1f"
        if {[dict get $plan initial] ne ""} {
            lappend extras ".ic v($outnode)=[expr {[dict get $plan initial] * $vdd}]"
        }
        if {[dict get $plan pull] ne ""} {
            lassign [::zd::char::pull_lines $plan $innode $outnode $vdd $thresholds] switch model
            lappend extras [regsub {^Spull } $switch "Spull_$name "]
        }
    }
    if {$model ne ""} {
        lappend extras $model
    }

    lassign [dict get $plan inputs] in1 in2
    set start [expr {$in1 eq "rise" ? 0 : $vdd}]
    set steps {}
    foreach half {0 1} {
        set index 0
        foreach point $points {
            lassign $point slew load extend
            set times [::zd::char::point_times $slew $load $thresholds $extend]
            dict with times {}
            set limit [expr {$half ? $step / 2.0 : $step}]
            set ramp1 [::zd::char::ramp_ns $slew $thresholds $in1]
            set ramp2 [::zd::char::ramp_ns $slew $thresholds $in2]
            set pwl [concat [list 0 $start] [::zd::char::Ramp $t0 $ramp1 $start [expr {$vdd - $start}] $segments] \
                         [::zd::char::Ramp $t1 $ramp2 [expr {$vdd - $start}] $start $segments]]
            foreach name [dict keys $duts] {
                lappend steps "alter cload_$name = [expr {$load * 1e-12}]"
            }
            lappend steps "echo ZD-MARK p${index}_$half" "alter @vin\[pwl\] = \[ [join $pwl] \]" \
                "tran [Ns [expr {$limit / 10.0}]] [Ns [expr {$t2 + 0.01}]] 0 [Ns $limit]"
            foreach name [dict keys $duts] {
                foreach window [dict get $plan windows] number {1 2} inedge [list $in1 $in2] delay [list 0 $t1] {
                    lappend steps {*}[::zd::char::edge_measures $window $number $innode out_$name $inedge $levels $vdd $delay _$name]
                }
                lappend steps "meas tran v1_$name find v(out_$name) at=${t1}n" "meas tran v2_$name find v(out_$name) at=${t2}n"
            }
            incr index
        }
    }
    foreach name [dict keys $duts] {
        set targets [dict get $duts $name targets]
        if {![llength $targets]} {
            continue
        }
        set models {}
        foreach devicename [dict keys [dict get $targets devices]] {
            dict set models $devicename [dict get $cell devices $devicename model]
        }
        lappend steps {*}[::zd::aged::readback_lines "delvto $name" xd_$name $models]
    }
    return [::zd::spice::fill engines.sp [dict create \
        CELL [dict get $cell name] ARC [::zd::char::arc_name $arc] CORNER [dict get $corner name] \
        MODELS [::zd::kit::models] PROCESS [dict get $corner process] NETLIST [dict get $cell file] \
        SUBCKTS [join $subckts ""] TEMP [dict get $corner temp] VDD $vdd INNODE $innode \
        DUTS [join $lines \n] EXTRAS [join $extras \n] STEPS [join $steps \n]]]
}

# Delay and slew tables of one arc from its session: table -> dut ->
# {values at the points}, with _half after the dut for the halved step.
proc ::zd::engines::figures {blocks arc corner duts points} {
    variable tolerance_mv
    namespace upvar ::zd::timing settle_fraction settle_fraction
    set vdd [dict get $corner vdd]
    set plan [::zd::char::arc_plan $arc]
    dict for {name dut} $duts {
        set targets [dict get $dut targets]
        if {[llength $targets]} {
            if {![dict exists $blocks "delvto $name"]} {
                error "ngspice output has no read-back of $name"
            }
            if {[catch {::zd::aged::check_readback $blocks $targets $tolerance_mv "delvto $name"} message]} {
                error "$name: $message"
            }
        }
    }
    set flat {}
    foreach half {0 1} {
        set index 0
        foreach point $points {
            set get [list ::zd::spice::value $blocks p${index}_$half]
            dict for {name dut} $duts {
                foreach variable {v1 v2} level [dict get $plan levels] {
                    if {$level eq ""} {
                        continue
                    }
                    set value [{*}$get ${variable}_$name]
                    if {abs($value - $level * $vdd) > $settle_fraction * $vdd} {
                        error [format "%s: output at %.4f V, not settled to %.2f V by %s of point %d" $name $value [expr {$level * $vdd}] $variable $index]
                    }
                }
                set key [expr {$half ? "${name}_half" : $name}]
                foreach window [dict get $plan windows] number {1 2} {
                    foreach {kind letter} {delay d slew s} {
                        if {![dict exists $window $kind]} {
                            continue
                        }
                        set table [dict get $window $kind]
                        dict lappend flat [list $table $key] [expr {[{*}$get $letter${number}_$name] * 1e9}]
                    }
                }
            }
            incr index
        }
    }
    set tables {}
    dict for {pair values} $flat {
        lassign $pair table key
        dict set tables $table $key $values
    }
    return $tables
}

# AGEING ON BOTH ENGINES

# PMOS devices of equal stress statistics under a mission (stress
# probability and transition density), by group: list of device lists.
proc ::zd::engines::groups {cellname missionname} {
    set bykey {}
    foreach row [dict get [::zd::waveform::figures $cellname $missionname] rows] {
        set device [dict get $row device]
        if {[dict get $row class] eq "never"} {
            dict lappend bykey [list never $device] $device
            continue
        }
        dict lappend bykey [list [format %.6g [dict get $row probability]] [format %.6g [dict get $row density]]] $device
    }
    return [dict values $bykey]
}

# Whether any device's waveform under the mission is lumped.
proc ::zd::engines::lumped {cellname missionname} {
    lassign [::zd::fst::prepare $cellname $missionname] mission discovery applied
    dict for {devicename waveform} [::zd::fst::waveforms $discovery $applied] {
        if {$waveform ne "" && [dict get $waveform class] eq "lumped"} {
            return 1
        }
    }
    return 0
}

# ngspice now and then aborts a transient with "timestep too small" where a
# time point falls within rounding of a PWL corner (the largest loads of
# mux2_1 and ebufn_2, with their many devices under test). The points of such
# a transient run again, first with their windows 0.3 ps longer as in
# char_cell, then with each input ramp cut into five pieces, which moves the
# corners further: mux2_1's middle slew at its largest load aborted at every
# window up to 1.1 ps longer and passed with five pieces. A point that
# aborts at every retry fails the arc. Returns tag -> blocks with the points
# replaced.
proc ::zd::engines::Retry {plans results corner} {
    variable retries
    set pending {}
    dict for {cellname plan} $plans {
        lassign $plan rows duts points arcplans
        foreach arcplan $arcplans {
            lassign $arcplan tag arc
            if {[catch {::zd::spice::blocks [::zd::spice::output_of $results $tag 1]} blocks]} {
                continue
            }
            set indices [AbortedPoints $blocks]
            if {[llength $indices]} {
                dict set pending $tag [dict create cell $cellname arc $arc duts $duts points $points blocks $blocks indices $indices]
            }
        }
    }
    set retried 0
    foreach retry $retries {
        lassign $retry pieces extend
        if {![dict size $pending]} {
            break
        }
        set jobs {}
        dict for {tag item} $pending {
            dict with item {}
            set again [lmap index $indices {list {*}[lrange [lindex $points $index] 0 1] $extend}]
            lappend jobs [dict create tag "$tag again" transients [expr {2 * [llength $again]}] \
                dir [file join $::zd::builddir runs engines again [string map {" " _} $tag]] \
                deck [deck [dict get $::zd::cells $cell] $arc $corner $duts $again $pieces]]
            puts "$tag: ngspice aborted a transient at [llength $indices] points, run again with ramps of $pieces pieces and windows [expr {$extend * 1000}] ps longer"
            incr retried [llength $indices]
        }
        set again [::zd::spice::run_jobs $jobs "compare_engines, run again"]
        dict for {tag item} $pending {
            set fresh [::zd::spice::blocks [::zd::spice::output_of $again "$tag again" 1]]
            set blocks [dict get $item blocks]
            set left {}
            set number 0
            foreach index [dict get $item indices] {
                if {"p${number}_0" in [::zd::spice::aborted $fresh] || "p${number}_1" in [::zd::spice::aborted $fresh]} {
                    lappend left $index
                } else {
                    foreach half {0 1} {
                        dict set blocks p${index}_$half [dict get $fresh p${number}_$half]
                    }
                }
                incr number
            }
            dict set pending $tag blocks $blocks
            dict set pending $tag indices $left
        }
        dict for {tag item} $pending {
            if {![llength [dict get $item indices]]} {
                dict set done $tag [dict get $item blocks]
                dict unset pending $tag
            }
        }
    }
    ::zd::spice::count_retries $retried
    set result [expr {[info exists done] ? $done : {}}]
    dict for {tag item} $pending {
        dict set result $tag [dict get $item blocks]
    }
    return $result
}

# Indices of the points whose transient at either step ngspice aborted.
proc ::zd::engines::AbortedPoints {blocks} {
    set indices {}
    foreach label [::zd::spice::aborted $blocks] {
        if {[regexp {^p([0-9]+)_[01]$} $label -> index]} {
            lappend indices $index
        }
    }
    return [lsort -integer -unique $indices]
}

# SKEW WINDOWS ON BOTH ENGINES

# Window edges and zero-skew delay of each output edge at the three window
# loads, from a sweep deck on each engine's study netlist: edge -> {kind
# loads psb {{left right zero} ...} fst {...}}.
proc ::zd::engines::mis_windows {cell missionname reference partner} {
    variable corner
    set cornerdict [::zd::kit::corner $corner]
    set plan [::zd::mis::plan [dict get $cell name] $reference $partner]
    set grid [::zd::char::read_grid [::zd::char::grid_file [dict get $cell name]]]
    set loads [lmap index [::zd::mis::window_loads [dict get $grid loads]] {lindex [dict get $grid loads] $index}]
    set slew [lindex [::zd::mis::slew_loads $cell [dict create grid $grid]] 0]
    set skews [::zd::mis::skews]
    set points {}
    foreach skew $skews {
        foreach load $loads {
            lappend points [list $skew $load]
        }
    }
    set jobs {}
    foreach engine {psb fst} {
        set netlist [file join [study_dir $missionname $engine] [dict get $cell libcell].sp]
        set tag "engines $missionname [dict get $cell name] $engine skew"
        lappend jobs [dict create tag $tag dir [file join $::zd::builddir runs engines $missionname [dict get $cell name] ${engine}_skew] \
            transients [llength $points] deck [::zd::mis::deck $cell $cornerdict $plan $slew $points $netlist [dict get $cell libcell]_$engine]]
    }
    set results [::zd::spice::run_jobs $jobs compare_engines]
    set windows {}
    foreach engine {psb fst} {
        set tag "engines $missionname [dict get $cell name] $engine skew"
        set records [::zd::mis::figures [::zd::aged::session_blocks $results $tag {}] $plan $cornerdict $slew $points]
        set bypoint {}
        foreach record $records {
            dict set bypoint [list [dict get $record skew] [dict get $record load]] $record
        }
        dict for {edge item} [dict get $plan edges] {
            set after [lmap skew $skews {lmap load $loads {dict get $bypoint [list $skew $load] $edge}}]
            set sweep [dict create reference $reference partner $partner skews $skews \
                           edges [dict create $edge [dict merge $item [dict create after $after]]]]
            set perload {}
            foreach load $loads index [::zd::liberty::Range [llength $loads]] {
                set curve [::zd::mis::curve $sweep $edge $index]
                set window [::zd::mis::window $curve]
                set zero [lindex [lsearch -inline -real -index 0 $curve 0.0] 1]
                lappend perload [list [dict get $window left] [dict get $window right] $zero]
            }
            dict set windows $edge kind [dict get $item kind]
            dict set windows $edge loads $loads
            dict set windows $edge $engine $perload
        }
    }
    return $windows
}

# COMPARISON

proc ::zd::engines::record_path {missionname cellname} {
    return [file join $::zd::builddir engines $missionname $cellname.dict]
}

# Both engines' shifts, the study netlists, and the nine points of every arc
# on the fresh and both engines' netlists at the normal and the halved step,
# with each device's sensitivity on the FST netlist. One record a cell.
proc ::zd::engines::compare {cellnames missionname} {
    variable corner
    variable mis_pairs
    variable mis_mission
    set cornerdict [::zd::kit::corner $corner]

    # refusals and grids, ahead of any run
    foreach cellname $cellnames {
        ::zd::fst::check_accepted $cellname $missionname
        ::zd::char::read_grid [::zd::char::grid_file $cellname]
    }

    # ageing
    set fstrows [::zd::fst::age_pool $cellnames $missionname]
    set plans {}
    set jobs {}
    foreach cellname $cellnames {
        set cell [dict get $::zd::cells $cellname]
        set rows [dict create psb [::zd::psb::age $cellname $missionname] fst [dict get $fstrows $cellname]]
        set duts [duts $cell $missionname $rows]
        set grid [::zd::char::read_grid [::zd::char::grid_file $cellname]]
        set points [points $grid]
        foreach arc [dict get $::zd::discovered $cellname arcs] {
            set tag "engines $missionname $cellname [::zd::char::arc_name $arc]"
            lappend jobs [dict create tag $tag dir [file join $::zd::builddir runs engines $missionname $cellname [::zd::char::arc_name $arc]] \
                transients [expr {2 * [llength $points]}] deck [deck $cell $arc $cornerdict $duts $points]]
            dict lappend plans $cellname [list $tag $arc]
        }
        dict set plans $cellname [list $rows $duts $points [dict get $plans $cellname]]
    }
    set results [::zd::spice::run_jobs $jobs compare_engines]
    set retried [Retry $plans $results $cornerdict]

    set failures {}
    set records {}
    foreach cellname $cellnames {
        lassign [dict get $plans $cellname] rows duts points arcplans
        set cell [dict get $::zd::cells $cellname]
        set arcs {}
        foreach arcplan $arcplans {
            lassign $arcplan tag arc
            if {[catch {
                if {[dict exists $retried $tag]} {
                    set blocks [dict get $retried $tag]
                    if {[llength [AbortedPoints $blocks]]} {
                        error "ngspice aborted the transients of points [join [AbortedPoints $blocks] {, }] at every window length tried"
                    }
                } else {
                    set blocks [::zd::aged::session_blocks $results $tag {}]
                }
                set tables [figures $blocks $arc $cornerdict $duts $points]
            } message]} {
                lappend failures "$tag: $message"
                continue
            }
            set arctables {}
            dict for {table values} $tables {
                set entry [dict create]
                foreach key {fresh psb fst fresh_half psb_half fst_half} {
                    dict set entry $key [dict get $values $key]
                }
                set sensitivity {}
                foreach devicename [::zd::aged::pmos_names $cell] {
                    set moved [dict get $values fst_[string tolower $devicename]]
                    dict set sensitivity $devicename [lmap value $moved base [dict get $values fst] {
                        expr {($value - $base) / $::zd::engines::sensitivity_mv}
                    }]
                }
                dict set entry sensitivity $sensitivity
                dict set arctables $table $entry
            }
            lappend arcs [dict create name [::zd::char::arc_name $arc] type [dict get $arc timing_type] \
                              points $points tables $arctables]
        }
        set groups [groups $cellname $missionname]
        set devices {}
        set index 0
        foreach members $groups {
            foreach devicename $members {
                dict set devices $devicename group $index
            }
            incr index
        }
        foreach engine {psb fst} {
            foreach row [dict get $rows $engine] {
                dict set devices [dict get $row device] $engine [dict create permanent [dict get $row permanent] \
                    transient [dict get $row transient] total [dict get $row total] healability [dict get $row healability]]
            }
        }
        set record [dict create mission $missionname lumped [lumped $cellname $missionname] cell $cellname \
            libcell [dict get $cell libcell] devices $devices groups $groups arcs $arcs mis {}]
        if {$missionname eq $mis_mission && [dict exists $mis_pairs $cellname]} {
            if {[catch {dict set record mis [mis_windows $cell $missionname {*}[dict get $mis_pairs $cellname]]} message]} {
                lappend failures "$cellname skew windows: $message"
            }
        }
        ::zd::output::write [record_path $missionname $cellname] "$record\n"
        dict set records $cellname $record
    }
    if {[llength $failures]} {
        error "engine comparison failed:\n[join $failures \n]"
    }
    return $records
}
