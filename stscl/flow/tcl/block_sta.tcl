# OpenSTA on the routed block (stscl/flow/timing.py writes the `set` preamble), after
# sta_link.tcl (libs: the hd and our Liberty of the corner; verilog: the routed netlist without
# tap/fill cells; top; spef, or empty when there is none).
create_clock -name vclk -period 1000000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 50 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 2
set p [lindex [find_timing_paths -path_delay max -sort_by_slack] 0]
puts "WORST_ARRIVAL_NS [get_property [lindex [get_property $p points] end] arrival]"
puts "WORST_FROM [get_full_name [get_property $p startpoint]]"
puts "WORST_TO [get_full_name [get_property $p endpoint]]"
if {$spef ne ""} { report_annotated_delay -list_not_annotated -max_lines 20 }
puts STA_DONE
exit
