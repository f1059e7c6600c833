set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zulu_drift
source [file join $root tests support.tcl]

set build [use_test_build $root derate]
load_cell inv_1
set inv [dict get $::zd::cells inv_1]
set invarc [lindex [dict get $::zd::discovered inv_1 arcs] 0]
set aged aged_clock_10hz_25pct_tt_125C_1v80
set header "# mission: clock_10hz_25pct\n# engine: psb\n# run: test\n# fresh: fresh_tt_125C_1v80\n$::zd::derate::header\n"
set prefix "sky130_fd_sc_hd__inv_1,A,Y,combinational,,cell_rise"

proc sessions {} {
    return [dict get [::zd::spice::counts] sessions]
}

proc table_file {name text} {
    set path [file join $::build $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A 2 x 2 cell_rise table of inv_1 with ROWS as its four entry lines.
proc four_rows {args} {
    set lines [lmap row $args {string cat $::prefix , $row}]
    return "$::header[join $lines \n]\n# end, [llength $lines] entries\n"
}

set good [list 0.1,0.001,20.0000,2.0000,1.100000 0.1,0.002,30.0000,3.0000,1.100000 \
              0.2,0.001,40.0000,4.0000,1.100000 0.2,0.002,50.0000,5.0000,1.100000]

# Fresh and aged results of inv_1 on a 2 x 2 grid with the given cell_rise
# rows (ns); the other tables hold 0.05 ns everywhere.
proc results {freshrise agedrise} {
    set grid {slews {0.1 0.2} loads {0.001 0.002}}
    set flat {{0.05 0.05} {0.05 0.05}}
    foreach name {fresh aged} rise [list $freshrise $agedrise] {
        set arc [dict replace $::invarc tables [dict create cell_rise $rise rise_transition $flat \
                                                       cell_fall $flat fall_transition $flat]]
        set $name [dict create cell inv_1 corner $name grid $grid arcs [list $arc]]
    }
    return [list $fresh $aged]
}

# RATIO

test derate-1.1 {a fresh delay of 9.99 ps has no ratio} -body {
    ::zd::derate::ratio 9.9900 1.0
} -result {}

test derate-1.2 {a fresh delay of 10 ps has one} -body {
    ::zd::derate::ratio 10.0000 1.0
} -result 1.100000

test derate-1.3 {rows from 9.99 ps and 10 ps fresh delays, aged 1 ps slower} -body {
    lassign [results {{0.00999 0.01} {0.1 0.2}} {{0.01099 0.011} {0.1 0.2}}] freshresult agedresult
    set rows [::zd::derate::rows $freshresult $agedresult]
    lrange $rows 0 1
} -result [list "$prefix,0.1,0.001,9.9900,1.0000," "$prefix,0.1,0.002,10.0000,1.0000,1.100000"]

test derate-1.4 {a fall that ageing speeds up gives a negative ageing and a ratio under 1} -body {
    lassign [results {{0.1 0.1} {0.1 0.1}} {{0.1 0.1} {0.1 0.1}}] freshresult agedresult
    set arc [lindex [dict get $agedresult arcs] 0]
    dict set arc tables cell_fall {{0.048 0.05} {0.05 0.05}}
    dict set agedresult arcs [list $arc]
    lsearch -inline [::zd::derate::rows $freshresult $agedresult] *cell_fall,0.1,0.001,*
} -result "sky130_fd_sc_hd__inv_1,A,Y,combinational,,cell_fall,0.1,0.001,50.0000,-2.0000,0.960000"

test derate-1.5 {results on different grids fail} -body {
    lassign [results {{0.1 0.1} {0.1 0.1}} {{0.1 0.1} {0.1 0.1}}] freshresult agedresult
    dict set agedresult grid slews {0.1 0.3}
    ::zd::derate::rows $freshresult $agedresult
} -returnCodes error -result {inv_1 is characterised on different grids at fresh and aged}

# READING

test derate-2.1 {a whole table reads into its grid} -body {
    set read [::zd::derate::read [table_file good.csv [four_rows {*}$good]]]
    set table [dict get $read arcs [list sky130_fd_sc_hd__inv_1 A Y combinational {}] cell_rise]
    list [dict get $read meta mission] [dict get $table slews] [dict get $table loads] [dict get $table ageing] [dict get $table fresh]
} -result {clock_10hz_25pct {0.1 0.2} {0.001 0.002} {{2.0000 3.0000} {4.0000 5.0000}} {{20.0000 30.0000} {40.0000 50.0000}}}

test derate-2.2 {a missing table fails with its path} -body {
    ::zd::derate::read [file join $build none.csv]
} -returnCodes error -match glob -result {ageing table '*none.csv' does not exist}

test derate-2.3 {a garbled number fails with the file and line} -body {
    ::zd::derate::read [table_file garbled.csv [four_rows {*}[lreplace $good 2 2 0.2,0.001,4O.0000,4.0000,1.100000]]]
} -returnCodes error -match glob -result {ageing table *garbled.csv line 8: fresh '4O.0000' is not a number}

test derate-2.4 {a table cut inside a line fails} -body {
    set text [four_rows {*}$good]
    ::zd::derate::read [table_file cut.csv [string range $text 0 [expr {[string first 0.2,0.002 $text] + 10}]]]
} -returnCodes error -match glob -result {ageing table *cut.csv line 9: 9 fields, not 11}

test derate-2.5 {a table cut after a whole line fails} -body {
    set text [four_rows {*}$good]
    ::zd::derate::read [table_file cut2.csv [string range $text 0 [string last "# end" $text]-1]]
} -returnCodes error -match glob -result {ageing table *cut2.csv has no end line after line 9, so it is cut short}

test derate-2.6 {an end line that counts other entries fails} -body {
    ::zd::derate::read [table_file count.csv [string map {"# end, 4" "# end, 5"} [four_rows {*}$good]]]
} -returnCodes error -match glob -result {ageing table *count.csv line 10: the end line counts 5 entries, the file holds 4}

test derate-2.7 {a ratio under 10 ps fails} -body {
    ::zd::derate::read [table_file ratio.csv [four_rows {*}[lreplace $good 0 0 0.1,0.001,9.9900,1.0000,1.100100]]]
} -returnCodes error -match glob -result {ageing table *ratio.csv line 6: fresh 9.9900 ps must have no ratio}

test derate-2.8 {a missing ratio from 10 ps up fails} -body {
    ::zd::derate::read [table_file noratio.csv [four_rows {*}[lreplace $good 0 0 0.1,0.001,10.0000,1.0000,]]]
} -returnCodes error -match glob -result {ageing table *noratio.csv line 6: fresh 10.0000 ps needs a ratio}

test derate-2.9 {a ratio that is not aged over fresh fails} -body {
    ::zd::derate::read [table_file wrongratio.csv [four_rows {*}[lreplace $good 0 0 0.1,0.001,20.0000,2.0000,1.200000]]]
} -returnCodes error -match glob -result {ageing table *wrongratio.csv line 6: ratio 1.200000 is not (fresh + ageing) / fresh = 1.100000}

test derate-2.10 {a hole in the grid fails} -body {
    ::zd::derate::read [table_file hole.csv [four_rows {*}[lreplace $good 3 3 0.3,0.003,50.0000,5.0000,1.100000]]]
} -returnCodes error -match glob -result {ageing table *hole.csv: sky130_fd_sc_hd__inv_1 A Y combinational  cell_rise has no entry at slew 0.1 ns, load 0.003 pF}

test derate-2.11 {another header fails} -body {
    ::zd::derate::read [table_file header.csv [string map {ageing_ps,ratio ratio,ageing_ps} [four_rows {*}$good]]]
} -returnCodes error -match glob -result {ageing table *header.csv line 5: * is not the header *}

test derate-2.12 {a table that does not name its mission fails} -body {
    ::zd::derate::read [table_file nomission.csv [string map {"# mission: clock_10hz_25pct\n" ""} [four_rows {*}$good]]]
} -returnCodes error -match glob -result {ageing table *nomission.csv does not name its mission}

# INTERPOLATION
# Fresh and ageing tables whose corners all differ, read off the grid in
# both axes: fresh + ageing / 1000 by bilinear interpolation.

set fresh [dict create slews {0.1 0.2 0.4} loads {0.001 0.003 0.007} \
               values {{0.010 0.020 0.050} {0.015 0.027 0.061} {0.030 0.046 0.090}}]
set ageing [dict create slews {0.1 0.2 0.4} loads {0.001 0.003 0.007} \
                ageing {{1.0 2.0 4.0} {1.5 3.5 6.0} {3.0 5.0 9.0}}]

test derate-3.1 {inside the first interval of both axes} -body {
    # u = 0.5, v = 0.25: fresh 0.01525 ns, ageing 1.625 ps
    ::zd::derate::predicted $fresh $ageing 0.15 0.0015
} -match near -result 0.016875

test derate-3.2 {in the last interval of both axes} -body {
    # u = 0.75, v = 0.5: fresh 0.062 ns, ageing 6.4375 ps
    ::zd::derate::predicted $fresh $ageing 0.35 0.005
} -match near -result 0.0684375

test derate-3.3 {off the grid in slew only, on a load point} -body {
    # u = 0.25 between 0.2 and 0.4 at load 0.003: fresh 0.03175 ns, ageing 3.875 ps
    ::zd::derate::predicted $fresh $ageing 0.25 0.003
} -match near -result 0.035625

test derate-3.4 {outside the table fails} -body {
    ::zd::derate::predicted $fresh $ageing 0.5 0.003
} -returnCodes error -result {index_1 0.5 lies outside 0.1 to 0.4}

# PLAYBACK COMPARISON

test derate-4.1 {an error just under 5% passes} -body {
    lindex [::zd::derate::compare 0.10499 0.1] 2
} -result 1

test derate-4.2 {an error just past 5% fails} -body {
    lindex [::zd::derate::compare 0.10501 0.1] 2
} -result 0

test derate-4.3 {a negative error just past 5% fails} -body {
    lindex [::zd::derate::compare 0.09499 0.1] 2
} -result 0

test derate-4.4 {under 40 ps the 2 ps floor serves, just inside and just past} -body {
    list [lindex [::zd::derate::compare 0.02199 0.02] 2] [lindex [::zd::derate::compare 0.02201 0.02] 2] \
         [lindex [::zd::derate::compare -0.0039 -0.002] 2] [lindex [::zd::derate::compare -0.0041 -0.002] 2]
} -result {1 0 1 0}

test derate-4.5 {a garbled value fails} -body {
    ::zd::derate::compare 0.1 nan
} -returnCodes error -result {derate playback value 'nan' is not a number}

# An arc aged from 100 ps to 126 ps: the playback of the ps column passes,
# and one that takes the ratio for ps or the fresh table for the aged one
# fails.
set flat [dict create slews {0.1 0.2} loads {0.001 0.002} values {{0.1 0.1} {0.1 0.1}}]
set aged26 [dict create slews {0.1 0.2} loads {0.001 0.002} ageing {{26.0 26.0} {26.0 26.0}} ratio {{1.26 1.26} {1.26 1.26}}]

test derate-4.6 {the ps column played back passes} -body {
    lindex [::zd::derate::compare [::zd::derate::predicted $flat $aged26 0.15 0.0015] 0.126] 2
} -result 1

test derate-4.7 {a playback that reads the ratio as ps fails} -body {
    set wrong [dict replace $aged26 ageing [dict get $aged26 ratio]]
    lindex [::zd::derate::compare [::zd::derate::predicted $flat $wrong 0.15 0.0015] 0.126] 2
} -result 0

test derate-4.8 {a playback that reads the fresh table for the aged one fails} -body {
    lindex [::zd::derate::compare [::zd::table::bilinear {0.1 0.2} {0.001 0.002} {{0.1 0.1} {0.1 0.1}} 0.15 0.0015] 0.126] 2
} -result 0

# WORST ENTRY AND POINTS

set small [dict create arc a difference 0.001 simulated 0.1]
set large [dict create arc b difference -0.004 simulated 0.1]

test derate-5.1 {the entry furthest past its allowance is picked, in both orders} -body {
    list [dict get [::zd::derate::worst [list $small $large]] arc] [dict get [::zd::derate::worst [list $large $small]] arc]
} -result {b b}

test derate-5.2 {the floor weighs a short delay's error} -body {
    # 1.5 ps on 10 ps is 0.75 of the 2 ps floor, 4 ps on 100 ps 0.8 of 5 ps
    set short [dict create arc short difference 0.0015 simulated 0.01]
    list [dict get [::zd::derate::worst [list $short $large]] arc] [dict get [::zd::derate::worst [list $large $short]] arc]
} -result {b b}

test derate-5.3 {no entries or a garbled one fail} -body {
    list [catch {::zd::derate::worst {}} one] $one [catch {::zd::derate::worst [list [dict create difference x simulated 0.1]]} two] $two
} -result {1 {no derate entries to compare} 1 {derate entry 'x' against '0.1' is not a number}}

test derate-5.4 {drawn points lie off both grid axes, inside the table, and repeat for a seed} -body {
    set slews {0.01 0.1 1.5}
    set loads {0.0005 0.005 0.18}
    lassign [::zd::derate::draw_points $slews $loads 40 [::zd::waveform::stream_key 18 0] 0] points next
    lassign [::zd::derate::draw_points $slews $loads 40 [::zd::waveform::stream_key 18 0] 0] again
    lassign [::zd::derate::draw_points $slews $loads 40 [::zd::waveform::stream_key 19 0] 0] other
    set off 1
    foreach point $points {
        lassign $point slew load
        if {$slew in $slews || $load in $loads || $slew <= 0.01 || $slew >= 1.5 || $load <= 0.0005 || $load >= 0.18} {
            set off 0
        }
    }
    list $off $next [expr {$points eq $again}] [expr {$points ne $other}] \
        [expr {[llength [lmap point $points {expr {[lindex $point 0] > 0.1 ? 1 : [continue]}}]] > 0}]
} -result {1 160 1 1 1}

# TABLE OF A CHARACTERISED CELL
# inv_1 aged under clock_10hz_25pct, on two slews and two loads of its
# committed grid at fresh_tt_125C_1v80 and the aged corner.

source [file join $root missions clock_10hz_25pct.tcl]
age_cell inv_1 -mission clock_10hz_25pct
char_cell inv_1 -corner [list fresh_tt_125C_1v80 $aged] -grid [file join $root tests cases derate_inv_1.grid]
set liberty [file join $build lib $aged zulu_drift__$aged.lib]
set freshliberty [file join $build lib fresh_tt_125C_1v80 zulu_drift__fresh_tt_125C_1v80.lib]
write_liberty $freshliberty -corner fresh_tt_125C_1v80
write_liberty $liberty -corner $aged
set table [::zd::derate::path_of $liberty]

test derate-6.1 {the table beside the aged Liberty names its mission, engine and run and holds every entry} -body {
    set text [read_text $table]
    list [regexp {# mission: clock_10hz_25pct\n} $text] [regexp {# engine: psb \(phase-space engine\) for inv_1\n} $text] \
        [regexp {# run: `write_liberty .* -corner aged_clock_10hz_25pct_tt_125C_1v80` on } $text] \
        [regexp {# The trap map is synthetic, not measured data.} $text] [regexp {# end, 16 entries\n$} $text]
} -result {1 1 1 1 1}

# Second simulation: the rise ageing at one grid point from the table,
# against a deck of this test's own run twice on the fresh netlist, once
# with the inner PMOS's delvto set to its aged target by alter (delvto on
# the kit's subcircuit instance is ignored).
proc own_rise {slew load delvto} {
    set corner [::zd::kit::corner fresh_tt_125C_1v80]
    set vdd [dict get $corner vdd]
    set ramp [expr {$slew / 0.6}]
    set alter [expr {$delvto eq "" ? "" : "alter @m.xdut.xmp.msky130_fd_pr__pfet_01v8\[delvto\] = $delvto"}]
    set deck [::zd::spice::fill_file [file join $::root tests cases derate_inv_1.sp] [dict create \
        MODELS [::zd::kit::models] PROCESS [dict get $corner process] NETLIST [file join $::root cells inv_1.sp] \
        TEMP [dict get $corner temp] VDD $vdd END [format %.6gn [expr {0.5 + $ramp}]] LOAD [format %.6gp $load] \
        ALTER $alter HALF [expr {$vdd / 2}]] "own deck"]
    set tag "own rise [expr {$delvto eq "" ? "fresh" : "altered"}]"
    set results [::zd::spice::run_jobs [list [dict create tag $tag dir [file join $::zd::builddir runs [string map {" " _} $tag]] \
        deck $deck transients 1]] test]
    return [expr {[::zd::spice::value [::zd::spice::blocks [::zd::spice::output_of $results $tag]] delay rise] * 1e12}]
}

test derate-6.2 {the rise ageing at one grid point agrees with a second simulation within 1 ps} -body {
    set read [::zd::derate::read $table]
    set rise [dict get $read arcs [list sky130_fd_sc_hd__inv_1 A Y combinational {}] cell_rise]
    set fall [dict get $read arcs [list sky130_fd_sc_hd__inv_1 A Y combinational {}] cell_fall]
    set fromtable [lindex [dict get $rise ageing] 1 1]
    set delvto [dict get [::zd::aged::targets $inv [::zd::kit::corner $aged]] devices XMP delvto_V]
    set own [expr {[own_rise 0.2023925 0.006542975 $delvto] - [own_rise 0.2023925 0.006542975 ""]}]
    puts "derate-6.2: rise ageing [format %.3f $fromtable] ps from the table, [format %.3f $own] ps by alter; fall ageing [lindex [dict get $fall ageing] 1 1] ps"
    list [expr {$fromtable > 2.0}] [expr {abs($fromtable - $own) <= 1.0}] [expr {abs([lindex [dict get $fall ageing] 1 1]) < $fromtable / 2}]
} -result {1 1 1}

test derate-6.3 {the playback passes on the characterised cell and lists its points} -body {
    set outcome [check_derate -corner $aged -points 2]
    set report [read_text [file join $build reports derate_$aged.txt]]
    list [llength [dict get $outcome $aged entries]] [regexp {Points: 2 per arc off both grid axes, drawn from seed 18} $report] \
        [regexp {\n[^\n]*: pass, 8 entries at 2 points, worst [^\n]*\n$} $report]
} -result {8 1 1}

test derate-6.4 {a fresh value that is not the fresh Liberty's fails before any run} -body {
    set saved [read_text $table]
    set lines [lmap line [split $saved \n] {
        set fields [split $line ,]
        if {[lrange $fields 5 7] eq {cell_rise 0.122474 0.00356533}} {
            lset fields 8 999.0000
            lset fields 10 [::zd::derate::ratio 999.0000 [lindex $fields 9]]
        }
        join $fields ,
    }]
    set text [join $lines \n]
    table_file changed.csv $text
    file copy -force [file join $build changed.csv] $table
    set before [sessions]
    set failed [catch {check_derate -corner $aged -points 2} message]
    table_file saved.csv $saved
    file copy -force [file join $build saved.csv] $table
    list $failed [expr {[sessions] - $before}] $message
} -match glob -result {1 0 {ageing table *derate.csv: * cell_rise at slew 0.122474 ns, load 0.00356533 pF gives the fresh value 999.0000 ps, the fresh Liberty * ps}}

test derate-6.5 {a fresh corner has no ageing table} -body {
    check_derate -corner fresh_tt_125C_1v80
} -returnCodes error -result {check_derate: fresh_tt_125C_1v80 is a fresh corner, which has no ageing table}

test derate-6.6 {an aged Liberty without its fresh characterisation leaves neither file} -body {
    set path [file join $build lib2 aged.lib]
    set saved $::zd::characterised
    dict unset ::zd::characterised fresh_tt_125C_1v80
    file rename [::zd::char::result_path fresh_tt_125C_1v80 inv_1] [file join $build saved.dict]
    set failed [catch {write_liberty $path -corner $aged} message]
    file rename [file join $build saved.dict] [::zd::char::result_path fresh_tt_125C_1v80 inv_1]
    set ::zd::characterised $saved
    list $failed $message [file exists $path] [file exists [::zd::derate::path_of $path]]
} -result {1 {inv_1 has no characterisation at fresh_tt_125C_1v80, which its ageing table is taken against} 0 0}

test derate-6.7 {a missing ageing table fails before any run, naming it} -body {
    file rename $table $table.saved
    set before [sessions]
    set failed [catch {check_derate -corner $aged} message]
    file rename $table.saved $table
    list $failed [expr {[sessions] - $before}] $message
} -match glob -result {1 0 {check_derate: *derate.csv does not exist}}

finish_tests
