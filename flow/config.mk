# coctick_ctrl on asap7
export DESIGN_NAME        = coctick_ctrl
export DESIGN_NICKNAME    = coctick_ctrl
export PLATFORM           = asap7

export PROJECT_ROOT      ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(addprefix $(PROJECT_ROOT)/,$(shell cat $(PROJECT_ROOT)/rtl/sources.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/coctick_ctrl.sdc

# Corners
# Synthesise at the slow library and repair at both the slow and the fast.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20

# Floorplan
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60
