read_liberty {@LIBERTY@}
read_verilog {@VERILOG@}
link_design @TOP@

set_input_transition @SLEW@ [get_ports @INPUT@]
set_load @LOAD@ [get_ports @OUTPUT@]

puts "ZD-PATH rise"
report_checks -rise_from [get_ports @INPUT@] -to [get_ports @OUTPUT@] -unconstrained -digits 6
puts "ZD-PATH fall"
report_checks -fall_from [get_ports @INPUT@] -to [get_ports @OUTPUT@] -unconstrained -digits 6
puts "ZD-PATH end"
