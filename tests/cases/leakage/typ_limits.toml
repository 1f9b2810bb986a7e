# Limits file with the typical corner alone, for cases that hold one
# Liberty file
kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typ_1p20V_25C"
process = "tt"
vdd     = 1.2
temp    = 25
