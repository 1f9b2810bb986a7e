# ==========================================================================
# config.mk
# ORFS configuration of the subtractor with the borrow-chain adder map
# ==========================================================================

export DESIGN_NAME     = sub4_behav
export DESIGN_NICKNAME = mapped

include $(dir $(DESIGN_CONFIG))../common.mk
include $(dir $(DESIGN_CONFIG))../views.mk

export VERILOG_FILES  = $(BORROW_ROOT)/block/kitref/sub4_behav.v
export ADDER_MAP_FILE = $(BORROW_ROOT)/yosys/bo_adders_map.v
