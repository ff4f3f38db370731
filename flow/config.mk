FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT     := $(abspath $(FLOW_SOURCE)/..)
LIBERTY     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = cancel
export DESIGN_NICKNAME = cancel
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT)/rtl/cancel.sv
export SDC_FILE           = $(FLOW_SOURCE)/cancel.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs only the corners it is given. ss_n40C_1v60 is the
# slower of the two slow libraries for these cells at 1.6 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA       = 0 0 80 80
export CORE_AREA      = 10 10 70 70
export PLACE_DENSITY  = 0.5

# REPAIR MARGINS
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
