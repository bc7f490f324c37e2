#-----------------------------------------------------------------------
# config.mk  OpenROAD flow configuration of ctrl on sky130hd
#-----------------------------------------------------------------------
# Read by the stock flow's Makefile through DESIGN_CONFIG; flow/run.tcl
# sets WORK_HOME, so every output lands outside the source tree.
CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW)/..)
PDK_ROOT  ?= /opt/pdk
CTRL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

# The stock synthesis reads the SystemVerilog through its own read_slang
# front end, so rtl/ctrl.sv is the flow's source as it stands.
export VERILOG_FILES      = $(CTRL_ROOT)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CTRL_FLOW)/ctrl.sdc

# Slow and fast corners, each repaired: ss at 1.60 V and 100 C, ff at
# 1.95 V and -40 C, the Liberty views nearest the channel's extremes.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CTRL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CTRL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# About 75 cells: a fixed core that holds two straps of met4 and met5
export DIE_AREA     = 0 0 70 70
export CORE_AREA    = 7.36 8.16 62.56 62.56
export PLACE_DENSITY = 0.40

# Final timing of the flow's own session: loops, derate and slack by
# corner, written to the reports folder by the same script.
export POST_FINAL_REPORT_TCL = $(CTRL_FLOW)/run.tcl
