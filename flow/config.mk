# ==============================================================================
# config.mk                    OpenROAD flow settings of the sinc3 decimator
# ==============================================================================

export DESIGN_NAME           = sinc3
export DESIGN_NICKNAME       = sinc3
export PLATFORM              = sky130hd

export VERILOG_FILES         = $(DESIGN_DIR)/../rtl/sinc3.sv
export SDC_FILE              = $(DESIGN_DIR)/sinc3.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

SKY130HD_LIB                 = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES        = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# Any value here replaces the flow's Kogge-Stone carry map, which only adds
# cells at a 512 kHz clock. -flatten is in force anyway.
export SYNTH_OPERATIONS_ARGS = -flatten

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION      = 40
export PLACE_DENSITY         = 0.60
export HOLD_SLACK_MARGIN     = 0.10
