set_build_dir [lindex $argv 0]
read_netlist cells/inv_1.sp
discover_arcs inv_1
char_cell inv_1 -corner fresh_tt_025C_1v80 -grid tests/cases/good.grid
write_liberty [file join [lindex $argv 0] lib cut.lib] -corner fresh_tt_025C_1v80
