# Macro logic flow

export DESIGN_NAME = signalgain_logic
export PLATFORM = sky130hd

# Locate the sources from this file
LOGIC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_RTL := $(abspath $(LOGIC_FLOW)/../../rtl)
export VERILOG_FILES = $(LOGIC_RTL)/signalgain_logic.sv $(LOGIC_RTL)/wake_seq.sv $(LOGIC_RTL)/agc_ctrl.sv
export SDC_FILE = $(LOGIC_FLOW)/constraint.sdc
export IO_CONSTRAINTS = $(LOGIC_FLOW)/io.tcl
export SYNTH_HDL_FRONTEND = slang

# Repair and time both corners
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep the clock gates at their drawn size
# The resizer would otherwise be free to swap dlclkp_1 for a stronger cell of the same footprint.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dlclkp_4

# Size the floorplan
# The core is 60 um square, so that the stock grid still places two straps on met4 and two on
# met5. Both modules fill 57% of it after routing.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

# Fix the router's seed and the threads
export OR_SEED = 7
export NUM_CORES = 2
