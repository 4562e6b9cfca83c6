# =============================================================================
# config.mk: stock OpenROAD flow settings for the sequencer
# =============================================================================

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ------------------------------------------------------------------
export DESIGN_NAME        = seq
export DESIGN_NICKNAME    = seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/seq.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners -----------------------------------------------------------------
# The slow and fast views lie outside the 1.62 to 1.98 V and 0 to 70 C range,
# so each corner bounds the specification's own.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan and placement -------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ---- repair ------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# ---- reproducibility ---------------------------------------------------------
export OR_SEED = 1
