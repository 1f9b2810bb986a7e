# Library cells of the run that the block cases were copied from

[library]
cells = ["bo_fa_1", "bo_maj3_1"]
