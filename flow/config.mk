# theda_ctrl on the ihp-sg13g2 platform of the stock OpenROAD flow
THEDA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = theda_ctrl
export DESIGN_NICKNAME = theda_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(THEDA_ROOT)/rtl/theda_ctrl.sv
export SDC_FILE = $(THEDA_ROOT)/flow/constraint.sdc

# floorplan
export CORE_UTILIZATION = 20
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Repair both Liberty corners, not only the typical one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter layer adjustment make routing faster.
export MAKE_TRACKS = $(THEDA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(THEDA_ROOT)/flow/fastroute.tcl

# Decap cells placed as filler after detailed routing are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
