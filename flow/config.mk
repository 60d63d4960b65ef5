export DESIGN_NAME = pontrim_sar
export DESIGN_NICKNAME = pontrim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PONTRIM_ROOT)/logic/pontrim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PONTRIM_ROOT)/flow/pontrim_sar.sdc

# the flow reads the period from the sdc by pattern, which misses a Tcl variable
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# the sdc is read again after the tree is built, when SDC_FILE is no longer set
export PONTRIM_SDC = $(PONTRIM_ROOT)/flow/pontrim_sar.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.70
export MAKE_TRACKS = $(PONTRIM_ROOT)/flow/make_tracks.tcl

# clock tree, held to the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PONTRIM_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(PONTRIM_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# reports
export POST_FINAL_REPORT_TCL = $(PONTRIM_ROOT)/flow/corner_slack.tcl

export NUM_CORES = 2
