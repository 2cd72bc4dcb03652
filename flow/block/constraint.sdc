# cedar_block timing: one clock; inputs and outputs take a fifth of the period
# outside the block. 16 ns leaves room at ss_100C_1v60 for an 8-bit adder
# between cedar flops in half a period (registers of the falling-edge cell
# launch or capture on clk's fall); hold is what the block exercises.
set period 16.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set ins [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  [expr {0.2 * $period}] -clock clk $ins
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $ins
set_load 0.01 [all_outputs]
