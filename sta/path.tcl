read_liberty {@LIBERTY@}
read_verilog {@VERILOG@}
link_design @TOP@

set_input_transition @SLEW@ [get_ports @INPUT@]
set_load @LOAD@ [get_ports @OUTPUT@]
@WIRES@
@SDF@

# Pin, edge and arrival of every point of the path, as JSON. The JSON of
# report_checks has no edges and gives arrivals in seconds to four significant
# digits, so the arrivals in ns to six decimals are taken from here.
proc zd_points {edge} {
    set end [lindex [find_timing_paths -${edge}_from [get_ports @INPUT@] -to [get_ports @OUTPUT@] -unconstrained] 0]
    set points {}
    foreach point [get_property $end points] {
        lappend points [format {{"pin": "%s", "edge": "%s", "arrival": %s}} \
            [get_full_name [get_property $point pin]] [$point edge] [get_property $point arrival]]
    }
    puts [format {{"points": [%s], "arrival": %s}} [join $points ", "] \
        [sta::format_time [$end data_arrival_time] 6]]
}

foreach edge {@EDGES@} {
    puts "ZD-PATH $edge checks"
    report_checks -${edge}_from [get_ports @INPUT@] -to [get_ports @OUTPUT@] -unconstrained -format json
    puts "ZD-PATH $edge points"
    zd_points $edge
}
puts "ZD-PATH end"
