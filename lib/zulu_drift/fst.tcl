namespace eval ::zd::fst {
    # SYNTHETIC TRAP MAP
    # Design choices of the map, not measurements. The copula's rho of 0.57
    # gives a correlation of about 0.50 between the log times, because the
    # tilted capture density weakens what the copula puts in.
    variable seed 1
    variable transient_traps 10000
    variable permanent_traps 2000
    variable copula_rho 0.57
    variable density_exponent 0.2   ;# capture and emission density in log time rise as tau^0.2
    # The project's map ages the libraries. The two study maps are drawn
    # from the same traps with another emission time, only to show how the
    # abstraction depends on the map, and never age a library.
    variable kinds {
        project {emission marginal use ageing}
        uniform_emission {emission uniform use study}
        offset {emission {offset 2 1.5} use study}
    }
    variable in_use project
    # MAP DESCRIPTION
    # The phase-space paper has weakly correlated capture and emission times
    # and an almost rectangular 30 s / 30 s occupation. The project's map
    # is refused outside these; the study maps are only measured.
    variable correlation_range {0.3 0.7}    ;# amplitude-weighted, of log tauc and log taue
    variable partial_share_limit 0.10       ;# of the 30 s / 30 s transient shift after 1 hour
    variable partial_edges {0.05 0.95}      ;# of the capture profile
    variable left_stress 1000.0             ;# s of stress before the left fractions
    variable left_relaxations {0.001 1.0 100.0 1000.0 10000.0}  ;# s
    variable log_low -6             ;# log10 s
    variable log_high 12
    variable per_decade 3
    variable ten_year_total 45.0    ;# mV after ten years of continuous stress
    variable permanent_share 0.3
    variable exponent_range {0.15 0.25}
    variable temperature 125.0      ;# C, the map's corner
    variable vdd 1.8
    variable ten_years_ms 315360000000
    variable week_ms 604800000
    variable minute_ms 60000
    variable loaded {}              ;# map file -> the map read from it
    variable map_format 2
    variable worker [file join [file dirname [file normalize [info script]]] fst_worker.tcl]
    variable result_keys {permanent transient peak healability updates seconds}   ;# of a worker's result line, in order
}

# ENGINE LIBRARY

proc ::zd::fst::library_path {} {
    return [file join $::zd::home build nbti libnbti[info sharedlibextension]]
}

proc ::zd::fst::require_engine {} {
    if {[llength [info commands ::nbti::run]]} {
        return
    }
    set path [library_path]
    if {![file isfile $path]} {
        error "the NBTI extension $path is not built (make nbti builds it)"
    }
    load $path Nbti
}

# BINS

proc ::zd::fst::bin_count {} {
    variable log_low
    variable log_high
    variable per_decade
    return [expr {($log_high - $log_low) * $per_decade}]
}

# Time constant of each of COUNT bins from LOW (log10 s), at its centre in
# log time, in s.
proc ::zd::fst::centres {count low per} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {10.0 ** ($low + ($index + 0.5) / double($per))}]
    }
    return $result
}

# CLOSED FORMS
# Continuous stress from a fresh device: every bin at 1 - exp(-t/tauc).

proc ::zd::fst::continuous_shift {tauc transient permanent seconds} {
    set emission [expr {[llength $transient] / [llength $tauc]}]
    set tran 0.0
    set perm 0.0
    foreach tau $tauc amplitude $permanent row [lsearch -all $tauc *] {
        set occupied [expr {1.0 - exp(-$seconds / $tau)}]
        set perm [expr {$perm + $amplitude * $occupied}]
        set start [expr {$row * $emission}]
        foreach value [lrange $transient $start [expr {$start + $emission - 1}]] {
            set tran [expr {$tran + $value * $occupied}]
        }
    }
    return [list $perm $tran]
}

# Least-squares slope of log shift against log time, 3 points a decade.
proc ::zd::fst::fit_exponent {tauc transient permanent {from 1.0} {to 1e8}} {
    set xs {}
    set ys {}
    set decades [expr {round(log10($to / $from))}]
    for {set step 0} {$step <= 3 * $decades} {incr step} {
        set seconds [expr {$from * 10.0 ** ($step / 3.0)}]
        lassign [continuous_shift $tauc $transient $permanent $seconds] perm tran
        lappend xs [expr {log10($seconds)}]
        lappend ys [expr {log10($perm + $tran)}]
    }
    return [slope $xs $ys]
}

proc ::zd::fst::slope {xs ys} {
    set count [llength $xs]
    if {$count < 2 || [llength $ys] != $count} {
        error "a slope needs at least two points and as many values as times"
    }
    set meanx [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set meany [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set top 0.0
    set bottom 0.0
    foreach x $xs y $ys {
        set top [expr {$top + ($x - $meanx) * ($y - $meany)}]
        set bottom [expr {$bottom + ($x - $meanx) ** 2}]
    }
    return [expr {$top / $bottom}]
}

# GENERATION

proc ::zd::fst::kind {name} {
    variable kinds
    if {$name eq ""} {
        error "no trap map is named (maps: [join [dict keys $kinds] {, }])"
    }
    if {![dict exists $kinds $name]} {
        error "'$name' is not a trap map (maps: [join [dict keys $kinds] {, }])"
    }
    return [dict get $kinds $name]
}

# The map NAME of SEED: traps drawn and binned by the extension, then
# scaled so that ten years of continuous stress give ten_year_total, of
# which permanent_share is permanent. The project's map is refused when it
# misses the documents' description, before anything is written.
proc ::zd::fst::generate {name {seedvalue {}}} {
    variable seed
    variable transient_traps
    variable permanent_traps
    variable copula_rho
    variable density_exponent
    variable log_low
    variable log_high
    variable per_decade
    variable ten_year_total
    variable permanent_share
    variable exponent_range
    variable ten_years_ms
    variable temperature
    variable vdd
    set kind [kind $name]
    require_engine
    if {$seedvalue eq ""} {
        set seedvalue $seed
    }
    set drawn [::nbti::generate $seedvalue $transient_traps $permanent_traps $copula_rho \
                   $density_exponent $log_low $log_high $per_decade [dict get $kind emission]]
    set tauc [centres [bin_count] $log_low $per_decade]
    set seconds [expr {$ten_years_ms / 1000.0}]
    lassign [continuous_shift $tauc [dict get $drawn transient] [dict get $drawn permanent] $seconds] perm tran
    set transcale [expr {$ten_year_total * (1.0 - $permanent_share) / $tran}]
    set permscale [expr {$ten_year_total * $permanent_share / $perm}]
    set transient [lmap value [dict get $drawn transient] {expr {$value * $transcale}}]
    set permanent [lmap value [dict get $drawn permanent] {expr {$value * $permscale}}]
    set exponent [fit_exponent $tauc $transient $permanent]
    lassign $exponent_range least most
    if {$exponent < $least || $exponent > $most} {
        error [format "the trap map %s of seed %s has a time exponent of %.3f from 1 s to 1e8 s, outside %g to %g" \
                   $name $seedvalue $exponent $least $most]
    }
    set description [describe $tauc $transient $permanent]
    if {[dict get $kind use] eq "ageing"} {
        check_description $name $seedvalue $description
    }
    return [dict create map $name emission [dict get $kind emission] use [dict get $kind use] \
                seed $seedvalue traps [list $transient_traps $permanent_traps] \
                copula_rho $copula_rho density_exponent $density_exponent \
                log10_range [list $log_low $log_high] per_decade $per_decade corner [list $temperature $vdd] \
                transient $transient permanent $permanent correlation [dict get $drawn correlation] \
                exponent $exponent transient_scale $transcale permanent_scale $permscale description $description]
}

# 1 - exp(-X) without the loss of 1 - exp(-X) at small X, as expm1 gives
# it in the extension.
proc ::zd::fst::charged {x} {
    if {$x < 1e-5} {
        return [expr {$x * (1.0 - $x / 2.0 + $x * $x / 6.0)}]
    }
    return [expr {1.0 - exp(-$x)}]
}

# FIGURES OF A MAP
# Each from the engine on a scratch copy of the map, so a map can be
# judged before it is written.

proc ::zd::fst::describe {tauc transient permanent} {
    variable partial_edges
    variable left_stress
    variable left_relaxations
    set count [llength $tauc]
    set scratch "description scratch"
    ::nbti::map create $scratch $tauc $tauc $transient $permanent
    try {
        set continuous {class periodic cycle 1 runs {1 1}}
        set relaxed {class periodic cycle 1 runs {0 1}}

        # weighted correlation of the bin centres
        set logs [lmap tau $tauc {expr {log10($tau)}}]
        set weight 0.0
        set sumc 0.0
        set sume 0.0
        foreach capture $logs row [lsearch -all $logs *] {
            foreach emission $logs amplitude [lrange $transient [expr {$row * $count}] [expr {($row + 1) * $count - 1}]] {
                set weight [expr {$weight + $amplitude}]
                set sumc [expr {$sumc + $amplitude * $capture}]
                set sume [expr {$sume + $amplitude * $emission}]
            }
        }
        set meanc [expr {$sumc / $weight}]
        set meane [expr {$sume / $weight}]
        set cc 0.0
        set ee 0.0
        set ce 0.0
        foreach capture $logs row [lsearch -all $logs *] {
            foreach emission $logs amplitude [lrange $transient [expr {$row * $count}] [expr {($row + 1) * $count - 1}]] {
                set cc [expr {$cc + $amplitude * ($capture - $meanc) ** 2}]
                set ee [expr {$ee + $amplitude * ($emission - $meane) ** 2}]
                set ce [expr {$ce + $amplitude * ($capture - $meanc) * ($emission - $meane)}]
            }
        }
        set correlation [expr {$ce / sqrt($cc * $ee)}]

        # 30 s / 30 s after 1 hour: shift held in bins that are neither
        # full nor empty against the capture profile of half the hour
        set occupancy [dict get [::nbti::run $scratch {class periodic cycle 60000 runs {1 30000 0 30000}} 0 3600000] occupancy]
        lassign $partial_edges lower upper
        set partial 0.0
        set held 0.0
        foreach capture $tauc row [lsearch -all $tauc *] {
            set profile [charged [expr {1800.0 / $capture}]]
            set first [expr {$row * $count}]
            foreach amplitude [lrange $transient $first [expr {$first + $count - 1}]] \
                    value [lrange $occupancy $first [expr {$first + $count - 1}]] {
                set share [expr {$amplitude * $value}]
                set held [expr {$held + $share}]
                set ratio [expr {$value / $profile}]
                if {$ratio > $lower && $ratio < $upper} {
                    set partial [expr {$partial + $share}]
                }
            }
        }

        # 1 hour of continuous stress: shift in bins emitting below 1 ms
        set hour [::nbti::run $scratch $continuous 0 3600000]
        set fast 0.0
        set occupancy [dict get $hour occupancy]
        for {set row 0} {$row < $count} {incr row} {
            for {set column 0} {$column < $count && [lindex $tauc $column] < 1e-3} {incr column} {
                set index [expr {$row * $count + $column}]
                set fast [expr {$fast + [lindex $transient $index] * [lindex $occupancy $index]}]
            }
        }

        # stress, then relaxation
        set stressed [::nbti::run $scratch $continuous 0 [expr {wide($left_stress * 1000)}]]
        set left {}
        foreach seconds $left_relaxations {
            set after [::nbti::run $scratch $relaxed 0 [expr {wide(round($seconds * 1000))}] -occupancy [dict get $stressed occupancy]]
            lappend left $seconds [expr {[dict get $after transient] / [dict get $stressed transient]}]
        }

        set clock [::nbti::run $scratch {class periodic cycle 100 runs {1 50 0 50}} 0 3600000]
    } finally {
        ::nbti::map delete $scratch
    }
    return [dict create correlation $correlation partial_share [expr {$partial / $held}] \
                fast_share [expr {$fast / [dict get $hour transient]}] left_after_stress $left \
                clock_10hz_ratio [expr {[dict get $clock transient] / [dict get $hour transient]}]]
}

proc ::zd::fst::check_description {name seedvalue description} {
    variable correlation_range
    variable partial_share_limit
    lassign $correlation_range least most
    set correlation [dict get $description correlation]
    set share [dict get $description partial_share]
    set misses {}
    if {!($correlation >= $least && $correlation <= $most)} {
        lappend misses [format "a weighted correlation of log capture and emission time of %.4f, outside %g to %g" \
                            $correlation $least $most]
    }
    if {!($share <= $partial_share_limit)} {
        lappend misses [format "%.2f%% of its 30 s / 30 s transient shift after 1 hour in partly occupied bins, above %g%%" \
                            [expr {100.0 * $share}] [expr {100.0 * $partial_share_limit}]]
    }
    if {[llength $misses]} {
        error "the trap map $name of seed $seedvalue misses the documents' description: [join $misses {, and }]"
    }
    return $description
}

# MAP FILE

proc ::zd::fst::write_map {path map} {
    variable map_format
    set count [bin_count]
    set lines [list \
        "# zulu-drift trap map, synthetic: drawn by ::zd::fst::generate in lib/zulu_drift/fst.tcl with the extension in src/nbti, not measured data" \
        "format $map_format"]
    foreach key {map use seed traps copula_rho density_exponent emission correlation log10_range per_decade corner} {
        lappend lines "$key [dict get $map $key]"
    }
    lappend lines "permanent [dict get $map permanent]"
    for {set row 0} {$row < $count} {incr row} {
        lappend lines "transient $row [lrange [dict get $map transient] [expr {$row * $count}] [expr {($row + 1) * $count - 1}]]"
    }
    lappend lines end
    file mkdir [file dirname $path]
    set partial $path.[pid]
    set handle [open $partial w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $partial $path
    return $path
}

proc ::zd::fst::NonNegative {where amplitudes} {
    foreach value $amplitudes {
        if {$value < 0} {
            error "$where: a negative amplitude, $value mV"
        }
    }
}

# A map file read and checked line by line, then loaded into the engine
# under its normalised path. Every error names the file and line. The
# digest is an MD5 of the amplitudes as written, which tells apart maps
# that share seed, counts and scale.
proc ::zd::fst::read_map {path} {
    variable map_format
    variable loaded
    variable temperature
    variable vdd
    require_engine
    set fields {}
    set transient {}
    set rows 0
    set count {}
    foreach {number line} [::zd::records $path "trap map" "trap map"] {
        set where "trap map $path line $number"
        set words [lassign $line key]
        if {$key ne "transient" && [dict exists $fields $key]} {
            error "$where: a second $key line"
        }
        if {$key ni {map use emission format}} {
            set words [lmap value $words {
                if {![::zd::spice::is_number $value]} {
                    error "$where: [::zd::spice::not_number $value number]"
                }
                ::zd::spice::decimal $value
            }]
        }
        switch -- $key {
            map - use {
                if {[llength $words] != 1} {
                    error "$where: $key takes one value"
                }
                if {$key eq "map" && [catch {kind [lindex $words 0]} message]} {
                    error "$where: $message"
                }
                dict set fields $key [lindex $words 0]
            }
            emission {
                if {[llength $words] < 1} {
                    error "$where: emission has no value"
                }
                dict set fields $key $words
            }
            format - seed - copula_rho - density_exponent - correlation - per_decade {
                if {[llength $words] != 1} {
                    error "$where: $key takes one value"
                }
                dict set fields $key [lindex $words 0]
            }
            traps - log10_range - corner {
                if {[llength $words] != 2} {
                    error "$where: $key takes two values"
                }
                dict set fields $key $words
            }
            permanent {
                NonNegative $where $words
                dict set fields permanent $words
            }
            transient {
                set words [lassign $words row]
                NonNegative $where $words
                if {$row ne $rows} {
                    error "$where: transient row '$row' where row $rows comes next"
                }
                if {$rows == 0} {
                    set width [llength $words]
                } elseif {[llength $words] != $width} {
                    error "$where: transient row $row holds [llength $words] bins, where row 0 holds $width"
                }
                lappend transient {*}$words
                incr rows
            }
            default {
                error "$where: unknown key '$key'"
            }
        }
    }
    foreach key {format map use emission seed log10_range per_decade corner permanent} {
        if {![dict exists $fields $key]} {
            error "trap map $path has no $key line"
        }
    }
    if {[dict get $fields format] ne $map_format} {
        error "trap map $path is of format [dict get $fields format], where $map_format is read"
    }
    set kind [kind [dict get $fields map]]
    foreach key {use emission} {
        if {[dict get $fields $key] ne [dict get $kind $key]} {
            error "trap map $path gives $key '[dict get $fields $key]' for the map [dict get $fields map], which has $key '[dict get $kind $key]'"
        }
    }
    lassign [dict get $fields log10_range] low high
    set per [dict get $fields per_decade]
    if {$high <= $low || $per <= 0} {
        error "trap map $path has the range $low to $high at $per bins a decade, where the range must rise and hold bins"
    }
    set count [expr {round(($high - $low) * $per)}]
    if {abs(($high - $low) * $per - $count) > 1e-9} {
        error [format "trap map %s has %.6g bins in its range, not a whole number" $path [expr {($high - $low) * $per}]]
    }
    lassign [dict get $fields corner] mapped_temperature mapped_vdd
    if {$mapped_temperature != $temperature || $mapped_vdd != $vdd} {
        error "trap map $path is at $mapped_temperature C and $mapped_vdd V, where the engine ages at $temperature C and $vdd V"
    }
    set permanent [dict get $fields permanent]
    if {[llength $permanent] != $count} {
        error "trap map $path has [llength $permanent] permanent bins, where its range holds $count"
    }
    if {$rows != $count || [llength $transient] != $count * $count} {
        error "trap map $path has $rows transient rows of [expr {$rows ? [llength $transient] / $rows : 0}] bins, where its range holds $count of $count"
    }
    package require md5
    set digest [string tolower [::md5::md5 -hex "[join $permanent { }]|[join $transient { }]"]]
    set tauc [centres $count $low $per]
    set name [file normalize $path]
    ::nbti::map create $name $tauc $tauc $transient $permanent
    set map [dict merge $fields [dict create name $name digest $digest tauc $tauc transient $transient bins $count]]
    dict set loaded $name $map
    return $map
}

# Each map under the build folder. It is written from the generator once
# in each process and then read back, so a map left by an older generator
# is never used.
proc ::zd::fst::map_path {{mapname {}}} {
    variable in_use
    if {$mapname eq ""} {
        set mapname $in_use
    }
    kind $mapname
    return [file join $::zd::builddir nbti trap_map_$mapname.txt]
}

# The map in use, generated and loaded on first use. The project's map is
# in use unless a study names another.
proc ::zd::fst::current_map {{mapname {}}} {
    variable loaded
    variable in_use
    if {$mapname eq ""} {
        set mapname $in_use
    }
    set path [map_path $mapname]
    set name [file normalize $path]
    if {![dict exists $loaded $name]} {
        set generated [generate $mapname]
        write_map $path $generated
        read_map $path
        dict set loaded $name description [dict get $generated description]
    }
    return [dict get $loaded $name]
}

proc ::zd::fst::use_map {mapname} {
    variable in_use
    kind $mapname
    set in_use $mapname
    return $mapname
}

# Refuses ageing on a study map.
proc ::zd::fst::ageing_map {} {
    variable in_use
    set kind [kind $in_use]
    if {[dict get $kind use] ne "ageing"} {
        error "the trap map in use is the study map $in_use, which never ages a cell; only the project's map does"
    }
    return [current_map]
}

# AGEING

# A discovered cell under a mission at the map's corner: the mission, the
# discovery and the mission applied to the cell's inputs.
proc ::zd::fst::prepare {cellname missionname} {
    variable temperature
    if {![dict exists $::zd::discovered $cellname stress]} {
        error "$cellname is not discovered (discover_arcs $cellname first)"
    }
    set mission [dict get $::zd::missions $missionname]
    if {[dict get $mission temperature] != $temperature} {
        error "mission $missionname is at [dict get $mission temperature] C, and the trap map is defined at $temperature C only"
    }
    set discovery [dict get $::zd::discovered $cellname]
    set applied [::zd::mission::apply $mission $cellname [dict get $discovery inputs] \
                     [dict keys [dict get $discovery three_states]]]
    return [list $mission $discovery $applied]
}

# Waveform of every PMOS under the applied mission, {} for a device that
# is never stressed.
proc ::zd::fst::waveforms {discovery applied} {
    set result {}
    dict for {devicename entry} [dict get $discovery stress] {
        if {1 ni [dict get $entry truth]} {
            dict set result $devicename {}
        } else {
            dict set result $devicename [::zd::waveform::build $entry $applied]
        }
    }
    return $result
}

# The mission, the discovery and the waveform of every PMOS.
proc ::zd::fst::plan {cellname missionname} {
    lassign [prepare $cellname $missionname] mission discovery applied
    return [list $mission $discovery [waveforms $discovery $applied]]
}

proc ::zd::fst::lumped_past_week {mission plans} {
    variable week_ms
    if {[dict get $mission duration] <= $week_ms} {
        return {}
    }
    set refused {}
    dict for {devicename waveform} $plans {
        if {$waveform ne "" && [dict get $waveform class] eq "lumped"} {
            lappend refused $devicename
        }
    }
    return $refused
}

# Devices of a cell that the full engine refuses under a mission, because
# it draws at most one week of lumped milliseconds.
proc ::zd::fst::refusals {cellname missionname} {
    lassign [plan $cellname $missionname] mission - plans
    return [lumped_past_week $mission $plans]
}

# The plan of a cell for the full engine. A refused mission is kept for the
# ageing report and fails with its own error code.
proc ::zd::fst::checked_plan {cellname missionname} {
    variable week_ms
    set planned [plan $cellname $missionname]
    lassign $planned mission - plans
    set refused [lumped_past_week $mission $plans]
    if {[llength $refused]} {
        set message [format "%s under %s: %s %s a lumped waveform, and the mission's %s (%s ms) is longer than one week (%s ms), as far as the full switching-trap engine draws lumped milliseconds; the phase-space engine serves longer missions" \
                         $cellname $missionname [join $refused {, }] [expr {[llength $refused] > 1 ? "have" : "has"}] \
                         [dict get $mission duration_text] [dict get $mission duration] $week_ms]
        dict set ::zd::aged $cellname $missionname fst [dict create refused $refused rows {}]
        return -code error -errorcode {ZD FST LUMPED_TOO_LONG} $message
    }
    return $planned
}

# CHECK BEFORE A RUN
# Nothing is run and nothing is recorded. The phase-space engine refuses a
# mission that is not whole minutes, although define_mission already
# refuses one, and the full engine refuses lumped waveforms past one week.
proc ::zd::fst::check_accepted {cellnames missionname} {
    variable week_ms
    set minute_ms $::zd::mission::pattern_ms
    set lumped {}
    set partial {}
    foreach cellname $cellnames {
        lassign [plan $cellname $missionname] mission - plans
        foreach devicename [lumped_past_week $mission $plans] {
            lappend lumped "$cellname $devicename"
        }
        if {[dict get $mission duration] % $minute_ms} {
            foreach devicename [dict keys $plans] {
                lappend partial "$cellname $devicename"
            }
        }
    }
    set reasons {}
    if {[llength $lumped]} {
        lappend reasons [format "The full switching-trap engine refuses the lumped waveforms of %s, because the mission's %s is longer than one week (%s ms)." \
                             [join $lumped {, }] [dict get $mission duration_text] $week_ms]
    }
    if {[llength $partial]} {
        lappend reasons [format "The phase-space engine refuses %s, because the mission's %s ms are not a whole number of %s ms minutes." \
                             [join $partial {, }] [dict get $mission duration] $minute_ms]
    }
    if {[llength $reasons]} {
        return -code error -errorcode {ZD ENGINE REFUSED} "mission $missionname is refused before any run. [join $reasons { }]"
    }
    return $cellnames
}

# ROWS

proc ::zd::fst::never_row {devicename entry counter} {
    return [dict create device $devicename function [dict get $entry function] class never \
                permanent 0.0 transient 0.0 healability 0.0 total 0.0 peak 0.0 seconds 0.0 $counter 0]
}

proc ::zd::fst::device_row {devicename entry waveform figures} {
    return [dict merge [dict create device $devicename function [dict get $entry function] \
                            class [::zd::waveform::class_label $waveform]] $figures \
                [dict create total [expr {[dict get $figures permanent] + [dict get $figures transient]}]]]
}

# The first device of each distinct waveform, as device and waveform pairs.
proc ::zd::fst::distinct {plans} {
    set seen {}
    set result {}
    dict for {devicename waveform} $plans {
        if {$waveform eq "" || [dict exists $seen $waveform]} {
            continue
        }
        dict set seen $waveform 1
        lappend result $devicename $waveform
    }
    return $result
}

# One row per PMOS from DONE, the figures of each distinct waveform.
proc ::zd::fst::rows_of {discovery plans done} {
    set rows {}
    dict for {devicename waveform} $plans {
        set entry [dict get $discovery stress $devicename]
        if {$waveform eq ""} {
            lappend rows [never_row $devicename $entry updates]
        } else {
            lappend rows [device_row $devicename $entry $waveform [dict get $done $waveform]]
        }
    }
    return $rows
}

proc ::zd::fst::results_path {cellname missionname engine} {
    return [file join $::zd::builddir ageing $cellname $missionname.$engine.csv]
}

# Rows of an engine's run, kept for the ageing report and written out.
proc ::zd::fst::record {cellname missionname engine rows} {
    dict set ::zd::aged $cellname $missionname $engine [dict create refused {} rows $rows]
    write_results [results_path $cellname $missionname $engine] $rows
    return $rows
}

# IN-PROCESS RUNS

# Shifts, last-minute peak, H, updates and seconds of one waveform from
# time 0. A worker process runs exactly this.
proc ::zd::fst::run_waveform {map waveform duration label} {
    variable minute_ms
    set started [clock microseconds]
    set result [::nbti::run $map $waveform 0 $duration -track $minute_ms -progress $label]
    set seconds [expr {([clock microseconds] - $started) / 1e6}]
    set measured [::nbti::psb measure $map [dict get $result occupancy]]
    return [dict create permanent [dict get $result permanent] transient [dict get $result transient] \
                peak [dict get $result peak] healability [dict get $measured healability] \
                seconds $seconds updates [dict get $result updates]]
}

# Every PMOS of a discovered cell through the engine under a mission, one
# run for each distinct waveform. A never-stressed device gets zero. All
# waveforms are built and checked before any run, so a refused mission
# runs nothing.
proc ::zd::fst::age {cellname missionname} {
    set map [dict get [ageing_map] name]
    lassign [checked_plan $cellname $missionname] mission discovery plans
    set done {}
    foreach {devicename waveform} [distinct $plans] {
        set figures [run_waveform $map $waveform [dict get $mission duration] "fst $cellname $devicename $missionname"]
        puts [format "fst %s %s %s: %s waveform, %.3f s" $cellname $devicename $missionname \
                  [dict get $waveform class] [dict get $figures seconds]]
        flush stdout
        dict set done $waveform $figures
    }
    return [record $cellname $missionname fst [rows_of $discovery $plans $done]]
}

# RUNS IN THE WORKER POOL

# Every PMOS of each cell under a mission, as age gives it, with each
# distinct waveform run once by a worker process of the ngspice pool,
# whichever cell has it. All cells are planned and checked before any run,
# and nothing is recorded unless every worker's result reads. Returns the
# rows of each cell.
proc ::zd::fst::age_pool {cellnames missionname {stage age_pool}} {
    variable worker
    variable in_use
    set map [ageing_map]
    set planned {}
    foreach cellname $cellnames {
        if {[dict exists $planned $cellname]} {
            error "cell $cellname is named twice"
        }
        dict set planned $cellname [checked_plan $cellname $missionname]
    }

    # one job a distinct waveform
    set tags {}
    set jobs {}
    dict for {cellname planning} $planned {
        lassign $planning mission - plans
        foreach {devicename waveform} [distinct $plans] {
            if {[dict exists $tags $waveform]} {
                continue
            }
            set tag "$cellname $devicename $missionname"
            dict set tags $waveform $tag
            set order [dict create builddir $::zd::builddir map $in_use digest [dict get $map digest] \
                           waveform $waveform duration [dict get $mission duration] label "fst $tag"]
            lappend jobs [dict create tag $tag dir [file join $::zd::builddir runs fst $missionname $cellname $devicename] \
                              command [list [info nameofexecutable] $worker job.tcl] files [dict create job.tcl $order] \
                              program fst summary "[dict get $waveform class] waveform"]
        }
    }
    set results [::zd::spice::run_jobs $jobs $stage]

    set done {}
    dict for {waveform tag} $tags {
        dict set done $waveform [worker_result $results $tag]
    }
    set aged {}
    dict for {cellname planning} $planned {
        lassign $planning mission discovery plans
        dict set aged $cellname [rows_of $discovery $plans $done]
    }
    dict for {cellname rows} $aged {
        record $cellname $missionname fst $rows
    }
    return $aged
}

# The line a worker prints after its run. Every figure but the seconds is
# printed to 17 significant digits, which read back to the same double.
proc ::zd::fst::result_line {figures} {
    return [format "ZD-FST permanent %.17g transient %.17g peak %.17g healability %.17g updates %.17g seconds %.6f" \
                [dict get $figures permanent] [dict get $figures transient] [dict get $figures peak] \
                [dict get $figures healability] [dict get $figures updates] [dict get $figures seconds]]
}

# Figures of one worker from the pool's results, read strictly: exit 0,
# one result line with every key in order and a number for each, and the
# end marker as the last line. Anything else fails with the tag and log.
proc ::zd::fst::worker_result {results tag} {
    variable result_keys
    set marker $::zd::spice::end_marker
    if {![dict exists $results $tag]} {
        error "no fst worker result for '$tag'"
    }
    set result [dict get $results $tag]
    set log [dict get $result log]
    if {[dict get $result status] != 0} {
        error "fst worker failed for '$tag' (exit [dict get $result status]), see $log"
    }
    set lines [split [dict get $result output] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set ends [llength [lsearch -all -exact $lines $marker]]
    if {$ends != 1 || [lindex $lines end] ne $marker} {
        set what [expr {$ends > 1 ? "repeats its end marker $marker"
                        : $ends ? "goes on past its end marker $marker" : "has no end marker $marker, so it is cut or empty"}]
        error "fst worker output for '$tag' $what, see $log"
    }
    set found [lsearch -all -regexp $lines {^ZD-FST(\s|$)}]
    if {[llength $found] != 1 || [lindex $found 0] != [llength $lines] - 2} {
        error "fst worker output for '$tag' has [llength $found] result lines where one comes just before $marker, see $log"
    }
    set line [lindex $lines end-1]
    if {[catch {lrange $line 1 end} words] || [llength $words] != 2 * [llength $result_keys]} {
        error "fst worker result line for '$tag' does not parse: '$line', see $log"
    }
    set figures {}
    foreach {key value} $words expected $result_keys {
        if {$key ne $expected} {
            error "fst worker result line for '$tag' gives '$key' where '$expected' comes, see $log"
        }
        if {![::zd::spice::is_number $value]} {
            error "fst worker result line for '$tag' gives $key '$value', which is not a number, see $log"
        }
        dict set figures $key [expr {double([::zd::spice::decimal $value])}]
    }
    return $figures
}

proc ::zd::fst::write_results {path rows} {
    set lines [list "device,class,permanent_mV,transient_mV,total_mV,last_minute_peak_mV"]
    foreach row $rows {
        lappend lines [format "%s,%s,%.9g,%.9g,%.9g,%.9g" [dict get $row device] [dict get $row class] \
                           [dict get $row permanent] [dict get $row transient] [dict get $row total] [dict get $row peak]]
    }
    ::zd::output::write $path "[join $lines \n]\n"
}
