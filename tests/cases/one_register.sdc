current_design one_register
create_clock -name clk -period 10 [get_ports clk]
