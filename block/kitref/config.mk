# ==========================================================================
# config.mk
# ORFS configuration of the subtractor on sg13g2_stdcell alone
# ==========================================================================

export DESIGN_NAME     = sub4_behav
export DESIGN_NICKNAME = kitref

include $(dir $(DESIGN_CONFIG))../common.mk

export VERILOG_FILES = $(BORROW_ROOT)/block/kitref/sub4_behav.v
