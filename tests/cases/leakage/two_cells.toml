# Sign-off configuration that lists bo_fa_1 and bo_maj3_1, the cells of two_cells_typ.lib

[library]
cells = ["bo_fa_1", "bo_maj3_1"]
