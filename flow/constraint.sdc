current_design cal_engine

# 100 khz clock from the bench
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# comp and rst_n come in asynchronously through the engine's own synchronisers; the outputs drive
# the interface buffers. both get half the period
set_input_delay 5000 -clock clk [get_ports {comp rst_n}]
set_output_delay 5000 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
