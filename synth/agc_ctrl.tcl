# Gain-control loop controller synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set dont_use {-dont_use *probe* -dont_use *lpflow*}
set kit_latches {t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:sky130_fd_sc_hd__dlclkp* t:sky130_fd_sc_hd__sdlclkp*}

# Read the kit cells as blackboxes
read_liberty -lib $liberty

# Read the design
read_slang rtl/agc_ctrl.sv
synth -top agc_ctrl -flatten

# Allow no latch outside the clock gate and the mode latch
select -assert-none {t:$dlatch} {t:$adlatch} {t:$dlatchsr} {t:$_DLATCH*} {t:$_SR_*}
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1
select -assert-count 1 t:sky130_fd_sc_hd__dlxtn_1
select -assert-count 2 {*}$kit_latches

# Map flops and logic
dfflibmap {*}$dont_use -liberty $liberty
abc {*}$dont_use -liberty $liberty
opt_clean

# Tie constants to cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Keep a copy with whole buses for the macro logic's co-simulation netlist
file mkdir build/agc_ctrl
write_verilog -noattr -noexpr -nohex -nodec build/agc_ctrl/agc_ctrl_bus.v
splitnets -ports
opt_clean -purge

# Check the mapped netlist
select -assert-none {t:$*}
select -assert-count 2 {*}$kit_latches
check -assert -noinit
stat -liberty $liberty

# Write the gate-level netlist
file mkdir build/agc_ctrl
write_verilog -noattr -noexpr -nohex -nodec build/agc_ctrl/agc_ctrl.v
