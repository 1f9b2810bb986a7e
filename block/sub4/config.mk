# ==========================================================================
# config.mk
# ORFS configuration of bo_sub4
# ==========================================================================

export DESIGN_NAME     = bo_sub4
export DESIGN_NICKNAME = sub4

include $(dir $(DESIGN_CONFIG))../common.mk
include $(dir $(DESIGN_CONFIG))../views.mk

# The structural netlist goes to the floorplan as it is written.
export VERILOG_FILES       = $(BORROW_ROOT)/block/sub4/bo_sub4.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
