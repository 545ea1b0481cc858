#------------------------------------------------------------------------------
# config.mk  ORFS configuration of ilcm_ctrl on ihp-sg13g2
#------------------------------------------------------------------------------
# Paths are taken from this file's own folder, where flow_bench.py places the
# RTL and the scripts of the run.
CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = ilcm_ctrl
export DESIGN_NICKNAME = ilcm_ctrl
export PLATFORM        = ihp-sg13g2

#------------------------------------------------------------------------------
# Synthesis
#------------------------------------------------------------------------------
export VERILOG_FILES      = $(CONFIG_DIR)src/ilcm_ctrl.sv \
                            $(CONFIG_DIR)src/ilcm_regs.sv \
                            $(CONFIG_DIR)src/ilcm_watchdog.sv
export SDC_FILE           = $(CONFIG_DIR)ilcm_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 8000

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.1

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# The power ring needs a core of 100 um or more and 20 um between core and die
export DIE_AREA           = 0 0 340 340
export CORE_AREA          = 20 20 320 320
export PLACE_DENSITY      = 0.70
export MAKE_TRACKS        = $(CONFIG_DIR)make_tracks.tcl

#------------------------------------------------------------------------------
# Clock tree
#------------------------------------------------------------------------------
# The kit's Liberty limits fanout to 8, and that binds the tree's leaves too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

#------------------------------------------------------------------------------
# Route and fill
#------------------------------------------------------------------------------
export FASTROUTE_TCL      = $(CONFIG_DIR)fastroute.tcl

# Decap cells break rule M1.b in the kit's own DRC deck, so fill alone is used
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL           = 1

export OR_SEED            = 42
export NUM_CORES         ?= 2
