# ------------------------------------------------------------------------------
# config.mk : stock OpenROAD flow settings for test_control
# ------------------------------------------------------------------------------

export DESIGN_NAME     = test_control
export DESIGN_NICKNAME = test_control
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/test_control.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export KIT_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The die is far larger than the cells need. A core sized by utilisation is
# too narrow for the platform's met4 straps (13.6 um offset, 27 um pitch), and
# the power grid step stops with PDN-0185.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# ------------------------------------------------------------------------------
# Clockless design
# ------------------------------------------------------------------------------

# The virtual clock has no source pin, so the clock-tree step warns that it
# found no clock nets (CTS-0083, CTS-0082) and goes on. Its timing repair then
# works on the port paths of both corners, so it is kept.
export SKIP_CTS_REPAIR_TIMING = 0
