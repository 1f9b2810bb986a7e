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
# Fill cells are placed after detailed routing, and the Metal1 of the
# kit's decap cells lands on Metal1 wires. bo_sub4 routed with the
# platform's fill (make block-sub4 without this line, 365 decap cells)
# failed signoff's routed check with two M1.b violations and three
# supply shorts (vdd to a[2] and maj_x, vss to d_exact[1]). The same fill
# passed with Metal2 as the lowest routing layer.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export MIN_ROUTING_LAYER = Metal1
export MAX_ROUTING_LAYER = Metal4

export OR_SEED = 42
