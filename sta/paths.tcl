# the longest paths to every endpoint of a mapped design, with no wire parasitics
# set library, netlist, top, transition, load, endpoints and count before sourcing this file

read_liberty $library
read_verilog $netlist
link_design $top

# a virtual clock only gives the paths from inputs to outputs a start and an end
create_clock -name virtual -period 100000
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $transition [all_inputs]
set_load $load [all_outputs]

# no -unique_paths_to_endpoint: paths through the same pins with other edges are reported as paths of their own,
# because one of them can make an edge at every stage where the worst does not
report_checks -path_delay max -group_path_count [expr {$endpoints * $count}] -endpoint_path_count $count \
    -fields {input_pin slew cap fanout} -digits 4
puts "amquell-sta-end"
