# cmp4: one clock; operands launched and results captured on its falling edge.
current_design cmp4
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr $clk_period * 0.2] -clock clk -clock_fall [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clk_period * 0.2] -clock clk -clock_fall [all_outputs]
