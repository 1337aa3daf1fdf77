# Wake-up sequencer synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set dont_use {-dont_use *probe* -dont_use *lpflow*}

# Read the kit cells as blackboxes
read_liberty -lib $liberty

# Read the design
read_slang rtl/wake_seq.sv
synth -top wake_seq -flatten

# Allow no latch outside the clock gate
select -assert-none {t:$dlatch} {t:$adlatch} {t:$dlatchsr} {t:$_DLATCH*} {t:$_SR_*}
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1

# Map flops and logic
dfflibmap {*}$dont_use -liberty $liberty
abc {*}$dont_use -liberty $liberty
opt_clean

# Tie constants to cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# Check the mapped netlist
select -assert-none {t:$*}
check -assert -noinit
stat -liberty $liberty

# Write the gate-level netlist
file mkdir build/wake_seq
write_verilog -noattr -noexpr -nohex -nodec build/wake_seq/wake_seq.v
