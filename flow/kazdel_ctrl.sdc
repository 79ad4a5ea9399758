source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name sclk -period 40 [get_ports sclk]
create_clock -name trig -period 10 [get_ports trig]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# SERIAL PINS
set serial [at_mean_arrival sclk]
set_input_delay {*}$serial -max 20 [get_ports {sdi load}]
set_input_delay {*}$serial -min 0 [get_ports {sdi load}]
set_output_delay {*}$serial -max 15 [get_ports sdo]
set_output_delay {*}$serial -min 0 [get_ports sdo]

# CHANNEL PINS
# A code must reach the channels 1 ns before the rising trig edge (the channel's code setup) and leaves
# on the falling edge. In the macro trig is low for at least 2.2 ns, so the budget is 1.2 ns after the fall.
# trig is timed at half duty, so the budget before the next rise is 10 - 5 - 1.2 = 3.8 ns.
set_output_delay -clock trig -max 3.8 [get_ports {code[*] trim[*]}]
set_output_delay -clock trig -min 0 [get_ports {code[*] trim[*]}]

# CROSSINGS
# Flag, holding register and acknowledge cross between sclk and trig, which are asynchronous. Each direction is bounded by one trigger period from launch, and hold is not checked.
set_max_delay 10 -ignore_clock_latency -from [get_clocks sclk] -to [get_clocks trig]
set_false_path -hold -from [get_clocks sclk] -to [get_clocks trig]
set_max_delay 10 -ignore_clock_latency -from [get_clocks trig] -to [get_clocks sclk]
set_false_path -hold -from [get_clocks trig] -to [get_clocks sclk]

# rst_n is asynchronous and reaches only the two reset synchronisers.
set_max_delay 10 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
