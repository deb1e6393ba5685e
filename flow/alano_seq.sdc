current_design alano_seq

# TESTER CLOCK, 10 MHz
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# PINS: the tester's inputs settle and its strobes fall within 30 ns of its edge, so each
# pin keeps 70% of the period. Its inputs hold for 5 ns after the edge.
set inputs [all_inputs -no_clocks]
set_input_delay  -max 30 -clock clk $inputs
set_input_delay  -min 5  -clock clk $inputs
set_output_delay -max 30 -clock clk [all_outputs]
set_output_delay -min 0  -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# DERATE: 5% on every delay, late paths slower and early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
