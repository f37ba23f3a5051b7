current_design ormct2_logic

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# d settles 2 to 5 ns after the rising edge and is retimed on the falling edge
set_input_delay -max 5.0 -clock clk [get_ports d]
set_input_delay -min 2.0 -clock clk [get_ports d]

# test_mode is asynchronous to clk and reaches only the reset synchroniser, whose
# release is timed from its own flops.
set_false_path -from [get_ports test_mode]

# the tester samples test_data and test_frame on the falling edge
set_output_delay -max 5.0 -clock clk -clock_fall [get_ports {test_data test_frame}]
set_output_delay -min 0.0 -clock clk -clock_fall [get_ports {test_data test_frame}]

# bitstream leaves on the falling edge and is read on the next rising edge
set_output_delay -max 5.0 -clock clk [get_ports bitstream]
set_output_delay -min 0.0 -clock clk [get_ports bitstream]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {d test_mode}]
set_load 0.02 [all_outputs]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
