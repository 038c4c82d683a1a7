current_design jt_window_counter

# fref is the 1 MHz reference at 800 ns; fptat is held to the ring's 2.0 MHz top row, above its 1.3 MHz
create_clock -name fref -period 800 [get_ports fref]
create_clock -name fptat -period 500 [get_ports fptat]

# the gate and the acknowledgement cross on two-flop synchronisers, and the count is read only while it is static
set_clock_groups -asynchronous -group [get_clocks fref] -group [get_clocks fptat]

set_input_delay 160 -clock fref [all_inputs -no_clocks]
set_output_delay 160 -clock fref [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
