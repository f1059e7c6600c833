set_build_dir [lindex $argv 0]
read_netlist cells/inv_1.sp

char_cell inv_1 \
    -corner fresh_tt_027C_1v80
