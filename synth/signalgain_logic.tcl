# Macro logic netlist for co-simulation

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Read the kit cells as blackboxes
read_liberty -lib $liberty

# Join the two gate-level netlists under the RTL top
# Nothing is synthesised again, so the image runs exactly the cells of the SPICE netlists.
read_verilog build/wake_seq/wake_seq.v build/agc_ctrl/agc_ctrl_bus.v
read_verilog -sv rtl/signalgain_logic.sv
hierarchy -check -top signalgain_logic
flatten
splitnets -ports
opt_clean -purge

# Check the joined netlist
select -assert-none {t:$*}
check -assert -noinit
stat -liberty $liberty

# Write the gate-level netlist
file mkdir build/logic
write_verilog -noattr -noexpr -nohex -nodec build/logic/signalgain_logic.v
