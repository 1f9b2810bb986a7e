# Library cells of the run that the block cases were copied from

[library]
cells = ["bo_fa_1", "bo_maj3_1", "bo_fa_ama1_1", "bo_ha_1"]
