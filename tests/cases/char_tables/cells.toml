# ======================================================================
# cells.toml  Cell list for the figure table cases
# ======================================================================

[library]
cells = ["bo_fa_1"]
