# PHASE-SPACE AXES
# Calibrates the H axis on the full engine over the committed calibration
# set (psb/calibration.txt) and writes the axes that every phase space of
# a map shares, one file a map. The files are committed, so CI does not
# calibrate. Maps may be named on the command line.
set mapnames [expr {[llength $argv] ? $argv : [dict keys $::zd::fst::kinds]}]
foreach mapname $mapnames {
    ::zd::fst::use_map $mapname
    set calibration [::zd::psb::calibrate]
    set axes [::zd::psb::make_axes [dict get $calibration largest]]
    ::zd::psb::write_axes [::zd::psb::axes_path] $axes "bin/zulu-drift flows/psb_axes.tcl (::zd::psb::calibrate and ::zd::psb::make_axes in lib/zulu_drift/psb.tcl)"
    puts "psb axes of the map $mapname: permanent shift to [format %.4f [dict get $axes permanent_top]] mV, H to [lindex [dict get $axes healability] end] decades"
}
