# clofold_ctrl on the stock ORFS flow, platform ihp-sg13g2, 96 MHz on clk96.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = clofold_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/clofold_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# both corners repaired: slow 1.08 V 125 C, fast 1.32 V -40 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# about 150 cells after synthesis, 48 of them flops; the core ring needs the margin
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Liberty fanout limit of 8 binds the tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
