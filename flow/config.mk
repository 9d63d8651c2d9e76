# ============================================================================
# config.mk  ORFS configuration of haudo_ctrl on sky130hd
# ============================================================================
HAUDO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_LIB  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = haudo_ctrl
export DESIGN_NICKNAME    = haudo_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(HAUDO_ROOT)/rtl/haudo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HAUDO_ROOT)/flow/haudo_ctrl.sdc

# ORFS unsets SDC_FILE after synthesis, so the hooks take it under this name
export HAUDO_SDC          = $(SDC_FILE)

# The flow would take the SDC's first period, in ns, as picoseconds. ABC
# aims at DIVOUT, the fastest clock.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ---------------------------------------------------------------- corners
# slow covers 1.62 V and 85 C, fast covers -40 C; no Liberty goes above 1.95 V
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.55

# ---------------------------------------------------------------- repair
# Timing is repaired once after the tree, from the constraints with
# propagated clocks (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HAUDO_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL  = $(HAUDO_ROOT)/flow/final.tcl
