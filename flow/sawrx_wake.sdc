set clk_period 2.5
set io_delay [expr {0.2 * $clk_period}]

# CLOCK
create_clock -name core_clock -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay $io_delay -clock core_clock [get_ports {wake_req diff_req hys_req[*] rst_n}]
set_output_delay $io_delay -clock core_clock [all_outputs]

# Every input is asynchronous and lands on a two-stage synchroniser, so it
# keeps a one-period bound for setup and no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {wake_req diff_req hys_req[*] rst_n}]
set_false_path -hold -from [get_ports {wake_req diff_req hys_req[*] rst_n}]
