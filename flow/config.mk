export DESIGN_NAME     = lanta_ctrl
export DESIGN_NICKNAME = lanta_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(LANTA_ROOT)/rtl/lanta_ctrl.sv
export SDC_FILE           = $(LANTA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# die, a square of CTRL_SIDE um inside the platform's 17.5 um core margin; a larger
# controller needs only a larger CTRL_SIDE
CTRL_SIDE ?= 490
CTRL_CORE := $(shell awk 'BEGIN { print $(CTRL_SIDE) - 17.5 }')
export DIE_AREA  = 0 0 $(CTRL_SIDE) $(CTRL_SIDE)
export CORE_AREA = 17.5 17.5 $(CTRL_CORE) $(CTRL_CORE)
export PLACE_DENSITY = 0.60

# tracks on the cell grid
export MAKE_TRACKS   = $(LANTA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(LANTA_ROOT)/flow/fastroute.tcl

# clock tree, whose leaves are bound by the fanout limit of 8 in Liberty
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, where the SDC is read again because the port delays follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LANTA_ROOT)/flow/post_cts.tcl
export CTRL_SDC               = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(LANTA_ROOT)/flow/corners.tcl
