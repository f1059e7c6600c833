# SCENARIO STUDY
# The documents' scenarios on one device, 1 hour and 1 day on both engines
# and 1 week on the phase-space engine, with the one mission whose period
# does not divide 60 s. The project's map runs first, with the chain
# ensembles; the study maps run seed 1 alone.
source missions/period_80s.tcl
read_netlist cells/inv_1.sp
discover_arcs inv_1
foreach map {project uniform_emission offset} {
    run_scenarios -map $map -durations {1h 1d 1w} -missions {inv_1 period_80s}
}
write_scenario_report reports/scenarios.md "bin/zulu-drift flows/scenarios.tcl"
::zd::report::scenario_pending build/reports/scenario_pending.txt "flows/scenarios.tcl at [::zd::report::commit]"
