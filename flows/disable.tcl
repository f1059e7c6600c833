set corners [expr {[llength $argv] ? $argv : {fresh_tt_025C_1v80 fresh_tt_125C_1v80}}]

# an aged corner names its mission, which must be defined
foreach corner $corners {
    set mission [dict get [::zd::kit::corner $corner] mission]
    if {$mission ne ""} {
        source missions/$mission.tcl
    }
}

check_disable -corner $corners
puts [report_counts]
