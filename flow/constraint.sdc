current_design jaldo_ctrl

# always-on clock, 4 mhz
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.0 [current_design]
set_max_fanout 10 [current_design]

# ports are given a zero delay against clk only so that every endpoint counts as constrained. The bounds below replace
# the period on these paths, and their hold checks are dropped.
set_input_delay 0 -clock clk [get_ports {req rst_n}]
set_output_delay 0 -clock clk [all_outputs]

# the range and trim requests come from registers of the always-on domain on the same clock, so they keep their
# ordinary setup and hold checks
set_input_delay 0 -clock clk [get_ports {range_request trim_request[*]}]

# req arrives at any time and is synchronised by two flops. Keep its wire to the first stage short, and check no hold.
set_max_delay 5 -ignore_clock_latency -from [get_ports req]
set_false_path -hold -from [get_ports req]

# rst_n is asynchronous. It clears every register at once, and its release reaches the rest through the two-flop reset
# synchroniser (reset_meta, reset_n), whose own recovery is only bounded here and whose removal is not checked. The
# synchronised reset_n is an ordinary register path and keeps its recovery and removal checks.
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# the regulator's en and the island's reset and isolation are levels, taken without a clock. Their order is set by
# whole clocks, so only their skew matters. Bound each output at a few ns against the 250 ns period.
set_max_delay 5 -ignore_clock_latency -to [all_outputs]
set_false_path -hold -to [all_outputs]
