# ------------------------------------------------------------------
# config.mk  ORFS settings of sacvco_cal on ihp-sg13g2
# ------------------------------------------------------------------

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SACVCO_ROOT     ?= $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME        = sacvco_cal
export DESIGN_NICKNAME    = sacvco_cal
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SACVCO_ROOT)/rtl/sacvco_cal.sv $(SACVCO_ROOT)/rtl/cal_counter.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC sets its periods through variables, which the platform's
# search for a period does not read.
export ABC_CLOCK_PERIOD_IN_PS = 4255

# corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION   = 50
export PLACE_DENSITY      = 0.70

# Pins stay off the left and right edges, where the Metal1 rails drop
# through Metal3 to the ring and leave an edge pin in a spacing violation.
export PLACE_PINS_ARGS    = -exclude left:* -exclude right:*

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# tracks on the cells' own grid
export MAKE_TRACKS        = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_CONFIG_DIR)/fastroute.tcl

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
