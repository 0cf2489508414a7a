# the worst path to every endpoint of a mapped design, with no wire parasitics
# set library, netlist, top, transition, load and endpoints before sourcing this file

read_liberty $library
read_verilog $netlist
link_design $top

# a virtual clock only gives the paths from inputs to outputs a start and an end
create_clock -name virtual -period 100000
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $transition [all_inputs]
set_load $load [all_outputs]

report_checks -path_delay max -group_path_count $endpoints -endpoint_path_count 1 \
    -fields {input_pin slew cap fanout} -digits 4
puts "amquell-sta-end"
