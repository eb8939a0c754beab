# cmp4: one clock; operands launched and results captured on its falling edge.
# Values of ../shared/SPEC.md R18 (tests/test_signoff.py compares them with the spec).
current_design cmp4
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks clk]
set_input_delay  0.8 -clock clk -clock_fall [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.8 -clock clk -clock_fall [all_outputs]
set_input_transition 0.10 [all_inputs]
set_load 0.005 [all_outputs]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_max_transition 1.5 [current_design]
