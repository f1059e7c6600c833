if {[llength $argv] < 3} {
    error "flows/mis.tcl needs the report, its label and at least one corner"
}
set corners [lassign $argv report label]

# The sweeps were run by the build, which characterised the cells. The
# playback's two-input decks need their discovery again.
foreach cell {nand3_1 aoi22_1} {
    if {[llength [glob -nocomplain [file join $::zd::builddir mis * $cell.dict]]]} {
        read_netlist cells/$cell.sp
        discover_arcs $cell
    }
}
source flows/corner_missions.tcl

write_mis_report $report $label
check_mis -corner $corners
puts [report_counts]
