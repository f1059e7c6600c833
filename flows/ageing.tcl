set cells {inv_1 inv_4 nand3_1 aoi22_1 mux2_1 ebufn_2}
set missions {balanced idle_low clock_10hz_25pct balanced_1h}

foreach mission $missions {
    source missions/$mission.tcl
}
foreach cell $cells {
    read_netlist cells/$cell.sp
    discover_arcs $cell
}
write_trap_map_report reports/trap_map.md "bin/zulu-drift flows/ageing.tcl"

# FULL SWITCHING-TRAP AGEING
# A lumped mission longer than a week is refused and listed in the report.
foreach cell $cells {
    foreach mission $missions {
        age_cell $cell -mission $mission -engine fst -list_refused
    }
}

# PHASE-SPACE AGEING
foreach cell $cells {
    foreach mission $missions {
        age_cell $cell -mission $mission -engine psb
    }
}
write_ageing_report reports/ageing.md "bin/zulu-drift flows/ageing.tcl"
