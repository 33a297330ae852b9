# 3.2 MHz reference clock
current_design cal_ctrl

set clock_period 312.5
set io_share 0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Inputs from the bench and the comparator, outputs to the kit buffers
set_input_delay [expr {$clock_period * $io_share}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clock_period * $io_share}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [delete_from_list [all_inputs] [get_ports clk]]
