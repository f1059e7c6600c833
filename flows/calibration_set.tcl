# PHASE-SPACE CALIBRATION SET
# Draws the set from its fixed seed and writes psb/calibration.txt, which
# is committed. A drawn set is not drawn again to fit a result.
set path [::zd::calibration::set_path]
set cases [::zd::calibration::draw_set]
::zd::calibration::write_set $path $cases "bin/zulu-drift flows/calibration_set.tcl (::zd::calibration::draw_set in lib/zulu_drift/calibration.tcl)"
::zd::calibration::read_set $path
foreach {name scenarioname} [::zd::calibration::coincidences $cases] {
    puts "calibration case $name has the parameters of the judged scenario $scenarioname"
}
puts "calibration set of [dict size $cases] cases written to [::zd::report::relative $path]"
