set period 32.0

create_clock -name cal_clk -period $period [get_ports cal_clk]
set_clock_uncertainty 0.2 [get_clocks cal_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# io
set inputs [all_inputs -no_clocks]
set_input_delay -clock cal_clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock cal_clk -min 0.0 $inputs
set_output_delay -clock cal_clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock cal_clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.05 [all_outputs]
