# ==========================================================================================
# config.mk  sequencer design settings for the stock OpenROAD flow
# ==========================================================================================
DAUB_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME        = daub_seq
export DESIGN_NICKNAME    = daub_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(DAUB_ROOT)/rtl/daub_seq.sv
export SDC_FILE           = $(DAUB_ROOT)/flow/daub_seq.sdc

# ---- corners ----
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---- floorplan ----
# The platform's power ring needs a core of about 100 um and 17.5 um around it
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.35

# ---- clock tree: the cells' fanout limit of 8 binds the tree too ----
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- fill: decap cells break rule M1.b ----
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ---- routing ----
export MAKE_TRACKS        = $(DAUB_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL      = $(DAUB_ROOT)/flow/fastroute.tcl
