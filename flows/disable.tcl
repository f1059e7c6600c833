set corners [expr {[llength $argv] ? $argv : {fresh_tt_025C_1v80 fresh_tt_125C_1v80}}]

source flows/corner_missions.tcl

check_disable -corner $corners
puts [report_counts]
