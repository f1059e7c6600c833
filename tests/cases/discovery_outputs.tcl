# Writes tests/cases/discover_CELL.out from each cell's discovery session; discover-4.21 holds them to a fresh run.
set_build_dir build/cases
foreach cell {inv_1 inv_4 nand3_1 aoi22_1 mux2_1 ebufn_2} {
    read_netlist cells/$cell.sp
    discover_arcs $cell
    file copy -force build/cases/runs/discover/$cell/run.log tests/cases/discover_$cell.out
}
