set corners {fresh_tt_025C_1v80 fresh_tt_125C_1v80}
set design [expr {[llength $argv] ? [lindex $argv 0] : "designs/path_ci.v"}]

check_path $design -corner $corners
puts [report_counts]
