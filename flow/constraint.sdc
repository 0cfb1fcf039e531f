# Sequencer constraints

current_design llano_seq

# Define the 10 MHz clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set data_inputs [get_ports {pd bias_ok ref_ok rst_n}]
set data_outputs [get_ports {en mask}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.01 $data_outputs

# Budget a fifth of the period outside
set_input_delay -clock clk -max 20 $data_inputs
set_input_delay -clock clk -min 2 $data_inputs
set_output_delay -clock clk -max 20 $data_outputs
set_output_delay -clock clk -min 0 $data_outputs

# Cut the removal check on rst_n
# rst_n clears the reset synchroniser at once and its release is retimed by
# that synchroniser, so only the recovery check is kept.
set_false_path -hold -from [get_ports rst_n]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
