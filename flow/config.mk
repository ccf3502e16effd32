# OpenROAD-flow-scripts configuration of the readout sequencer on sky130hd

export DESIGN_NAME = readout_sequencer
export PLATFORM = sky130hd

export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
export SEQUENCER_FLOW_DIR := $(PROJECT_DIR)/flow

export VERILOG_FILES = $(PROJECT_DIR)/rtl/readout_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW_DIR)/readout_sequencer.sdc

# The flow sets ABC's delay target from the SDC's period as if it were in ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# corners
SEQUENCER_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# timing repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The port budgets count from the built tree, so the post-CTS repair runs
# in our own hook after the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(SEQUENCER_FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW_DIR)/corner_slack.tcl
