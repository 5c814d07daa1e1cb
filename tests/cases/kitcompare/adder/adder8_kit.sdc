current_design adder8
create_clock -name clk -period 3.0 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
