# ==========================================================================
# views.mk
# borrow-chain views added to the ihp-sg13g2 platform
# ==========================================================================

BORROW_BUILD = $(BORROW_ROOT)/build

# ------------------------------------------------------------------
# Liberty, LEF and GDS
# ------------------------------------------------------------------
# The platform builds its Liberty lists from the ADDITIONAL_*_LIBS
# variables only, and ignores ADDITIONAL_LIBS.
export ADDITIONAL_LEFS      = $(wildcard $(BORROW_BUILD)/lef/bo_*.lef)
export ADDITIONAL_GDS       = $(wildcard $(BORROW_BUILD)/gds/bo_*.gds)
export ADDITIONAL_TYP_LIBS  = $(BORROW_BUILD)/lib/bo_stdcell_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(BORROW_BUILD)/lib/bo_stdcell_slow_1p08V_125C.lib
