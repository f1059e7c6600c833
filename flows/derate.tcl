set corners [expr {[llength $argv] ? $argv : {aged_clock_10hz_25pct_tt_125C_1v80}}]

# The arcs are those of each corner's characterisation on disk, so the
# netlists are read but not discovered again.
foreach cell {inv_1 inv_4 nand3_1 aoi22_1 mux2_1 ebufn_2} {
    read_netlist cells/$cell.sp
}
source flows/corner_missions.tcl

check_derate -corner $corners
puts [report_counts]
