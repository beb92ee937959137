# -----------------------------------------------------------------------------
# paths.tcl : the path bench's clock paths timed by OpenSTA
# -----------------------------------------------------------------------------
# Filled in by @GENERATOR@, corner @CORNER@, @LENGTH@.

# kit Liberty, netlist and parasitics
foreach liberty {@LIBERTY@} {
    read_liberty $liberty
}
read_verilog {@NETLIST@}
link_design @TOP@
read_spef {@SPEF@}

# clock and drive as in the ngspice bench
create_clock -name clock -period @PERIOD@ [get_ports @CLOCK_PORT@]
set_propagated_clock [all_clocks]
set_input_transition @TRANSITION@ [all_inputs]
set_load @LOAD@ [all_outputs]

puts "abric: annotation"
report_parasitic_annotation -report_unannotated
puts "abric: units"
report_units

# each path by its source edge and output port, under each calculator
foreach calculator {@CALCULATORS@} {
    set_delay_calculator $calculator
    puts "abric: calculator $calculator"
    foreach request {@REQUESTS@} {
        lassign $request name edge port
        puts "abric: path $name"
        report_checks -${edge}_from [get_clocks clock] -to [get_ports $port] -unconstrained \
            -format full_clock_expanded -fields {input_pins slew} -endpoint_path_count 2 -digits 4
    }
}
puts "abric: end"
