set corners {fresh_tt_025C_1v80 fresh_tt_125C_1v80}

check_path designs/path_ci.v -corner $corners
puts [report_counts]
