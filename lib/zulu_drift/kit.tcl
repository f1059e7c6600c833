namespace eval ::zd::kit {
    variable name ""
    variable root ""
    variable header {}
    variable libtext ""

    # project cell name -> namesake in sky130_fd_sc_hd
    variable namesakes {
        inv_1   sky130_fd_sc_hd__inv_1
        inv_4   sky130_fd_sc_hd__inv_4
        nand3_1 sky130_fd_sc_hd__nand3_1
        aoi22_1 sky130_fd_sc_hd__a22oi_1
        mux2_1  sky130_fd_sc_hd__mux2_1
        ebufn_2 sky130_fd_sc_hd__ebufn_2
    }

    variable supplies {
        VPWR primary_power
        VGND primary_ground
        VPB  nwell
        VNB  pwell
    }
}

# KIT SELECTION

proc ::zd::kit::use {kitname} {
    variable name
    variable root
    variable header
    variable libtext
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so kit '$kitname' cannot be found"
    }
    set dir [file join $::env(PDK_ROOT) $kitname]
    set models [file join $dir libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "unknown kit '$kitname': no $models"
    }
    set name $kitname
    set root $dir
    set header {}
    set libtext ""
    return $kitname
}

proc ::zd::kit::require {} {
    variable name
    if {$name eq ""} {
        use sky130A
    }
    return $name
}

proc ::zd::kit::models {} {
    variable root
    require
    return [file join $root libs.tech combined sky130.lib.spice]
}

proc ::zd::kit::reference_liberty {} {
    variable root
    require
    set path [file join $root libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    if {![file isfile $path]} {
        error "kit Liberty missing: $path"
    }
    return $path
}

proc ::zd::kit::lef {} {
    variable root
    require
    set path [file join $root libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    if {![file isfile $path]} {
        error "kit LEF missing: $path"
    }
    return $path
}

proc ::zd::kit::namesake {cell} {
    variable namesakes
    if {![dict exists $namesakes $cell]} {
        error "cell '$cell' is not in the project's cell set ([join [dict keys $namesakes] {, }])"
    }
    return [dict get $namesakes $cell]
}

proc ::zd::kit::supply_role {port} {
    variable supplies
    if {[dict exists $supplies $port]} {
        return [dict get $supplies $port]
    }
    return ""
}

# CORNERS

# The one declaration of the corners: name -> process section, VDD (V),
# temperature (C) and, for an aged corner, its mission.
namespace eval ::zd::kit {
    variable corners {
        fresh_tt_025C_1v80 {process tt vdd 1.80 temp 25 mission {}}
        fresh_tt_125C_1v80 {process tt vdd 1.80 temp 125 mission {}}
        aged_balanced_tt_125C_1v80 {process tt vdd 1.80 temp 125 mission balanced}
        aged_idle_low_tt_125C_1v80 {process tt vdd 1.80 temp 125 mission idle_low}
        aged_clock_10hz_25pct_tt_125C_1v80 {process tt vdd 1.80 temp 125 mission clock_10hz_25pct}
    }
}

proc ::zd::kit::corner_names {} {
    variable corners
    return [dict keys $corners]
}

proc ::zd::kit::corner {cornername} {
    variable corners
    if {![dict exists $corners $cornername]} {
        error "corner '$cornername' is not declared (declared: [join [dict keys $corners] {, }])"
    }
    set fields [dict get $corners $cornername]
    set state [expr {[dict get $fields mission] eq "" ? "fresh" : "aged"}]
    return [dict create name $cornername state $state mission [dict get $fields mission] \
                process [dict get $fields process] temp [dict get $fields temp] \
                vdd [expr {double([dict get $fields vdd])}]]
}

# A corner's name as its fields spell it: fresh_tt_025C_1v80,
# aged_MISSION_tt_125C_1v80.
proc ::zd::kit::corner_label {corner} {
    set temp [dict get $corner temp]
    set degrees [format %03d [expr {abs($temp)}]]
    if {$temp < 0} {
        set degrees n$degrees
    }
    set volts [string map {. v} [format %.2f [dict get $corner vdd]]]
    set state [expr {[dict get $corner mission] eq "" ? "fresh" : "aged_[dict get $corner mission]"}]
    return "${state}_[dict get $corner process]_${degrees}C_$volts"
}

# LIBERTY READER

# Tokens of a Liberty text: strings, words, punctuation. Comments and
# backslash continuations are dropped.
proc ::zd::kit::tokens {text} {
    set result {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set c [string index $text $i]
        if {[string is space $c] || $c eq "\\"} {
            incr i
            continue
        }
        if {$c eq "/" && [string index $text [expr {$i + 1}]] eq "*"} {
            set close [string first "*/" $text [expr {$i + 2}]]
            if {$close < 0} {
                error "unterminated comment in Liberty text"
            }
            set i [expr {$close + 2}]
            continue
        }
        if {$c eq "\""} {
            set close [string first "\"" $text [expr {$i + 1}]]
            if {$close < 0} {
                error "unterminated string in Liberty text"
            }
            lappend result [list S [string range $text [expr {$i + 1}] [expr {$close - 1}]]]
            set i [expr {$close + 1}]
            continue
        }
        if {[string first $c "(){}:;,"] >= 0} {
            lappend result [list P $c]
            incr i
            continue
        }
        if {![regexp -indices -start $i -- {[A-Za-z0-9_.+\-!&|*\[\]'^]+} $text span]
            || [lindex $span 0] != $i} {
            error "unexpected character '$c' in Liberty text at offset $i"
        }
        lappend result [list W [string range $text $i [lindex $span 1]]]
        set i [expr {[lindex $span 1] + 1}]
    }
    return $result
}

# Parse tokens into a list of statements:
#   {attr NAME VALUE} {complex NAME ARGS} {group NAME ARGS BODY}
proc ::zd::kit::parse {text} {
    set tokens [tokens $text]
    set position 0
    set body [ParseBody $tokens position]
    if {$position != [llength $tokens]} {
        error "unbalanced '\}' in Liberty text"
    }
    return $body
}

proc ::zd::kit::ParseBody {tokens positionVar} {
    upvar 1 $positionVar position
    set statements {}
    set count [llength $tokens]
    while {$position < $count} {
        lassign [lindex $tokens $position] kind value
        if {$kind eq "P" && $value eq "\}"} {
            return $statements
        }
        if {$kind ne "W"} {
            error "Liberty statement starts with '$value'"
        }
        set stmtname $value
        incr position
        lassign [lindex $tokens $position] kind value
        if {$kind eq "P" && $value eq ":"} {
            incr position
            lassign [lindex $tokens $position] vkind attrvalue
            if {$vkind ni {W S}} {
                error "attribute '$stmtname' has no value"
            }
            incr position
            lassign [lindex $tokens $position] kind value
            if {$kind ne "P" || $value ne ";"} {
                error "attribute '$stmtname' is not closed by ';'"
            }
            incr position
            lappend statements [list attr $stmtname $attrvalue]
            continue
        }
        if {$kind ne "P" || $value ne "("} {
            error "statement '$stmtname' is neither an attribute nor a group"
        }
        incr position
        set arguments {}
        while 1 {
            if {$position >= $count} {
                error "statement '$stmtname' ends inside its arguments"
            }
            lassign [lindex $tokens $position] kind value
            incr position
            if {$kind eq "P" && $value eq ")"} {
                break
            }
            if {$kind eq "P" && $value eq ","} {
                continue
            }
            if {$kind eq "P"} {
                error "unexpected '$value' in the arguments of '$stmtname'"
            }
            lappend arguments $value
        }
        lassign [lindex $tokens $position] kind value
        if {$kind eq "P" && $value eq "\{"} {
            incr position
            set inner [ParseBody $tokens position]
            lassign [lindex $tokens $position] kind value
            if {$kind ne "P" || $value ne "\}"} {
                error "group '$stmtname' is not closed"
            }
            incr position
            lappend statements [list group $stmtname $arguments $inner]
            continue
        }
        if {$kind eq "P" && $value eq ";"} {
            incr position
        }
        lappend statements [list complex $stmtname $arguments]
    }
    return $statements
}

# Text and library group of a Liberty file that holds exactly one library.
proc ::zd::kit::read_liberty {path} {
    set text [::zd::read_text $path Liberty]
    set libraries [find_groups [parse $text] library]
    if {[llength $libraries] != 1} {
        error "$path holds [llength $libraries] library groups, not one"
    }
    return [list $text [lindex $libraries 0]]
}

# Rise and fall capacitance (pF) of every three-state output of a Liberty
# library group: cell -> pin -> {rise C fall C}. OpenSTA adds them to the
# net that the pin drives.
proc ::zd::kit::three_state_capacitances {path library} {
    set result {}
    foreach cell [find_groups [lindex $library 3] cell] {
        set cellname [lindex $cell 2 0]
        foreach pin [find_groups [lindex $cell 3] pin] {
            set statements [lindex $pin 3]
            if {[catch {attribute $statements three_state}]} {
                continue
            }
            foreach edge {rise fall} {
                if {[catch {attribute $statements ${edge}_capacitance} value] || ![string is double -strict $value] || $value <= 0} {
                    error "$path: cell $cellname three-state pin [lindex $pin 2 0] has no positive ${edge}_capacitance"
                }
                dict set result $cellname [lindex $pin 2 0] $edge [expr {double($value)}]
            }
        }
    }
    return $result
}

proc ::zd::kit::find_groups {statements groupname {argument *}} {
    set found {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $groupname
            && [string match $argument [lindex $statement 2 0]]} {
            lappend found $statement
        }
    }
    return $found
}

proc ::zd::kit::attribute {statements attrname} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "attr" && [lindex $statement 1] eq $attrname} {
            return [lindex $statement 2]
        }
    }
    error "Liberty attribute '$attrname' not found"
}

proc ::zd::kit::numbers {text} {
    set values {}
    foreach item [split $text ", "] {
        if {$item eq ""} {
            continue
        }
        if {![string is double -strict $item]} {
            error "'$item' is not a number"
        }
        lappend values [expr {double($item)}]
    }
    return $values
}

# KIT LIBERTY HEADER

proc ::zd::kit::LibraryText {} {
    variable libtext
    if {$libtext eq ""} {
        set handle [open [reference_liberty] r]
        set libtext [read $handle]
        close $handle
    }
    return $libtext
}

# Statements of the library group before its first cell.
proc ::zd::kit::header {} {
    variable header
    if {[llength $header]} {
        return $header
    }
    set text [LibraryText]
    set open [string first "\{" $text]
    set firstcell [string first "cell (" $text]
    if {$open < 0 || $firstcell < 0} {
        error "kit Liberty has no library group or no cell"
    }
    set header [parse [string range $text [expr {$open + 1}] [expr {$firstcell - 1}]]]
    return $header
}

# Thresholds, units and derate, as the kit states them.
proc ::zd::kit::header_values {} {
    set statements [header]
    set keys {
        time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library delay_model default_max_transition
    }
    set values {}
    foreach key $keys {
        dict set values $key [attribute $statements $key]
    }
    foreach statement $statements {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq "capacitive_load_unit"} {
            dict set values capacitive_load_unit [lindex $statement 2]
        }
    }
    if {![dict exists $values capacitive_load_unit]} {
        error "kit Liberty header has no capacitive_load_unit"
    }
    return $values
}

proc ::zd::kit::template {kind templatename} {
    set found [find_groups [header] $kind $templatename]
    if {[llength $found] != 1} {
        error "kit Liberty header has no $kind '$templatename'"
    }
    return [lindex $found 0]
}

# NAMESAKE CELL DATA

proc ::zd::kit::cell_group {libcell} {
    set text [LibraryText]
    set start [string first "cell (\"$libcell\")" $text]
    if {$start < 0} {
        error "kit Liberty has no cell '$libcell'"
    }
    set next [string first "\n    cell (" $text [expr {$start + 10}]]
    if {$next < 0} {
        # the last cell ends at the library's closing brace
        set next [string last "\}" $text]
    }
    set chunk [string range $text $start [expr {$next - 1}]]
    set parsed [parse $chunk]
    set found [find_groups $parsed cell $libcell]
    if {[llength $found] != 1} {
        error "kit cell '$libcell' did not parse as one group"
    }
    return [lindex $found 0 3]
}

# Slew and load indices of the namesake's first delay table on OUTPIN.
proc ::zd::kit::namesake_indices {libcell outpin} {
    set body [cell_group $libcell]
    set pins [find_groups $body pin $outpin]
    if {[llength $pins] != 1} {
        error "kit cell '$libcell' has no pin '$outpin'"
    }
    foreach timing [find_groups [lindex $pins 0 3] timing] {
        foreach table [find_groups [lindex $timing 3] cell_rise] {
            lassign [table_data $table] slews loads
            if {[llength $slews] < 2 || [llength $loads] < 2} {
                error "kit cell '$libcell' pin '$outpin' has a delay table without two indices"
            }
            return [list $slews $loads]
        }
    }
    error "kit cell '$libcell' pin '$outpin' has no cell_rise table"
}

# {index_1 index_2 rows} of one parsed table group; a missing part is empty.
proc ::zd::kit::table_data {table} {
    set slews {}
    set loads {}
    set rows {}
    foreach statement [lindex $table 3] {
        if {[lindex $statement 0] ne "complex"} {
            continue
        }
        switch -- [lindex $statement 1] {
            index_1 {set slews [numbers [lindex $statement 2 0]]}
            index_2 {set loads [numbers [lindex $statement 2 0]]}
            values {set rows [lmap row [lindex $statement 2] {numbers $row}]}
        }
    }
    return [list $slews $loads $rows]
}

# Namesake arcs, structure only: {related_pin sense type when} per timing group.
proc ::zd::kit::namesake_arcs {libcell} {
    set body [cell_group $libcell]
    set arcs {}
    foreach pin [find_groups $body pin] {
        set pinname [lindex $pin 2 0]
        foreach timing [find_groups [lindex $pin 3] timing] {
            set statements [lindex $timing 3]
            set when ""
            catch {set when [attribute $statements when]}
            set type combinational
            catch {set type [attribute $statements timing_type]}
            lappend arcs [dict create pin $pinname related_pin [attribute $statements related_pin] \
                              timing_sense [attribute $statements timing_sense] \
                              timing_type $type when $when]
        }
    }
    return $arcs
}

proc ::zd::kit::namesake_area {libcell} {
    set handle [open [lef] r]
    set text [read $handle]
    close $handle
    set pattern "MACRO $libcell\n"
    set start [string first $pattern $text]
    if {$start < 0} {
        error "kit LEF has no macro '$libcell'"
    }
    set stop [string first "END $libcell" $text $start]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start $stop] -> width height]} {
        error "kit LEF macro '$libcell' has no SIZE"
    }
    return [expr {$width * $height}]
}
