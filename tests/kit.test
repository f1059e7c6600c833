set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

# KIT SELECTION

test kit-1.1 {wrong kit name fails} -body {
    use_kit nokit
} -returnCodes error -match glob -result {unknown kit 'nokit': no *}

test kit-1.2 {a failed selection keeps the kit} -body {
    use_kit sky130A
    catch {use_kit nokit}
    set ::zd::kit::name
} -result sky130A

test kit-1.3 {PDK_ROOT unset fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    use_kit sky130A
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

# KIT LIBERTY HEADER

test kit-2.1 {delay and slew thresholds 50/20/80} -body {
    set values [::zd::kit::header_values]
    lmap key {input_threshold_pct_rise input_threshold_pct_fall
              output_threshold_pct_rise output_threshold_pct_fall
              slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
              slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        dict get $values $key
    }
} -match near -result {50 50 50 50 20 20 80 80}

test kit-2.2 {units 1ns and 1pF} -body {
    set values [::zd::kit::header_values]
    lassign [dict get $values capacitive_load_unit] scale unit
    list [dict get $values time_unit] [expr {$scale == 1.0}] [string tolower $unit]
} -result {1ns 1 pf}

test kit-2.3 {slew derate 1.0} -body {
    dict get [::zd::kit::header_values] slew_derate_from_library
} -match near -result 1.0

test kit-2.4 {corner names} -body {
    list [::zd::kit::corner fresh_tt_025C_1v80] [dict get [::zd::kit::corner fresh_tt_125C_1v80] temp]
} -result {{name fresh_tt_025C_1v80 state fresh mission {} process tt temp 25 vdd 1.8} 125}

test kit-2.5 {a mistyped corner is refused and the declared ones listed} -body {
    ::zd::kit::corner fresh_tt_027C_1v80
} -returnCodes error -result {corner 'fresh_tt_027C_1v80' is not declared (declared: fresh_tt_025C_1v80, fresh_tt_125C_1v80, aged_balanced_tt_125C_1v80, aged_idle_low_tt_125C_1v80, aged_clock_10hz_25pct_tt_125C_1v80)}

test kit-2.6 {every declared corner's name spells its own fields} -body {
    lmap name [::zd::kit::corner_names] {expr {[::zd::kit::corner_label [::zd::kit::corner $name]] eq $name}}
} -result {1 1 1 1 1}

test kit-2.7 {corner names of aged and cold corners} -body {
    list [::zd::kit::corner_label {process tt vdd 1.8 temp 125 mission office}] \
        [::zd::kit::corner_label {process ss vdd 1.6 temp -40 mission {}}]
} -result {aged_office_tt_125C_1v80 fresh_ss_n040C_1v60}

# NAMESAKE DATA

test kit-3.1 {inv_1 namesake slews, 7 from 0.01 to 1.5 ns} -body {
    lassign [::zd::kit::namesake_indices sky130_fd_sc_hd__inv_1 Y] slews loads
    list [llength $slews] [lindex $slews 0] [lindex $slews end] [llength $loads]
} -result {7 0.01 1.5 7}

test kit-3.2 {inv_1 namesake area from the LEF} -body {
    ::zd::kit::namesake_area sky130_fd_sc_hd__inv_1
} -match near -result 3.7536

test kit-3.3 {namesake arcs of inv_1} -body {
    set arc [lindex [::zd::kit::namesake_arcs sky130_fd_sc_hd__inv_1] 0]
    lmap key {pin related_pin timing_sense timing_type} {dict get $arc $key}
} -result {Y A negative_unate combinational}

test kit-3.4 {namesake arcs of nand3_1, one per input} -body {
    lmap arc [::zd::kit::namesake_arcs sky130_fd_sc_hd__nand3_1] {
        list [dict get $arc related_pin] [dict get $arc timing_sense] [dict get $arc timing_type]
    }
} -result {{A negative_unate combinational} {B negative_unate combinational} {C negative_unate combinational}}

test kit-3.5 {unknown namesake macro fails} -body {
    ::zd::kit::namesake_area sky130_fd_sc_hd__inv_99
} -returnCodes error -match glob -result {kit LEF has no macro*}

# LIBERTY PARSER

test kit-4.1 {a small Liberty text parses into groups and attributes} -body {
    ::zd::kit::parse {library ("x") { time_unit : "1ns" ; cap (1.0, "pf") ; cell (a) { area : 2 ; } }}
} -result {{group library x {{attr time_unit 1ns} {complex cap {1.0 pf}} {group cell a {{attr area 2}}}}}}

test kit-4.2 {unterminated string fails} -body {
    ::zd::kit::parse {library ("x") { time_unit : "1ns ; }}
} -returnCodes error -result {unterminated string in Liberty text}

test kit-4.3 {stray character fails} -body {
    ::zd::kit::parse {library ("x") { area = 2 ; }}
} -returnCodes error -match glob -result {unexpected character '=' in Liberty text*}

test kit-4.4 {unterminated comment fails} -body {
    ::zd::kit::parse {library ("x") { /* open comment }}
} -returnCodes error -result {unterminated comment in Liberty text}

test kit-4.5 {unclosed group fails} -body {
    ::zd::kit::parse "library (x) \{ area : 2 ;"
} -returnCodes error -match glob -result {*not closed*}

test kit-4.6 {extra closing brace fails} -body {
    ::zd::kit::parse "library (x) \{ area : 2 ; \} \}"
} -returnCodes error -match glob -result {unbalanced*}

cleanupTests
