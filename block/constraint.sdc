current_design serial_adder

# The functional and the test clock reach the registers through the clock
# multiplexer and the clock gate, and only one of them is selected at a time.
create_clock -name clk_func -period 10 [get_ports clk_func]
create_clock -name clk_test -period 20 [get_ports clk_test]
set_clock_groups -logically_exclusive -group clk_func -group clk_test
set_clock_uncertainty 0.1 [all_clocks]

set data_inputs [get_ports {a b enable reset_n}]
foreach clock {clk_func clk_test} {
    set period [get_property [get_clocks $clock] period]
    set_input_delay [expr {0.2 * $period}] -clock $clock -add_delay $data_inputs
    set_output_delay [expr {0.2 * $period}] -clock $clock -add_delay [get_ports word*]
}

# test_mode changes only while both clocks are stopped
set_false_path -from [get_ports test_mode]
