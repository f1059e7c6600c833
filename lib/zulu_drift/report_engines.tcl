namespace eval ::zd::engines {
    variable timing_tables {cell_rise cell_fall rise_transition fall_transition}
    variable record_runs {fresh psb fst fresh_half psb_half fst_half}
    variable arc_types {combinational three_state_enable three_state_disable}
    variable shift_keys {permanent transient total healability}
    variable point_count 9
    variable judged_ps 0.5               ;# least magnitude of FST's ageing judged
    variable target_fraction 0.05        ;# of FST's ageing, times the transient share
    # Ageing and errors are differences of ns values read as text, so every
    # edge comparison allows this much (ps) for their rounding. An entry at
    # 0.5 ps would otherwise fall either side of the judged limit.
    variable rounding_ps 1e-9
    variable skew_mission clock_mixed
    variable skew_cells {nand3_1 aoi22_1}
    variable skew_loads 3
}

# RECORD READING

proc ::zd::engines::read {path} {
    set text [::zd::read_text $path "engine comparison record"]
    return [check $text "engine comparison record $path"]
}

# RECORD with every field of the layout and nothing else, or an error that
# starts with WHAT and names the field and value at fault.
proc ::zd::engines::check {record what} {
    variable arc_types
    variable timing_tables
    variable record_runs
    variable shift_keys
    variable point_count
    variable skew_mission
    variable skew_cells

    Fields $record $what {mission lumped cell libcell devices groups arcs} {mis}
    foreach key {mission cell libcell} {
        Word [dict get $record $key] "$what: $key"
    }
    if {[dict get $record lumped] ni {0 1}} {
        error "$what: lumped '[dict get $record lumped]' is not 0 or 1"
    }
    set what "$what ([dict get $record cell] under [dict get $record mission])"

    # DEVICES AND GROUPS
    set devices [dict get $record devices]
    Fields $devices "$what: devices"
    if {![dict size $devices]} {
        error "$what lists no device"
    }
    dict for {name device} $devices {
        Word $name "$what: device name"
        Fields $device "$what: device $name" {group psb fst}
        foreach engine {psb fst} {
            set figures [dict get $device $engine]
            Fields $figures "$what: device $name $engine" $shift_keys
            foreach key $shift_keys {
                Numbers [list [dict get $figures $key]] "$what: device $name $engine $key" 1
            }
        }
    }
    set groups [dict get $record groups]
    if {[catch {llength $groups} count] || !$count} {
        error "$what: groups '$groups' is not a list of device groups"
    }
    set placed {}
    foreach group $groups index [lsearch -all $groups *] {
        if {[catch {llength $group} size] || !$size} {
            error "$what: group $index '$group' is not a list of devices"
        }
        foreach name $group {
            if {![dict exists $devices $name]} {
                error "$what: group $index holds $name, which is not among its devices"
            }
            if {[dict exists $placed $name]} {
                error "$what: $name is in group [dict get $placed $name] and group $index"
            }
            dict set placed $name $index
        }
    }
    dict for {name device} $devices {
        set group [dict get $device group]
        if {![dict exists $placed $name]} {
            error "$what: device $name is in no group"
        }
        if {![string is integer -strict $group] || $group != [dict get $placed $name]} {
            error "$what: device $name gives group '$group', but group [dict get $placed $name] holds it"
        }
    }

    # ARCS
    set arcs [dict get $record arcs]
    if {[catch {llength $arcs} count] || !$count} {
        error "$what: arcs is not a list of arcs"
    }
    set names {}
    foreach arc $arcs number [lsearch -all $arcs *] {
        Fields $arc "$what: arc [expr {$number + 1}]" {name type points tables}
        set name [dict get $arc name]
        Word $name "$what: arc [expr {$number + 1}] name"
        if {$name in $names} {
            error "$what has two arcs named $name"
        }
        lappend names $name
        set where "$what: arc $name"
        set type [dict get $arc type]
        if {$type ni $arc_types} {
            error "$where: type '$type' is not one of [join $arc_types {, }]"
        }
        CheckPoints [dict get $arc points] $where
        set present [dict get $arc tables]
        Fields $present "$where: tables"
        foreach table [dict keys $present] {
            if {$table ni $timing_tables} {
                error "$where: table '$table' is not one of [join $timing_tables {, }]"
            }
        }
        set delays [lsearch -all -inline [dict keys $present] cell_*]
        if {$type eq "combinational"} {
            foreach table $timing_tables {
                if {![dict exists $present $table]} {
                    error "$where: a combinational arc has no $table"
                }
            }
        } else {
            foreach table $timing_tables {
                set partner [dict get {cell_rise rise_transition cell_fall fall_transition rise_transition cell_rise fall_transition cell_fall} $table]
                if {[dict exists $present $table] && ![dict exists $present $partner]} {
                    error "$where has $table without $partner"
                }
            }
            if {![llength $delays]} {
                error "$where has no delay table"
            }
            if {$type eq "three_state_disable" && [llength $delays] > 1} {
                error "$where is a disable arc with both cell_rise and cell_fall, where it has one of them"
            }
        }
        dict for {table values} $present {
            Fields $values "$where $table" [concat $record_runs sensitivity]
            foreach run $record_runs {
                Numbers [dict get $values $run] "$where $table $run" $point_count
            }
            set sensitivity [dict get $values sensitivity]
            Fields $sensitivity "$where $table sensitivity" [dict keys $devices]
            dict for {name moved} $sensitivity {
                Numbers $moved "$where $table sensitivity of $name" $point_count
            }
        }
    }

    # SKEW WINDOWS
    # Other cells may carry an empty mis, which is taken as none.
    set wanted [expr {[dict get $record mission] eq $skew_mission && [dict get $record cell] in $skew_cells}]
    set given [expr {[dict exists $record mis] && [dict get $record mis] ne ""}]
    if {$wanted && !$given} {
        error "$what has no mis, which [join $skew_cells { and }] carry under $skew_mission"
    }
    if {!$wanted && $given} {
        error "$what has skew windows (mis), which only [join $skew_cells { and }] carry under $skew_mission"
    }
    if {$wanted} {
        CheckMis [dict get $record mis] "$what: mis"
    }
    return $record
}

# VALUE as a dictionary holding every key of REQUIRED, and no key outside
# REQUIRED and OPTIONAL unless both are empty.
proc ::zd::engines::Fields {value what {required {}} {optional {}}} {
    if {[catch {llength $value} count]} {
        error "$what does not parse ($count), so it is cut short or garbled"
    }
    if {$count % 2} {
        error "$what has an odd number of words, so it is cut short or garbled"
    }
    if {[dict size $value] * 2 != $count} {
        error "$what names a field twice"
    }
    foreach key $required {
        if {![dict exists $value $key]} {
            error "$what has no $key"
        }
    }
    if {[llength $required] || [llength $optional]} {
        foreach key [dict keys $value] {
            if {$key ni $required && $key ni $optional} {
                error "$what has an unknown field '$key'"
            }
        }
    }
    return $value
}

# A name that can stand in a pending row's tag.
proc ::zd::engines::Word {value what} {
    if {![regexp {^[A-Za-z0-9_.+-]+$} $value]} {
        error "$what '$value' is not a single name of letters, digits, _, ., + and -"
    }
    return $value
}

proc ::zd::engines::Numbers {values what count} {
    if {[catch {llength $values} length]} {
        error "$what does not parse ($length)"
    }
    if {$length != $count} {
        error "$what holds $length values, not $count"
    }
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "$what: '$value' is not a finite number"
        }
    }
    return $values
}

# Nine {slew load} pairs, every pairing of three slews and three loads.
proc ::zd::engines::CheckPoints {list where} {
    variable point_count
    if {[catch {llength $list} count] || $count != $point_count} {
        error "$where: points do not hold $point_count {slew load} pairs"
    }
    set slews {}
    set loads {}
    set pairs {}
    foreach point $list {
        Numbers $point "$where: point '$point'" 2
        lassign $point slew load
        if {$slew <= 0 || $load <= 0} {
            error "$where: point '$point' has a slew or load that is not positive"
        }
        dict set slews [expr {double($slew)}] 1
        dict set loads [expr {double($load)}] 1
        dict set pairs [list [expr {double($slew)}] [expr {double($load)}]] 1
    }
    if {[dict size $slews] != 3 || [dict size $loads] != 3 || [dict size $pairs] != $point_count} {
        error "$where: points are not every pairing of three slews and three loads"
    }
}

proc ::zd::engines::CheckMis {mis what} {
    variable skew_loads
    Fields $mis $what {fall rise}
    dict for {edge item} $mis {
        set where "$what $edge"
        Fields $item $where {kind loads psb fst}
        if {[dict get $item kind] ni {series parallel}} {
            error "$where: kind '[dict get $item kind]' is not series or parallel"
        }
        Numbers [dict get $item loads] "$where loads" $skew_loads
        foreach load [dict get $item loads] {
            if {$load <= 0} {
                error "$where: load $load is not positive"
            }
        }
        foreach engine {psb fst} {
            set windows [dict get $item $engine]
            if {[catch {llength $windows} count] || $count != $skew_loads} {
                error "$where $engine does not hold $skew_loads {left right zero} windows"
            }
            foreach window $windows load [dict get $item loads] {
                set at "$where $engine at $load pF"
                if {[catch {llength $window} count] || $count != 3} {
                    error "$at: '$window' is not {left right zero}"
                }
                lassign $window left right zero
                Numbers [list $zero] "$at: delay at zero skew" 1
                if {$left eq "" && $right eq ""} {
                    continue
                }
                if {$left eq "" || $right eq ""} {
                    error "$at: window '$left' to '$right' has one edge only"
                }
                Numbers [list $left $right] "$at: window" 2
                if {$left > $right} {
                    error "$at: window edge $left lies right of $right"
                }
            }
        }
    }
}

# ENTRIES

proc ::zd::engines::label {record} {
    return "[dict get $record cell] under [dict get $record mission]"
}

proc ::zd::engines::Tables {record arcname table} {
    foreach arc [dict get $record arcs] {
        if {[dict get $arc name] ne $arcname} {
            continue
        }
        if {![dict exists $arc tables $table]} {
            error "[label $record]: arc $arcname has no $table"
        }
        return [dict get $arc tables $table]
    }
    error "[label $record] has no arc $arcname"
}

proc ::zd::engines::Index {index} {
    variable point_count
    if {![string is integer -strict $index] || $index < 0 || $index >= $point_count} {
        error "point index '$index' is not 0 to [expr {$point_count - 1}]"
    }
    return $index
}

# FST's ageing, PSB's ageing, d and d_half (ps) of one entry.
proc ::zd::engines::ageing {record arcname table index} {
    set values [Tables $record $arcname $table]
    set index [Index $index]
    foreach run {fresh psb fst fresh_half psb_half fst_half} {
        set $run [lindex [dict get $values $run] $index]
    }
    set fstageing [expr {1000.0 * ($fst - $fresh)}]
    set psbageing [expr {1000.0 * ($psb - $fresh)}]
    set d [expr {$psbageing - $fstageing}]
    set dhalf [expr {1000.0 * ($psb_half - $fresh_half) - 1000.0 * ($fst_half - $fresh_half)}]
    return [list $fstageing $psbageing $d $dhalf]
}

# Least FST transient share among the aged devices, with its device, or
# empty when FST ages none.
proc ::zd::engines::share {record} {
    set least {}
    dict for {name device} [dict get $record devices] {
        set total [dict get $device fst total]
        if {$total == 0} {
            continue
        }
        set share [expr {[dict get $device fst transient] / double($total)}]
        if {![llength $least] || $share < [lindex $least 0]} {
            set least [list $share $name]
        }
    }
    return $least
}

# Largest minus smallest FST total of each group of two or more devices.
proc ::zd::engines::spreads {record} {
    set spreads {}
    foreach group [dict get $record groups] index [lsearch -all [dict get $record groups] *] {
        if {[llength $group] < 2} {
            continue
        }
        set totals [lmap name $group {dict get $record devices $name fst total}]
        dict set spreads $index [expr {[tcl::mathfunc::max {*}$totals] - [tcl::mathfunc::min {*}$totals]}]
    }
    return $spreads
}

proc ::zd::engines::resolution {record arcname table index} {
    lassign [ageing $record $arcname $table $index] fstageing psbageing d dhalf
    set r [expr {abs($dhalf - $d)}]
    if {[dict get $record lumped]} {
        set sensitivity [dict get [Tables $record $arcname $table] sensitivity]
        dict for {group spread} [spreads $record] {
            set sum 0.0
            foreach name [lindex [dict get $record groups] $group] {
                set sum [expr {$sum + abs(1000.0 * [lindex [dict get $sensitivity $name] $index])}]
            }
            set r [expr {$r + $spread * $sum}]
        }
    }
    return $r
}

proc ::zd::engines::verdict {d r target} {
    variable rounding_ps
    foreach name {d r target} {
        set value [set $name]
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "verdict: $name '$value' is not a finite number"
        }
    }
    if {$r < 0 || $target < 0} {
        error "verdict: r $r and target $target must not be negative"
    }
    if {abs($d) + $r <= $target + $rounding_ps} {
        return pass
    }
    if {abs($d) - $r > $target + $rounding_ps} {
        return miss
    }
    return unresolved
}

# One dictionary for each table and point of every arc of a checked
# record, with its figures in ps. Target, r, verdict and relative error (%)
# are empty where the entry is not judged.
proc ::zd::engines::entries {record} {
    variable timing_tables
    variable judged_ps
    variable target_fraction
    variable rounding_ps
    set least [share $record]
    set entries {}
    foreach arc [dict get $record arcs] {
        set arcname [dict get $arc name]
        foreach table $timing_tables {
            if {![dict exists $arc tables $table]} {
                continue
            }
            foreach point [dict get $arc points] index [lsearch -all [dict get $arc points] *] {
                lassign $point slew load
                lassign [ageing $record $arcname $table $index] fstageing psbageing d dhalf
                set entry [dict create mission [dict get $record mission] cell [dict get $record cell] \
                               arc $arcname type [dict get $arc type] table $table index $index slew $slew load $load \
                               fst $fstageing psb $psbageing d $d d_half $dhalf \
                               judged 0 target {} r {} verdict {} relative {}]
                if {abs($fstageing) >= $judged_ps - $rounding_ps} {
                    if {![llength $least]} {
                        error [format "%s: FST ages none of its devices, yet arc %s %s at %s ns, %s pF ages by %s ps on FST, so it has no target" \
                                   [label $record] $arcname $table $slew $load [::zd::report::figure $fstageing 2 +]]
                    }
                    set target [expr {$target_fraction * abs($fstageing) * [lindex $least 0]}]
                    set r [resolution $record $arcname $table $index]
                    dict set entry judged 1
                    dict set entry target $target
                    dict set entry r $r
                    dict set entry verdict [verdict $d $r $target]
                    dict set entry relative [expr {100.0 * $d / abs($fstageing)}]
                }
                lappend entries $entry
            }
        }
    }
    return $entries
}

# The judged entry with the largest |d| / target, the first of equals, or
# empty when none is judged.
proc ::zd::engines::worst {entries} {
    set worst {}
    set largest -1.0
    foreach entry $entries {
        if {![dict get $entry judged]} {
            continue
        }
        set d [expr {abs([dict get $entry d])}]
        set target [dict get $entry target]
        if {$target > 0} {
            set ratio [expr {$d / $target}]
        } else {
            set ratio [expr {$d > 0 ? Inf : 0.0}]
        }
        if {$ratio > $largest} {
            set largest $ratio
            set worst $entry
        }
    }
    return $worst
}

# First-order d (ps): each device's sensitivity times PSB's total minus
# FST's.
proc ::zd::engines::estimate {record arcname table index} {
    set sensitivity [dict get [Tables $record $arcname $table] sensitivity]
    set index [Index $index]
    set sum 0.0
    dict for {name device} [dict get $record devices] {
        set difference [expr {[dict get $device psb total] - [dict get $device fst total]}]
        set sum [expr {$sum + 1000.0 * [lindex [dict get $sensitivity $name] $index] * $difference}]
    }
    return $sum
}

# CLASSES

# Per arc type the judged count, verdict counts, median and worst relative
# error (%) with its entry, and under mis the skew rows of mis_rows.
proc ::zd::engines::classes {records} {
    variable arc_types
    set classes {}
    set relatives {}
    foreach type $arc_types {
        dict set classes $type [dict create judged 0 pass 0 miss 0 unresolved 0 median {} worst {} entry {}]
        dict set relatives $type {}
    }
    foreach record $records {
        foreach entry [entries $record] {
            if {![dict get $entry judged]} {
                continue
            }
            set type [dict get $entry type]
            set relative [dict get $entry relative]
            foreach key [list judged [dict get $entry verdict]] {
                dict set classes $type $key [expr {[dict get $classes $type $key] + 1}]
            }
            dict lappend relatives $type $relative
            set worst [dict get $classes $type worst]
            if {$worst eq "" || abs($relative) > abs($worst)} {
                dict set classes $type worst $relative
                dict set classes $type entry $entry
            }
        }
    }
    foreach type $arc_types {
        if {[llength [dict get $relatives $type]]} {
            dict set classes $type median [::zd::report::median [dict get $relatives $type]]
        }
    }
    dict set classes mis [mis_rows $records]
    return $classes
}

# One row for each record, edge and load of a skew comparison. Window edge
# and zero-skew differences are PSB minus FST in ps, and an edge
# difference is empty unless both engines have a window.
proc ::zd::engines::mis_rows {records} {
    set rows {}
    foreach record $records {
        if {![dict exists $record mis]} {
            continue
        }
        dict for {edge item} [dict get $record mis] {
            foreach load [dict get $item loads] psb [dict get $item psb] fst [dict get $item fst] {
                set row [dict create mission [dict get $record mission] cell [dict get $record cell] \
                             edge $edge kind [dict get $item kind] load $load psb $psb fst $fst left {} right {}]
                if {[lindex $psb 0] ne "" && [lindex $fst 0] ne ""} {
                    dict set row left [expr {1000.0 * ([lindex $psb 0] - [lindex $fst 0])}]
                    dict set row right [expr {1000.0 * ([lindex $psb 1] - [lindex $fst 1])}]
                }
                dict set row zero [expr {1000.0 * ([lindex $psb 2] - [lindex $fst 2])}]
                lappend rows $row
            }
        }
    }
    return $rows
}

# PENDING ROWS

proc ::zd::engines::pending_rows {records} {
    set rows {}
    foreach record [Sorted $records] {
        set entries [entries $record]
        foreach arc [dict get $record arcs] {
            set arcname [dict get $arc name]
            set judged [lmap entry $entries {
                if {[dict get $entry arc] ne $arcname || ![dict get $entry judged]} continue
                set entry
            }]
            set verdicts [lmap entry $judged {dict get $entry verdict}]
            set misses [llength [lsearch -all -exact $verdicts miss]]
            set unresolved [llength [lsearch -all -exact $verdicts unresolved]]
            if {$misses} {
                set text "miss: $misses"
            } elseif {$unresolved} {
                set text "unresolved: $unresolved"
            } else {
                continue
            }
            set worst [worst $judged]
            lappend rows [format "engines:%s:%s:%s  %s of %d judged entries; worst %s at %s ns, %s pF: d %s ps, target %s ps, r %s ps (reports/engines.md)" \
                              [dict get $record mission] [dict get $record cell] $arcname $text [llength $judged] \
                              [dict get $worst table] [dict get $worst slew] [dict get $worst load] \
                              [::zd::report::figure [dict get $worst d] 2 +] [::zd::report::figure [dict get $worst target] 2] \
                              [::zd::report::figure [dict get $worst r] 2]]
        }
    }
    return $rows
}

# Records by mission, then cell; two records of one cell and mission fail.
proc ::zd::engines::Sorted {records} {
    set keyed {}
    foreach record $records {
        set key [list [dict get $record mission] [dict get $record cell]]
        if {[dict exists $keyed $key]} {
            error "two records hold [label $record]"
        }
        dict set keyed $key $record
    }
    return [lmap key [lsort -dictionary [dict keys $keyed]] {dict get $keyed $key}]
}

# REPORT

proc ::zd::report::engines {path command recordpaths} {
    if {![llength $recordpaths]} {
        error "no engine comparison record to report"
    }
    set records [::zd::engines::Sorted [lmap recordpath $recordpaths {::zd::engines::read $recordpath}]]
    set missions {}
    foreach record $records {
        dict lappend missions [dict get $record mission] $record
    }
    set percent [format %g [expr {100.0 * $::zd::engines::target_fraction}]]

    # OPENING
    set lines [list "# PSB against FST on aged cells" "" \
        "Generated by zulu-drift from [run_label $command]." \
        "For each mission and cell, every PMOS is aged on the full switching-trap engine (FST) and on its phase-space abstraction (PSB), and a study netlist is written for each engine." \
        "Nine points of each arc are characterised, the smallest, middle and largest slew by the smallest, middle and largest load of the committed grid, on the fresh netlist and on both engines' netlists." \
        "Each of these runs is repeated with the time-step limit halved, and the FST netlist is run once more for each PMOS with that device's shift 1 mV larger, which gives the entry's sensitivity to it." \
        "Every run is at the 125 C corner on the project's synthetic trap map, which is not measured data (see the trap map report)." \
        "ebufn_2 under clock_10hz_25pct is not compared. Its floating output has a lumped ten-year waveform, so FST still refuses it." "" \
        "Records read:" ""]
    foreach recordpath $recordpaths {
        lappend lines "- [relative $recordpath]"
    }

    # METHOD
    lappend lines "" "## Method" "" \
        "An entry is one point of cell_rise, cell_fall, rise_transition or fall_transition. Its ageing on an engine is aged minus fresh (ps), and PSB's error d is PSB's ageing minus FST's. The same difference from the halved-step runs is d_half." \
        "" \
        "- An entry is judged where FST's ageing is at least $::zd::engines::judged_ps ps in magnitude." \
        "- Its target is $percent% of that magnitude times the smallest transient share (FST's ΔVth_tran over its total) among the cell's aged devices." \
        "- Its resolution r is |d_half - d|. For a lumped mission we add, for each group of two or more devices with equal stress statistics, the spread of FST's totals in the group (mV) times the sum of the entry's sensitivities to its devices (ps per mV, as magnitudes)." \
        "- The first-order estimate of d is the sum over devices of the sensitivity times PSB's total minus FST's." \
        "" \
        "| verdict | condition |" "|---|---|" \
        "| pass | \\|d\\| + r <= target |" \
        "| miss | \\|d\\| - r > target |" \
        "| unresolved | otherwise |"

    # DEVICE SHIFTS
    lappend lines "" "## Device shifts" ""
    dict for {missionname members} $missions {
        lappend lines "### $missionname" "" \
            "| cell | device | group | FST ΔVth_perm (mV) | FST ΔVth_tran (mV) | FST total (mV) | FST H (decades) | PSB ΔVth_perm (mV) | PSB ΔVth_tran (mV) | PSB total (mV) | PSB H (decades) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|"
        set notes {}
        foreach record $members {
            set cellname [dict get $record cell]
            dict for {name device} [dict get $record devices] {
                set cells [list $cellname $name [dict get $device group]]
                foreach engine {fst psb} {
                    foreach key $::zd::engines::shift_keys {
                        lappend cells [figure [dict get $device $engine $key] 2]
                    }
                }
                lappend lines "| [join $cells { | }] |"
            }
            set least [::zd::engines::share $record]
            if {[llength $least]} {
                set note "- $cellname: the targets use the transient share [figure [lindex $least 0] 3] of [lindex $least 1]."
            } else {
                set note "- $cellname: FST ages none of its devices."
            }
            if {[dict get $record lumped]} {
                set spreads [::zd::engines::spreads $record]
                if {[dict size $spreads]} {
                    set texts {}
                    dict for {group spread} $spreads {
                        lappend texts "[figure $spread 2] mV in group $group ([join [lindex [dict get $record groups] $group] {, }])"
                    }
                    append note " FST's totals spread by [mis_names $texts]."
                } else {
                    append note " No group holds two devices, so r has no spread term."
                }
            }
            lappend notes $note
        }
        lappend lines "" {*}$notes ""
    }

    # ARCS
    lappend lines "## Arcs" "" \
        "The FST ageing is the least and greatest over every entry of the arc. The worst entry is the judged one with the largest |d| / target." ""
    set counts {}
    dict for {missionname members} $missions {
        lappend lines "### $missionname" "" \
            "| cell | arc | type | judged | FST ageing (ps) | worst entry | d (ps) | target (ps) | r (ps) | verdict | first-order estimate (ps) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|"
        set tally [dict create cells [llength $members] entries 0 judged 0 pass 0 miss 0 unresolved 0]
        foreach record $members {
            set entries [::zd::engines::entries $record]
            foreach arc [dict get $record arcs] {
                set arcname [dict get $arc name]
                set own [lmap entry $entries {
                    if {[dict get $entry arc] ne $arcname} continue
                    set entry
                }]
                set judged 0
                foreach entry $own {
                    dict incr tally entries
                    if {[dict get $entry judged]} {
                        incr judged
                        dict incr tally judged
                        dict incr tally [dict get $entry verdict]
                    }
                }
                set ageing [lmap entry $own {dict get $entry fst}]
                set cells [list [dict get $record cell] $arcname [dict get $arc type] "$judged of [llength $own]" \
                               "[figure [tcl::mathfunc::min {*}$ageing] 2 +] to [figure [tcl::mathfunc::max {*}$ageing] 2 +]"]
                set worst [::zd::engines::worst $own]
                if {$worst eq ""} {
                    lappend cells "none judged" - - - - -
                } else {
                    lappend cells [format "%s at %s ns, %s pF" [dict get $worst table] [dict get $worst slew] [dict get $worst load]] \
                        [figure [dict get $worst d] 2 +] [figure [dict get $worst target] 2] [figure [dict get $worst r] 2] \
                        [dict get $worst verdict] \
                        [figure [::zd::engines::estimate $record $arcname [dict get $worst table] [dict get $worst index]] 2 +]
                }
                lappend lines "| [join $cells { | }] |"
            }
        }
        lappend lines ""
        dict set counts $missionname [dict merge [dict create lumped [dict get [lindex $members 0] lumped]] $tally]
    }

    # VERDICTS
    lappend lines "## Verdicts" "" \
        "| mission | lumped | cells | entries | judged | pass | miss | unresolved |" \
        "|---|---|---|---|---|---|---|---|"
    dict for {missionname tally} $counts {
        lappend lines [format "| %s | %s | %d | %d | %d | %d | %d | %d |" $missionname \
                           [expr {[dict get $tally lumped] ? "yes" : "no"}] \
                           {*}[lmap key {cells entries judged pass miss unresolved} {dict get $tally $key}]]
    }
    set classes [::zd::engines::classes $records]
    lappend lines "" "## Arc classes" "" \
        "The relative error of a judged entry is d over the magnitude of FST's ageing, over every mission." "" \
        "| class | judged | pass | miss | unresolved | median relative error (%) | worst relative error (%) | worst at |" \
        "|---|---|---|---|---|---|---|---|"
    foreach type $::zd::engines::arc_types {
        set class [dict get $classes $type]
        set cells [list $type {*}[lmap key {judged pass miss unresolved} {dict get $class $key}]]
        if {[dict get $class judged]} {
            set entry [dict get $class entry]
            lappend cells [figure [dict get $class median] 2 +] [figure [dict get $class worst] 2 +] \
                [format "%s, %s, %s %s at %s ns, %s pF" [dict get $entry mission] [dict get $entry cell] \
                     [dict get $entry arc] [dict get $entry table] [dict get $entry slew] [dict get $entry load]]
        } else {
            lappend cells "none judged" - -
        }
        lappend lines "| [join $cells { | }] |"
    }

    # SKEW WINDOWS
    lappend lines "" "## Multiple-input switching" ""
    set rows [dict get $classes mis]
    if {![llength $rows]} {
        lappend lines "No record holds a skew comparison."
    } else {
        lappend lines "Window edges and the delay at zero skew are in ps, and every difference is PSB minus FST. An engine without a window is named, and its edges are not compared." "" \
            "| mission | cell | edge | load (pF) | FST window (ps) | PSB window (ps) | left edge difference (ps) | right edge difference (ps) | FST delay at zero skew (ps) | PSB delay at zero skew (ps) | difference at zero skew (ps) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|"
        foreach row $rows {
            set fst [dict get $row fst]
            set psb [dict get $row psb]
            if {[dict get $row left] ne ""} {
                set left [figure [dict get $row left] 1 +]
                set right [figure [dict get $row right] 1 +]
            } else {
                set left [expr {[lindex $fst 0] eq "" && [lindex $psb 0] eq "" ? "no window on either" : [lindex $fst 0] eq "" ? "no FST window" : "no PSB window"}]
                set right $left
            }
            lappend lines [format "| %s | %s | %s %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
                               [dict get $row mission] [dict get $row cell] [dict get $row edge] [dict get $row kind] \
                               [dict get $row load] [EngineWindow $fst] [EngineWindow $psb] $left $right \
                               [mis_ps [lindex $fst 2]] [mis_ps [lindex $psb 2]] [figure [dict get $row zero] 1 +]]
        }
    }
    return [WriteLines $path $lines]
}

proc ::zd::report::EngineWindow {window} {
    lassign $window left right
    if {$left eq ""} {
        return "none"
    }
    return "[mis_ps $left +] to [mis_ps $right +]"
}
