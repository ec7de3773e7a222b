# ======================================================================
# config.mk  ORFS configuration of argkmod_digital
# ======================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = argkmod_digital
export DESIGN_NICKNAME    = argkmod
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------- corners
# The kit has Liberty at 125 C and -40 C only, so the slow view at 1.08 V
# and the fast view at 1.32 V stand for the -20 C and 85 C ends.
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10

# ---------------------------------------------------------------- floorplan
# The TopMetal power ring needs a core of 100 um or more with 20 um
# around it. The logic with the offset loop fills about 30% of this
# core; at 60% in a 140 um core the detailed router took 9 minutes.
export DIE_AREA      = 0 0 240 240
export CORE_AREA     = 20 20 220 220
export PLACE_DENSITY = 0.40

# The platform's tracks miss the cell grid, so Metal1 to Metal5 get
# tracks on the 0.48 um site and on the 0.42 um pitch of the rows.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------- route and fill
# Decap cells break rule M1.b, so fill uses the filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED    = 42
