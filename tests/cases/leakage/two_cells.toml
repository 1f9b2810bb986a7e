# Sign-off configuration that lists bo_fa_1 and bo_maj3_1

[library]
cells = ["bo_fa_1", "bo_maj3_1"]
