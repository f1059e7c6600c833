set cells {inv_1 inv_4 nand3_1 aoi22_1 mux2_1 ebufn_2}
set sample {inv_1 nand3_1 ebufn_2}
set corners {fresh_tt_025C_1v80 fresh_tt_125C_1v80}
set aged {aged_balanced_tt_125C_1v80 aged_idle_low_tt_125C_1v80 aged_clock_10hz_25pct_tt_125C_1v80}

# Grids are refined again unless the committed ones are asked for.
set grids [expr {[llength $argv] ? [lindex $argv 0] : "refined"}]
if {$grids ni {refined committed}} {
    error "flows/library.tcl: grids are 'refined' or 'committed', not '$grids'"
}
set label [expr {$grids eq "refined" ? "make library" : "make library GRIDS=committed"}]

# DISCOVERY
foreach cell $cells {
    read_netlist cells/$cell.sp
    discover_arcs $cell
}
write_arc_report reports/arcs.md $label

# CHARACTERISATION AND GRID REFINEMENT
# Refinement starts from the committed grids and takes its first pass from
# the midpoints of this characterisation, so a grid that meets the bound
# costs no more runs. A cell whose grid grows, or that had none, is
# characterised again on its new grid.
set gridded [lmap cell $cells {expr {[file exists grids/$cell.grid] ? $cell : [continue]}}]
if {$grids eq "committed" || [llength $gridded]} {
    char_cell [expr {$grids eq "committed" ? $cells : $gridded}] -corner $corners -grid committed -midpoints
}
if {$grids eq "refined"} {
    set before [lmap cell $gridded {::zd::read_text grids/$cell.grid grid}]
    set history [refine_grid [lsearch -all -inline -not $cells ebufn_2] -corner $corners]

    # ebufn_2's enable arc bends at slow TE_B edges, where the pull-up turns
    # on before the 50% crossing. At 13 points an axis, 18 of its midpoints at
    # 125 C missed 5% or 2 ps (up to 12.8%, 4.4 ps).
    # Its 0 to Z disable delay at 25 C drops by 3 ps between TE_B slews of
    # 10 and 11.5 ps at total loads near 3.6 fF, where Z first rises to the
    # 10% release level against the still-driving pull-down, and without a
    # point between 10 and 16.5 ps that table misses 2 ps by up to 0.30 ps.
    # The midpoint 13.26 ps ranks third among the slew midpoints over the
    # refinement tolerance, after two of the enable arc at 125 C, so its
    # axes may hold 20.
    lappend history {*}[refine_grid ebufn_2 -corner $corners -points 20]
    foreach item $history {
        lassign $item pass cell slews loads worst
        puts [format "refine pass %d %s: %d x %d grid, worst excess %s ps" $pass $cell $slews $loads [::zd::report::figure [expr {$worst * 1000}] 2]]
    }
    set grown [lmap cell $cells {
        set index [lsearch -exact $gridded $cell]
        expr {$index >= 0 && [lindex $before $index] eq [::zd::read_text grids/$cell.grid grid] ? [continue] : $cell}
    }]
    if {[llength $grown]} {
        char_cell $grown -corner $corners -grid committed -midpoints
    }
}

# AGED CORNERS
# Each library mission ages every cell on the phase-space engine, and the
# aged netlists are characterised on the same grids as the fresh corners.
foreach mission {balanced idle_low clock_10hz_25pct} {
    source missions/$mission.tcl
    foreach cell $cells {
        age_cell $cell -mission $mission
    }
}
char_cell $cells -corner $aged -grid committed

# MULTIPLE-INPUT SWITCHING
sweep_skew nand3_1 -pair {A C} -corner [concat $corners $aged]
sweep_skew aoi22_1 -pair {A1 B1} -corner [concat $corners $aged]

# LIBERTY
# The CI sample is written from the same runs, so the committed samples can be
# held to what CI builds on the committed grids.
foreach corner [concat $corners $aged] {
    write_liberty build/lib/$corner/zulu_drift__$corner.lib -corner $corner
}
foreach corner [concat $corners aged_clock_10hz_25pct_tt_125C_1v80] {
    write_liberty build/sample/$corner/zulu_drift__$corner.lib -corner $corner -cells $sample
}

# REPORTS
write_refinement_report reports/refinement.md $label
write_counts build/reports/counts_library.txt $label
puts [report_counts]
