current_design wake_sequencer

# clock
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# pd, bias_ok and gsel are asynchronous, so only their setup and recovery are bounded.
# The reset release and gsel each pass a two-flop synchroniser before they reach the
# counts and the gain register.
set async_inputs [get_ports {pd bias_ok gsel}]
set_input_delay -max 4 -clock clk $async_inputs
set_input_delay -min 0 -clock clk $async_inputs
set_false_path -hold -from $async_inputs

# analog loads
set_output_delay -max 4 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
