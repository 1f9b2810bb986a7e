# Sign-off configuration that lists bo_fa_1 alone

[library]
cells = ["bo_fa_1"]
