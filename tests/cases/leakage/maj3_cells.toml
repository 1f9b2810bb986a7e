# Sign-off configuration that lists bo_maj3_1 alone

[library]
cells = ["bo_maj3_1"]
