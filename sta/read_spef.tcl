# -----------------------------------------------------------------------------
# read_spef.tcl : one spine SPEF read by OpenSTA with the kit's Liberty
# -----------------------------------------------------------------------------
# Filled in by @GENERATOR@.

# kit Liberty, netlist and parasitics
foreach liberty {@LIBERTY@} {
    read_liberty $liberty
}
read_verilog {@NETLIST@}
link_design @TOP@
read_spef {@SPEF@}

# drive of the clock port
set_input_transition @TRANSITION@ [get_ports @CLOCK_PORT@]

# what was read
puts "abric: units"
report_units
puts "abric: annotation"
report_parasitic_annotation -report_unannotated
puts "abric: net"
report_net -digits 6 @NET@

# wire delay of the net under each calculator
foreach calculator {@CALCULATORS@} {
    set_delay_calculator $calculator
    puts "abric: calculator $calculator"
    report_edges -digits 4 -from [get_pins @DRIVER_PIN@] -to [get_pins @LOAD_PIN@]
}
puts "abric: end"
