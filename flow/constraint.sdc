# alabq_sar constraints

set period 50.0

# Bench clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The trim lines run to every trim bank in the filter and the replica, so they
# carry the largest load.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.1 [get_ports {trim[*]}]
set_load 0.03 [get_ports {cal_en rep_rst rep_int rep_chop cmp_clk cal_done}]

# Comparator input
# cmp changes only after the comparator decides, which starts when cmp_clk rises
# at a clock edge, and it is sampled at the next edge. Half the period is left
# to the comparator.
set_input_delay -max [expr {$period / 2}] -clock clk [get_ports cmp]
set_input_delay -min 0 -clock clk [get_ports cmp]

# Asynchronous inputs
# rst_n clears the flops asynchronously and bias_ok goes through a two-flop
# synchroniser, so neither has a hold check. Each keeps a 5 ns bound to its
# first flops to avoid a long, unbalanced route.
set_input_delay 0 -clock clk [get_ports {rst_n bias_ok}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {rst_n bias_ok}]
set_false_path -hold -from [get_ports {rst_n bias_ok}]

# Outputs to the replica, comparator and filter
set_output_delay -max [expr {$period / 5}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
