set clk_period 2.5
create_clock -period $clk_period [get_ports clk]
