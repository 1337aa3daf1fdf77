# Macro logic constraints

current_design signalgain_logic

set period 100.0
set asynchronous {EN AGC HOLD HIGH LOW}
set outputs {SETTLE READY GAIN[*] CLEAR LOOP}

# Define the system clock
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate early and late paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs and load the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports [concat CLK $asynchronous]]
set_load 0.02 [get_ports $outputs]

# Bound the asynchronous inputs against CLK
set_input_delay -max [expr {0.2 * $period}] -clock clk [get_ports $asynchronous]
set_input_delay -min 0 -clock clk [get_ports $asynchronous]

# EN is asynchronous to CLK, so its hold and removal checks are cut. A release that lands near a CLK edge can only
# shift the count by one cycle, because the counter holds at zero until the synchroniser's second stage rises.
set_false_path -hold -from [get_ports EN]

# AGC only passes the mode latch while EN is low, when every register is held in reset, so its hold check is cut.
set_false_path -hold -from [get_ports AGC]

# HOLD lands on its own synchroniser, so its hold check is cut. A change near a CLK edge moves the freeze by one
# window at most.
set_false_path -hold -from [get_ports HOLD]

# HIGH and LOW are set by the detector's latches at any phase, so their hold checks are cut. The setup check
# bounds the path to the code register, so a flag set 80 ns or more before the window's last edge is always read.
set_false_path -hold -from [get_ports {HIGH LOW}]

# Budget the outputs
set_output_delay -max [expr {0.2 * $period}] -clock clk [get_ports $outputs]
set_output_delay -min 0 -clock clk [get_ports $outputs]
