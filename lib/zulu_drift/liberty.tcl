namespace eval ::zd::liberty {
    variable number_format %.7g
}

proc ::zd::liberty::number {value} {
    variable number_format
    if {![string is double -strict $value]} {
        error "Liberty value '$value' is not a number"
    }
    return [format $number_format $value]
}

proc ::zd::liberty::list_text {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc ::zd::liberty::Statement {statement indent} {
    set pad [string repeat " " $indent]
    lassign $statement kind name arguments body
    switch -- $kind {
        attr {
            if {[string is double -strict $arguments] || [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $arguments]} {
                return "$pad$name : $arguments ;"
            }
            return "$pad$name : \"$arguments\" ;"
        }
        complex {
            return "$pad$name ([join [lmap argument $arguments {format {"%s"} $argument}] {, }]) ;"
        }
        group {
            set lines [list "$pad$name ([join [lmap argument $arguments {format {"%s"} $argument}] {, }]) \{"]
            foreach inner $body {
                lappend lines [Statement $inner [expr {$indent + 4}]]
            }
            lappend lines "$pad\}"
            return [join $lines \n]
        }
    }
    error "unknown Liberty statement kind '$kind'"
}

# Template of the kit's KIND group BASE, renamed for a table of ROWS x COLUMNS.
proc ::zd::liberty::template {kind base newname rows columns} {
    lassign [::zd::kit::template $kind $base] - - - body
    set result {}
    foreach statement $body {
        lassign $statement stmtkind stmtname
        if {$stmtkind eq "complex" && $stmtname eq "index_1"} {
            set statement [list complex index_1 [list [join [lmap n [Range $rows] {expr {$n + 1}}] {, }]]]
        }
        if {$stmtkind eq "complex" && $stmtname eq "index_2"} {
            set statement [list complex index_2 [list [join [lmap n [Range $columns] {expr {$n + 1}}] {, }]]]
        }
        lappend result $statement
    }
    return [list group $kind [list $newname] $result]
}

proc ::zd::liberty::Range {count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result $i
    }
    return $result
}

proc ::zd::liberty::table_lines {tablename templatename grid rows indent} {
    set pad [string repeat " " $indent]
    set inner [string repeat " " [expr {$indent + 4}]]
    set lines [list "$pad$tablename (\"$templatename\") \{"]
    lappend lines "${inner}index_1 ([list_text [dict get $grid slews]]) ;"
    lappend lines "${inner}index_2 ([list_text [dict get $grid loads]]) ;"
    set rowtexts [lmap row $rows {list_text $row}]
    lappend lines "${inner}values ([join $rowtexts ", \\\n$inner        "]) ;"
    lappend lines "$pad\}"
    return $lines
}

proc ::zd::liberty::header_lines {libname corner templates} {
    set values [::zd::kit::header_values]
    set cornername [dict get $corner name]
    set lines [list "/* Written by zulu-drift write_liberty for $cornername from the project's own ngspice runs. */" \
                   "library (\"$libname\") \{"]
    lappend lines "    technology (\"cmos\") ;"
    foreach key {delay_model time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit} {
        lappend lines "    $key : \"[dict get $values $key]\" ;"
    }
    lassign [dict get $values capacitive_load_unit] scale unit
    lappend lines "    capacitive_load_unit ($scale, \"$unit\") ;"
    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
                 output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                 slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
                 default_max_transition} {
        lappend lines "    $key : [dict get $values $key] ;"
    }
    lappend lines "    default_cell_leakage_power : 0.0 ;" \
        "    default_fanout_load : 1.0 ;" \
        "    default_inout_pin_cap : 0.0 ;" \
        "    default_input_pin_cap : 0.0 ;" \
        "    default_output_pin_cap : 0.0 ;" \
        "    nom_process : 1.0 ;" \
        "    nom_temperature : [number [dict get $corner temp]] ;" \
        "    nom_voltage : [number [dict get $corner vdd]] ;" \
        "    operating_conditions (\"$cornername\") \{" \
        "        voltage : [number [dict get $corner vdd]] ;" \
        "        process : 1.0 ;" \
        "        temperature : [number [dict get $corner temp]] ;" \
        "        tree_type : \"balanced_tree\" ;" \
        "    \}" \
        "    default_operating_conditions : \"$cornername\" ;"
    foreach {supply level} [list VGND 0 VNB 0 VPB [dict get $corner vdd] VPWR [dict get $corner vdd]] {
        lappend lines "    voltage_map (\"$supply\", [number $level]) ;"
    }
    foreach template $templates {
        lappend lines [Statement $template 4]
    }
    return $lines
}

proc ::zd::liberty::pg_pin_lines {} {
    set lines {}
    foreach {pinname type bias} {VGND primary_ground VNB VNB pwell "" VPB nwell "" VPWR primary_power VPB} {
        lappend lines "        pg_pin (\"$pinname\") \{" "            pg_type : \"$type\" ;"
        if {$bias ne ""} {
            lappend lines "            related_bias_pin : \"$bias\" ;"
        } else {
            lappend lines "            physical_connection : \"device_layer\" ;"
        }
        lappend lines "            voltage_name : \"$pinname\" ;" "        \}"
    }
    return $lines
}

proc ::zd::liberty::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc ::zd::liberty::cell_lines {result {skewed {}}} {
    set cellname [dict get $result cell]
    set cell [dict get $::zd::cells $cellname]
    set discovery [dict get $::zd::discovered $cellname]
    set grid [dict get $result grid]
    set rows [llength [dict get $grid slews]]
    set columns [llength [dict get $grid loads]]
    set delay_template "del_1_${rows}_${columns}"
    set power_template "power_outputs_${rows}_${columns}"
    set libcell [dict get $cell libcell]

    set lines [list "    cell (\"$libcell\") \{"]
    lappend lines "        area : [number [::zd::kit::namesake_area $libcell]] ;"
    set leakage [dict get $result leakage]
    lappend lines "        cell_leakage_power : [number [mean [dict values $leakage]]] ;"
    dict for {condition power} $leakage {
        lappend lines "        leakage_power () \{" "            value : [number $power] ;" \
            "            when : \"$condition\" ;" "        \}"
    }
    lappend lines {*}[pg_pin_lines]

    foreach input [dict get $discovery inputs] {
        set caps [dict get $result pincaps $input]
        set rise [dict get $caps rise]
        set fall [dict get $caps fall]
        lappend lines "        pin (\"$input\") \{" \
            "            direction : \"input\" ;" \
            "            capacitance : [number [expr {($rise + $fall) / 2.0}]] ;" \
            "            rise_capacitance : [number $rise] ;" \
            "            fall_capacitance : [number $fall] ;" \
            "            max_transition : [number [lindex [dict get $grid slews] end]] ;" \
            "            related_power_pin : \"VPWR\" ;" \
            "            related_ground_pin : \"VGND\" ;" \
            "        \}"
    }

    foreach output [dict get $discovery outputs] {
        lappend lines "        pin (\"$output\") \{" \
            "            direction : \"output\" ;" \
            "            function : \"[dict get $discovery functions $output]\" ;"
        if {[dict exists $discovery three_states $output]} {
            lappend lines "            three_state : \"[dict get $discovery three_states $output]\" ;"
        }
        if {[dict exists $discovery three_states $output]} {
            if {![dict exists $result outcaps $output]} {
                error "$cellname: three-state output $output has no capacitance measured with its driver off"
            }
            set caps [dict get $result outcaps $output]
            lappend lines "            capacitance : [number [expr {([dict get $caps rise] + [dict get $caps fall]) / 2.0}]] ;" \
                "            rise_capacitance : [number [dict get $caps rise]] ;" \
                "            fall_capacitance : [number [dict get $caps fall]] ;"
        }
        lappend lines "            max_capacitance : [number [lindex [dict get $grid loads] end]] ;" \
            "            related_power_pin : \"VPWR\" ;" \
            "            related_ground_pin : \"VGND\" ;"
        foreach arc [dict get $result arcs] {
            if {[dict get $arc pin] ne $output} {
                continue
            }
            set tables [dict get $arc tables]
            lappend lines "            timing () \{" \
                "                related_pin : \"[dict get $arc related_pin]\" ;" \
                "                timing_sense : \"[dict get $arc timing_sense]\" ;" \
                "                timing_type : \"[dict get $arc timing_type]\" ;"
            if {[dict get $arc when] ne ""} {
                lappend lines "                when : \"[dict get $arc when]\" ;"
            }
            lappend lines {*}[::zd::mischeck::group_lines $skewed $cellname $arc]
            foreach key [::zd::char::table_keys $arc] {
                lappend lines {*}[table_lines $key $delay_template $grid [dict get $tables $key] 16]
            }
            lappend lines "            \}"
            set powerkeys [::zd::char::power_keys $arc]
            if {![llength $powerkeys]} {
                continue
            }
            lappend lines "            internal_power () \{" \
                "                related_pin : \"[dict get $arc related_pin]\" ;"
            if {[dict get $arc when] ne ""} {
                lappend lines "                when : \"[dict get $arc when]\" ;"
            }
            foreach key $powerkeys {
                lappend lines {*}[table_lines $key $power_template $grid [dict get $tables $key] 16]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# An aged library names its mission and the engine of each cell, and says
# that its corner was simulated and that the trap map is synthetic.
proc ::zd::liberty::aged_lines {corner results} {
    set engines {}
    foreach result $results {
        if {![dict exists $result ageing engine] || [dict get $result ageing mission] ne [dict get $corner mission]} {
            error "[dict get $result cell] at [dict get $corner name] was not characterised on a netlist aged under [dict get $corner mission]"
        }
        dict lappend engines [dict get $result ageing engine] [dict get $result cell]
    }
    set names {psb "phase-space engine" fst "full switching-trap engine"}
    set parts [lmap {engine cells} $engines {format "%s (%s)" [dict get $names $engine] [join $cells {, }]}]
    return [list "/* Aged under mission [dict get $corner mission] by the [join $parts {, and the }], with each PMOS threshold raised by its permanent plus transient shift at the end of the mission. */" \
                "/* Every table was simulated by ngspice at [dict get $corner temp] C on the aged netlists. The trap map is synthetic, not measured data. */"]
}

proc ::zd::liberty::write {path cornername results} {
    set corner [::zd::kit::corner $cornername]
    if {![llength $results]} {
        error "no characterised cells at $cornername"
    }
    set templates {}
    set seen {}
    foreach result $results {
        set grid [dict get $result grid]
        set rows [llength [dict get $grid slews]]
        set columns [llength [dict get $grid loads]]
        if {"$rows $columns" in $seen} {
            continue
        }
        lappend seen "$rows $columns"
        lappend templates [template lu_table_template del_1_7_7 "del_1_${rows}_${columns}" $rows $columns]
        lappend templates [template power_lut_template power_outputs_1 "power_outputs_${rows}_${columns}" $rows $columns]
    }
    set skewed [::zd::mischeck::attributes $cornername $results]
    set libname "zulu_drift__$cornername"
    set lines [header_lines $libname $corner $templates]
    lappend lines {*}[::zd::mischeck::define_lines $skewed]
    if {[dict get $corner state] eq "aged"} {
        set lines [linsert $lines 1 {*}[aged_lines $corner $results]]
    }
    foreach result $results {
        lappend lines "" {*}[cell_lines $result $skewed]
    }
    lappend lines "\}"
    return [::zd::output::write $path "[join $lines \n]\n" $cornername]
}
