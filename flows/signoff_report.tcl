set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require zulu_drift

lassign $argv jsonpath outpath command
set libraries [glob -nocomplain build/lib/*/*.lib]
set disables [glob -nocomplain build/reports/disable_*.csv]
set mischecks [glob -nocomplain build/reports/mis_check_*.csv]
::zd::report::signoff_summary $jsonpath [file join [file dirname $jsonpath] models] $libraries $disables $mischecks $outpath $command
