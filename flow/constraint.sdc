current_design psdm_sinc3

# CLOCK
create_clock -name clk -period 976.5625 [get_ports clk]

# PORTS
# The comparator may take half the period to decide, so the data inputs arrive up to 488 ns late.
set data_inputs [get_ports {dout reset}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_input_delay -clock clk -max 488.28125 $data_inputs
set_input_delay -clock clk -min 0 $data_inputs

set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 195.3125 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95
