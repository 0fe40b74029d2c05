current_design ppg_seq

# CLOCK
set period 20.0
create_clock -name clk -period $period [get_ports clk]

# PORTS
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
