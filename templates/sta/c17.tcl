# liberty and netlist
read_liberty @liberty
set_cmd_units -time ps -capacitance fF
puts "icspark-liberty-read"
read_verilog @netlist
link_design @top
puts "icspark-linked"

# virtual clock, so every path runs from an input port to an output port
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 20 [all_inputs]
set_load 1 [all_outputs]

puts "icspark-report"
report_checks -path_delay max -digits 3 -fields {input_pins slew cap}
puts "icspark-end"
