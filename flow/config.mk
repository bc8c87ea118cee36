# ----------------------------------------------------------------------------
# config.mk   trim register settings for the stock flow
# ----------------------------------------------------------------------------

FLOW_DIR  := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
FELSA_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = trim_register
export DESIGN_NICKNAME    = trim_register
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FELSA_DIR)/rtl/trim_register.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/trim_register.sdc

# re-read after the clock tree, where ORFS has already dropped SDC_FILE
export TRIM_REGISTER_SDC  = $(SDC_FILE)

# Magic's full rules find licon.8a in these cells' GDS, which the column's
# DRC reads. The platform adds its own list to this one.
export DONT_USE_CELLS     = sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16 \
                            sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The die is exactly the column's width, with a core of 66 sites by 7 rows,
# the fewest that place and route cleanly, so the placer's target density
# is raised to 0.80.
export DIE_AREA        = 0 0 34 24.48
export CORE_AREA       = 1.84 2.72 32.2 21.76
export PLACE_DENSITY   = 0.80

# supply straps and pin places for the column
export PDN_TCL         = $(FLOW_DIR)/pdn.tcl
export IO_CONSTRAINTS  = $(FLOW_DIR)/pins.tcl

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# tie cell padding ahead of every legalisation
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl
