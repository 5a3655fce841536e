# ============================================================================
# config.mk: ORFS configuration of wake_seq on sky130hd
# ============================================================================
WAKE_SEQ_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR  := $(abspath $(WAKE_SEQ_DIR)/../..)
KIT_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----------------------------------------------------------------
export DESIGN_NAME        = wake_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/wake_seq.sv
export SDC_FILE           = $(WAKE_SEQ_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ---------------------------------------------------------------
# The kit has no Liberty at 1.62 or 1.98 V. ss at 1.60 V is a shade slower than
# the macro's ss corner, and cold ff at 1.95 V is the fastest library there is.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan -------------------------------------------------------------
# The power grid, not the logic, sets the die. It holds one met4 and one met5
# stripe at the platform's 27 um pitch.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# ---- repair ----------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
