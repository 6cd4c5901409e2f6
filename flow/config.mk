# ------------------------------------------------------------------------
# config.mk  ORFS settings for the sinc3 decimator on sky130hd
# ------------------------------------------------------------------------
export DESIGN_DIR      := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT    := $(abspath $(DESIGN_DIR)/..)

export DESIGN_NAME      = kv_sinc3
export DESIGN_NICKNAME  = kv_sinc3
export PLATFORM         = sky130hd

export VERILOG_FILES    = $(PROJECT_ROOT)/rtl/kv_sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE         = $(DESIGN_DIR)/constraint.sdc

# The flow reads the period for ABC from a literal in the SDC, which holds a
# variable here, so it is given in ps.
export ABC_CLOCK_PERIOD_IN_PS = 976562
export ABC_AREA         = 1

# ---- corners ------------------------------------------------------------
# Slow is below the product's 1.7 V at 100 C and fast above 1.9 V at -40 C:
# the kit has no Liberty at the supply's own ends.
LIBERTY_DIR             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan ----------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ---- timing repair ------------------------------------------------------
# Repair after the tree runs in post_cts.tcl, which reads the SDC again so
# that the port delays count from the built tree's mean arrival.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export DECIMATOR_SDC          = $(DESIGN_DIR)/constraint.sdc
