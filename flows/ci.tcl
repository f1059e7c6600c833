set cells {inv_1 nand3_1 ebufn_2}
set corners {fresh_tt_025C_1v80 fresh_tt_125C_1v80 aged_clock_10hz_25pct_tt_125C_1v80}

foreach cell $cells {
    read_netlist cells/$cell.sp
    discover_arcs $cell
}
foreach mission {balanced idle_low clock_10hz_25pct} {
    source missions/$mission.tcl
}
write_stress_report build/reports/stress_ci.md "make check"

# FULL SWITCHING-TRAP AGEING
# The lumped ten-year missions are refused by this engine, so the sample is
# aged under the periodic mission and an hour of the balanced one.
source missions/balanced_1h.tcl
write_trap_map_report build/reports/trap_map.md "make check"
foreach cell $cells {
    foreach mission {clock_10hz_25pct balanced_1h} {
        age_cell $cell -mission $mission -engine fst -list_refused
    }
}

# PHASE-SPACE AGEING AND THE SCENARIO STUDY
# The ten-year balanced mission runs here, which the full engine refuses.
# The phase-space engine runs last, so the aged netlists are its own.
source missions/period_80s.tcl
foreach cell $cells {
    foreach mission {clock_10hz_25pct balanced_1h balanced} {
        age_cell $cell -mission $mission -engine psb
    }
}
run_scenarios -durations 1h -missions {inv_1 period_80s}
write_scenario_report build/reports/scenarios_ci.md "make check"

# CHARACTERISATION
# The aged corner simulates the netlists that age_cell wrote above.
char_cell $cells -corner $corners -grid committed

# MULTIPLE-INPUT SWITCHING
# The sweep is taken against each corner's single-input tables, and its skew
# tables go into the Liberty written below.
sweep_skew nand3_1 -pair {A C} -corner $corners
foreach corner $corners {
    write_liberty build/lib/$corner/zulu_drift__$corner.lib -corner $corner
}
write_ageing_report build/reports/ageing_ci.md "make check"
write_counts build/reports/counts_ci.txt "make check"
puts [report_counts]
