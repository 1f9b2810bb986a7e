# ==========================================================================
# common.mk
# ORFS settings shared by the three blocks
# ==========================================================================

# Paths
BORROW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export PLATFORM = ihp-sg13g2
export SDC_FILE = $(BORROW_ROOT)/block/constraint.sdc

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# The platform's power ring and TopMetal stripes do not fit a 40 um
# core (PDN-0185), so the core is made larger than the logic needs.
export DIE_AREA  = 0 0 106.56 105.84
export CORE_AREA = 18.24 18.90 88.32 86.94

# Port buffers are left out so that every block is timed on its own
# cells from the port.
export DONT_BUFFER_PORTS = 1

# ------------------------------------------------------------------
# Place and route
# ------------------------------------------------------------------
# Decap cells break M1.b next to the rails, so only fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export MIN_ROUTING_LAYER = Metal1
export MAX_ROUTING_LAYER = Metal4

export OR_SEED = 42
