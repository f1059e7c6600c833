namespace eval ::zd::mapping {
    variable yosys yosys
    variable scriptdir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sta]
    variable tied_cell zd_map_nand2
    variable buffer_cell zd_map_buffer
    # ABC notes that every combinational run prints
    variable abc_notes {
        {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}
    }
}

# INPUTS

proc ::zd::mapping::top_module {path} {
    set text [::zd::verilog::uncommented $path RTL]
    set names [regexp -all -inline {\mmodule\s+([A-Za-z_][A-Za-z0-9_]*)} $text]
    if {[llength $names] != 2} {
        error "RTL '$path' must hold exactly one module, not [expr {[llength $names] / 2}]"
    }
    return [lindex $names 1]
}

# MAPPING LIBERTY

# ABC refuses a Liberty with fewer than three cell classes, crashes without a
# buffer and cannot cover a two-input node without a two-input gate, so the
# written Liberty is mapped with two extra cells. The first is nand3_1 seen as a
# two-input NAND (its A and B arcs, characterised with C high) and is put back
# as nand3_1 with C tied high after mapping. The second is a buffer too slow and
# large for ABC to pick, and one left in the netlist fails the check.
proc ::zd::mapping::mapping_liberty {liberty path} {
    variable tied_cell
    variable buffer_cell
    lassign [::zd::kit::read_liberty $liberty] text group
    set nand3 [::zd::kit::namesake nand3_1]
    set found [::zd::kit::find_groups [lindex $group 3] cell $nand3]
    if {[llength $found] != 1} {
        error "$liberty has no cell $nand3 to map with"
    }

    set body {}
    foreach statement [lindex $found 0 3] {
        lassign $statement kind name arguments inner
        if {$kind eq "attr" && $name eq "area"} {
            lappend body $statement
        }
        if {$kind ne "group" || $name ne "pin" || [lindex $arguments 0] eq "C"} {
            continue
        }
        set pin {}
        foreach item $inner {
            lassign $item itemkind itemname itemvalue
            if {$itemkind eq "attr" && $itemname in {related_power_pin related_ground_pin}} {
                continue
            }
            if {$itemkind eq "attr" && $itemname eq "function"} {
                set item [list attr function "!(A&B)"]
            }
            if {$itemkind eq "group" && $itemname eq "internal_power"} {
                continue
            }
            if {$itemkind eq "group" && $itemname eq "timing"
                && [::zd::kit::attribute [lindex $item 3] related_pin] ni {A B}} {
                continue
            }
            lappend pin $item
        }
        lappend body [list group pin $arguments $pin]
    }
    set lines [list [::zd::liberty::Statement [list group cell [list $tied_cell] $body] 4]]
    lappend lines "    cell (\"$buffer_cell\") \{" \
        "        area : 1000000 ;" \
        "        pin (\"A\") \{" \
        "            direction : input ;" \
        "            capacitance : 0.002 ;" \
        "        \}" \
        "        pin (\"Y\") \{" \
        "            direction : output ;" \
        "            function : \"A\" ;" \
        "            max_capacitance : 0.2 ;" \
        "            timing () \{" \
        "                related_pin : \"A\" ;" \
        "                timing_sense : positive_unate ;"
    foreach {table value} {cell_rise 1000 cell_fall 1000 rise_transition 1 fall_transition 1} {
        lappend lines "                $table (scalar) \{" \
            "                    values (\"$value\") ;" \
            "                \}"
    }
    lappend lines "            \}" "        \}" "    \}"

    set close [string last "\}" $text]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [string range $text 0 [expr {$close - 1}]]
    puts $handle [join $lines \n]
    puts $handle "\}"
    close $handle
    return $path
}

# YOSYS

proc ::zd::mapping::fill {name mapping} {
    variable scriptdir
    set path [file join $scriptdir $name]
    return [::zd::spice::fill_file $path $mapping "Yosys script template '$path'"]
}

# Warning and error lines of a Yosys log, ABC's included, less the known notes.
proc ::zd::mapping::findings {log} {
    variable abc_notes
    set found {}
    foreach line [split $log \n] {
        set line [string trimright $line]
        if {$line in $abc_notes} {
            continue
        }
        if {[regexp {^(Warning|Warnings|ERROR)\M} $line]
            || [regexp -nocase {^ABC:\s*(warning|warnings|error)\M} $line]} {
            lappend found $line
        }
    }
    return $found
}

# Run one Yosys script and keep its log.
proc ::zd::mapping::run_yosys {script rundir name} {
    variable yosys
    set program [auto_execok $yosys]
    if {$program eq ""} {
        error "Yosys ('$yosys') is not on PATH"
    }
    file mkdir $rundir
    set scriptfile [file join $rundir $name.ys]
    set handle [open $scriptfile w]
    puts -nonewline $handle $script
    close $handle
    # abc writes its scratch files under TMPDIR
    set failed [catch {exec env TMPDIR=/tmp {*}$program -s $scriptfile 2>@1} output]
    set log [file join $rundir $name.log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    return [dict create failed $failed output $output log $log]
}

proc ::zd::mapping::stats {path top} {
    package require json
    if {![file isfile $path]} {
        error "Yosys wrote no statistics to $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {::json::json2dict $text} parsed]} {
        error "Yosys statistics in $path do not parse: $parsed"
    }
    if {![dict exists $parsed modules "\\$top"]} {
        error "Yosys statistics in $path have no module $top"
    }
    set module [dict get $parsed modules "\\$top"]
    if {![dict exists $module num_cells]} {
        error "Yosys statistics in $path have no cell count for $top"
    }
    set counts {}
    if {[dict exists $module num_cells_by_type]} {
        set counts [dict get $module num_cells_by_type]
    }
    set total 0
    dict for {type count} $counts {
        incr total $count
    }
    if {$total != [dict get $module num_cells]} {
        error "Yosys statistics in $path list $total cells by type but [dict get $module num_cells] in all"
    }
    return $counts
}

# Mapped cell counts must be non-empty and name only library cells.
proc ::zd::mapping::check_cells {counts cellnames} {
    set total 0
    set foreign {}
    dict for {type count} $counts {
        if {![string is integer -strict $count] || $count < 0} {
            error "cell count '$count' of $type is not a count"
        }
        incr total $count
        if {$type ni $cellnames && $count > 0} {
            lappend foreign "$type ($count)"
        }
    }
    if {[llength $foreign]} {
        error "mapped netlist uses cells that are not in the library: [join $foreign {, }]"
    }
    if {$total == 0} {
        error "mapping is empty: no cell was mapped"
    }
    return $total
}

proc ::zd::mapping::synthesise {rtl liberty rundir} {
    variable scriptdir
    set top [top_module $rtl]
    lassign [::zd::kit::read_liberty $liberty] text group
    set cellnames [lmap cell [::zd::kit::find_groups [lindex $group 3] cell] {lindex $cell 2 0}]
    set mappinglib [mapping_liberty $liberty [file join $rundir mapping.lib]]
    set mapped [file join $rundir mapped.v]
    set statsfile [file join $rundir stats.json]
    file delete $mapped $statsfile
    set run [run_yosys [fill map.ys [dict create LIBERTY [file normalize $liberty] RTL [file normalize $rtl] \
        TOP $top MAPPING_LIBERTY $mappinglib TIE_MAP [file join $scriptdir map_tie.v] \
        STATS $statsfile MAPPED $mapped]] $rundir map]
    set found [findings [dict get $run output]]
    if {[dict get $run failed] || [llength $found]} {
        error "Yosys mapping of $top failed[expr {[llength $found] ? ": [join $found {; }]" : ""}], see [dict get $run log]"
    }
    set counts [stats $statsfile $top]
    set total [check_cells $counts $cellnames]
    return [dict create top $top mapped $mapped counts $counts total $total]
}

# Prove the mapped netlist equal to the RTL with the Liberty's cell functions.
proc ::zd::mapping::prove {rtl mapped liberty top rundir} {
    foreach path [list $rtl $mapped $liberty] {
        if {![file isfile $path]} {
            error "'$path' does not exist"
        }
    }
    set run [run_yosys [fill equiv.ys [dict create LIBERTY [file normalize $liberty] \
        MAPPED [file normalize $mapped] RTL [file normalize $rtl] TOP $top]] $rundir equiv]
    set output [dict get $run output]
    if {[string first "SAT proof finished - model found: FAIL!" $output] >= 0} {
        error "mapped netlist of $top is not equivalent to [file tail $rtl], see [dict get $run log]"
    }
    set found [findings $output]
    if {[dict get $run failed] || [llength $found]} {
        error "Yosys equivalence run for $top failed[expr {[llength $found] ? ": [join $found {; }]" : ""}], see [dict get $run log]"
    }
    if {[string first "SAT proof finished - no model found: SUCCESS!" $output] < 0} {
        error "Yosys equivalence run for $top did not finish its proof, see [dict get $run log]"
    }
    return 1
}

proc ::zd::mapping::check {rtl liberty} {
    set top [top_module $rtl]
    ::zd::kit::read_liberty $liberty
    set rundir [file join $::zd::builddir runs map $top [file rootname [file tail $liberty]]]
    set result [synthesise $rtl $liberty $rundir]
    prove $rtl [dict get $result mapped] $liberty $top $rundir
    set parts {}
    dict for {type count} [dict get $result counts] {
        lappend parts "$count $type"
    }
    puts "$top on [file tail $liberty]: [join $parts {, }] ([dict get $result total] cells), equivalent to the RTL"
    return $result
}
