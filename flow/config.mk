# ------------------------------------------------------------------------------
# config.mk  sar10_ctrl through the stock OpenROAD flow on sky130_fd_sc_hd
# ------------------------------------------------------------------------------
# Used as DESIGN_CONFIG by flow/run.sh; paths count from this file's folder.
FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
SAR10_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = sar10_ctrl
export PLATFORM    = sky130hd

# The RTL is SystemVerilog (int parameter, casts, always_ff): read it with the
# flow's slang front end, the same that rtl/synth.tcl uses.
export VERILOG_FILES      = $(SAR10_ROOT)/rtl/sar10_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Floorplan: the flow's synthesis gives 115 cells and 1,491 um2; 35 % keeps room
# for port and hold buffers and antenna diodes and gives a core near 64 um on a
# side, wide enough for two VDD/VSS pairs of the grid's met4 and met5 straps
# (27 um pitch).
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# Two library corners in every timing step (repair and reports). The slow one
# lies just outside the converter's ss_cold corner (ss, 1.62 V, -20 C): lower
# supply and colder, which at 1.6 V is the slower side (on the routed block it
# is slower than ss_100C_1v60). The fast one lies beyond ff_hot (ff, 1.98 V,
# 85 C): of the 1.95 V views it leaves the least hold slack. Synthesis keeps the
# platform's typical view.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.1 ns beyond zero, setup to zero (the period is 833 ns).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# The detailed router's seed: the same layout every run.
export OR_SEED = 42

# The tie cell keeps a site free on each side at every legalisation (npc.2).
export PRE_DETAIL_PLACE_TCL  = $(FLOW_DIR)/pad_tie.tcl
export PRE_CTS_TCL           = $(FLOW_DIR)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(FLOW_DIR)/pad_tie.tcl
