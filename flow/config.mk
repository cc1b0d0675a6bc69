# trim_sar in the kit's ORFS flow

SAR_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SAR_ROOT := $(abspath $(SAR_FLOW_DIR)/..)

export DESIGN_NAME = trim_sar
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SAR_ROOT)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SAR_FLOW_DIR)/constraint.sdc

# results, logs, reports and objects stay out of the repository
export WORK_HOME ?= $(SAR_ROOT)/build/sar_flow
export NUM_CORES ?= 2

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The logic needs only about 1,400 um2, but the platform's grid puts its
# TopMetal straps 13.6 um into the core and fails below 53.6 um of grid in
# either direction. The core is therefore 112 sites by 16 rows, with 16.8 um
# around it for the power ring (the platform's 17.5 um is off the track grid).
export DIE_AREA = 0 0 87.36 94.08
export CORE_AREA = 16.8 16.8 70.56 77.28

# Tracks on the cells' grid route much faster than the platform's. The layer
# adjustment is set here, so the platform's FASTROUTE_TCL is dropped.
export MAKE_TRACKS = $(SAR_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# filler only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
