set cells {inv_1 inv_4 nand3_1 aoi22_1 mux2_1 ebufn_2}

foreach mission {balanced idle_low clock_10hz_25pct} {
    source missions/$mission.tcl
}
foreach cell $cells {
    read_netlist cells/$cell.sp
    discover_arcs $cell
}
write_stress_report reports/stress.md "bin/zulu-drift flows/stress.tcl"
