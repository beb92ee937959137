# -----------------------------------------------------------------------------
# map_registers.tcl : register paths of a mapped design timed by OpenSTA
# -----------------------------------------------------------------------------
# Filled in by @GENERATOR@.

# Liberty and mapped netlist
read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design @TOP@

# clock, drive and load of the ports
create_clock -name @CLOCK@ -period @PERIOD@ [get_ports @CLOCK@]
set_propagated_clock [all_clocks]
set_input_transition @TRANSITION@ [all_inputs]
set_load @LOAD@ [all_outputs]

# what was read
puts "abric: annotation"
report_parasitic_annotation -report_unannotated
puts "abric: units"
report_units

# worst path into each flip-flop from a flip-flop, with its setup check
set_delay_calculator @CALCULATOR@
puts "abric: calculator @CALCULATOR@"
puts "abric: path registers"
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] -group_path_count 1000 -endpoint_path_count 1 -fields {slew} -digits 4
puts "abric: end"
