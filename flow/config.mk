export DESIGN_NAME = edge_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/edge_seq.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/edge_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# CORNERS
# The flow repairs at both sign-off corners, not only at the platform's typical one.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# Repair waits until the SDC has been read again on the built tree, so port budgets count from its mean arrival.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export EDGE_SEQ_SDC = $(SDC_FILE)
