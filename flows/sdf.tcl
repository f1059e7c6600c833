set design [expr {[llength $argv] ? [lindex $argv 0] : "designs/path_ci.v"}]
set corners [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : {aged_clock_10hz_25pct_tt_125C_1v80}}]

source flows/corner_missions.tcl

check_sdf $design -corner $corners
