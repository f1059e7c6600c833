set cells {inv_1 nand3_1}
set corners {fresh_tt_025C_1v80 fresh_tt_125C_1v80}

# DISCOVERY
foreach cell $cells {
    read_netlist cells/$cell.sp
    discover_arcs $cell
}

# GRID REFINEMENT
foreach item [refine_grid $cells -corner $corners] {
    lassign $item pass cell slews loads worst
    puts [format "refine pass %d %s: %d x %d grid, worst excess %.2f ps" $pass $cell $slews $loads [expr {$worst * 1000}]]
}

# CHARACTERISATION AND LIBERTY
char_cell $cells -corner $corners -grid committed -midpoints
foreach corner $corners {
    write_liberty build/lib/$corner/zulu_drift__$corner.lib -corner $corner
}

# REPORTS
write_refinement_report reports/refinement.md "make library"
write_counts build/reports/counts_library.txt "make library"
puts [report_counts]
