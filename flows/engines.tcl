if {[llength $argv] < 4} {
    error "flows/engines.tcl needs the report, its label, the missions and at least one cell"
}
set cells [lassign $argv report label missions]

foreach cell $cells {
    read_netlist cells/$cell.sp
    discover_arcs $cell
}
foreach mission $missions {
    source missions/$mission.tcl
}

# CELL-LEVEL COMPARISON
# Each mission ages every cell on both engines and characterises both study
# netlists beside the fresh one at 125 C.
foreach mission $missions {
    compare_engines $cells -mission $mission
}
write_engines_report $report $label
puts [report_counts]
