# mac12 constraints
current_design mac12

set clk_period 10.0
set io_budget [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay $io_budget -clock clk [all_inputs -no_clocks]
set_output_delay $io_budget -clock clk [all_outputs]
