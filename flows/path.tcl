set design [expr {[llength $argv] ? [lindex $argv 0] : "designs/path_ci.v"}]
set corners [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : {fresh_tt_025C_1v80 fresh_tt_125C_1v80}}]

# CONDITIONS
set conditions {
    path_ci {}
    path_chain {}
    path_ebufn_chain {-slew 0.05 -load 0.0033}
    path_ebufn_enable {-slew 0.05 -load 0.005 -wire 0.001}
}
set name [file rootname [file tail $design]]
if {![dict exists $conditions $name]} {
    error "design $design has no path conditions in flows/path.tcl (designs: [join [dict keys $conditions] {, }])"
}

# The ledger takes the design into the flow's name, because a run of this
# flow would otherwise remove the reports that a run for another design wrote.
set ::zd::output::flow "$::zd::output::flow $name"

source flows/corner_missions.tcl

check_path $design -corner $corners {*}[dict get $conditions $name]
puts [report_counts]
