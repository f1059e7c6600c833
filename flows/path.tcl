set design [expr {[llength $argv] ? [lindex $argv 0] : "designs/path_ci.v"}]
set corners [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : {fresh_tt_025C_1v80 fresh_tt_125C_1v80}}]

source flows/corner_missions.tcl

check_path $design -corner $corners
puts [report_counts]
