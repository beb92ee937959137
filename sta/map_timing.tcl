# -----------------------------------------------------------------------------
# map_timing.tcl : a mapped design timed by OpenSTA on one Liberty
# -----------------------------------------------------------------------------
# Filled in by @GENERATOR@.

# Liberty and mapped netlist
read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design @TOP@

# drive and load of the ports
set_input_transition @TRANSITION@ [all_inputs]
set_load @LOAD@ [all_outputs]

# what was read
puts "abric: annotation"
report_parasitic_annotation -report_unannotated
puts "abric: units"
report_units

# worst path from an input port to an output port
set_delay_calculator @CALCULATOR@
puts "abric: calculator @CALCULATOR@"
puts "abric: path worst"
report_checks -unconstrained -fields {slew} -digits 4
puts "abric: end"
