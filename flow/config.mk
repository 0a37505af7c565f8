# =============================================================================
# config.mk                          decimator settings for the stock flow
# =============================================================================
export DESIGN_NAME     = chord_decimator
export DESIGN_NICKNAME = chord_decimator
export PLATFORM        = sky130hd

PROJECT               := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES   = $(PROJECT)/rtl/chord_decimator.sv
export SDC_FILE        = $(PROJECT)/flow/chord_decimator.sdc
export DECIMATOR_SDC   = $(PROJECT)/flow/chord_decimator.sdc

# Slow and fast corners
LIB_DIR               := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Pins on the top and bottom edges only. A word pin on the right edge sat
# against a VSS via stack on met3 and held detailed routing at two violations
# for 27 iterations.
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:*

# Repair
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT)/flow/post_cts.tcl
