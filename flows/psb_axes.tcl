# PHASE-SPACE AXES
# Calibrates the H axis on the full engine and writes the axes that every
# phase space shares. The file is committed, so CI does not calibrate.
set calibration [::zd::psb::calibrate]
set axes [::zd::psb::make_axes [dict get $calibration largest]]
::zd::psb::write_axes psb/axes.txt $axes "bin/zulu-drift flows/psb_axes.tcl (::zd::psb::calibrate and ::zd::psb::make_axes in lib/zulu_drift/psb.tcl)"
puts "psb axes: permanent shift to [format %.4f [dict get $axes permanent_top]] mV, H to [lindex [dict get $axes healability] end] decades"
