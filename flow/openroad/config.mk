# ==============================================================================
# config.mk  flash_logic through the stock OpenROAD flow on sky130hd
# ==============================================================================

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
HD_LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = flash_logic
export DESIGN_NICKNAME    = flash_logic
export PLATFORM           = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/flash_logic.sv \
                            $(PROJECT_ROOT)/rtl/calibration_sequencer.sv \
                            $(PROJECT_ROOT)/rtl/thermometer_encoder.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/openroad/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The cold slow Liberty is the slower of the two at 1.60 V, by 1.5 ns on the
# synthesised netlist's worst path, so it is the slow corner.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan, placement and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# The ports' default buffer is a delay cell, which the footprint-bound resizer
# cannot swap for a plain buffer.
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_4
