# The sequencer through the kit's OpenROAD flow, sky130hd
COLMOX_FLOW := $(dir $(realpath $(lastword $(MAKEFILE_LIST))))
COLMOX_ROOT := $(realpath $(COLMOX_FLOW)..)
PDK_ROOT ?= /opt/pdk
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = colmox_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(COLMOX_ROOT)/rtl/colmox_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COLMOX_FLOW)constraint.sdc

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and repair
# 40 % left the detailed router one violation that it took some 50 iterations to clear
export CORE_UTILIZATION = 35
export HOLD_SLACK_MARGIN = 0.2
export OR_SEED = 1
export NUM_CORES = 2

# Final timing, in the flow's last session on the routed database
export POST_FINAL_REPORT_TCL = $(COLMOX_FLOW)timing.tcl
