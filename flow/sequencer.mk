ISECOP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ISECOP_ROOT := $(abspath $(ISECOP_FLOW)/..)

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(ISECOP_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ISECOP_FLOW)/sequencer.sdc

# the flow unsets SDC_FILE before clock tree synthesis, so the post-tree step finds it here
export SEQUENCER_SDC = $(SDC_FILE)

# corners at the 1.2 V supply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(ISECOP_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(ISECOP_FLOW)/fastroute.tcl

# clock tree within the 8-load fanout limit
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ISECOP_FLOW)/post_cts.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner for the flow bench
export POST_FINAL_REPORT_TCL = $(ISECOP_FLOW)/corner_slack.tcl
