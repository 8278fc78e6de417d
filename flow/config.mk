# Sequencer on the stock ORFS flow, ihp-sg13g2

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(FLOW_ROOT)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/sequencer.sdc
export SEQUENCER_SDC      = $(FLOW_ROOT)/sequencer.sdc

# Both edges launch and capture, so abc sees the half period.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# repair at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.70
export MAKE_TRACKS      = $(FLOW_ROOT)/tracks.tcl
export FASTROUTE_TCL    = $(FLOW_ROOT)/fastroute.tcl

# clock tree
# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Small buffers only: the stock choice of buf_16 at the sinks doubled the
# clock power for a tree of 83 flops.
export CTS_BUF_LIST     = sg13g2_buf_2 sg13g2_buf_4

# timing repair
# Ports are budgeted from the built tree, so repair after CTS runs in
# post_cts.tcl once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_ROOT)/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(FLOW_ROOT)/pre_grt.tcl
export HOLD_SLACK_MARGIN      = 0.15
export SETUP_SLACK_MARGIN     = 0.2
export TNS_END_PERCENT        = 100

# The decap cells have Metal1 inside the cell, and fill goes in after
# detailed routing, which never sees it. Only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
