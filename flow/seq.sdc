current_design seq

set period 62.5
create_clock -name clk -period $period [get_ports clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk en rst_n}]
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# ASYNCHRONOUS CLEAR
# EN and RST_N reach only the clear pins. On release only the synchroniser's first flop can
# change state, so the path is bounded to a third of the period and has no hold check.
set_max_delay -ignore_clock_latency -from [get_ports {en rst_n}] [expr {$period / 3}]
set_false_path -hold -from [get_ports {en rst_n}]
