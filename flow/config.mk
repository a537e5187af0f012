# ============================================================================
# config.mk : ORFS settings for the sequencer on sky130hd
# ============================================================================

SEQUENCER_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME    = sequencer
export PLATFORM       = sky130hd
export VERILOG_FILES  = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE       = $(SEQUENCER_ROOT)/flow/sequencer.sdc

# ORFS clears SDC_FILE before the clock-tree step, so post_cts.tcl reads this
export SEQUENCER_SDC  = $(SEQUENCER_ROOT)/flow/sequencer.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core spans one met4 strap of the stock grid (27.14 um pitch).
export DIE_AREA       = 0 0 50 50
export CORE_AREA      = 5.52 5.44 44.62 43.52
export PLACE_DENSITY  = 0.30

# The resizer's own choice of port buffer is a delay cell, 1 ns at ss.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_ROOT)/flow/post_cts.tcl
