set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

set build [use_test_build $root aged]

foreach cellname {inv_1 ebufn_2} {
    load_cell $cellname
}
set inv [dict get $::zd::cells inv_1]
set ebufn [dict get $::zd::cells ebufn_2]

proc sessions {} {
    return [dict get [::zd::spice::counts] sessions]
}

# Per-device file of an aged corner written with TEXT, for the reader tests.
proc devices_file {text} {
    set path [file join $::build devices.csv]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set header "psb,idle_low,aged_idle_low_tt_125C_1v80\ndevice,w,l,nf,permanent_mV,transient_mV,healability,total_mV,last_minute_peak_mV,scale,parameter,delvto_V\n"

# Read-back of every PMOS of a cell at an aged corner, from a leakage deck
# that ends with the read-back lines.
proc readback_blocks {cell corner} {
    set tag "[dict get $corner name] [dict get $cell name] read-back"
    set results [::zd::spice::run_jobs [list [dict create tag $tag \
        dir [file join $::zd::builddir runs readback [dict get $cell name]] \
        deck [::zd::char::leakage_deck $cell $corner] ops 1]] test]
    return [::zd::spice::blocks [::zd::spice::output_of $results $tag]]
}

# Targets of TARGETS with DEVICE's delvto moved by MILLIVOLTS.
proc moved {targets devicename millivolts} {
    set value [dict get $targets devices $devicename delvto_V]
    dict set targets devices $devicename delvto_V [expr {$value + $millivolts / 1000.0}]
    return $targets
}

# CORNERS AND MISSIONS

test aged-1.1 {an aged corner of an undefined mission is refused before any run} -body {
    set before [sessions]
    list [catch {char_cell inv_1 -corner aged_idle_low_tt_125C_1v80} message] [lindex [split $message \n] 0] \
        [expr {[sessions] - $before}]
} -result {1 {char_cell: -corner: corner aged_idle_low_tt_125C_1v80 is aged under mission idle_low, which is not defined (define_mission idle_low first)} 0}

source [file join $root missions idle_low.tcl]
source [file join $root missions clock_10hz_25pct.tcl]
source [file join $root missions balanced.tcl]

test aged-1.2 {a mission that the full engine refuses fails before any run and leaves no aged netlist} -body {
    set before [sessions]
    set corner [::zd::kit::corner aged_balanced_tt_125C_1v80]
    list [catch {age_cell inv_1 -mission balanced -engine fst} message] [string match {*longer than one week*} $message] \
        [expr {[sessions] - $before}] [file exists [::zd::char::netlist_path $inv $corner]] \
        [file exists [::zd::aged::devices_path $inv $corner]]
} -result {1 1 0 0 0}

test aged-1.3 {an aged corner with no aged netlist is refused before any run} -body {
    set before [sessions]
    list [catch {char_cell inv_1 -corner aged_balanced_tt_125C_1v80} message] \
        [string match {*no aged netlist of inv_1 at aged_balanced_tt_125C_1v80*age_cell inv_1 -mission balanced writes it first*} $message] \
        [expr {[sessions] - $before}]
} -result {1 1 0}

# AGED NETLISTS

test aged-2.1 {every PMOS of ebufn_2 is wrapped, the NMOS lines are kept} -body {
    age_cell ebufn_2 -mission clock_10hz_25pct
    set corner [::zd::kit::corner aged_clock_10hz_25pct_tt_125C_1v80]
    set text [read_text [::zd::char::netlist_path $ebufn $corner]]
    list [regexp -all -line {^X(3|2|6|10|4|8) \S+ \S+ \S+ VPB zd_aged_ebufn_2_X\1$} $text] \
        [regexp -all -line {^X(7|0|1|11|5|9) \S+ \S+ \S+ VNB sky130_fd_pr__nfet_01v8 w=\S+ l=0.15$} $text] \
        [regexp -all -line {^\.param sw_vth0_sky130_fd_pr__pfet_01v8_mc=-0\.0} $text]
} -result {6 6 6}

test aged-2.2 {the read-back delvto of every PMOS size meets its target, and a target 0.11 mV off fails} -body {
    set corner [::zd::kit::corner aged_clock_10hz_25pct_tt_125C_1v80]
    set targets [::zd::aged::targets $ebufn $corner]
    set blocks [readback_blocks $ebufn $corner]
    set sizes [lsort -unique [lmap {name row} [dict get $targets devices] {dict get $row w}]]
    list $sizes [catch {::zd::aged::check_readback $blocks $targets}] \
        [catch {::zd::aged::check_readback $blocks [moved $targets X3 0.09]}] \
        [catch {::zd::aged::check_readback $blocks [moved $targets X6 -0.09]}] \
        [catch {::zd::aged::check_readback $blocks [moved $targets X3 0.11]} message] $message \
        [catch {::zd::aged::check_readback $blocks [moved $targets X4 -0.11]}]
} -match glob -result {{0.64 0.94 1} 0 0 0 1 {PMOS X3 reads back delvto -36.* mV against its target -36.* mV, more than 0.1 mV off} 1}

test aged-2.3 {the measured scale of W=1 L=0.15 equals the kit's expression for it} -body {
    # (0.0230*8/l+0.9770)*(0.028*7/w+0.972)*(0.0005*56/(w*l)+0.9995) from the pfet_01v8 model line
    set scale [lindex [dict get [::zd::aged::measure_scales {{sky130_fd_pr__pfet_01v8 1 0.15 1}}] {sky130_fd_pr__pfet_01v8 1 0.15 1}] 1]
    set expected [expr {(0.0230 * 8 / 0.15 + 0.9770) * (0.028 * 7 / 1.0 + 0.972) * (0.0005 * 56 / 0.15 + 0.9995)}]
    expr {abs($scale / $expected - 1) < 1e-5}
} -result 1

test aged-2.4 {a PMOS that the mission never stresses keeps a shift of zero} -body {
    define_mission held_high -duration 10y -temperature 125 -probability {A 1} -seed 1
    age_cell inv_1 -mission held_high
    set corner [::zd::aged::corner_of held_high]
    set targets [::zd::aged::read_devices [::zd::aged::devices_path $inv $corner]]
    set text [read_text [::zd::char::netlist_path $inv $corner]]
    list [dict get $targets devices XMP total_mV] [dict get $targets devices XMP delvto_V] \
        [regexp -line {^\.param sw_vth0_sky130_fd_pr__pfet_01v8_mc=-?0$} $text] \
        [catch {::zd::aged::check_readback [readback_blocks $inv $corner] $targets}]
} -result {0 0 1 0}

# PER-DEVICE FILES

test aged-3.1 {a missing per-device file fails with its path} -body {
    set corner [::zd::kit::corner aged_clock_10hz_25pct_tt_125C_1v80]
    file delete [::zd::aged::devices_path $inv $corner]
    ::zd::aged::targets $inv $corner
} -returnCodes error -match glob -result {no aged netlist of inv_1 at aged_clock_10hz_25pct_tt_125C_1v80 (*sky130_fd_sc_hd__inv_1.sp with sky130_fd_sc_hd__inv_1.devices.csv): age_cell inv_1 -mission clock_10hz_25pct writes it first}

test aged-3.2 {a good per-device file reads} -body {
    set read [::zd::aged::read_devices [devices_file "${header}XMP,1,0.15,1,13.2,27.7,12.2,40.9,40.9,3.053054,-0.0134,-0.0409\n"]]
    list [dict get $read engine] [dict get $read mission] [dict get $read devices XMP delvto_V]
} -result {psb idle_low -0.0409}

test aged-3.3 {a garbled value fails with its file and line} -body {
    ::zd::aged::read_devices [devices_file "${header}XMP,1,0.15,1,13.2,27.7,12.2,4O.9,40.9,3.05,-0.0134,-0.0409\n"]
} -returnCodes error -match glob -result {per-device ageing file *devices.csv line 3: total_mV '4O.9' is not a number}

test aged-3.4 {a cut row fails with its file and line} -body {
    ::zd::aged::read_devices [devices_file "${header}XMP,1,0.15,1,13.2,27.7\n"]
} -returnCodes error -match glob -result {per-device ageing file *devices.csv line 3: 6 fields, where 12 are needed}

test aged-3.5 {a file cut before its columns fails} -body {
    ::zd::aged::read_devices [devices_file "psb,idle_low,aged_idle_low_tt_125C_1v80\n"]
} -returnCodes error -match glob -result {per-device ageing file *devices.csv is cut short: it has no column line}

test aged-3.6 {an unknown engine on the first line fails} -body {
    ::zd::aged::read_devices [devices_file [string map {psb, spice,} $header]]
} -returnCodes error -match glob -result {per-device ageing file *devices.csv line 1: not an engine, mission and corner: 'spice,idle_low,aged_idle_low_tt_125C_1v80'}

test aged-3.7 {a device named twice fails} -body {
    set row "XMP,1,0.15,1,13.2,27.7,12.2,40.9,40.9,3.05,-0.0134,-0.0409\n"
    ::zd::aged::read_devices [devices_file "$header$row$row"]
} -returnCodes error -match glob -result {per-device ageing file *devices.csv line 4: device XMP appears twice}

# AGED DELAYS AGAINST A SECOND ROUTE
# inv_1 under idle_low, at the fastest slew and the second-largest load of
# its grid: the aged minus fresh rise delay from char_cell on the aged
# netlist, against a fresh-netlist deck whose inner PMOS gets the same
# delvto by alter (delvto on the kit's subcircuit instance is ignored).

set grid [::zd::char::read_grid [::zd::char::grid_file inv_1]]
set slew [lindex [dict get $grid slews] 0]
set load [lindex [dict get $grid loads] end-1]
set point [dict create slews [list $slew] loads [list $load]]

proc inv_point {cornername} {
    set collected [::zd::char::run inv_1 $cornername [dict create inv_1 $::point] 0]
    foreach item [dict get $collected "$cornername inv_1"] {
        if {[lindex $item 0] eq "arc"} {
            return [lindex [lindex $item 2] 0]
        }
    }
}

age_cell inv_1 -mission idle_low

test aged-4.1 {aged minus fresh rise delay of inv_1 agrees with an alter of the inner delvto within 1 ps} -body {
    set corner [::zd::kit::corner aged_idle_low_tt_125C_1v80]
    set target [dict get [::zd::aged::targets $inv $corner] devices XMP delvto_V]
    set fresh [inv_point fresh_tt_125C_1v80]
    set aged [inv_point aged_idle_low_tt_125C_1v80]
    set change [expr {([dict get $aged cell_rise] - [dict get $fresh cell_rise]) * 1000}]

    set fresh125 [::zd::kit::corner fresh_tt_125C_1v80]
    set deck [::zd::char::arc_deck $inv [lindex [dict get $::zd::discovered inv_1 arcs] 0] $fresh125 [list [list $slew $load]]]
    set deck [string map [list "set num_threads=1\n" "set num_threads=1\nalter @m.xdut.xmp.msky130_fd_pr__pfet_01v8\[delvto\] = $target\n"] $deck]
    set results [::zd::spice::run_jobs [list [dict create tag altered dir [file join $::zd::builddir runs altered] deck $deck transients 1]] test]
    set blocks [::zd::spice::blocks [::zd::spice::output_of $results altered]]
    set altered [expr {([::zd::spice::value $blocks p0 d2] * 1e9 - [dict get $fresh cell_rise]) * 1000}]
    list [expr {$change > 5.0}] [expr {abs($change - $altered) <= 1.0}] [expr {$target < -0.03}]
} -result {1 1 1}

# PLANTED FAULT: NBTI SHIFT ON THE NMOS
# inv_1 under idle_low (A low 90% of ten years), at the fastest slew and the
# second-largest load: the rise must slow by at least 1% of its fresh value,
# and the fall must move by under a fifth of the rise's change, in ps. A PMOS
# shift put on the NMOS instead speeds the fall by about 25 ps and leaves the
# rise within 0.1 ps.

test aged-5.1 {NBTI slows inv_1's rise and leaves its fall} -body {
    set fresh [inv_point fresh_tt_125C_1v80]
    set aged [inv_point aged_idle_low_tt_125C_1v80]
    set rise [expr {([dict get $aged cell_rise] - [dict get $fresh cell_rise]) * 1000}]
    set fall [expr {([dict get $aged cell_fall] - [dict get $fresh cell_fall]) * 1000}]
    list [expr {$rise >= 0.01 * [dict get $fresh cell_rise] * 1000}] [expr {abs($fall) < abs($rise) / 5.0}]
} -result {1 1}

finish_tests
