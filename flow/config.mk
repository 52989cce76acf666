export DESIGN_NAME = sequencer_block
export PLATFORM = sky130hd

export VERILOG_FILES = $(ABELIFT_ROOT)/rtl/sequencer.sv $(ABELIFT_ROOT)/flow/sequencer_block.sv
export SDC_FILE = $(ABELIFT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# TIMING CORNERS
# The slowest and fastest hd views, each a little beyond the supply and temperature range.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# REPAIR
# Timing is repaired once the tree is built, with the constraints read again (post_cts.tcl).
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ABELIFT_ROOT)/flow/post_cts.tcl
export ABELIFT_SDC = $(ABELIFT_ROOT)/flow/constraint.sdc
