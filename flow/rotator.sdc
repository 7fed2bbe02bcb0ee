source /opt/signoff/sdc.tcl

create_clock -name clk -period 15.625 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# budgets count from the registers' mean clock arrival
set outside [at_mean_arrival clk]

# the switch drivers and the SAR must see the new state within 2 ns of the clock edge, so that the
# phase gap and the charge sharing keep the rest of the period
set_output_delay {*}$outside -max [expr {15.625 - 2.0}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# EN is asynchronous and only its release is synchronised, so its recovery and removal checks against
# clk mean nothing. A bound on its own delay to the synchroniser stands in for them.
# MODE is static and taken by the mode flop in the reset and at the wrap, with no relation to clk, so it
# gets the same bound and no hold check.
set_input_delay {*}$outside 0 [get_ports {EN MODE}]
set_max_delay -ignore_clock_latency 3.0 -from [get_ports {EN MODE}]
set_false_path -hold -from [get_ports {EN MODE}]
