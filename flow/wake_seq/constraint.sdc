# Wake-up sequencer constraints

current_design wake_seq

set period 100.0

# Define the system clock
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate early and late paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs and load the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK EN}]
set_load 0.02 [get_ports {FAST READY}]

# Bound EN against CLK
# EN is asynchronous to CLK, so its hold and removal checks are cut. A release that lands near a CLK edge can only
# shift the count by one cycle, because the counter holds at zero until the synchroniser's second stage rises.
set_input_delay -max [expr {0.2 * $period}] -clock clk [get_ports EN]
set_input_delay -min 0 -clock clk [get_ports EN]
set_false_path -hold -from [get_ports EN]

# Budget the outputs
set_output_delay -max [expr {0.2 * $period}] -clock clk [get_ports {FAST READY}]
set_output_delay -min 0 -clock clk [get_ports {FAST READY}]
